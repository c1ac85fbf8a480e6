Design review: cases from the second reading of the plan
=========================================================

Cases that a second reading of the plan and the specification raised (nothing was simulated in that reading).
Each entry says what the case is, in this project's terms, and where it stands. The parts they bear on (cell
constraints, the cell-drives-tree audit, SDF) are not built yet, so no case could be simulated here; each holds
as arithmetic or as OpenSTA's documented behaviour, and each stands as a row of signoff/pending until its part
lands with a test.

1. Constraint criterion for latches and the clock gate
   A 10% push-out of clock-to-output delay defines setup and hold for the flip-flops only. For DHLx2 and DLLx1
   the delay follows D one for one while the latch is open, and a hold failure is a later wrong flip of Q; for
   ICGx3 a correct disabled run has no output edge at all. Rule for the constraint part: per group, flip-flops by
   CLK-to-Q push-out; latches by D-to-Q push-out and the right Q after the latch closes; the clock gate by GCLK
   push-out when enabled and a glitch limit on GCLK when disabled; every constraint run checks the final state.
   State: not built yet; pending row tla:char:constraint_criterion.

2. Timed-path gate at sinks where Elmore is expected to break
   OpenSTA's default calculator takes T_D as a sink's single time constant; behind a heavy shielded side branch
   the simulated arrival is far earlier, so a gate on that calculator would fail CI on exactly the breaks the
   study exists to report. Rule for the audit: the gate uses OpenSTA's arnoldi calculator at the same 10% on the
   same sinks; the default calculator's errors are findings, not a gate. State: not built yet; pending row
   tla:audit:timed_path_gate.

3. Constraint runs exceed their budget row
   The plan's own basis, 48 tables x 9 points x 12 runs x 0.7 s / 2 cores = 1,814 s, is 30 minutes against a
   12-minute row, and the R3 sample has no minutes in the sum. Rule: CI characterises constraints for a fixed
   list of cells that fits the budget, `make audit` all of them, the R3 sample gets its own row and the sum is
   added again when the constraint part lands. State: holds as arithmetic; pending row tla:budget:constraints.

4. SDF read with the other views replaces the wire delays P2 should test
   OpenSTA uses an annotated INTERCONNECT delay in place of its own calculation, so a session that reads the
   project's SDF reports T_D, not the calculator's result. Rule: read_sdf is checked in its own OpenSTA session;
   the P2, arnoldi and prima sessions read Liberty, Verilog and SPEF only. State: not built yet; pending rows
   tla:audit:P2 and tla:audit:sdf.

5. A timed-path miss outside the CI sample cannot fail CI
   If CI ran only a sample of the cell x tree audit, a gated sink outside it could miss by 15% with CI green,
   and the miss may not be listed because the gate is an accuracy gate. Rule: CI runs every gated cell, arc,
   edge, tree and slew (about 14 minutes), sampling only work that is no accuracy gate, and gated_sinks is held
   to the full expected count. State: not built yet; pending row tla:audit:timed_path_gate.
