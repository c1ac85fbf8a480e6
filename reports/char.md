# Characterisation

Made by `make lib FLAVOURS="R L SL" CORNERS="tt ss ff"` (tla char-report) at commit 6193c9d with ngspice-45 on 2 cores.

The cells are characterised in the flavours R, L, SL at the corners tt, ss, ff. Each flavour has its own kit netlist and cell names, each corner its own model card, and each set takes the supply, temperature and thresholds of its shipped library. Wall time is that of `tla char` for the cell; ngspice CPU is the sum of the CPU time of its ngspice runs. Runs reused are run folders whose deck and inputs were unchanged since an earlier run. A run whose output had not settled runs again with twice its settling allowance, and each such run counts. The between-point error is the largest over the cell's tables at the midpoints of the grid.

| corner | cell | arcs | grid | runs | runs reused | wall (s) | ngspice CPU (s) | workers | CPU / (wall x workers) | between-point error max (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 19.4 | 38.0 | 2 | 0.98 | 1.02 |
| tt | DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 28.7 | 56.2 | 2 | 0.98 | 0.91 |
| tt | DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 23.5 | 45.6 | 2 | 0.97 | 1.43 |
| tt | DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 18.4 | 35.9 | 2 | 0.98 | 1.41 |
| tt | ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 46.2 | 91.0 | 2 | 0.98 | 2.33 |
| tt | SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 89.5 | 177.1 | 2 | 0.99 | 1.10 |
| ss | DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 19.7 | 38.7 | 2 | 0.98 | 0.98 |
| ss | DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 28.9 | 56.6 | 2 | 0.98 | 0.94 |
| ss | DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 23.8 | 46.6 | 2 | 0.98 | 1.33 |
| ss | DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 218 | 0 | 29.1 | 56.2 | 2 | 0.97 | 1.33 |
| ss | ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 48.3 | 94.9 | 2 | 0.98 | 1.58 |
| ss | SDFHx1_ASAP7_75t_R | 1 | 7x7 | 460 | 0 | 143.7 | 283.7 | 2 | 0.99 | 1.04 |
| ff | DFFHQNx2_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 18.9 | 37.0 | 2 | 0.98 | 1.06 |
| ff | DFFLQx4_ASAP7_75t_R | 1 | 7x7 | 87 | 0 | 28.3 | 55.4 | 2 | 0.98 | 1.28 |
| ff | DHLx2_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 22.9 | 44.9 | 2 | 0.98 | 1.48 |
| ff | DLLx1_ASAP7_75t_R | 2 | 7x7 7x7 | 172 | 0 | 18.3 | 35.6 | 2 | 0.97 | 1.47 |
| ff | ICGx3_ASAP7_75t_R | 1 | 7x7 | 258 | 0 | 47.1 | 92.7 | 2 | 0.98 | 1.70 |
| ff | SDFHx1_ASAP7_75t_R | 1 | 7x7 | 344 | 0 | 87.8 | 174.1 | 2 | 0.99 | 1.49 |
| tt | DFFHQNx2_ASAP7_75t_L | 1 | 7x7 | 87 | 0 | 18.5 | 36.5 | 2 | 0.99 | 1.03 |
| tt | DFFLQx4_ASAP7_75t_L | 1 | 7x7 | 87 | 0 | 28.0 | 55.0 | 2 | 0.98 | 1.09 |
| tt | DHLx2_ASAP7_75t_L | 2 | 7x7 7x7 | 172 | 0 | 22.8 | 44.7 | 2 | 0.98 | 1.42 |
| tt | DLLx1_ASAP7_75t_L | 2 | 7x7 7x7 | 172 | 0 | 18.4 | 36.1 | 2 | 0.98 | 1.48 |
| tt | ICGx3_ASAP7_75t_L | 1 | 7x7 | 258 | 0 | 45.8 | 90.2 | 2 | 0.99 | 1.72 |
| tt | SDFHx1_ASAP7_75t_L | 1 | 7x7 | 344 | 0 | 89.1 | 176.5 | 2 | 0.99 | 1.08 |
| ss | DFFHQNx2_ASAP7_75t_L | 1 | 7x7 | 87 | 0 | 20.6 | 40.0 | 2 | 0.97 | 0.97 |
| ss | DFFLQx4_ASAP7_75t_L | 1 | 7x7 | 87 | 0 | 32.5 | 63.8 | 2 | 0.98 | 0.73 |
| ss | DHLx2_ASAP7_75t_L | 2 | 7x7 7x7 | 172 | 0 | 24.6 | 48.1 | 2 | 0.98 | 1.26 |
| ss | DLLx1_ASAP7_75t_L | 2 | 7x7 7x7 | 195 | 0 | 24.3 | 46.9 | 2 | 0.97 | 1.26 |
| ss | ICGx3_ASAP7_75t_L | 1 | 7x7 | 258 | 0 | 46.7 | 91.9 | 2 | 0.98 | 1.54 |
| ss | SDFHx1_ASAP7_75t_L | 1 | 7x7 | 408 | 0 | 119.0 | 235.2 | 2 | 0.99 | 1.01 |
| ff | DFFHQNx2_ASAP7_75t_L | 1 | 7x7 | 87 | 0 | 18.4 | 36.1 | 2 | 0.98 | 1.09 |
| ff | DFFLQx4_ASAP7_75t_L | 1 | 7x7 | 87 | 0 | 27.9 | 54.9 | 2 | 0.98 | 1.67 |
| ff | DHLx2_ASAP7_75t_L | 2 | 7x7 7x7 | 172 | 0 | 22.9 | 44.8 | 2 | 0.98 | 1.69 |
| ff | DLLx1_ASAP7_75t_L | 2 | 7x7 7x7 | 172 | 0 | 18.0 | 35.2 | 2 | 0.98 | 1.72 |
| ff | ICGx3_ASAP7_75t_L | 1 | 7x7 | 258 | 0 | 46.0 | 90.3 | 2 | 0.98 | 3.28 |
| ff | SDFHx1_ASAP7_75t_L | 1 | 7x7 | 344 | 0 | 89.2 | 176.9 | 2 | 0.99 | 1.16 |
| tt | DFFHQNx2_ASAP7_75t_SL | 1 | 7x7 | 87 | 0 | 19.1 | 37.5 | 2 | 0.98 | 1.04 |
| tt | DFFLQx4_ASAP7_75t_SL | 1 | 7x7 | 87 | 0 | 31.4 | 61.7 | 2 | 0.98 | 0.91 |
| tt | DHLx2_ASAP7_75t_SL | 2 | 7x7 7x7 | 172 | 0 | 25.0 | 48.8 | 2 | 0.98 | 1.67 |
| tt | DLLx1_ASAP7_75t_SL | 2 | 7x7 7x7 | 172 | 0 | 18.4 | 35.8 | 2 | 0.97 | 1.81 |
| tt | ICGx3_ASAP7_75t_SL | 1 | 7x7 | 258 | 0 | 47.5 | 93.3 | 2 | 0.98 | 1.87 |
| tt | SDFHx1_ASAP7_75t_SL | 1 | 7x7 | 344 | 0 | 89.1 | 176.0 | 2 | 0.99 | 1.11 |
| ss | DFFHQNx2_ASAP7_75t_SL | 1 | 7x7 | 87 | 0 | 19.8 | 38.9 | 2 | 0.98 | 0.99 |
| ss | DFFLQx4_ASAP7_75t_SL | 1 | 7x7 | 87 | 0 | 29.5 | 58.0 | 2 | 0.98 | 0.78 |
| ss | DHLx2_ASAP7_75t_SL | 2 | 7x7 7x7 | 172 | 0 | 23.8 | 46.5 | 2 | 0.98 | 1.47 |
| ss | DLLx1_ASAP7_75t_SL | 2 | 7x7 7x7 | 181 | 0 | 20.9 | 40.4 | 2 | 0.97 | 1.90 |
| ss | ICGx3_ASAP7_75t_SL | 1 | 7x7 | 258 | 0 | 47.2 | 92.9 | 2 | 0.98 | 1.68 |
| ss | SDFHx1_ASAP7_75t_SL | 1 | 7x7 | 368 | 0 | 101.0 | 199.5 | 2 | 0.99 | 1.05 |
| ff | DFFHQNx2_ASAP7_75t_SL | 1 | 7x7 | 87 | 0 | 19.4 | 38.0 | 2 | 0.98 | 1.04 |
| ff | DFFLQx4_ASAP7_75t_SL | 1 | 7x7 | 87 | 0 | 29.4 | 57.6 | 2 | 0.98 | 2.59 |
| ff | DHLx2_ASAP7_75t_SL | 2 | 7x7 7x7 | 172 | 0 | 24.2 | 47.5 | 2 | 0.98 | 1.91 |
| ff | DLLx1_ASAP7_75t_SL | 2 | 7x7 7x7 | 172 | 0 | 18.7 | 36.7 | 2 | 0.98 | 3.32 |
| ff | ICGx3_ASAP7_75t_SL | 1 | 7x7 | 258 | 0 | 47.0 | 92.6 | 2 | 0.98 | 3.36 |
| ff | SDFHx1_ASAP7_75t_SL | 1 | 7x7 | 344 | 0 | 87.3 | 173.0 | 2 | 0.99 | 1.14 |

Flavour R at corner tt, all 6 cells: 225.7 s wall, 443.8 s of ngspice CPU.

Flavour R at corner ss, all 6 cells: 293.5 s wall, 576.7 s of ngspice CPU.

Flavour R at corner ff, all 6 cells: 223.3 s wall, 439.7 s of ngspice CPU.

Flavour L at corner tt, all 6 cells: 222.6 s wall, 439.0 s of ngspice CPU.

Flavour L at corner ss, all 6 cells: 267.6 s wall, 526.0 s of ngspice CPU.

Flavour L at corner ff, all 6 cells: 222.4 s wall, 438.2 s of ngspice CPU.

Flavour SL at corner tt, all 6 cells: 230.4 s wall, 453.1 s of ngspice CPU.

Flavour SL at corner ss, all 6 cells: 242.3 s wall, 476.4 s of ngspice CPU.

Flavour SL at corner ff, all 6 cells: 226.2 s wall, 445.4 s of ngspice CPU.

All 9 sets: 2154.1 s wall, 4238.3 s of ngspice CPU.
