# paths_block, the design of the timed-path gate

paths_block is a small sequential block that uses each of the six written cells once or twice. Yosys maps it onto
the written libraries (`tla paths map`), and the gate times every path that OpenSTA lists against ngspice
(`tla paths run`). The design, its wires, its stimulus and the pairing below were committed before the gate was
first measured, and they are never changed to pass it.

| port | direction | use |
|---|---|---|
| clk_ff | input | the clock, to the clock gate, the negative-edge flip-flop and the scan flip-flop |
| clk_lat | input | the same clock, to the latch pair |
| ena | input | enable of the gated group |
| d | input | data of the latch pair |
| q_pair, q_neg, q_latch, q_scan | output | one register each |

The clock reaches five cells. It enters on two ports, which carry one clock (`create_clock` names both in
paths_block.sdc), because a local net has at most four loads.

| instance | cell | role |
|---|---|---|
| `_2_` | ICGx3 | clock gate of the group, placed by `clockgate`, with ENA from the port ena and SE tied low |
| `_6_` | DFFHQNx2 | toggle flip-flop of the gated group, whose QN (net `_0_`) feeds its own D |
| `_3_` | DFFHQNx2 | second flip-flop of the gated group, D from q_neg, QN to q_pair |
| `_5_` | DFFLQx4 | negative-edge flip-flop, D from the toggle's QN |
| `_7_` | DHLx2 | high latch, D from the port d |
| `_4_` | DLLx1 | low latch behind `_7_` |
| scan | SDFHx1 | instantiated in the source with SE and SI tied low, D from q_latch |

Only QN is used from the QN-only flip-flops, because the libraries hold no inverter for Yosys to map onto.
The instance names are the ones Yosys gives; paths_block.pairing.csv and paths_block.state.csv use them.

## Wires

paths_block.spef holds one tree for each of the eleven nets, written by `tla paths wires --seed 1`. The nets are
point-to-point or carry two to four loads, over 1 to 50 µm of M2 to M4. `tla paths run` refuses to run when the committed file is
not what the generator writes for the mapped netlist.

## Testbench drive

Every input port is driven through a written cell in both tools, as in a timing testbench, and every arrival is
measured from the driving cell's input. The drive belongs to the measurement, not to the design, so
paths_block.v, its SDC and its wires do not name it. paths_block.drive.csv lists it. It was added after the gate
was first measured, in place of ideal ramps on the ports, and the design, its wires, the events and the pairing
were left as they were committed.

| port | driving cell | arc | other inputs |
|---|---|---|---|
| clk_ff, clk_lat | ICGx3_ASAP7_75t_R | CLK to GCLK | ENA high, SE low (enabled) |
| ena, d | DHLx2_ASAP7_75t_R | D to Q | CLK high (transparent) |

In ngspice, the ramps of the stimulus below drive the input of a real instance of the cell (its prepared
netlist), and the cell's output is the port's node. The enabled clock gates start with IQ high and the latches
with their port's level. In OpenSTA, sta/paths.tcl sets `set_driving_cell` on each port with its arc and an
input transition of the run's slew.

A pin's arrival in ngspice is its 50% crossing less the 50% crossing of the ramp at the driving cell's input.
OpenSTA reports the port's time as the path's start (the clock edge, plus the input external delay of a data
port) plus the driving cell's delay at its load less its delay at zero load. It leaves the zero-load delay out
because an SDC input delay is taken to include it. `tla paths run` therefore asks OpenSTA for that delay
(sta/drives.tcl, `report_dcalc` on an unloaded instance of each cell at the run's slew) and adds it to every
arrival after the path's start. Both tools then measure from the same point. OpenSTA also prints the port's
wire to the next pin inside the port's line and 0 on the wire's own line, so the port's own line is not compared.
The first pin after it carries the driving cell and the wire.

## Stimulus

The transient starts from a set state (paths_block.state.csv). The storage nodes that the cell catalogue names are
set by `.ic`. The other cells are written by two clock cycles (R0 to F1) before the first measured edge. The
clock period is 1000 ps, and every data edge falls in the middle of a low phase.

| event | time (ps) | what it launches |
|---|---|---|
| ena_rise | 2250 | ena to the clock gate |
| R2 | 2500 | the first gated clock pulse, which makes the toggle's QN and q_pair fall |
| F2 | 3000 | q_neg falls |
| d_rise | 3250 | d to the high latch, which is closed |
| R3 | 3500 | the toggle's QN rises, q_pair rises, the high latch opens and its Q rises |
| F3 | 4000 | q_neg rises, the low latch opens and q_latch rises |
| d_fall | 4250 | d falls while the high latch is closed |
| R4 | 4500 | the high latch's Q falls, the scan flip-flop's QN falls |
| F4 | 5000 | q_latch falls |
| ena_fall | 5250 | ena to the clock gate |
| R5 | 5500 | the clock gate stays shut, the scan flip-flop's QN rises |

## Pairing

Each path that OpenSTA lists is paired in paths_block.pairing.csv with the event whose edge launches it. The pins
of a path must then move, in the directions OpenSTA gives, after the edge of the launching port's ramp and before
the next event. A path to a clock pin is paired with R2 (rising) or F2 (falling), the first gated pulse. A path from a
flip-flop is paired with the clock edge at which its output makes the edge the path ends with.

A transparent latch's Q moves when its D arrives, not at its opening edge. The stimulus moves each latch's D only
while the latch is closed (d in the low phase for `_7_`, `_7_`'s Q at a rising edge for `_4_`), so each latch's Q
moves at its opening edge, as OpenSTA's paths from the latch assume, and no path borrows time through a latch.
