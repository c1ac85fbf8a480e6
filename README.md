# TopologyLoadAudit

TopologyLoadAudit (`tla`) answers one question: does lumped-capacitance Liberty plus Elmore delay still hold as a
QA yardstick at 7 nm, on the RC trees that hang off sequential cells? It writes RC trees as SPEF, computes their
Elmore delays, proves them against ngspice, characterises ASAP7 sequential cells into Liberty and drives every
tree from every cell. For each cell, arc, edge, tree and sink it says where Elmore holds against transistor-level
ngspice and where it breaks. It is written in C++17 with Eigen, Boost and GoogleTest, and uses ngspice, OpenSTA
and Yosys as they lie on the machine.

## Running it

You need two commands:

    make audit     # the main job on the default set: every tree, the Elmore engine, its ngspice proof, the report,
                   # the two-moment wire models and their playback, the cells characterised into Liberty, and every
                   # cell driving every tree (the study)
    make check     # passes the tests: build, unit tests, the proof bench, OpenSTA reads, the SDF checks, report,
                   # the cells characterised afresh, the study's fixed sample, signoff runs

The default set is flavour R at corner tt. `make audit CORNERS="tt ss ff" FLAVOURS="R L SL"` runs the study at
every set of those corners and flavours, and the summary over them (see the study, below).

`make audit` ends with the list of reports it wrote and signoff's verdict on the libraries it wrote. Every step
that runs ngspice or OpenSTA in parallel takes as many workers as the cores the process may run on, so `taskset -c
0,1 make audit` takes two, unless you give `--workers` or `JOBS`. Each such step prints its worker count and, every
10 s, a progress line with the time left. The build prints its progress too, and it fails on any compiler warning.

`bash .ci/run` is what CI runs. It installs the Debian packages listed below (after `apt-get update`), runs `make
check` with each step's time, and prints signoff/pending. It passes with an empty HOME.

## What you get

| report | made by | committed copy |
|---|---|---|
| build/report/elmore.md and its SVG histograms: Elmore delay, m2 and D2M against ngspice's step response | `make report` (tla report) | reports/elmore-proof.md, by `make reports` |
| build/wire/TREE.sp, wire.csv and pi.csv: each tree's two-moment wire model | `make wire` (tla wire) | none |
| build/playback/tt/sinks.csv and trees.csv: each model played back behind DFFHQNx2, the trees left out | `make playback` (tla playback) | none |
| build/lib/CORNER/CELL.lib, one whole Liberty library per cell and set (flavours R, L and SL at corners tt, ss and ff) | `make lib` (tla liberty) | liberty/tt, liberty/ss and liberty/ff, by `make libraries` |
| build/report/char.md: each cell's runs, wall time, ngspice CPU time and between-point error at each set | `make lib` (tla char-report) | reports/char.md, by `make libraries` |
| build/report/audit.md and one SVG plot per predictor: where each predictor holds and breaks at R/tt | `make audit-study` | reports/audit-tt.md and reports/audit_*.svg, by `make audit-reports` |
| build/report/audit-FLAVOUR-CORNER.md and its plots: the same at every other set of CORNERS and FLAVOURS | `make audit-study` with CORNERS or FLAVOURS | reports/audit-FLAVOUR-CORNER.md (audit-R-ss.md, audit-L-tt.md) and their plots, by `make audit-reports` |
| build/report/audit-sets.md: the summary over the sets, with each set's time and CPU | `make audit-study` (tla audit-sets) | reports/audit-sets.md, by `make audit-reports` |
| build/signoff/asap7_seq_r/report.json and build/report/signoff-audit-asap7_seq_r.txt: signoff's verdict on build/lib (asap7_seq_l and asap7_seq_sl for the other flavours of FLAVOURS) | `make audit` | none |

The Markdown reports name the command, the commit and the tool versions of the run that made them. Every subcommand
and the files it reads and writes are listed in the command reference, [doc/commands.md](doc/commands.md).

## Tools the project needs

- `signoff` (on the machine, at /opt/signoff) is the project's sign-off. `make check` runs
  `signoff run signoff/elmore.toml`, `signoff run signoff/second_moment.toml`, `signoff run
  signoff/wire_playback.toml`, `signoff run signoff/asap7_seq_r.toml`, `signoff run signoff/asap7_seq_l.toml`,
  `signoff run signoff/asap7_seq_sl.toml`, `signoff run signoff/paths.toml` and `signoff run
  signoff/paths_groups_r.toml` (with its copies paths_groups_l.toml and paths_groups_sl.toml).
  Its last line is the verdict: only **SIGNOFF PASS** is signed off, and SIGNOFF OPEN means that what failed
  stands in signoff/pending.
- ngspice 45 (`ngspice -b`, run as a process, one thread a run), OpenSTA (`sta`), Yosys, the ASAP7 kit in
  $PDK_ROOT (/opt/pdk) and the ASAP7 platform of the flow in $FLOW_HOME (/opt/orfs/flow), where they lie.
- Debian packages, installed by .ci/run: cmake g++ make libeigen3-dev libboost-dev
  libboost-program-options-dev libgtest-dev ccache. Every package the project names was served, and none stands
  in for another.

## Where the code lives

Each folder of src holds one part, and each part has its own namespace under `tla`. src/tla.cpp only dispatches
the subcommands, which src/commands.hpp declares.

| folder | part | commands |
|---|---|---|
| src/util | CSV files, digests, errors, progress lines, command-line helpers (namespace `tla`) | |
| src/rc | RC trees, their SPEF, SPICE and Verilog, the case set, the Elmore engine, MNA moments, the benchmark | trees, spice, elmore, bench |
| src/spice | deck templates, ngspice runs, the run folders and their worker pool | |
| src/proof | the step deck, the proof session's measurements and the proof's checks | prove, check proof |
| src/sdf | the SDF writer, reader and checks | sdf, check sdf |
| src/logs | the checks of OpenSTA's and Yosys's logs | check sta, check yosys, check liberty |
| src/liberty | NLDM tables, the Liberty writer and reader | |
| src/char | the cell catalogue, kit intake, arc plans, delay tables (namespace `chr`) | intake, char, liberty, char-report |
| src/paths | the mapped netlist, the design's deck and the timed-path gate | paths |
| src/study | the cell x tree study: views, predictors, tree runs, the port, findings, each set's checks and the summary over the sets | audit, audit-report, audit-sets, audit-compare |
| src/report | histograms, D2M beside ln(2)·T_D, and the report's tables and charts | report |
| src/wire | the two-moment wire models: each sink's fit and step figures, the π load, their subcircuits, the written files | wire |
| src/playback | the models played back behind a cell: the figures, their bound, the trees left out | playback |

## The Elmore engine and its proof

`make cases` writes the case set from seed 1 into build/, and a unit test holds it equal to tests/cases/rc, where
every tree stands as NAME.spef, NAME.sp and NAME.v written from one in-memory tree. `make proof` computes the
Elmore delays from the SPEF, runs one ngspice session over every NAME.sp and applies the own checks: the moment
check (T_D within 1% of m1), the second-moment check (the engine's m2 within 1% of ngspice's), the bound check
(T_D at or above the step-drive t50) and the single-RC constants of rc1. They print their figures as `name =
number` lines, which signoff/elmore.toml and signoff/second_moment.toml read.

`tla prove` drives each tree from a ramp of T_D,min/1000 and runs it in time stages that end at 25 T_D,max of
the whole tree. It cannot measure a sink whose t50 stays under 100 times the ramp even after a rerun with a ramp
of t50/1000, nor a tree whose time stage does not finish within its count of time points. Such a sink is
reported unmeasured, and the sinks_unmeasured row of signoff/elmore.toml fails.

The tree starts at rest at V and the source ramps down to 0, so the response still to come at a sink, e = v/V,
equals 1 - v/V of a rising step and decays towards 0 V. Per sink, m1 is the integral of e and m2 the integral of
t·e, less the ramp's own share (m1 + t_r/2 and m2 + m1·t_r/2 + t_r²/6 for a straight ramp of t_r). Each time stage
runs on its own clock from 0, so a stage that starts at T adds its own integral of t'·e plus T times its integral
of e. A rising step would leave e as the difference of two numbers near V, which a double holds only to about
1e-16. Weighted by t up to 25 T_D,max, that round-off read -1.0e-4 ps² against an m2 of 4.4e-4 ps² at
wide_300_w2/s23, beside the driver of a tree whose slowest sink has T_D = 38,231 ps, in a run with a rising step. A sink whose m2 was not
measured fails the m2_sinks_unmeasured row of signoff/second_moment.toml. The engine's m2 is the coefficient of
s² of the transfer function (G·m2 = C·m1, in elmore.csv), and for rc1 both it and the measured integral are τ² =
3.4197 ps² (τ = RC = 1.849244 ps), within 0.003%. Measured by `make proof` at commit 0ba0613, the worst m2
error over the 440 sinks is 0.109% (unbal_16_r5/s7).

You can prove your own SPEF through `tla spice`, which writes NAME.sp through the SPEF reader. That proof simulates
what the reader made of your file, so it does not test the reader. On your own folder, `tla check proof` runs the
moment, second-moment and bound checks. The single-RC constants are a check of the committed case set, so without rc1 they print
as `check not run` and their figures are left out. The figure `trees` counts the case set without rc1, which
stands apart for the constants, and a note says so.

## Two-moment wire models

`make wire` (`tla wire`) writes a reduced-order model of every tree from its first two moments, into build/wire.
Each sink's transfer function matches m1 and m2 exactly, and its kind follows r = m2/m1²:

| r | model | parameters |
|---|---|---|
| 3/4 ≤ r < 1 | two real poles | τ1,2 = (m1 ± √(4·m2 − 3·m1²))/2 |
| r = 1 (within 1e-9) | one pole | τ = m1 |
| r > 1 | a pole and a zero | τp = m2/m1, τz = τp − m1 |

A pole and a zero jumps at once to 1 − 1/r of the step, as a shielded sink beside the driver does, so its 10%,
50% and 90% times can be 0. A sink with r < 3/4 has no such model. It is refused, named on a `refused TREE/SINK`
line and in the last line of the run, and never fitted with complex poles. The committed trees' sinks run from r =
0.767 to 8.9e4 and none is refused (`make wire` at commit 279d184: 213 sinks of two poles, 65 of one pole and 162
of a pole and a zero). tests/cases/wire/taper_03.spef, a chain of three stages each loaded a tenth as
much as the one before, has r = 0.689 at its sink.

build/wire/TREE.sp holds two subcircuits with these ports:

| subcircuit | ports | what it is |
|---|---|---|
| TREE_pi | in (the driver pin) | the π load of O'Brien and Savarino from the first three admittance moments at the pin: C_far = y2²/y3, C_near = y1 − C_far, R = −y3²/y2³, with y1 = C_total, y2 = −ΣC·m1 and y3 = ΣC·m2 |
| TREE_transfer | in, then every sink in the tree's order, named as in NAME.sp | each sink's model as RC stages of 1 fF between ideal voltage-controlled sources: the first senses in, the last drives the sink port |

The transfer part draws no current from the pin, and a load on a sink port does not move its model. A tree with a
refused sink gets its π load and no transfer part, and its file names the refused sinks.

build/wire/wire.csv has one row per sink: tree, sink, m1_ps, m2_ps2, r, model (two_poles, one_pole, pole_zero or
refused), the parameters tau1_ps and tau2_ps or tau_p_ps and tau_z_ps, the step response's t50_ps and t1090_ps,
root_iterations and d2m_ps. The step figures are in closed form for one pole and for a pole and a zero. For two
poles each of the 10%, 50% and 90% times is a root search (Boost.Math's TOMS 748) on [0, 4τ1], which brackets
every level, limited to 100 iterations, and root_iterations counts those of the three searches. D2M is
ln(2)·m1²/√m2 ("RC delay metrics for performance optimization", section on D2M). build/wire/pi.csv has one row per
tree with y1_ff, y2_ff_ps, y3_ff_ps2, c_near_ff, r_ohm and c_far_ff. Both files end in the row count and digest
line. `--check` computes each tree's y1, y2 and y3 a second way, from the driving-point admittance of the whole
conductance and capacitance matrices (Eigen), and fails past 1e-9 relative.

The unit tests run each model kind's subcircuit in ngspice and hold its step 50% delay and 10-90% slew within 0.1%
of wire.csv's figures, with the driver pin behind 1 MΩ so that any current drawn would show.

### The playback

Neither OpenSTA nor Yosys reads the wire models, so `tla playback` plays them back in ngspice behind a cell's
transistor netlist: DFFHQNx2's CLK→QN at an 80 ps input slew, both output edges, on the study's deck
(decks/audit_tree.sp) and stimulus. Each tree runs twice:

| run | the driver pin carries | the transfer part |
|---|---|---|
| 1, build/playback/tt/TREE/full | the full tree, its R and C and the sinks' pin capacitors | senses the driver pin and drives one port a sink, which loads nothing |
| 2, build/playback/tt/TREE/pi | the π load TREE_pi alone | senses the same pin, so the whole model runs as you would use it |

Each figure is a ratio of |model − tree| to its bound, max(5% of the tree's value, 2 ps), and its worst over
every sink (or the driver pin) of both edges:

| figure | the model's value | the tree's value |
|---|---|---|
| transfer_delay_ratio_max | run 1, driver pin 50% to the port's 50% | run 1, driver pin 50% to the sink's 50% |
| transfer_slew_ratio_max | run 1, the port's 10-90% slew | run 1, the sink's |
| driver_ratio_max | run 2, the driver pin's arrival and slew | run 1, the same |
| model_arrival_ratio_max | run 2, input 50% to the port's 50% | run 1, input 50% to the sink's 50% |
| model_slew_ratio_max | run 2, the port's slew | run 1, the sink's |
| sinks_judged | the sink edges judged (440 sinks at two edges make 880) | |

`tla playback` prints each worst with its tree, sink and edge, then the figures as `name = number`. It writes
sinks.csv (every sink edge's arrivals and slews in both runs and its four ratios) and trees.csv (each tree's
worst of each figure, where it stands, and whether the tree was kept) into build/playback/tt, and copies each
model it judged into build/playback/tt/models. A tree whose model misses any bound is left out: its
build/wire/TREE.sp is renamed TREE.sp.left_out, so that the study takes no P4 from it, its worst stands on a `left
out TREE:` line, and the figures cover the trees kept, so sinks_judged falls short. The command then exits 1. A
later playback judges a model that was left out again and puts it back if it holds, and `tla wire` writes every
model afresh. The transfer part draws no current: a unit test runs run 1 of unbal_06_n1 with and without it and
holds the driver pin's and both sinks' arrivals and slews within 0.01 ps (they moved by 0.0018 ps), and the same
run with tests/cases/playback/transfer_loads.patch, a deliberate test bug whose transfer part senses the pin
through a resistor, moved them by 3.5 ps. On the two slowest trees its nodes still take part in ngspice's step
control: carried in CI's study sample, it moved wide_300_w2's arrivals by up to 5.7 ps (0.11%) and wide_40_w1's
by 0.1 ps (signoff/pending, tla:playback:transfer_equality).

`make playback` runs it after `make wire`, `make signoff-playback` runs `signoff run signoff/wire_playback.toml`,
whose bench (`make playback-figures`) writes the models and plays them back, and CI runs the latter. The spec rows
stand in signoff/wire_playback.limits.toml, a copy of the specification. The 80 runs take 69 s on two cores
(`taskset -c 6,7 make signoff-playback JOBS=2` at commit 9a78b50). At that commit 8 of the 40 trees are left out
(unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_32_n3, unbal_39_e9, unbal_40_t, wide_40_w1 and wide_300_w2, each
with its error in signoff/pending, tla:model:two_moment), and 408 of the 880 sink edges are judged, so signoff
says SIGNOFF OPEN.

The configuration plants F5 (m2 without the pin capacitance, tests/faults/F5.patch) as well:
tests/faults/playback_check.sh writes the models and plays them back with the fault build. Under F5 the admittance
moment y3 loses the pin capacitance with m2, and `tla wire` refuses the first tree, bal2_07, whose π load would
have a negative near capacitance (-1.72 fF). `tla wire` refuses any π load whose near capacitance is negative,
since no RC tree has one.

The report beside the proof (`make report`) gives m2 beside T_D by family, D2M/t50 histograms by sink depth and by
branch nodes, and the sinks where D2M comes closer to ngspice's t50 than ln(2)·T_D and where it does not.

## SDF

`make sdf` writes one SDF per tree and checks it. Each sink gets an INTERCONNECT from the driver pin with T_D
as its rise and fall value, not ln(2)·T_D, because only T_D is bounded below by the step-drive t50. OpenSTA reads
every SDF in a session of its own (sta/read_sdf.tcl, with the tree's Verilog and no SPEF), because an annotated
INTERCONNECT replaces the wire delay that OpenSTA would otherwise calculate. `tla check sdf` then holds every
value (rise and fall, min, typ and max) at or above the sink's t50 and within 1% of its m1 from
build/proof/measured.csv, and holds the delay that OpenSTA reports on each driver-to-sink arc equal to the file's.
A miss names the tree and sink, for example `miss sdf_m1 chain_12/s1:`. A missing or garbled SDF, log or
measurement, or a stale proof row, fails the check with exit code 2.

The committed trees drive from a port (in). For a tree driven by a cell, pass the cell's output pin (u1:QN,
u1:Q or u1:GCLK) as the driver to both rc::write_spef and sdf::write_sdf, and the SDF names it u1/QN.

## Cells

The cells are described in cells/asap7_seq.json: pins, function, the ff, latch or clock-gating group, the arcs with
their side states, and the storage nodes that a deck starts from. `make lib` runs intake, characterisation and
the Liberty writer for every cell the catalogue marks as characterised (all six: DFFHQNx2, DFFLQx4, SDFHx1, the
latches DHLx2 and DLLx1, and the clock gate ICGx3) at every set of FLAVOURS (`R` unless you give it) and CORNERS
(`tt ss ff`), and writes build/report/char.md with each cell's runs, wall time, ngspice CPU time and between-point
error at each set. `make libraries` does the same for all three flavours unless you give FLAVOURS, and copies the
libraries to liberty/CORNER and the report to reports/char.md. CI characterises a fixed sample afresh (`make
lib-sample`): one R cell a group at tt (DFFHQNx2 for the flip-flops, DHLx2 for the latches and ICGx3 for the clock
gate) and DFFHQNx2 at R/ss, R/ff, L/tt and SL/tt. It holds each of the seven equal to its committed library and
judges all 54 committed libraries.

### Sets

A set is a flavour and a corner. The flavour gives the kit netlist, the LEF and the cell names, and the corner gives
the model card. Each set takes the shipped SEQ library of its flavour and corner. `tla intake --flavour FLAVOUR
--corner CORNER` (R and tt by default) prepares the flavour's cells, takes the card for the decks, and reads the
supply, temperature, thresholds, slew derate, units and each output pin's max_capacitance from the library's
header. No table of the shipped library is read.

| flavour | kit netlist | cell names | devices | shipped library at tt |
|---|---|---|---|---|
| R | asap7sc7p5t_28_R.sp | DFFHQNx2_ASAP7_75t_R | nmos_rvt, pmos_rvt | asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib |
| L | asap7sc7p5t_28_L.sp | DFFHQNx2_ASAP7_75t_L | nmos_lvt, pmos_lvt | asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib |
| SL | asap7sc7p5t_28_SL.sp | DFFHQNx2_ASAP7_75t_SL | nmos_slvt, pmos_slvt | asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib |

| corner | model card | shipped library (R) | supply | temperature |
|---|---|---|---|---|
| tt | 7nm_TT.pm | asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 0.7 V | 25 °C |
| ss | 7nm_SS.pm | asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib | 0.63 V | 100 °C |
| ff | 7nm_FF.pm | asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib | 0.77 V | 0 °C |

The three netlists hold the same subcircuits, devices and straps node for node, and differ only in their device
models, which every model card defines. The shipped headers of the three flavours give the same supply and
temperature at each corner, and every cell the same max_capacitance in all nine, but each set reads its own all
the same. The supply and temperature are read from the header, not from these tables. The netlists lie in
$PDK_ROOT/asap7/netlist, the model cards in $PDK_ROOT/asap7/models/ngspice, the LEF files in
$FLOW_HOME/platforms/asap7/lef and the libraries in $FLOW_HOME/platforms/asap7/lib/NLDM. The map of sets to files
is kept in one table (`kit_set` in src/char/kit.cpp). The catalogue holds each cell once, under its R name, and
takes the flavour's suffix when a command reads it for another flavour.

`--shipped FILE` reads another library's header in place of the set's. Every command that takes `--corner`
(intake, char, liberty, char-report, audit, audit-report and paths) refuses a name that the kit lacks before it
reads or writes anything, for example `tla intake --corner nokit`, and so do intake, char, liberty and char-report
for `--flavour nokit`. Each set's files go to build/cells/CORNER, build/char/CORNER and build/lib/CORNER, with the
flavour in every cell name. The header of an R set is build/cells/CORNER/header.json, and those of the L and SL
sets are header_L.json and header_SL.json beside it. The study and the timed-path gate run on the R flavour.

Each arc is measured from a set state: the storage nodes start at the state that a clocked write then confirms,
and one transient measures both output edges. The decks differ by arc:

| arc | set state | measured edges |
|---|---|---|
| flop CLK to QN or Q | the clock pulsed once with the capture pin at the value that leaves the output low | the capture pin moves, then the active clock edge; twice, once for each output edge |
| latch CLK to Q | the latch opened and closed once, so it is closed with Q low | D moves while the latch is closed, so that the opening edge moves Q; twice |
| latch D to Q | the latch opened at the write and left open | D rises 370 ps after the opening edge has ended and falls once Q has settled, so the opening edge never sets the delay |
| clock gate CLK to GCLK | ENA and SE held at a side state, which the internal latch takes while CLK is low before the first edge | CLK rises and falls |

The clock gate's table is the slowest of the three side states that let the clock through (ENA1_SE0, ENA0_SE1,
ENA1_SE1). Its library carries the internal latch as a statetable over CLK, ENA and SE and an internal pin IQ,
with GCLK's state_function "CLK & IQ".

The input is a straight ramp whose 10-90% time, by the shipped header's thresholds and slew derate, is the index_1
value. index_1 runs from 5 to 320 ps and index_2 from max_capacitance/64 to max_capacitance, in x2 steps. Every
midpoint of the grid is simulated too, and where the table misses it by more than 2.5% and 1 ps, the grid gets
that point (at most two rounds). Each measured edge is held for 200 ps plus 12 ps per fF of load, and the output
must then lie within 2% of its rail. A run whose output has not settled runs again with twice that allowance, at
most twice, under a name ending in _settle2 or _settle4 (DLLx1 at ss needs it at its largest loads). Pin
capacitance is charge over swing on a 20 ps ramp, with the cell held in the state that its first arc's deck
writes. ngspice runs with one thread, one run folder per worker, and a rerun reads
the folders whose deck and inputs are unchanged instead of running them again.

signoff judges each flavour in a configuration of its own, because it judges every cell of a configuration at
every corner the configuration lists: signoff/asap7_seq_r.toml the R libraries of liberty/tt, liberty/ss and
liberty/ff (CELL_ASAP7_75t_R.lib), and signoff/asap7_seq_l.toml and signoff/asap7_seq_sl.toml the L and SL ones (or
build/lib, with `-D libs=build/lib` as `make audit` runs them). Each is judged against fresh ngspice runs of the
same prepared netlists, each corner at its own process, supply and temperature, and against the shipped tables of
its own set. Each configuration holds its part of the sample's committed libraries equal to build/lib, and the R
configuration plants two faults, which the L and SL sets share the code of:

| fault | patch | build | caught by |
|---|---|---|---|
| F4 | CLK to QN's output edge swapped in the characteriser | tests/faults/liberty_build.sh rewrites the tt libraries from the copied measurements | arcs:DFFHQNx2_ASAP7_75t_R/tt/delay/CLK-QN/fall/between |
| F6 | the ss corner given the model card 7nm_TT.pm in the kit's table | tests/faults/corner_build.sh characterises DFFHQNx2 afresh at ss and rewrites its ss library | arcs:DFFHQNx2_ASAP7_75t_R/ss/delay/CLK-QN/rise |

`make fault-libs-test` holds each fault build to rewriting the libraries of the `libs` it is given, and only those.
The F4 build rewrites only the R libraries at tt, the ones its configuration judges.

| configuration | verdict | arcs items | kit median error at tt, ss, ff |
|---|---|---|---|
| signoff/asap7_seq_r.toml | SIGNOFF PASS, F4 and F6 caught | 237 of 237 | 3.86%, 5.54%, 2.65% |
| signoff/asap7_seq_l.toml | SIGNOFF PASS | 237 of 237 | 2.89%, 4.57%, 2.07% |
| signoff/asap7_seq_sl.toml | SIGNOFF PASS | 237 of 237 | 2.21%, 3.52%, 1.65% |

The table was made by `signoff run` of each configuration on the committed libraries at commit b267003. No set,
cell or arc missed, so all 54 libraries are written whole. The kit median is the median error of the delays and
slews against the shipped tables of the same set, and signoff bounds it at 25%.
A flip-flop's table is the slowest over its side states: SDFHx1 is measured with SE low and D capturing (SI at 0
and at 1) and with SE high and SI capturing (D at 0 and at 1).

`make yosys-read` has Yosys read the committed libraries of each corner in one session, the 18 libraries of the three
flavours together (the corners' libraries hold cells of the same names, and the flavours' cells have names of their
own), and `tla check yosys` fails on any warning or error in its log, on a library it did not
read and on a script cut short. signoff's own Yosys read passes whatever Yosys printed, so this step is what holds
the libraries to no warning.

### What a run refuses

A run over 20,000 time points fails, and so does one whose log holds an error line of ngspice's or whose output
has not settled. Such a folder is never kept as finished. Folders named ID.tmp.PID that a stopped run left behind
are removed by the next run once their process has ended.

`tla intake` holds the shipped header to what its values mean, and refuses a value at its line of the shipped
library. Every threshold must lie strictly between 0 and 100%, each slew's lower threshold under its upper one,
slew_derate_from_library over 0 and at most 1, and nom_voltage within the kit's supplies, 0.63 to 0.77 V (the
supplies of the kit's ss and ff libraries, 0.7 V less and plus 10%). `tla char` checks every cell it is asked for
(its prepared netlist and max_capacitance) before the first run, and removes the cells' earlier results before
its runs start, so that a run that fails leaves nothing for `tla liberty` to take.

Every CSV file that tla writes and reads back (measurements.csv, pin_caps.csv, grid.csv, between_misses.csv,
summary.csv, each run folder's figures.csv, elmore.csv, measured.csv, arrivals.csv) ends in a line that counts its
rows and carries the SHA-256 of the text above it, for example `# end: rows 588, sha256 3f2a…`. A file that was
cut, shortened or added to is refused at the line where it ends. The design's own inputs
(tests/cases/designs/*.csv), which no step of tla writes, have no such line.

### Runs on other hosts

To spread the runs over many hosts that share the file system, run `tla char --plan jobs.txt`. It writes each run
folder (deck, .spiceinit and the list of files it reads, all by absolute path) and one `ngspice -b` command a line
in jobs.txt. Run the lines with GNU parallel (`parallel --sshloginfile HOSTS < jobs.txt`) or a job array, then
`tla char --collect`, which refuses a folder whose deck or inputs changed since it was planned. Where the
between-point check adds points, plan and collect once more. A planned run whose output has not settled fails
the collect by name, because only a local run doubles the settling allowance.

## The timed-path gate

The written libraries are gated on whole timed paths, every path at input slews of 10 and 80 ps. Two designs
serve it. tests/cases/designs/paths_block, a small block that ties all six cells together, is the gate of R/tt.
tests/cases/designs/paths_groups, six independent groups of paths, one a cell, is the gate of every set. Each
design's README describes its groups or blocks, the stimulus and the pairing.

In both, Yosys maps the design (`read_slang`, `clockgate -liberty`, `dfflibmap -liberty`, `opt`) onto the set's
committed libraries, and a generic cell left in the mapped netlist is an error. OpenSTA, with its default delay
calculator, reads the libraries, the mapped netlist and the committed SPEF with no warning and lists every path
with `report_checks -unconstrained`. ngspice simulates the same netlist with the prepared transistor netlists, the
corner's model card, supply and temperature, and the same R and C, from a set state (decks/path.sp). Each path is
paired with the event that launches it, and every pin after the launching port must reach its edge within 10% of
ngspice's arrival. A pin's edge is looked for from the launch until the next event that moves a port in the pin's
fan-in, because no other event can move it. The wires, stimulus and pairing are the same at every set.

### Every set: paths_groups

`make paths-groups` runs `tla paths groups` at each set of GROUPS_SETS (all nine, `R/tt` to `SL/ff`), and a set is a flavour
(R, L or SL) and a corner. The set table (kit_set) gives the set's cell names, prepared netlists, header and model
card, and the libraries are the set's files in liberty/CORNER. Each
group is mapped onto its own cell's library alone, lists its paths in its own OpenSTA session (sta/groups.tcl)
and runs as its own small ngspice transient, so the twelve runs of a set (six groups, two slews) spread over the
workers. The input ports take ideal ramps and reach their pins with no wire. Every arc and output edge of the
set's libraries (16 at R) must lie on a path that OpenSTA lists, and one that does not fails the step as a pin
past 10% does, after every set has run. The step ends with each set's worst error, its pin, path, slew and group.
The mapped groups, the logs, the run folders, arrivals.csv and the step's log (gate.log) stay in
build/paths_groups/FLAVOUR/CORNER.

| set | paths | pins | worst error | at pin | on path | slew | time |
|---|---|---|---|---|---|---|---|
| R/tt | 64 | 144 | +0.99% | second/D | clk^ first/CLK^ first/QNv second/Dv (SDFHx1) | 10 ps | 13.8 s |
| R/ss | 64 | 144 | +1.10% | open/D | clkv _0_/CLKv _0_/Q^ open/D^ open/Q^ q2^ (DLLx1) | 10 ps | 13.2 s |
| R/ff | 64 | 144 | +1.54% | open/Q | clkv _0_/CLKv _0_/Qv open/Dv open/Qv q2v (DLLx1) | 10 ps | 13.8 s |

The paths and pins count both slews, and the time is that of `tla paths groups` on two workers. The table was made
by `taskset -c 2,3 make paths-groups JOBS=2` at commit ccdc847, which took 42.9 s of wall time for the three sets,
and every set passes. Each latch group holds its second latch transparent through its own port en_open. The first
measurement (commit 1e8b3e6) tied that enable to a constant, which OpenSTA 3.1.0 answers with no wire delay
behind the latch, and R/ff missed at q2 (-11.26%). The two latch groups were revised once for this, and the
design's README gives the figures before and after in "Revision after the first measurement".

At commit 5a3bdd5, `taskset -c 2,3 make paths-groups JOBS=2` ran all nine sets in 128 s; the R sets read as above,
and the L and SL sets, 64 paths and 144 pins each, read:

| set | worst error | at pin | on path | slew | time |
|---|---|---|---|---|---|
| L/tt | +1.33% | _0_/Q | clkv _0_/CLKv _0_/Q^ open/D^ open/Q^ q2^ (DLLx1) | 10 ps | 13.7 s |
| L/ss | +1.23% | _0_/Q | clkv _0_/CLKv _0_/Q^ open/D^ open/Q^ q2^ (DLLx1) | 10 ps | 13.9 s |
| L/ff | +2.23% | open/Q | clkv _0_/CLKv _0_/Qv open/Dv open/Qv q2v (DLLx1) | 10 ps | 12.5 s |
| SL/tt | +1.85% | open/Q | clkv _0_/CLKv _0_/Qv open/Dv open/Qv q2v (DLLx1) | 10 ps | 13.2 s |
| SL/ss | +1.09% | open/Q | clkv _0_/CLKv _0_/Qv open/Dv open/Qv q2v (DLLx1) | 10 ps | 13.5 s |
| SL/ff | +2.83% | open/Q | clkv _0_/CLKv _0_/Qv open/Dv open/Qv q2v (DLLx1) | 10 ps | 12.9 s |

signoff/paths_groups_r.toml, paths_groups_l.toml and paths_groups_sl.toml hold each set's counts and the 10% bound;
`make signoff-paths-groups` gave SIGNOFF PASS for all three at 5a3bdd5.

A cell whose library is absent at a set leaves out its own group. The gate then needs the row
`tla:paths:CELL/CORNER` in signoff/pending, prints the group's paths as not timed, and gates the other groups.
`tla paths groups --plan` prints which groups a set gates. signoff/paths_groups_r.toml runs the gate once a corner
at flavour R (its bench takes the corner from SIGNOFF_CORNER and the flavour from PATHS_FLAVOUR) and holds
timed_paths, timed_pins and arc_edges to their full counts, arc_edges_uncovered to 0 and path_error_max_pct to 10%
at each. Its copies for L and SL differ only in PATHS_FLAVOUR.

### R/tt: paths_block

`make paths` runs the gate on paths_block at each corner of PATHS_CORNERS (`tt`), and signoff/paths.toml holds its
figures at tt (timed_paths and timed_pins to their full counts, path_error_max_pct to 10%). The mapped netlist, the
logs, the run folders, arrivals.csv and gate.log stay in build/paths/CORNER.

| corner | paths | pins | worst error | at pin | on path | slew |
|---|---|---|---|---|---|---|
| tt | 68 | 180 | +5.22% | scan/CLK | clk_ff^ scan/CLK^ scan/QN^ q_scan^ | 10 ps |

The paths and pins count both slews. The table was made by `make paths` at commit 31202c3.

Every input port of paths_block is driven through a written cell in both tools, as in a timing testbench: ICGx3
(enabled) on the clock ports and DHLx2 (transparent) on the data ports, listed in
tests/cases/designs/paths_block.drive.csv. In ngspice the stimulus ramps the driving cell's input, and in OpenSTA
sta/paths.tcl sets `set_driving_cell` with the run's slew as its input transition. Every arrival is measured from
the 50% crossing of the driving cell's input. OpenSTA's port arrival leaves out the driving cell's delay at zero
load, because an SDC input delay is taken to include it, so `tla paths run` reads that delay from OpenSTA's own
`report_dcalc` of an unloaded instance (sta/drives.tcl) and adds it to every arrival after the path's start.

## Cells driving trees (the study)

`tla audit` takes every cell that the catalogue marks as characterised, with its library in liberty/tt, and
drives every tree of tests/cases/rc through each arc of the cell, at input slews of 10 and 80 ps. It also drives
each tree from its own input port by an ideal ramp at the same slews (the port rows, below). For each output edge
it writes the arrival at every sink (input 50% to sink 50%) as each predictor gives it and as ngspice simulates
it:

| predictor | how |
|---|---|
| P1 | the written library's cell_rise or cell_fall at the tree's C_total, by tla's own bilinear lookup, plus ln(2) * T_D of the sink |
| P2 | OpenSTA with its default calculator, dmp_ceff_elmore, reading the library, a Verilog netlist (the cell as u1, one output port per sink) and the tree's SPEF with the driver rewritten as u1's output pin |
| dmp_ceff_two_pole, arnoldi | OpenSTA as for P2, with that calculator |
| P3 (ngspice) | the prepared cell netlist driving the tree's R and C and the sink pin capacitors, on the characteriser's stimulus from a set state; the slowest side state of the arc at each sink |
| P4 | P1 with the sink's step 50% delay from its two-moment wire model (wire.csv) in place of ln(2) * T_D |
| P4_played | the wire model's transfer part carried in P3's own run, sensing the driver pin: its arrival at the sink's port |

P4 and P4_played are the cells' rows alone, and a tree has them only when build/wire (`--wire`) holds its model
with a transfer part: a model that the playback left out, or one with a refused sink, gives none, and `tla audit`
names such a tree as it starts. The study reads build/wire/wire.csv, so you run `make wire` or `make playback`
before it (`make audit` does). The transfer part draws no current, so P3's arrivals are those of a run without it,
to within ngspice's step control on the two slowest trees (above, under the playback). Carrying it took CI's sample
(`taskset -c 6,7 make audit-sample JOBS=2`) from 186 s at main's b7dd698 to 205 s at 9a78b50 with every tree's
model written.

Every arrival is kept at the driver pin too, so each miss splits into a driver part and a wire part.
findings.csv has one row per driver, arc, edge, tree, sink, slew and predictor with the arrival, ngspice's, the
error in ps and %, the sign (optimistic when the prediction is earlier than ngspice), the part that carries more
of the error, acausal and over_max_cap (the tree's C_total is over the pin's max_capacitance in the shipped
library). A predictor holds at a sink within 10%. The study gates nothing: its misses are findings, while a sink
that cannot be simulated or measured fails the step.

`make audit-study` runs the whole study (also part of `make audit`), and `make audit-reports` copies its report
and plots to reports/ (it runs nothing, and refuses when a report is missing). CI runs `make audit-sample`: every cell and arc and the port, two trees a family (rc1 alone
for the single family) and one slew of 80 ps, with the list written in the Makefile, always at R/tt. You can run a part of the
study with `--cell`, `--tree`, `--slew` and `--no-port` (doc/commands.md lists them). Such a run writes to
build/audit-subset unless you give `--out`, so the main job's build/audit is never overwritten by a subset.

`tla audit` prints where it wrote findings.csv, and says so when it replaced one. `tla audit-report` writes the
report and one SVG plot per predictor beside it. Its first line names the command, the git commit of the work
tree and the ngspice and OpenSTA versions, and `--made-by` gives your own line instead. The report gives, per
predictor and tree family and per cell and arc, the share within 10% and the worst miss in % and ps. It lists the
trees where P1 or P2 breaks and those where both hold, the acausal rows per predictor with the worst of them, a
histogram of each predictor's error (bins of 2.5% from -25% to +25%, the end bins clipped), Spearman's rank
agreement of each predictor's wire delays with ngspice's, where the second moment mends Elmore (P4 beside P1, by
family and by tree, with P4_played's share), and the port's section, with how the Elmore bound
(T_D >= t50) and ln(2) * T_D stand against ngspice's t50 at each slew.

### The study at every set

A set is a flavour at a corner. `tla audit --flavour F --corner C` (R and tt by default) drives the trees from
that set's written libraries (LIBS/C/CELL.lib with the flavour's suffix in the cell name, liberty/ unless you give
`--libs`) and from its prepared netlists in build/cells/C, with the corner's model card and the supply and
temperature of the set's header (header.json for R, header_F.json for the others). The R flavour keeps
build/audit/C, and every other flavour writes build/audit/F-C, so no two sets share a folder. Each set's folder
holds findings.csv and run.csv beside it, with the study's wall time, ngspice and OpenSTA CPU, workers and counts,
as `tla audit` also prints them.

The study refuses a run of the wrong set before it starts. Every cell deck must include the set's model card and
the prepared netlist and no other card, at the set's .temp and supply. Every library must carry the set's
nom_voltage and nom_temperature. Every OpenSTA session prints the operating point that it took from its library,
which must match the set's within OpenSTA's single precision. `tla audit-report` names the set in its title, from
the folder of findings.csv or from `--flavour` and `--corner`, and refuses rows of a cell of another flavour.

`make audit-study` (and `make audit`) run the study at R/tt alone, unless you give CORNERS or FLAVOURS. With
either, they run it at every set of the two lists (FLAVOURS is R and CORNERS is tt ss ff by default), each with
its own intake and report, and `make audit` then runs signoff once per flavour (signoff/asap7_seq_r.toml,
_l.toml, _sl.toml) over the libraries it wrote. `make audit-reports` copies R/tt's report to reports/audit-tt.md,
as before, and every other set's to reports/audit-FLAVOUR-CORNER.md. `AUDIT_LIBS=build/lib` makes the study read
the libraries that `make lib` has just written in place of the committed ones.

`tla audit-sets --findings A --findings B ...` writes the summary over the sets, build/report/audit-sets.md. Each
set is read from its own folder, and its run.csv must name the same set and count the same rows. For each
predictor and set the summary gives the share within 10% of all sinks and of the sinks within max_capacitance,
the worst miss with its sign, part and place, and Spearman's rho of the wire delays, all by the same functions as
the set's own report. For each tree family and set it gives the trees where P1 or P2 breaks, with both shares and
worst misses. For each flavour run at ff and at ss, it lists the cells, arcs and trees whose worst miss is largest
at either corner, with the miss at ff, tt and ss and the move from ff to ss. Its last table gives each set's time
and CPU and their sum. The port's rows, which drive the trees with no cell, are left out of the summary.

The committed reports/audit-sets.md and the nine per-set reports come from one `make audit CORNERS="tt ss ff"
FLAVOURS="R L SL" JOBS=6` on a fresh clone at commit 499d406, which took 62 min on six cores: 54 libraries
characterised afresh, the nine studies (1200 ngspice runs and 2160 OpenSTA sessions each, 2529 s of wall time,
14059 s of ngspice CPU and 827 s of OpenSTA CPU in all) and signoff of each flavour, all three SIGNOFF PASS. CI's
sample of the study stays at R/tt.

### How the sessions and runs are set up

Each OpenSTA session reads one tree at one slew with one calculator, set before read_spef, and reads no SDF.
The clock is defined on the cell's clock pin. A latch's D to Q arc is launched by set_input_delay 1000 ps after
the edge that opens the latch, so that the arrival OpenSTA gives at Q is the data's and not the opening edge's.
Because OpenSTA takes a port's load from set_load and not from the SPEF's *L, the sink pin capacitances are set
with set_load -pin_load, and every session's load is held to the tree's. OpenSTA keeps capacitance in single
precision, so its wire capacitance and total load, printed to 9 decimals, must lie within (n + 2) * 2^-24 of the
tree's sum of n values, relative, and half of the last printed decimal. The SPEF that OpenSTA reads is written
with every value exact (the shortest text that reads back as the same double), read back by tla and held to the
tree bit for bit, and ngspice simulates that same tree. Your own SPEF may carry 17 significant digits and a node
of several *CAP lines, which are summed.

The ngspice runs reuse the characteriser's plans and run folders. Each run holds the inputs still for six times
the tree's largest T_D before the first measured edge, and spaces the edges so that every sink settles to within
2% of its rail, so that a slow sink starts each edge from its rail. A tree whose largest T_D is over 100 ps runs
with a largest step of T_D / 50 and a 2 ps step around every input edge, where the cell switches. A run over
40,000 time points fails, as does a sink that does not start or settle at its rail. This step control is kept
because every cheaper one tried moved some arrival of the CI sample by more than 0.1 ps against it, and
`tla audit-compare` holds two runs of the study to such a limit at every arrival. The same comparison puts the
present control up to 43 ps (0.65%) from a converged run on the slowest sinks of wide_300_w2. doc/study_step.md
gives the runs.

### Acausal arrivals

A predicted arrival before the input's 50% (acausal before_input) or before the driver pin's own arrival, a
negative wire delay (acausal before_driver), is no circuit's response: OpenSTA's dmp_ceff_two_pole gave -48,238 ps
on wide_300_w2. Such rows are counted apart from the ordinary misses, in the report and at the end of `tla audit`
(audit_acausal_PREDICTOR), and stay out of every worst-miss column.

### The port as a driver

Every tree is also driven at its input port `in` by an ideal ramp whose 10-90% time is the slew, by the header's
thresholds as for the cells' stimulus. ngspice simulates the tree as read from its SPEF, with a rising and a
falling ramp from the operating point (Gear integration at reltol 1e-7). OpenSTA reads the tree's Verilog and
SPEF with its three calculators, set_input_transition on `in` and a Liberty file with the header's units and
thresholds and no cell. P1 is ln(2) * T_D with no driver part. These rows have cell `port`, arc `in-sink`, side
state `ramp`, a driver pin at 0 ps and no max_capacitance (written as 0). `--no-port` leaves these rows out.
Measured by `tla audit --cell port --workers 3` at commit 71e28a3, all 40 trees at both slews took 160 RC runs and
240 OpenSTA sessions, 4.5 s on three cores. OpenSTA's default calculator, and arnoldi too, gives ln(2) * T_D at
the port whatever the slew, while ngspice's t50 moves from ln(2) * T_D towards T_D as the ramp grows: on chain_12
it is 0.76 T_D at 10 ps and 0.95 T_D at 80 ps, so P2 misses by -8.6% and -27.0%.

## Mutation runs

`tools/mutants.py --seed N --count 30 FOLDER...` measures how much of the code the tests hold. From the seed it
draws places in the named folders' .cpp files where one operator (`<` and `<=`, `==` and `!=`, `&&` and `||`, `+`
and `-`, `*` and `/`, a `!` dropped, `true` and `false`) or one constant (an integer plus one, a decimal doubled)
can change. Each mutant is built incrementally in a scratch copy (/tmp/tla-mutants) and run against ctest and the
quick make targets proof, sdf, sta-read and yosys-read. It is caught when a test or a target fails and survives
when all pass, and one that does not compile is drawn again. The run prints each mutant's outcome, the score and
the survivors. The checked twin of the unit tests is left out unless you pass `--with-checked`. One mutant takes
about 40 s on two cores.

## What is not met yet

signoff/pending is the one list of unmet figures and unbuilt parts, and CI prints it. doc/design_review.rst maps
each finding of the design review to its test or run.

An accuracy gate never stands on that list: `make pending-gates`, the last step of `make check`, fails when a row
of the moment checks (elmore:spec, second_moment:spec), the timed paths (paths:spec, paths_groups_FLAVOUR:spec) or
the libraries' arcs and kit median (asap7_seq_FLAVOUR:arcs, :reference) stands there, and on a row it cannot read
(tools/pending_gates.sh, tested by tests/tools/pending_gates_test.sh). A model that misses is left out of what is
written and stands there by name with its measured error: the playback's trees (tla:model:two_moment) and the count
of sink edges they leave unjudged (wire_playback:spec:wire_model_sinks).
