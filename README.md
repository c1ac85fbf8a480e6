# TopologyLoadAudit

Does lumped-capacitance Liberty plus Elmore delay still hold as a QA yardstick at 7 nm, on the RC trees that hang
off sequential cells? TopologyLoadAudit (`tla`) writes RC trees as SPEF, computes their Elmore delays, proves them
against ngspice, characterises ASAP7 sequential cells into Liberty and (in later releases) drives every tree from
every cell, saying per cell, arc, edge, tree and sink where Elmore holds against transistor-level ngspice and
where it breaks. C++17 with Eigen, Boost and GoogleTest; ngspice, OpenSTA and Yosys as they lie on the machine.

## The two commands

    make audit     # the main job on the default set: every tree, the Elmore engine, its ngspice proof, the report,
                   # the cells characterised into Liberty, and every cell driving every tree (the study)
    make check     # passes the tests: build, unit tests, the proof bench, OpenSTA reads, report, the cells
                   # characterised afresh, the study's fixed sample, signoff runs

`bash .ci/run` is what CI runs: it installs the Debian packages below (after `apt-get update`), then runs
`make check` with each step's time, and prints signoff/pending. It passes with an empty HOME.

## Tools the project needs

- `signoff` (on the machine, at /opt/signoff): the project's sign-off. `make check` runs
  `signoff run signoff/elmore.toml` and `signoff run signoff/asap7_seq_r.toml`. Its last line is the verdict:
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that what failed stands in signoff/pending.
- ngspice 45 (`ngspice -b`, run as a process, one thread a run), OpenSTA (`sta`), Yosys, the ASAP7 kit in
  $PDK_ROOT (/opt/pdk) and the ASAP7 platform of the flow in $FLOW_HOME (/opt/orfs/flow), where they lie.
- Debian packages, installed by .ci/run: cmake g++ make libeigen3-dev libboost-dev
  libboost-program-options-dev libgtest-dev ccache. Every package the project names was served; none stands
  in for another.

## Steps (each a subcommand of build/cmake/tla; each reads files and writes files)

| step | writes |
|---|---|
| `tla trees --seed 1 --out DIR` | NAME.spef, NAME.sp and NAME.v of every case tree (the committed set is tests/cases/rc) |
| `tla elmore --check --cases DIR` | build/elmore/elmore.csv: T_D, T_int, T_ext, t50_est, t1090_est, m2 per sink; MNA cross-check |
| `tla prove --cases DIR` | build/proof/measured.csv: m1, t50, t10-90 per sink from one ngspice session, each row naming its deck and the SHA-256 of that deck and of NAME.sp |
| `tla check proof --cases DIR` | the moment, bound and single-RC checks, with the figures signoff reads; a row whose NAME.sp or deck changed or is gone counts as unmeasured |
| `tla check sta` | OpenSTA's read of every tree's SPEF and Verilog, any warning a failure |
| `tla report` | build/report/elmore.md and its SVG histograms (committed copy: reports/elmore-proof.md) |
| `tla bench` | nodes per second of the engine on a generated tree of one million nodes |
| `tla intake` | build/cells/tt/CELL.sp for every catalogue cell found in the kit netlist, each proven by a one-point ngspice run; header.json with the shipped header, max_capacitance and LEF area |
| `tla char` | build/char/tt/CELL/: one run folder per grid point, measurements.csv, pin_caps.csv, grid.csv, between_misses.csv |
| `tla liberty` | build/lib/tt/CELL.lib, one whole library per cell (committed copies: liberty/tt, by `make libraries`) |
| `tla char-report` | build/report/char.md: runs, wall time and ngspice CPU time per cell (committed copy: reports/char-tt.md) |
| `tla audit` | build/audit/tt/CELL/TREE/: the tree's SPEF and Verilog for the cell, OpenSTA logs, ngspice run folders; build/audit/tt/findings.csv |
| `tla audit-report` | build/report/audit.md from findings.csv (committed copy: reports/audit-tt.md, by `make audit-reports`) |

## Cells

The cells are described in cells/asap7_seq.json: pins, function, the ff, latch or clock-gating group, the arcs with
their side states, and the storage nodes that a deck starts from. `make lib` runs intake, characterisation and
the Liberty writer for every cell the catalogue marks as characterised (DFFHQNx2, DFFLQx4 and SDFHx1 now), and
writes build/report/char.md with each cell's runs, wall time and ngspice CPU time; `make libraries` copies the
libraries to liberty/tt and the report to reports/char-tt.md. CI characterises a fixed sample afresh, one cell a
group (DFFHQNx2 for the flip-flops, `make lib-sample`), holds it equal to its committed library, and judges every
committed library. The cells not characterised yet are listed in signoff/pending.

Each arc is measured from a set state: the storage nodes start at the state that a clocked write then confirms,
and one transient measures both output edges. The input is a straight ramp whose 10-90% time, by the shipped
header's thresholds and slew derate, is the index_1 value. index_1 runs from 5 to 320 ps and index_2 from
max_capacitance/64 to max_capacitance, in x2 steps. Every midpoint of the grid is simulated too, and where the
table misses it by more than 2.5% and 1 ps, the grid gets that point (at most two rounds). Pin capacitance is
charge over swing on a 20 ps ramp. ngspice runs with one thread, one run folder per worker, and a rerun skips
the folders whose deck and inputs are unchanged. A run over 20,000 time points fails.

signoff/asap7_seq_r.toml judges liberty/tt (or build/lib/tt, with `-D libs=build/lib` as `make audit` runs it)
against fresh ngspice runs of the same prepared netlists, holds the sample's committed libraries equal to
build/lib/tt, and plants fault F4 (CLK to QN's output edge swapped in the characteriser). A flip-flop's table is
the slowest over its side states: SDFHx1 is measured with SE low and D capturing (SI at 0 and at 1) and with SE
high and SI capturing (D at 0 and at 1).

## Cells driving trees (the study)

`tla audit` takes every cell that the catalogue marks as characterised, with its library in liberty/tt, and
drives every tree of tests/cases/rc through each arc of the cell, at input slews of 10 and 80 ps. For each output
edge it writes the arrival at every sink (input 50% to sink 50%) as four predictors give it and as ngspice
simulates it:

| predictor | how |
|---|---|
| P1 | the written library's cell_rise or cell_fall at the tree's C_total, by tla's own bilinear lookup, plus ln(2) * T_D of the sink |
| P2 | OpenSTA with its default calculator, dmp_ceff_elmore, reading the library, a Verilog netlist (the cell as u1, one output port per sink) and the tree's SPEF with the driver rewritten as u1's output pin |
| dmp_ceff_two_pole, arnoldi | OpenSTA as for P2, with that calculator |
| P3 (ngspice) | the prepared cell netlist driving the tree's R and C and the sink pin capacitors, on the characteriser's stimulus from a set state; the slowest side state of the arc at each sink |

Each OpenSTA session reads one tree at one slew with one calculator, set before read_spef, and reads no SDF.
Because OpenSTA takes a port's load from set_load and not from the SPEF's *L, the sink pin capacitances are set
with set_load -pin_load, and every session's total load is held to the tree's C_total. The SPEF that OpenSTA
reads is read back by tla and held to the committed tree, and ngspice simulates that same tree.

The ngspice runs reuse the characteriser's plans and run folders. Each run holds the inputs still for six times
the tree's largest T_D before the first measured edge, and spaces the edges so that every sink settles to within
2% of its rail, so that a slow sink starts each edge from its rail. A tree whose largest T_D is over 100 ps runs
with a largest step of T_D / 50 and a 2 ps step around every input edge, where the cell switches. A run over
40,000 time points fails, as does a sink that does not start or settle at its rail.

Every arrival is kept at the driver pin too, so each miss splits into a driver part and a wire part.
findings.csv has one row per cell, arc, edge, tree, sink, slew and predictor with the arrival, ngspice's, the
error in ps and %, the sign (optimistic when the prediction is earlier than ngspice), the part that carries more
of the error and over_max_cap (the tree's C_total is over the pin's max_capacitance in the shipped library). A
predictor holds at a sink within 10%. The study gates nothing: its misses are findings, while a sink that cannot
be simulated or measured fails the step. The report gives, per predictor and tree family, the share within 10%
and the worst miss, names the trees where P1 or P2 breaks, and gives Spearman's rank agreement of each
predictor's wire delays with ngspice's.

`make audit-study` runs the whole study (also part of `make audit`), and `make audit-reports` copies its report
to reports/audit-tt.md. CI runs `make audit-sample`: every cell and arc, two trees a family (rc1 alone for the
single family) and one slew of 80 ps, with the list written in the Makefile.

## What is not met yet

signoff/pending is the one list of unmet figures and unbuilt parts; CI prints it. doc/design_review.rst maps each
finding of the design review to its test or run.
