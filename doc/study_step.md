# Step control of the study's ngspice runs

Each ngspice run of the study (decks/audit_tree.sp, filled by tree_pacing and tree_deck in
src/study/tree_sim.cpp) drives one tree from one cell. A tree whose largest T_D is up to 100 ps runs with the
characteriser's largest step of 2 ps throughout. A slower tree runs with a largest step of T_D,max / 50, and a
pacing source (Vpace) puts a breakpoint every 2 ps from 10 ps before each input point to the characteriser's
settling allowance after it. Each breakpoint costs ngspice four to five steps, so the paced runs take most of the
study's time.

The study keeps this control. Every cheaper control that was tried moves some arrival of the CI sample by more
than 0.1 ps against it, which was the limit set for a change. The present control's own step error on the slowest
sinks is far larger than 0.1 ps, so any change to the step sequence moves them by picoseconds.

## How a control is judged

You run the sample's study with the control under test into a folder of its own and compare it with a run of
the present control:

```
taskset -c 5-7 build/cmake/tla audit --workers 3 --slew 80 --tree chain_05 --tree chain_40 --tree bal2_15 \
  --tree bal3_40 --tree unbal_17_s3 --tree unbal_32_n3 --tree wide_40_w1 --tree wide_300_w2 \
  --tree shield_13_h1 --tree shield_22_h2 --tree rc1 --out RUN
build/cmake/tla audit-compare --reference REFERENCE/tt --candidate RUN/tt --limit-ps 0.1
```

`tla audit-compare` reads every simulated arrival of both folders. That is simulated_ps and simulated_driver_ps
of every findings.csv row, and the driver pin's and every sink's arrival of both events in every run's
figures.csv (every side state, not only the slowest one). The sample has 39,094 arrivals. A row or run in one
folder only, a garbled number or an unfinished run folder stops the comparison (exit 2). An arrival that moved by
more than the limit makes it exit 1, and it prints the largest change and where it is.

## The runs

Every run used cores 5 to 7 and three workers, with ngspice-45, on the sample of `make audit-sample` (eleven
trees, slew 80 ps, 143 ngspice runs, 91 of them paced). The reference is `make audit-sample JOBS=3` at commit
f487fb1, copied out of the repository before the trials. Each trial is a commit of branch i16-step-trials, built
and run as above with `--out /work/i16-step-runs/NAME` (runs C, T7 and T9 with `--max-points 400000`). Branch
i16-step-trials holds trial code only.

CPU is `audit_ngspice_cpu_s` and wall is `audit_wall_s` as `tla audit` prints them. The CPU figure also holds
about 14 s of OpenSTA's sessions (a rerun with every ngspice run reused printed 13.7 s). Three runs of the
same control read 357.8, 400.0 and 402.4 s, so the CPU figures vary by about 10% between runs, while the time
points are exact. "Over" counts arrivals that moved by more than 0.1 ps. The last column compares each run with
run C, the present pacing with a quarter of the largest step and reltol 1e-4, which is the finest of these runs.

| run | commit | step control | CPU s | wall s | time points | largest change against the reference | over | against C |
|---|---|---|---|---|---|---|---|---|
| reference | f487fb1 | present: 2 ps pacing, T_D,max / 50 | 357.8 | 122.6 | 893,931 | | | 43.309 ps |
| R0 | f5e0287 | present, run again | 400.0 | 134.9 | 893,931 | 0 | 0 | 43.309 ps |
| after | d902b8c | present, `make audit-sample JOBS=3` on this branch | 402.4 | 136.5 | 893,931 | 0 | 0 | 43.309 ps |
| T1 | f71230b | pacing 4 ps apart over the same windows | 223.5 | 76.2 | 538,869 | 10.831 ps, DFFLQx4 wide_300_w2 CLK-Q_D event 1 sink 135 | 26,738 | 40.148 ps |
| T2 | 68678db | 2 ps for 100 ps after each input point, then 0.05 ps wider every ps up to the largest step | 202.3 | 68.7 | 448,387 | 13.675 ps, DFFLQx4 CLK-Q fall wide_300_w2 s70 | 26,948 | 43.785 ps |
| T3 | b4e2d0f | pacing only for the library's delay and three transitions at the load after each input point | 330.2 | 111.4 | 833,251 | 24.002 ps, DFFLQx4 CLK-Q fall wide_300_w2 s55 | 7,526 | 45.329 ps |
| T4 | a2b4547 | no pacing, reltol 1e-4 and trtol 1 | failed | | | 58 of 143 runs stopped (timestep too small) | | |
| T5 | f63be7b | the write's pacing 4 ps apart, the measured edges' windows as they are | 323.6 | 109.2 | 772,341 | 0.320 ps, SDFHx1 wide_300_w2 CLK-QN_SE1_D1 event 2 sink 152 | 2,109 | 43.309 ps |
| S1 | 73649f6 | present pacing, largest step T_D,max / 100 | 404.2 | 135.9 | 985,240 | 36.036 ps, ICGx3 CLK-GCLK fall wide_300_w2 s9 | 26,640 | 7.570 ps |
| S2 | dc81f92 | present pacing, reltol 1e-4 | 397.7 | 134.2 | 895,060 | 9.648 ps, ICGx3 CLK-GCLK rise wide_300_w2 s165 | 22,557 | 43.551 ps |
| C | db04905 | present pacing, T_D,max / 200, reltol 1e-4 | 533.3 | 179.2 | 1,182,013 | 43.309 ps, ICGx3 CLK-GCLK fall wide_300_w2 s9 | 26,793 | 0 |
| T7 | 6310dd0 | T2's pacing, largest step T_D,max / 200 | 381.9 | 129.4 | 723,272 | 43.901 ps, ICGx3 wide_300_w2 CLK-GCLK_ENA1_SE1 event 2 sink 75 | 28,113 | 1.540 ps |
| T9 | f010820 | T2's pacing, largest step T_D,max / 100 | 320.5 | 108.4 | 542,025 | 36.526 ps, ICGx3 wide_300_w2 CLK-GCLK_ENA0_SE1 event 2 sink 75 | 27,998 | 8.585 ps |

Every candidate is rejected. R0 shows that the same decks give the same arrivals to the last printed digit, so
the changes are the controls' own. The largest changes of T1 and S1 (10.831 and 36.036 ps) were found again by
running the reference's own decks, rewritten for the same control, in ngspice outside tla. S1, S2 and C are not
candidates. They tighten the present control to show how far it is from a converged run.

## Why no cheaper control passes

After the pacing windows, a slow tree's run is held to its largest step. On wide_300_w2 that step is 765 ps,
while its sinks arrive from 2.3 to 48 ns, so ngspice's 50% crossing is interpolated between points 765 ps apart.
Where those points fall is set by every step before them, and the largest changes are at sinks that arrive near
4 to 7 ns, where the waveform bends most within one step. Halving the step (S1) moves an arrival by 36 ps, and the
present control is up to 43 ps (0.65%) from run C. A control that only thins the write's pacing (T5), which
leaves the measured edges' windows untouched, still moves the tail's points and so moves 2,109 arrivals by more
than 0.1 ps.

The cheaper pacings are about as close to run C as the present control is. T2 takes about half the CPU seconds
and half the time points, and is within 43.8 ps of run C, against 43.3 ps for the present control. T9 takes 61%
of the time points and 320.5 s, and is five times closer to run C (8.6 ps). T7 costs about what the present
control costs and is within 1.5 ps of run C. A limit held against run C, for example no farther from it than the
present control, would admit T7 and T9, while T2 is 0.5 ps farther.
