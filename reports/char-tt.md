# Characterisation, corner tt

Made by `make lib` (tla char-report) at commit e9c285e with ngspice-45 on 6 cores.

Wall time is that of `tla char` for the cell; ngspice CPU is the sum of the CPU time of its ngspice runs. Runs reused are run folders whose deck and inputs were unchanged since an earlier run.

| cell | arcs | grid | runs | runs reused | wall (s) | ngspice CPU (s) | workers | CPU / (wall x workers) | between-point error max (%) |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 11.5 | 62.6 | 6 | 0.90 | 1.02 |
| DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 15.8 | 85.9 | 6 | 0.91 | 0.91 |
| DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 11.8 | 62.4 | 6 | 0.88 | 1.43 |
| DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 11.0 | 59.8 | 6 | 0.91 | 1.41 |
| ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 25.0 | 143.2 | 6 | 0.95 | 2.33 |
| SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 42.6 | 246.8 | 6 | 0.97 | 1.10 |

All 6 cells: 117.7 s wall, 660.7 s of ngspice CPU.
