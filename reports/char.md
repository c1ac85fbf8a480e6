# Characterisation

Made by `make lib CORNERS="tt ss ff"` (tla char-report) at commit d35b101 with ngspice-45 on 3 cores; the report text by `tla char-report` at commit 5785e59.

The cells are characterised at the corners tt, ss, ff, each with its own model card and its shipped library's supply, temperature and thresholds. Wall time is that of `tla char` for the cell; ngspice CPU is the sum of the CPU time of its ngspice runs. Runs reused are run folders whose deck and inputs were unchanged since an earlier run. A run whose output had not settled runs again with twice its settling allowance, and each such run counts. The between-point error is the largest over the cell's tables at the midpoints of the grid.

| corner | cell | arcs | grid | runs | runs reused | wall (s) | ngspice CPU (s) | workers | CPU / (wall x workers) | between-point error max (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 15.4 | 44.4 | 3 | 0.96 | 1.02 |
| tt | DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 21.1 | 60.4 | 3 | 0.95 | 0.91 |
| tt | DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 17.7 | 50.9 | 3 | 0.96 | 1.43 |
| tt | DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 14.3 | 41.3 | 3 | 0.96 | 1.41 |
| tt | ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 33.9 | 98.9 | 3 | 0.97 | 2.33 |
| tt | SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 61.7 | 181.7 | 3 | 0.98 | 1.10 |
| ss | DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 14.5 | 41.7 | 3 | 0.96 | 0.98 |
| ss | DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 20.3 | 58.4 | 3 | 0.96 | 0.94 |
| ss | DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 16.8 | 48.2 | 3 | 0.96 | 1.33 |
| ss | DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 218 | 0 | 20.2 | 57.9 | 3 | 0.96 | 1.33 |
| ss | ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 32.6 | 95.7 | 3 | 0.98 | 1.58 |
| ss | SDFHx1_ASAP7_75t_R | 1 | 7x7 | 460 | 0 | 108.2 | 317.4 | 3 | 0.98 | 1.04 |
| ff | DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 15.0 | 43.1 | 3 | 0.96 | 1.06 |
| ff | DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 21.5 | 61.2 | 3 | 0.95 | 1.28 |
| ff | DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 20.2 | 57.7 | 3 | 0.95 | 1.48 |
| ff | DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 14.3 | 41.1 | 3 | 0.96 | 1.47 |
| ff | ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 32.8 | 96.2 | 3 | 0.98 | 1.70 |
| ff | SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 62.4 | 183.8 | 3 | 0.98 | 1.49 |

Corner tt, all 6 cells: 164.1 s wall, 477.7 s of ngspice CPU.

Corner ss, all 6 cells: 212.7 s wall, 619.3 s of ngspice CPU.

Corner ff, all 6 cells: 166.3 s wall, 483.1 s of ngspice CPU.

