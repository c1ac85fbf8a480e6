# Command reference

Every step of the project is a subcommand of build/cmake/tla, and each one reads files and writes files. The
README describes what the steps are for. `tla COMMAND --help` prints a command's options with their defaults, and
`tla --help` lists the commands.

## Steps

| step | writes |
|---|---|
| `tla trees --seed 1 --out DIR` | NAME.spef, NAME.sp and NAME.v of every case tree (the committed set is tests/cases/rc) |
| `tla elmore --check --cases DIR` | build/elmore/elmore.csv: T_D, T_int, T_ext, t50_est, t1090_est, m2 per sink; MNA cross-check |
| `tla prove --cases DIR` | build/proof/measured.csv: m1, m2, t50, t10-90 per sink from one ngspice session, each row naming its deck and the SHA-256 of that deck and of NAME.sp |
| `tla check proof --cases DIR` | the moment, second-moment, bound and single-RC checks, with the figures signoff reads, and a line naming the checks that ran; a row whose NAME.sp or deck changed or is gone counts as unmeasured |
| `tla check sta` | OpenSTA's read of every tree's SPEF and Verilog, any warning a failure |
| `tla sdf --cases DIR --out DIR` | build/sdf/NAME.sdf: one INTERCONNECT from the driver to each sink, T_D for rise and fall, TIMESCALE 1ps |
| `tla check sdf` | every SDF value against the proof of its sink (at least t50, within 1% of m1) and OpenSTA's log of sta/read_sdf.tcl, with the figures signoff reads |
| `tla report` | build/report/elmore.md and its SVG histograms, with m2 and D2M beside T_D (committed copy: reports/elmore-proof.md) |
| `tla wire --check --cases DIR --out DIR` | build/wire/TREE.sp (the π load TREE_pi and the transfer part TREE_transfer), wire.csv (each sink's r, model, parameters, step t50 and t10-90, root-search iterations and D2M) and pi.csv; each refused sink (r < 3/4) on a line of its own; `--check` holds every π model's y1, y2 and y3 to MNA |
| `tla playback --corner CORNER` | build/playback/CORNER/: run folders TREE/full (DFFHQNx2 CLK-QN at 80 ps on the full tree, the transfer part sensing its driver pin) and TREE/pi (on the π load), models/TREE.sp (the model judged), sinks.csv and trees.csv; each figure's worst with its tree, sink and edge, then transfer_delay_ratio_max, transfer_slew_ratio_max, driver_ratio_max, model_arrival_ratio_max, model_slew_ratio_max, sinks_judged and trees_left_out as `name = number`; a tree that misses is named on a `left out` line and its build/wire/TREE.sp becomes TREE.sp.left_out |
| `tla spice --spef FILE --out DIR` | NET.sp of every net of your own SPEF, in the SPICE node names that `tla prove` asks ngspice for |
| `tla bench` | the Elmore walk's nodes per second, and the time from SPEF text to T_D of a 1M-node SPEF (one net, and 10,000 nets) beside OpenSTA's read_spef of the same file (build/bench; `make report` prints both) |
| `tla intake --flavour FLAVOUR --corner CORNER` | build/cells/CORNER/CELL.sp for every catalogue cell found in the flavour's kit netlist, named with the flavour's suffix and each proven by a one-point ngspice run on the corner's model card; the header of the set's shipped SEQ library with max_capacitance and the LEF area (header.json for R, header_L.json and header_SL.json for the others) |
| `tla char --flavour FLAVOUR --corner CORNER` | build/char/CORNER/CELL/: one run folder per grid point, measurements.csv, pin_caps.csv, grid.csv, between_misses.csv; `--plan JOBS` writes the run folders and a job list instead, `--collect` reads them once the jobs have run |
| `tla liberty --flavour FLAVOUR --corner CORNER` | build/lib/CORNER/CELL.lib, one whole library per cell (committed copies: liberty/CORNER, by `make libraries`) |
| `tla check yosys --log LOG LIB...` | Yosys's log of read_liberty -lib over the libraries: any warning, error or unread library fails |
| `tla check liberty LIB...` | every library read whole by tla's own Liberty reader, before an OpenSTA or Yosys session takes it |
| `tla char-report --flavour FLAVOUR... --corner CORNER...` | build/report/char.md: runs, wall time, ngspice CPU time and between-point error per cell and set, over the flavours and corners given (every one of the kit by default; committed copy: reports/char.md) |
| `tla paths map --corner CORNER` | build/paths/CORNER/mapped.v and yosys.log: tests/cases/designs/paths_block.v mapped by Yosys onto the corner's committed libraries, with no generic cell left |
| `tla paths wires` | tests/cases/designs/paths_block.spef: one local tree for each net of the mapped design, from seed 1 (committed once, before the gate was measured) |
| `tla paths run --corner CORNER` | build/paths/CORNER/arrivals.csv: each pin's arrival on every path that OpenSTA lists, against ngspice, at 10 and 80 ps; the gate's figures timed_paths, timed_pins and path_error_max_pct, and the corner's worst error with its pin, path and slew |
| `tla paths groups --flavour FLAVOUR --corner CORNER` | build/paths_groups/FLAVOUR/CORNER/: each group of tests/cases/designs/paths_groups mapped onto its own cell's committed library (GROUP/mapped.v, yosys.log), OpenSTA's logs, one ngspice run folder a group and slew, and arrivals.csv; the gate's figures (listed_paths, timed_paths, timed_pins, path_error_max_pct, arc_edges, arc_edges_uncovered, groups_gated, groups_left_out) and the set's worst error with its pin, path, slew and group. `--plan` prints which groups are gated and which are left out, `--list` prints every path that OpenSTA lists and the arcs on no path, and `--write-wires` writes each group's GROUP.spef from its seed (committed once, before the gate was measured) |
| `tla audit --flavour FLAVOUR --corner CORNER` | build/audit/SET/CELL/TREE/ and build/audit/SET/port/TREE/: the tree's SPEF and Verilog for each driver, OpenSTA logs, ngspice run folders; build/audit/SET/findings.csv and run.csv (the set's time and CPU). SET is CORNER for R (build/audit/tt) and FLAVOUR-CORNER for the others (build/audit/L-tt). A run of chosen cells, trees or slews writes to build/audit-subset unless you give --out |
| `tla audit-report` | build/report/audit.md and one SVG plot per predictor beside it, from findings.csv, titled with the set of the findings (committed copies: reports/audit-tt.md and reports/audit_*.svg for R/tt, reports/audit-FLAVOUR-CORNER.md for the other sets, by `make audit-reports`) |
| `tla audit-sets --findings FILE...` | build/report/audit-sets.md: the summary over the sets whose findings.csv you give, each with run.csv beside it, and each set's time and CPU printed (committed copy: reports/audit-sets.md) |
| `tla audit-compare --reference DIR --candidate DIR` | nothing: every simulated arrival of two runs of the study side by side, the largest change and where, exit 1 past `--limit-ps` (0.1); `--skip-predictor NAME` leaves that predictor's findings out of both runs, for a reference that predates it |

Every command that takes `--corner` (tt by default) accepts tt, ss and ff, the corners of the kit, and refuses any
other name before it reads or writes anything. `--flavour` (R by default) of `tla intake`, `char`, `liberty`,
`char-report`, `audit` and `paths groups` accepts R, L and SL, the kit's flavours, in the same way. With the
corner, it selects the set in the kit's set table, and `tla paths groups` takes the set's cell names, prepared
netlists, header (header.json at R, header_L.json and header_SL.json otherwise) and model card from it, and its
libraries from liberty/CORNER (DFFHQNx2_ASAP7_75t_L.lib). `tla intake --shipped FILE` reads the header of another
library in place of the set's, and `--lef FILE` another LEF in place of the flavour's.

## Make targets and their variables

| target | variable | effect |
|---|---|---|
| `make lib`, `make libraries` | `FLAVOURS` (`R` for lib, `R L SL` for libraries), `CORNERS` (`tt ss ff`) | the sets characterised, written and, by `make libraries`, copied to liberty/CORNER |
| `make lib-sample` | `SAMPLE_CELLS`, `SAMPLE_SETS` (`R/ss R/ff L/tt SL/tt`) | CI's fresh sample: DFFHQNx2, DHLx2 and ICGx3 of the R flavour at tt, and DFFHQNx2 at each set of SAMPLE_SETS |
| `make audit` | `FLAVOURS` (`R`), `CORNERS` | the main job; signoff judges build/lib in the configuration of each flavour |
| `make paths` | `PATHS_CORNERS` (`tt`) | the corners of the timed-path gate on paths_block, each printing its worst error and path |
| `make paths-figures` | `SIGNOFF_CORNER` (tt) | the gate on paths_block at one corner, as signoff/paths.toml's bench runs it |
| `make paths-groups` | `GROUPS_SETS` (all nine, `R/tt` to `SL/ff`) | the sets of the timed-path gate on paths_groups, each printing its worst error, path and group |
| `make paths-groups-figures` | `SIGNOFF_CORNER` (tt), `PATHS_FLAVOUR` (R) | the gate on paths_groups at one set, as the bench of signoff/paths_groups_r.toml (and its _l and _sl copies) runs it |
| `make playback` | none | the wire models (`make wire`) played back at tt; a tree left out is printed and the step goes on |
| `make playback-figures` | `SIGNOFF_CORNER` (tt) | the models written afresh and played back, as signoff/wire_playback.toml's bench runs it |
| `make audit-study`, `make audit` | `CORNERS`, `FLAVOURS` | the study at R/tt alone unless you give either; with either, at every set of FLAVOURS (R) and CORNERS (`tt ss ff`), with the summary over them, and `make audit` runs signoff once per flavour |
| `make audit-reports` | `CORNERS`, `FLAVOURS` | copies the reports of the same sets and the summary to reports/, running nothing |
| `make audit-study` | `AUDIT_LIBS` (liberty) | the folder of written libraries the study reads, LIBS/CORNER/CELL.lib |
| `make audit-sample` | none | CI's fixed sample of the study, at R/tt |

The checks exit with 0 when every figure holds, 1 when a check missed (the figures are still printed, for
signoff's spec rows) and 2 when an input is missing or garbled, a sink is unmeasured or a run failed.

## Options of tla audit

| option | effect |
|---|---|
| `--flavour FLAVOUR`, `--corner CORNER` | the set (R and tt): its libraries, prepared netlists, header, model card, supply and temperature |
| `--cell NAME` (repeatable) | only the drivers named: a characterised cell of the catalogue in the set's flavour (DFFHQNx2_ASAP7_75t_L), or `port`; any other name is refused before any run |
| `--tree NAME`, `--slew PS` | only those trees of --cases, only those slews |
| `--no-port` | no port rows |
| `--out DIR` | the folder; a run with --cell, --tree, --slew or --no-port writes to build/audit-subset unless you give it, so the main job's build/audit is never overwritten by a subset |
| `--wire DIR` | tla wire's folder (build/wire): wire.csv and each tree's TREE.sp, whose transfer part every cell run carries for P4_played; a tree whose model is left out or has no transfer part gets no P4 rows, and a missing wire.csv or model is refused |

`tla audit-report --made-by LINE` and `tla audit-sets --made-by LINE` give your own first line of the report in
place of the one they make from the command, the git commit and the tool versions. The report's title names the set
of its findings: the one that the folder holding findings.csv names (tla audit writes OUT/CORNER/findings.csv for R
and OUT/FLAVOUR-CORNER/findings.csv for the others), or `--corner CORNER` with `--flavour FLAVOUR` (R by default)
where that folder names no set. Findings of a cell of another flavour are refused. `tla audit-sets` takes each set
from its folder only.

## Options of tla char

| option | effect |
|---|---|
| `--corner CORNER` | the corner (tt); intake's build/cells/CORNER must hold its header and netlists |
| `--cell NAME` (repeatable) | only those cells; the default is every cell the catalogue marks as characterised |
| `--workers N` | parallel ngspice runs; 0 takes the cores the process may run on |
| `--max-points N` | the time points a run may take (20,000) |
| `--plan JOBS` | writes the run folders and a job list of one ngspice command a line, and runs nothing |
| `--collect` | reads the planned run folders once their jobs have run |

## Options of tla playback

| option | effect |
|---|---|
| `--cell NAME`, `--arc RELATED-PIN`, `--slew PS` | the driver, its arc and the input slew (DFFHQNx2_ASAP7_75t_R, CLK-QN and 80 by default); the arc must have one side state |
| `--tree NAME` (repeatable) | only those trees of --cases (every tree by default) |
| `--wire DIR` | tla wire's folder (build/wire); a model left out earlier, TREE.sp.left_out, is judged again and put back if it holds |
| `--libs DIR`, `--cells DIR` | the written library (for the settling allowance, as the study takes it) and intake's folder |
| `--out DIR` | the folder; the corner's files go to OUT/CORNER (build/playback/tt) |

It exits with 0 when every tree holds, 1 when a tree is left out or has no transfer part (the figures are still
printed) and 2 when an input is missing or garbled or a run failed.
