# Cases of the timed-path gate's tests

| file | what it is |
|---|---|
| paths_block_mapped.v | the netlist that `tla paths map` wrote for tests/cases/designs/paths_block.v (Yosys 0.69) |
| paths_s10.log | OpenSTA's log of sta/paths.tcl over that netlist and paths_block.spef at 10 ps, each input port driven through its cell, from `tla paths run` |
| drives_s10.log | OpenSTA's log of sta/drives.tcl at 10 ps from the same run: each driving cell's delay at zero load |
| waves_r2_s10.txt | rows of ngspice's waveforms from the same run at 10 ps, around event R2, for the pins of one path, cut by cut_waves.sh |
| cut_waves.sh | the script that cut waves_r2_s10.txt from the run's waves.txt |
| generic_left.v | a design whose mapping leaves a generic inverter, which `tla paths map` must refuse |
| groups/GROUP_mapped.v | the netlist that `tla paths groups` mapped for each group of tests/cases/designs/paths_groups at R/tt (Yosys 0.69) |
| groups/GROUP_paths_s10.log | OpenSTA's log of sta/groups.tcl over that netlist and GROUP.spef at 10 ps, from the same run |
| groups/DHLx2_waves_r1_s10.txt | rows of ngspice's waveforms of the DHLx2 group at R/tt and 10 ps around event R1, cut by cut_waves.sh |

waves_r2_s10.txt follows the path from the toggle flip-flop `_6_` to its own D. It was written by

    tests/cases/paths/cut_waves.sh build/paths/tt/runs/s10/waves.txt 2500 2650 0.35 \
      source_clk_ff w2_5 w1_0 w1_5 w0_0 w0_3

and keeps the last row before 2500 ps, the two rows around each node's first 50% crossing and the last row
before 2650 ps. Its node names are those of the run's deck: source_clk_ff is the ramp at the input of clk_ff's
driving cell, w2_5 is `_2_`/CLK, w1_0 `_2_`/GCLK, w1_5 `_6_`/CLK, w0_0 `_6_`/QN and w0_3 `_6_`/D.

groups/DHLx2_waves_r1_s10.txt follows the path from the high latch `_0_` through the open latch to q2. It was
written by

    tests/cases/paths/cut_waves.sh build/paths_groups/R/tt/runs/DHLx2_s10/waves.txt 500 1000 0.35 \
      in_clk w0_0 w0_2 w1_0 w1_2

from a run at a largest step of 1 ps. in_clk is clk's ramp and the node of `_0_`/CLK, w0_0 is `_0_`/Q, w0_2
`open`/D, w1_0 `open`/Q and w1_2 the port q2.

The DHLx2 and DLLx1 cases (mapped netlist, OpenSTA's log and DHLx2's waveform rows) were written again by `make
paths-groups` at commit ccdc847, after each group's open latch took its enable from the port en_open (the design's
README, "Revision after the first measurement"). The other groups' cases are from the run at commit 1e8b3e6.
