# Cases of the timed-path gate's tests

| file | what it is |
|---|---|
| paths_block_mapped.v | the netlist that `tla paths map` wrote for tests/cases/designs/paths_block.v (Yosys 0.69) |
| paths_s10.log | OpenSTA's log of sta/paths.tcl over that netlist and paths_block.spef at 10 ps, from `tla paths run` |
| waves_r2_s10.txt | rows of ngspice's waveforms from the same run at 10 ps, around event R2, for the pins of one path |
| generic_left.v | a design whose mapping leaves a generic inverter, which `tla paths map` must refuse |

waves_r2_s10.txt keeps, for each pin of the path from the toggle flip-flop `_6_` to its own D, the two rows
around the pin's 50% crossing, with the first and the last row of the window read. Its node names are those of
the run's deck (clk_ff is w2_0, `_2_`/CLK w2_5, `_2_`/GCLK w1_0, `_6_`/CLK w1_5, `_6_`/QN w0_0, `_6_`/D w0_3).
