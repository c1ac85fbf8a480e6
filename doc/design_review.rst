Design review table
===================

Each finding of the design review (D1 to D10), of its second reading (E1 to E12) and of the third reading, of
release 3's plan (G1 to G5), is listed with its failing case, its severity, the fix and the test or run that
covers it. Where the part is not built yet, the row says so and names its line in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - A SPEF reader fault that scales every capacitance also scales the proof deck made from the same reader, so
       the moment check still passes.
     - high
     - The generator writes NAME.spef and NAME.sp from one in-memory tree; the proof simulates NAME.sp.
     - Unit tests SpiceRc.ReaderValuesEqualTheCommittedSpiceOnEveryCase and Cases.CommittedSetEqualsTheGenerator;
       faults F3_spef_c_x1000 (moment check) and F3_spef_c_x1000_sdf (SDF check) in signoff/elmore.toml.
   * - D2
     - Dropping ln(2) from the 50% estimate moves no moment and no SDF value.
     - high
     - The rc1 check reads t50_est and t1090_est from elmore.csv; the SDF carries T_D, never ln(2)·T_D.
     - Unit tests ProofCheck.DroppedLn2IsCaughtAtRc1, ProofCheck.SingleRcJustPastOnePercent and
       Sdf.CarriesTdAndNotTheFiftyPercentEstimate; fault F2.
   * - D3
     - Names disagree across SPEF, Verilog and the netlist path that signoff resolves.
     - medium
     - Committed trees are port-named; intake writes build/cells/CORNER/CELL.sp with the flavour in the cell
       name, the path that signoff/asap7_seq_r.toml, _l.toml and _sl.toml name; corner names tt, ss, ff
       throughout.
     - `make sta-read` (every tree read with no warning); signoff's logic and arcs checks simulate
       build/cells/tt/DFFHQNx2_ASAP7_75t_R.sp. The study rewrites each tree's SPEF with *I u1:QN, u1:Q or
       u1:GCLK: unit tests AuditViews.RewrittenSpefHoldsTheCommittedTrees and
       AuditSim.EveryTreeReadWithNoWarningAndItsWholeLoad, and every OpenSTA session of `tla audit`. The rewrite
       carries every value exactly and reads back bit-equal, also from a SPEF of 17 significant digits with a node
       of two *CAP lines (tests/cases/spef/digits17): unit tests Spef.SeventeenDigitsRoundTripBitEqual,
       AuditViews.SeventeenDigitTreeReadsBackBitEqual and AuditCmd.SeventeenDigitSpefRunsThrough. OpenSTA's
       single-precision load is held to a float summation bound: AuditStaLog.FloatSumBoundJustInsideAndPast.
   * - D4
     - The kit's block keeps W= on every device and calls PM_ subckts defined outside it, so ngspice stops.
     - high
     - Intake copies the block and every PM_ subckt it calls, renames devices to N*, drops W=, raises the three
       1e-5 ohm straps to 1e-2 ohm and proves each file by a one-point run.
     - Unit tests Kit.PreparesTheBlockAndItsParasiticSubckts, Kit.RefusesAnAbsentCell and
       Kit.RefusesASubcktTheFileLacks; `tla intake` in `make check` proves all six cells.
   * - D5
     - F4 (DFFHQNx2 CLK to QN rise and fall swapped) is invisible where the two edges lie close.
     - medium
     - The load axis runs to max_capacitance and F4 swaps the characteriser's edge, so delays and transitions move
       together. At signoff's rise point (80 ps, 11.52 fF) the edges lie 5.1 ps apart against a 5.3 ps bound, so
       the entry names the fall delay between grid points (60 ps, 4.32 fF), where they lie 6.4% apart.
     - Fault F4_dffhqnx2_rise_fall_swap in signoff/asap7_seq_r.toml (caught; the slew items at both edges fail
       too); unit test CharSim.DelayAtOnePointAgainstASecondDeck.
   * - D6
     - One load axis for every cell leaves legal loads of the large trees ungated.
     - medium
     - index_2 per cell runs to that output's max_capacitance.
     - `tla char` grid (92.16 fF for DFFHQNx2); the gate itself is the timed-path gate (`make paths`).
   * - D7
     - A step rule from T_D,min makes 1.5e7 time points and 5 GB on a stiff tree.
     - high
     - ngspice's own step control, a count cap on time points per tree and per characterisation deck.
     - Unit tests ProofOutput.TreeOverTheCapIsUnmeasured and Figures.TimePointsJustPastTheLimit; the step
       times printed by .ci/run.
   * - D8
     - From a free operating point SDFHx1 runs took up to 103 s.
     - high
     - Every arc and capacitance deck starts from a set state: .ic on the catalogue's storage nodes and a clocked
       write, with uic; each deck is held under a count of time points.
     - Unit tests CharSim.CornerDecksStayUnderTheTimePointCount and
       CharSimCells.FlipFlopCornerDecksStayUnderTheTimePointCount (SDFHx1 at most 1,584 points in every side
       state); `tla char` fails any run over 20,000 points. reports/char.md gives SDFHx1's 344 runs at tt at 0.53 s
       of ngspice CPU each.
   * - D9
     - A copied CMake folder builds nothing, so a planted fault runs the clean code.
     - high
     - Each fault build configures build/fault in signoff's copy, with ccache under build/.
     - ctest FaultBuild.CompilesThePatch; tests/faults/liberty_build.sh prints whether each library differs
       from the clean one; signoff's faults checks.
   * - D10
     - The budget held only on the bare grid, and release 3 multiplies it by nine.
     - medium
     - The 3x3 constraint grid is the product's; CI takes fixed samples; every step's time is printed.
     - .ci/run step times. All nine sets are built (54 libraries), with DFFHQNx2 alone at each of R/ss, R/ff,
       L/tt and SL/tt in CI's fresh sample. Constraints are not built yet (pending tla:budget:constraints).
   * - E1
     - A 10% clock-to-output push-out has no meaning for a transparent latch or a disabled clock gate.
     - medium
     - A pass condition per group, with the final state checked in every run.
     - Not built yet; constraints come after release 3 (pending tla:char:constraint_criterion).
   * - E2
     - A gate on the cell x tree study fails CI on the breaks that the study exists to report.
     - high
     - The study gates nothing; the libraries are gated on the timed paths of a small design.
     - `tla audit` writes misses as findings and fails only on a sink it cannot simulate or measure
       (`make audit-sample` in CI, reports/audit-tt.md). The gate is `make paths` (tla paths run) with
       signoff/paths.toml, every input port driven through a written cell in both tools and every arrival
       measured from its input; unit tests Paths.TheTenPercentLimitJustInsideAndJustPast,
       Paths.TheTenPercentLimitFromTheSourceJustInsideAndJustPast and Paths.TheWorstPinIsPickedInEitherOrder.
       All 180 pins within 10%, the worst +5.22% at scan/CLK on clk_ff^ scan/CLK^ scan/QN^ q_scan^ at 10 ps
       (`make check` at b7dc754).
   * - E3
     - Constraint runs of six cells take about 30 minutes on two cores against a 12-minute row.
     - medium
     - Constraints come after release 3, one cell a group in CI.
     - Not built yet (pending tla:budget:constraints).
   * - E4
     - A session that reads the SDF reports T_D in place of OpenSTA's own wire delay.
     - medium
     - read_sdf runs in a session of its own; no P2 session reads SDF.
     - sta/read_sdf.tcl reads Verilog and SDF only, one session in `make sdf`; unit tests
       SdfCmd.EveryTreeIsReadByOpenStaAndHeldToTheProof and SdfLog.*. Unit test
       AuditStaLog.SessionScriptSetsTheCalculatorFirstAndReadsNoSdf holds the study's P2 script,
       sta/audit_tree.tcl, free of read_sdf.
   * - E5
     - A gated miss outside CI's sample cannot fail CI.
     - high
     - The gate is the small design's timed paths, all of them in CI.
     - `make paths` in `make check` times all 34 paths at both slews (68 paths, 180 pins); the spec rows
       timed_paths and timed_pins in signoff/paths.toml hold the full count, and
       Paths.PairingCoversTheListingAndTheSpecRowsItsFullCount holds the rows to the pairing.
   * - E6
     - A stopped or failed proof leaves a measured.csv that passes.
     - high
     - measured.csv names the SHA-256 of each NAME.sp and deck it measured; check proof refuses changed or absent
       inputs; prove checks its inputs and ngspice before it touches the run folder.
     - Unit tests ProveCmd.ANetlistChangedAfterTheProofFailsTheCheck, ProveCmd.AStoppedRunLeavesNothingThatPasses,
       ProveCmd.NgspiceThatCannotStartLeavesTheRunFolderAsItWas and ProofInputs.RowsWhoseInputsChangedOrAreAbsentAreRefused
       (inputs in tests/cases/proof).
   * - E7
     - A shielded sink's t50 is taken with a ramp far longer than itself; wide spreads stop on "timestep too
       small".
     - high
     - Ramp T_D,min/1000, a t50 under 100 t_r measured again with t_r = t50/1000; time stages of at most six
       decades, each started from the voltages the stage before ended with.
     - Trees shield_13_h1, shield_22_h2, wide_40_w1 and wide_300_w2 in the committed set, proved in `make check`;
       unit tests ProveCmd.ProvesStiffShieldedAndE9Trees and StepDeck.*.
   * - E8
     - The SPEF reader searches names linearly: 8.5 s at 40k nodes.
     - medium
     - Hash lookup; the benchmark covers reading beside OpenSTA's read_spef.
     - `tla bench` in `make report`: 1M nodes as one net read and timed in 1.87 s against OpenSTA's 5.09 s, as
       10,000 nets in 0.75 s against 4.18 s (run at 5a6bafb, one core each); unit tests Bench.*.
   * - E9
     - A run that ends at a shallow sink's own 25 T_D cuts off its moment (-93%).
     - high
     - Every stage chain ends at 25 T_D,max of the whole tree.
     - Tree unbal_39_e9 in the committed set (its shallow sink: T_D 0.8497 ps, m1 0.8497 ps), proved in
       `make check`.
   * - E10
     - OpenSTA's arrival at a transparent latch's Q is the opening edge, not when Q moves.
     - medium
     - Whole paths are compared, each paired before the first measurement with its ngspice edge.
     - tests/cases/designs/paths_block.pairing.csv (committed before the first measurement); unit tests
       Paths.PairingAtOnePathAgainstAHandReadingOfTheWaveform (measured from the driving cell's input),
       Paths.APathWhoseEdgeNgspiceDidNotMakeFails, Paths.ThePortsArrivalIsTakenFromThePathStart and
       Paths.RefusesALogItCannotRead (a path that borrows time through a latch is refused).
   * - E11
     - Yosys cannot map onto the scan flop, and a true-polarity use of a QN-only flop leaves an inverter.
     - medium
     - SDFHx1 is instantiated, only QN is used, ENA comes from a port.
     - `make paths` maps tests/cases/designs/paths_block.v onto all six committed libraries with no generic cell;
       test Paths.MappingWithAGenericCellLeftFails (a true-polarity use of DFFHQNx2 leaves an inverter, which is
       refused).
   * - E12
     - The whole study's time did not follow from its basis.
     - low
     - 2,080 runs at 1 s on two cores is 18 minutes.
     - Measured on all six cells (1,040 ngspice runs over 13 arc side states, 40 trees and two slews, and 1,920
       OpenSTA sessions): `make audit-study` at commit d06cd09 took 17.5 minutes on two workers, 2,076 s of
       ngspice CPU (reports/audit-tt.md names the run). CI's sample (143 runs) took 4.1 minutes as the step
       audit-sample of `make check`. The port rows, RC only, add 160 ngspice runs and 240 OpenSTA sessions over
       the 40 trees and two slews: 4.5 s on three cores (`tla audit --cell port` at 71e28a3).
   * - G1
     - The pi model's load sits on the driver pin and the playback feeds the model from the same pin, so DFFHQNx2
       driving a 23 fF tree sees about 46 fF, every reference arrival is taken at the wrong load, and the gate still
       passes because both sides share the wrong waveform. A driver part and a wire part each +1.9 ps off give 8.4%
       on a 45 ps arrival while each separate check passes.
     - high
     - Two subcircuits, a pi load and a transfer part that only senses. Run 1 is the full tree with the transfer
       part sensing, and a test holds the tree's arrivals equal with and without it. Run 2 is the pi load with the
       transfer part, the whole model, whose arrival and slew are gated as rows of their own.
     - The model part is built: `tla wire` writes TREE_pi and TREE_transfer as two subcircuits of
       build/wire/TREE.sp, and the transfer part senses the driver pin through ideal voltage-controlled sources.
       Test WireSim.EachModelKindStepsAsItsClosedFormOrRootSearchSays drives the pin through 1 Mohm and holds it
       within 1e-9 V of its source. `tla playback` runs both: run 1 on the full tree with the transfer part
       sensing, run 2 on the pi load alone, and gates the whole model's arrival and slew (model_arrival_ratio_max,
       model_slew_ratio_max) and the driver pin on the pi load (driver_ratio_max) in signoff/wire_playback.toml.
       Test PlaybackSim.TheTransferPartLoadsNothing holds run 1's arrivals and slews within 0.01 ps with and
       without the transfer part (0.0018 ps on unbal_06_n1), and its deliberate test patch, a transfer part that
       loads the pin, moves them by 3.5 ps. The trees whose models miss are left out and stand in signoff/pending
       (tla:model:two_moment, wire_playback:spec:wire_model_sinks).
   * - G2
     - The playback gate mixes the cell's delay into the wire model's figure: a 40 ps cell delay and a 20 ps wire
       delay allow max(3.0, 2) = 3 ps, 15% of the model's own figure.
     - medium
     - A row on the transfer part's own delay (driver pin 50% to sink 50%) and slew, beside the whole model's
       arrival.
     - The transfer part's own step delay and 10-90% slew stand in build/wire/wire.csv for every sink, and tests
       WireSim.EachModelKindStepsAsItsClosedFormOrRootSearchSays and WireSim.ACommittedTreesFileStepsAsItsFiguresSay
       hold them within 0.1% of ngspice runs of the subcircuits. Behind the cell's transistor netlist, `tla
       playback` gates the transfer part's own delay (transfer_delay_ratio_max, driver pin 50% to sink 50%) and
       slew (transfer_slew_ratio_max) as rows of their own, beside the whole model's arrival; test
       PlaybackFigures.OnePointByHand takes a 0.7 ps miss on a 22.6 ps wire delay to 0.35 of its 2 ps bound.
   * - G3
     - The CI budget did not hold: its rows summed to 49.5 min, not 46.5, and at measured costs release 3 added
       about 28 min on two cores (sixteen more path runs of 130 s alone make 20.8 min), so CI came to about 63 min.
     - high
     - The budget restated from a measured CI run (75 min of CPU; 37.2 min on two cores before release 3, 843 s of
       it the fault builds); four more DFFHQNx2 sets in CI's fresh sample, not eight; the nine sets' study in
       `make audit` only; the fault builds sharing one ccache; small transients a path group in release 3's gate;
       every row measured with `taskset -c 0,1 bash .ci/run` before it is taken as met.
     - The ss and ff corners of the R cells are built: CI's fresh sample adds DFFHQNx2 at ss and at ff, the study
       stays at tt in CI, and the fault builds share one ccache. Each step that grew was timed alone on two cores
       (`taskset -c 2,3 make STEP JOBS=2` at 31202c3): lib-sample 135 s (DFFHQNx2 at ss and ff 38 s of it),
       fault-libs-test 26 s, yosys-read 0.6 s, signoff-seq 112 s with F4 and F6, paths 211 s at three corners,
       signoff-paths 3 s (it reads the gate's run folders) and test 81 s. The L and SL flavours are built, and
       CI's fresh sample adds DFFHQNx2 at L/tt and SL/tt. In a fresh clone at 469c1be (`taskset -c 4,5`,
       JOBS=2, empty HOME) the steps that grew took: lib-sample 180 s, of which DFFHQNx2 at the four sets R/ss,
       R/ff, L/tt and SL/tt took 82 s against the 3-minute row; signoff-seq 90 s with F4 and F6, signoff-seq-l
       47 s and signoff-seq-sl 42 s, so 54 libraries in three configurations took 179 s against the 8-minute
       row; fault-libs-test 41 s, yosys-read 0.7 s and test 78 s. The per-group gate is built: at 1e8b3e6, on two
       cores, `make paths-groups` took 40.9 s for R/tt, R/ss and R/ff (12.9, 13.1 and 12.9 s a set, twelve runs
       at a largest step of 1 ps). `make paths` (paths_block at tt alone) took 65.2 s, signoff-paths 2.2 s and
       signoff-paths-groups 4.0 s.
   * - G4
     - One cell left out at one set breaks that set's timed-path gate: ICGx3 missing its bound at one set is left
       out, as the rule says, `clockgate -liberty` then finds no clock gate, the design cannot be mapped and the gate
       cannot run, so CI fails on a miss that is rightly listed.
     - high
     - The nine sets share a second design of independent path groups, one a cell, with unwired input ports on the
       ideal ramp. A cell left out removes its own group, whose paths stand in signoff/pending with that cell's
       measured error.
     - tests/cases/designs/paths_groups holds six groups, each a module with its own ports, mapped onto its own
       cell's library alone. Every arc and output edge of the six libraries lies on a listed path. `make
       paths-groups` gates all nine sets in CI, 64 paths and 144 pins a set (at ccdc847: R/tt, R/ss and R/ff
       worst +0.99%, +1.10% and +1.54%; at 5a3bdd5 the L and SL sets at most +2.83%, SL/ff; every set passing). A cell whose library is absent leaves out its own group: the gate
       needs the row tla:paths:CELL/CORNER in signoff/pending, names the group's paths and gates the rest (at
       R/tt with ICGx3's library removed, five groups, 60 paths and 136 pins were gated). Tests
       PathGroups.AGroupWhoseCellIsAbsentIsListedAndLeavesTheOthersGated, PathGroups.CoverageFailsWithOneArcOffEveryPath,
       PathGroups.EveryArcAndEdgeOfTheSixLibrariesLiesOnAListedPath and
       PathGroups.PairingAtOnePathOfALatchGroupAgainstAHandReadingOfTheWaveform. The first measurement (1e8b3e6)
       missed at R/ff (-11.26% at DLLx1's q2), because OpenSTA 3.1.0 gives the net behind a latch whose enable is
       a netlist constant no wire delay (report_edges open/Q to q2: 0.00 ps). The two latch groups were revised
       once, in da24561, to take that enable from the port en_open held by set_case_analysis, with the wires,
       stimulus and pairing unchanged. The design's README records it under "Revision after the first
       measurement".
   * - G5
     - m2 comes out wrong on time-staged trees: each stage restarts its time at 0, so the sum of the stages'
       integrals of t(1 - v/V) drops T_(k-1) times the integral of (1 - v/V). A single RC split at tau reads -36.8%
       and at 5 tau -3.4%, false misses on a correct engine.
     - medium
     - Each stage adds its own integral plus its start time times its integral of (1 - v/V); a unit test splits rc1
       at tau.
     - Tests ProofOutput.TheSingleRcSplitAtTauGivesTauSquared (rc1 cut at tau reads tau^2, and the sum without the
       start-time term reads -36.8% and fails the m2 check), ProofOutput.TheRampTermMatchesAHandCalculationOnTheSingleRc
       and ProofCheck.SecondMomentJustInsideAndJustPastOnePercent. `signoff run signoff/second_moment.toml` holds
       m2_error_max_pct to 1% and m2_sinks_unmeasured to 0 on every sink of the case set, and its fault F5 (m2
       without the pin capacitance) is caught at chain_12/s1; `signoff run signoff/wire_playback.toml` plants F5 on
       the playback gate, where `tla wire` refuses bal2_07's pi load (near capacitance -1.72 fF). The step now falls from V to 0, because under a
       rising step the t-weighted tail is round-off near V: -1.0e-4 ps^2 against an m2 of 4.4e-4 ps^2 at
       wide_300_w2/s23.
   * - F6
     - The ss set characterised with the tt model card: supply, temperature and thresholds come from the ss
       header, so every figure of the header still agrees, and only the delays are wrong.
     - high
     - One table (`kit_set` in src/char/kit.cpp) maps each set, a flavour and a corner, to its netlist, LEF,
       cell suffix, model card and shipped library, and every command refuses a corner or flavour that the kit
       lacks. Fault F6_ss_on_the_tt_card in signoff/asap7_seq_r.toml
       plants the tt card at ss and characterises DFFHQNx2 afresh at ss with the patch compiled
       (tests/faults/corner_build.sh).
     - Caught by arcs:DFFHQNx2_ASAP7_75t_R/ss/delay/CLK-QN/rise (the table 142.2 ps against ngspice's 172 ps at
       160 ps and 11.52 fF, -17.3%, in `signoff run signoff/asap7_seq_r.toml` at 31202c3); `make fault-libs-test`
       (tests/faults/corner_build_test.sh) holds the build to rewriting the judged library on the tt card; unit
       tests KitSet.EachCornerTakesItsCardAndShippedLibrary,
       KitSet.EachCornerDecksIncludeItsCardTemperatureAndSupply, KitFlavour.EachSetTakesItsNetlistCardAndShippedLibrary
       and KitFlavour.EachSetDecksIncludeItsNetlistAndCard (each L and SL set's decks include its own netlist, of
       its own devices, and its corner's card).
