# Review table

One row per finding of the design review of the architecture (D1…D10), with the test or run that covers it in
this repository, or the part still to be built. State as of the commit that last changed this file; the figures
named come from `make check` at commit a0e080b (34 trees, ngspice-45).

| finding | what it guards | test or run | state |
|---|---|---|---|
| D1 SPEF reader fault invisible to the proof | the proof simulates NAME.sp, written beside NAME.spef from one in-memory tree, so a reader fault shows as a moment miss | unit tests SpiceRc.ReaderValuesEqualTheCommittedSpiceOnEveryCase, Cases.CommittedSetEqualsTheGenerator; fault F3 (`[[fault]]` F3_spef_c_x1000, says `miss moment chain_12/s1:`) in `signoff run signoff/elmore.toml` | covered for release 1; F3's SDF catch is release 2 (pending tla:fault:F3_sdf) |
| D2 ln(2) enters no moment and no SDF value | the rc1 check reads t50_est and t1090_est from elmore.csv | unit tests ProofCheck.DroppedLn2IsCaughtAtRc1, ProofCheck.SingleRcJustPastOnePercent; fault F2 (says `miss single_rc_t50 rc1/s1:`) | covered |
| D3 names disagree across SPEF, Verilog, SDF and signoff's netlist path | committed trees are port-named; OpenSTA reads every SPEF with its Verilog, any warning fails; corner names tt/ss/ff in every path | `make sta-read` (35 of 35 read, 0 warnings); unit tests StaLog.*; the per-cell SPEF rewrite (*I u1:QN) and its *CAP/*RES test come with `tla audit` | partly: the per-cell rewrite is release 2 (pending tla:audit:P2) |
| D4 prepared netlist cannot be simulated | intake copies the block and its PM_ subckts, renames devices to N*, drops W=, proves the file by a one-point run | comes with `tla intake` | not built yet (pending tla:intake:asap7_seq) |
| D5 F4 seen only at the ends of the load axis | load axis to max_capacitance; F4 swaps the characteriser's edge; `--only arcs,faults` tried early; a 'tool:' row and an own check if signoff misses it | comes with `tla char` and signoff/asap7_seq_r.toml | not built yet (pending tla:fault:F4) |
| D6 one load axis leaves legal loads ungated | index_2 per cell to max_capacitance; gated_sinks held by a spec row | comes with the audit | not built yet (pending tla:audit:timed_path_gate) |
| D7 the proof's step rule breaks time and memory | per-tree t_r and tstop, ngspice's own step control, a count cap on time points per tree | unit test ProofOutput.TreeOverTheCapIsUnmeasured; the proof step's time printed by .ci/run (`step proof`) | covered |
| D8 free operating point costs up to 140 times more | every deck from a set state; a count of time points per deck | comes with `tla char` | not built yet (pending tla:char:DFFHQNx2_ASAP7_75t_R) |
| D9 a copied CMake folder compiles nothing | each fault build configures build/fault in the copy, ccache under build/ | ctest FaultBuild.CompilesThePatch (tests/faults/build_test.sh: F2 planted changes elmore.csv, an unpatched copy does not); signoff's faults check 3 of 3 | covered for F1–F3; F4 comes with release 2 |
| D10 budget rows on the bare grid; R3 times nine | 3×3 constraint grid as the product's; CI's R3 sample; step times printed | .ci/run prints each step's time (tools/time_steps.sh) | partly: the cell rows are not built yet (pending tla:budget:constraints, tla:corner:*, tla:flavour:*) |
