# Characterisation, corner tt

Made by `tla char --workers 3` and `tla char-report` at commit 77f0997 with ngspice-45 on 8 cores.

Wall time is that of `tla char` for the cell; ngspice CPU is the sum of the CPU time of its ngspice runs. Runs reused are run folders whose deck and inputs were unchanged since an earlier run.

| cell | arcs | grid | runs | runs reused | wall (s) | ngspice CPU (s) | workers | CPU / (wall x workers) | between-point error max (%) |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 24.1 | 69.6 | 3 | 0.96 | 1.02 |
| DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 36.7 | 100.3 | 3 | 0.91 | 0.91 |
| DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 27.9 | 80.2 | 3 | 0.96 | 1.43 |
| DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 21.9 | 62.6 | 3 | 0.96 | 1.41 |
| ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 51.2 | 150.2 | 3 | 0.98 | 2.33 |
| SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 89.2 | 264.8 | 3 | 0.99 | 1.10 |

All 6 cells: 251.0 s wall, 727.6 s of ngspice CPU.
