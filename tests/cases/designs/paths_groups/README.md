# paths_groups, the design of every set's timed-path gate

paths_groups holds one independent group of paths for each of the six cells. Each group is a module of its own
(GROUP.v, top module paths_GROUP) with its own ports, and it uses its own cell only, so a cell left out at a set
removes exactly its own group. `tla paths groups --flavour FLAVOUR --corner CORNER` maps each group with Yosys onto
its cell's committed library at that set, lists its paths with OpenSTA, runs each group as its own ngspice
transient, and times every pin of every listed path at input slews of 10 and 80 ps. The Verilog, the SDC, the
wires, the stimulus, the set state and the pairing were committed in commit 2cf9279, before the gate was first
measured, and they are never changed to pass it. The two latch groups were revised once after that measurement,
in commit da24561, as "Revision after the first measurement" describes.

| group | instances | input ports | output ports | arcs timed |
|---|---|---|---|---|
| DFFHQNx2 | `_1_` (D from d), `_0_` (D from `_1_`'s QN) | clk, d | qn1, qn2 | CLK to QN, both edges, at each flip-flop |
| DFFLQx4 | `_1_` (D from d), `_0_` (D from `_1_`'s Q), negative edge | clk, d | q1, q2 | CLK to Q, both edges, at each flip-flop |
| SDFHx1 | `first`, `second` (D from `first`'s QN), instantiated with SE and SI tied low | clk, d | qn1, qn2 | CLK to QN, both edges, at each flip-flop |
| DHLx2 | `_0_` (the high latch, D from d), `open` (D from `_0_`'s Q, CLK from en_open, held high) | clk, d, en_open | q1, q2 | CLK to Q at `_0_`, D to Q at `open`, both edges |
| DLLx1 | `_0_` (the low latch, D from d), `open` (D from `_0_`'s Q, CLK from en_open, held low) | clk, d, en_open | q1, q2 | CLK to Q at `_0_`, D to Q at `open`, both edges |
| ICGx3 | `gate`, instantiated with SE tied low | clk, ena | gclk | CLK to GCLK, both edges, with GCLK on a port of its own |

Every (cell, arc, output edge) of the six libraries, 16 in all, lies on at least one path that OpenSTA lists, and
`tla paths groups` checks this at every set and slew: an arc and edge of a library given that lies on no listed
path fails the gate (figure arc_edges_uncovered).

The instance names are the ones Yosys gives, and the pairing and state files use them. Yosys maps each group
with `read_slang`, `clockgate -liberty`, `dfflibmap -liberty` and `opt`, given the group's own library alone. The
scan flip-flops and the clock gate are instantiated in the source, because Yosys maps no flip-flop onto SDFHx1 and
`clockgate` places a clock gate only in front of another cell's flip-flops. The two open latches are instantiated
too, so that they keep the instance name `open` that the pairing uses. A group names its instantiated cell by a
macro (`` `TLA_SDFHx1 ``), which `tla paths groups` defines for the set from the set table's cell suffix (`-D
TLA_SDFHx1=SDFHx1_ASAP7_75t_L` at flavour L), so the same design serves R, L and SL.

## Latches

Each latch group times D to Q through a second latch, `open`, held transparent by its enable. The enable comes
from the input port en_open, which the group's SDC holds at the transparent level with `set_case_analysis` (1 for
DHLx2, 0 for DLLx1) and the set state holds at the same level through the whole transient, since no event moves
it. OpenSTA lists the path from the first latch's opening edge through the open latch's D to Q arc ("Latch D to
Q") to the port q2, and ngspice simulates the same latch with its CLK on en_open's constant source. The first
latch of each group times CLK to Q, with d moved only while it is closed.

## Ports and wires

Each input port reaches its cells' pins without a wire and takes an ideal ramp, whose transition time by the set
header's slew thresholds and derate is the run's slew, as in the characterisation. en_open is an input port like
the others, with no wire and a constant level in place of a ramp. In OpenSTA, sta/groups.tcl sets
`set_input_transition` on every input port, and the SPEF leaves exactly the input ports' nets unannotated, which
`tla paths groups` checks in the parasitic annotation report. In ngspice, the port's ramp drives the node that the
port and its pins share. A pin on that node is the port itself, so it is not compared, and OpenSTA must give it
0 ps. A path from a port straight to a pin (d to a flip-flop's D, clk to a CLK pin) is listed and paired but has
no pin to compare.

GROUP.spef holds one tree for every other net, written by `tla paths groups --write-wires` from the group's seed
in groups.csv (1 to 6). The nets carry one or two loads over 1 to 50 µm of M2 to M4. The gate refuses to run when
a committed file is not what the generator writes for the mapped group.

## Stimulus

Each group's transient starts from its set state (GROUP.state.csv). The storage nodes that the cell catalogue
names are set by `.ic`, and the transient starts from an operating point that holds them, not from `uic`. The
catalogue names no storage node of DFFLQx4 and SDFHx1, so their groups are written by the clock edges before the
first measured edge (F0 for DFFLQx4's `_1_` and F1 for its `_0_`, R0 for SDFHx1's `first` and R1 for its
`second`). The clock period is 1000 ps, and d and ena move in the middle of a clock phase: the low phase for the
rising-edge cells and the clock gate, the high phase for DFFLQx4 and DLLx1. Each latch's D therefore moves only
while the latch is closed. en_open moves at no event, so it keeps its start level through each latch group's
transient.

| group | events (ps) | measured edges |
|---|---|---|
| DFFHQNx2 | d_rise 250, R1 500, F1 1000, d_fall 1250, R2 1500 | QN of both flip-flops falls at R1 and rises at R2 |
| DFFLQx4 | F0 500, R0 1000, d_rise 1250, F1 1500, R1 2000, d_fall 2250, F2 2500, R2 3000, F3 3500 | `_1_`'s Q rises at F1 and falls at F2, `_0_`'s Q rises at F2 and falls at F3 |
| SDFHx1 | R0 500, F0 1000, d_rise 1250, R1 1500, F1 2000, d_fall 2250, R2 2500, F2 3000, R3 3500 | `first`'s QN falls at R1 and rises at R2, `second`'s QN rises at R2 and falls at R3 |
| DHLx2 | d_rise 250, R1 500, F1 1000, d_fall 1250, R2 1500 | both latches' Q rise at R1 and fall at R2 |
| DLLx1 | d_rise 250, F1 500, R1 1000, d_fall 1250, F2 1500 | both latches' Q rise at F1 and fall at F2 |
| ICGx3 | ena_rise 250, R1 500, F1 1000, ena_fall 1250 | GCLK rises at R1 and falls at F1 |

Each transient ends 300 ps after its last event.

A run of the gate before the first measurement, at commit 2cf9279, started from `uic` and found no rising edge at
DHLx2's `_0_`/Q at R1: the `.ic` on the latch's storage node did not hold, because the other pieces of that
node's net started at 0 V, and the latch came up holding 1. The deck (decks/path.sp) has started the groups from
an operating point since, and the design, its wires, the stimulus, the state and the pairing were left as they
were committed.

## Pairing

GROUP.pairing.csv pairs each path that OpenSTA lists with the event whose edge launches it, as for paths_block. A
path from a flip-flop or a latch is paired with the clock edge at which its output makes the edge the path ends
with, and a path from a port straight to a pin with that port's first edge of the path's direction in a measured
cycle. The pins must move, in the directions OpenSTA gives, after the launching port's ramp and before the next
event that moves a port in the pin's fan-in.

## Time step

The transients take a largest step of 1 ps (`--tmax`). It is the largest step at which no arrival moves by more
than 0.1 ps against a run at half of it, over every group and both slews at R/tt, R/ss and R/ff. The figures were
measured by `taskset -c 2,3 tools/groups_step.sh build/step_study_20b 2 tt ss ff` at commit ccdc847, after the
revision of the latch groups:

| step against half of it | tt | ss | ff |
|---|---|---|---|
| 4 ps against 2 ps | 0.600 ps | 0.447 ps | 1.009 ps |
| 2 ps against 1 ps | 0.204 ps | 0.137 ps | 0.312 ps |
| 1 ps against 0.5 ps | 0.059 ps | 0.045 ps | 0.081 ps |
| 0.5 ps against 0.25 ps | 0.015 ps | 0.016 ps | 0.022 ps |
| 0.25 ps against 0.125 ps | 0.006 ps | 0.013 ps | 0.009 ps |

The largest shifts at 1 ps are at DHLx2's q2 (rise, 80 ps) at tt and ff and at DFFLQx4's `_0_`/Q (fall, 10 ps) at
ss. A set takes 13 s on two workers at 1 ps, against 24 to 27 s at 0.5 ps. The same study at commit 1e8b3e6, before
the revision, read 0.062, 0.045 and 0.086 ps at 1 ps against 0.5 ps.

## A cell left out at a set

When a cell's library is absent from liberty/CORNER at a set, its group is left out. `tla paths groups` then needs
the row `tla:paths:CELL/CORNER` (for example `tla:paths:ICGx3_ASAP7_75t_L/ss`) in signoff/pending, prints the
group's paths from its pairing as not timed, and gates the other groups. Without the row it refuses to run.

## Figures

| set | paths | pins | worst error | at pin | on path | slew | time |
|---|---|---|---|---|---|---|---|
| R/tt | 64 | 144 | +0.99% | second/D | clk^ first/CLK^ first/QNv second/Dv (SDFHx1) | 10 ps | 13.8 s |
| R/ss | 64 | 144 | +1.10% | open/D | clkv _0_/CLKv _0_/Q^ open/D^ open/Q^ q2^ (DLLx1) | 10 ps | 13.2 s |
| R/ff | 64 | 144 | +1.54% | open/Q | clkv _0_/CLKv _0_/Qv open/Dv open/Qv q2v (DLLx1) | 10 ps | 13.8 s |

The paths and pins count both slews, and every set lists 120 paths, 56 of them from a port straight to a pin. The
time is that of `tla paths groups` on two workers, and the three sets took 42.9 s of wall time. The table was made
by `taskset -c 2,3 make paths-groups JOBS=2` at commit ccdc847, from empty run folders. Every set passes. The
port q2 now lies within 0.6% at every set, slew and edge (DLLx1's rise at R/ff and 10 ps: OpenSTA 69.73 ps,
ngspice 69.67 ps, +0.09%).

## Revision after the first measurement

The first measurement, by `taskset -c 2,3 make paths-groups JOBS=2` at commit 1e8b3e6, found the worst error of
every R set at the port q2 behind DLLx1's open latch, on the path clkv _0_/CLKv _0_/Q^ open/D^ open/Q^ q2^ at
10 ps. It read -8.21% at R/tt, -5.53% at R/ss and -11.26% at R/ff (OpenSTA 61.82 ps, ngspice 69.67 ps), so R/ff
missed its bound of 10%. Every other pin of the three sets lay within 1.54%.

The cause is OpenSTA's handling of a tied constant, not the libraries. The open latches then took their enable
from a netlist constant (.CLK(1'b0) in DLLx1, .CLK(1'b1) in DHLx2), and OpenSTA 3.1.0 gives the net behind a
latch whose enable is tied that way no wire delay and no slew. In the DLLx1 group at R/ff and 10 ps,
`report_edges -from open/Q` read 0.00 ps to q2. A copy of the mapped group with the enable on a port held low by
`set_case_analysis` read 7.91 ps (rise) and 7.81 ps (fall), and ngspice's wire from open/Q to q2 takes 8.67 and
8.53 ps. The arrival at q2 was therefore the arrival at open/Q, and q2 read early by the wire's delay. The gate
measured OpenSTA's treatment of the constant rather than the latch's D to Q arc.

The two latch groups were revised once, in commit da24561, before the gate was measured again. Each open latch's
CLK now comes from the input port en_open, held at the transparent level by `set_case_analysis` in the group's SDC
and by its start level in GROUP.state.csv. en_open has no wire, as no input port has, so every SPEF stays as it was
committed, and the gate's check that the SPEF is the generator's output still holds. The other groups, the wires,
the stimulus, the set state of every other port and instance, and the pairing of every path are unchanged.
OpenSTA lists the same 120 paths a set, and the worst error off the two nets behind the open latches is the same
in each set as at the first measurement.
