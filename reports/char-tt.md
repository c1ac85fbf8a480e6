# Characterisation, corner tt

Made by `make lib` (tla char-report) at commit 8600858 with ngspice-45 on 8 cores.

Wall time is that of `tla char` for the cell; ngspice CPU is the sum of the CPU time of its ngspice runs. Runs reused are run folders whose deck and inputs were unchanged since an earlier run.

| cell | arcs | grid | runs | runs reused | wall (s) | ngspice CPU (s) | workers | CPU / (wall x workers) | between-point error max (%) |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 8.1 | 48.4 | 8 | 0.75 | 1.02 |
| DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 13.8 | 79.5 | 8 | 0.72 | 0.91 |
| SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 47.8 | 277.8 | 8 | 0.73 | 1.10 |

All 3 cells: 69.6 s wall, 405.7 s of ngspice CPU.
