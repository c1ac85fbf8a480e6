# Elmore delay against ngspice's step response

Made by `make report` (tla report) at commit e9c285e with ngspice-45 on 6 cores.

Per sink: ln(2)*T_D/t50 (the single-pole 50% estimate over the simulated 50% delay) and T_D/t50 (at or above 1 where the Elmore bound holds). Bins of 0.1; values outside the range fall into the end bins.

## Figures of the proof

| figure | value |
|---|---:|
| moment_error_max_pct | 0.0174412456985 |
| bound_margin_min_pct | 20.8820094916 |
| single_rc_t50_error_pct | 0.00133507760117 |
| single_rc_t1090_error_pct | 0.00165798716607 |
| sinks_unmeasured | 0 |
| trees | 39 |
| trees_chain | 7 |
| trees_balanced | 5 |
| trees_unbalanced | 23 |
| tree_nodes_min | 3 |
| tree_nodes_max | 300 |
| k50 | 0.693156434738 |
| k1090 | 2.19718814824 |

k50 = 0.69316 (ln 2 = 0.69315), k1090 = 2.19719 (ln 9 = 2.19722), measured on rc1/s1

worst moment error at unbal_35_r10/s12, least bound margin at wide_300_w2/s173

trees = 39 counts the case set without the single RC (1 tree of family single, rc1), which stands apart for the constants: 40 trees were measured in all

## ln(2)*T_D/t50 by sink depth

| ln(2)*T_D/t50 by sink depth | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 65 | 1.000 | 1.000 | 1.000 |  |  |  |  |  | 52 | 13 |  |  |  |  |  |
| depth 2-3 | 157 | 0.838 | 0.997 | 49.330 |  |  |  |  | 1 | 93 | 19 | 13 | 1 | 1 | 2 | 27 |
| depth 4-7 | 157 | 0.872 | 1.022 | 39.011 |  |  |  |  | 6 | 66 | 45 | 9 | 1 | 1 | 2 | 27 |
| depth 8-15 | 47 | 0.910 | 0.964 | 1.354 |  |  |  |  |  | 25 | 17 | 1 | 3 | 1 |  |  |
| depth 16-31 | 12 | 0.906 | 0.914 | 0.999 |  |  |  |  |  | 12 |  |  |  |  |  |  |
| depth 32-63 | 2 | 0.913 | 0.914 | 0.915 |  |  |  |  |  | 2 |  |  |  |  |  |  |

![ln(2)*T_D/t50 by sink depth](elmore_1.svg)

## ln(2)*T_D/t50 by branch nodes on the path

| ln(2)*T_D/t50 by branch nodes on the path | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 0.903 | 0.923 | 1.000 |  |  |  |  |  | 9 |  |  |  |  |  |  |
| branch nodes 1 | 112 | 0.901 | 1.000 | 49.330 |  |  |  |  |  | 85 | 13 | 4 | 1 | 1 |  | 8 |
| branch nodes 2 | 75 | 0.838 | 1.013 | 9.130 |  |  |  |  | 4 | 30 | 11 | 11 | 1 |  | 2 | 16 |
| branch nodes 3+ | 244 | 0.872 | 0.990 | 10.143 |  |  |  |  | 3 | 126 | 70 | 8 | 3 | 2 | 2 | 30 |

![ln(2)*T_D/t50 by branch nodes on the path](elmore_2.svg)

## ln(2)*T_D/t50 by family

| ln(2)*T_D/t50 by family | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 0.928 | 0.964 | 0.985 |  |  |  |  |  | 64 |  |  |  |  |  |  |
| chain | 7 | 0.903 | 0.914 | 0.944 |  |  |  |  |  | 7 |  |  |  |  |  |  |
| shielded | 4 | 0.999 | 17.667 | 39.011 |  |  |  |  |  | 2 |  |  |  |  |  | 2 |
| single | 1 | 1.000 | 1.000 | 1.000 |  |  |  |  |  | 1 |  |  |  |  |  |  |
| unbalanced | 158 | 0.872 | 1.000 | 49.330 |  |  |  |  | 6 | 81 | 21 | 20 | 5 | 2 | 3 | 20 |
| wide | 206 | 0.838 | 1.000 | 10.143 |  |  |  |  | 1 | 95 | 73 | 3 |  | 1 | 1 | 32 |

![ln(2)*T_D/t50 by family](elmore_3.svg)

## T_D/t50 by sink depth

| T_D/t50 by sink depth | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 65 | 1.442 | 1.443 | 1.443 |  |  |  |  |  |  | 65 |  |  |  |  |  |
| depth 2-3 | 157 | 1.209 | 1.439 | 71.168 |  |  |  |  | 1 | 44 | 61 | 9 | 8 | 4 |  | 30 |
| depth 4-7 | 157 | 1.258 | 1.474 | 56.281 |  |  |  |  | 7 | 44 | 29 | 38 | 4 | 4 | 1 | 30 |
| depth 8-15 | 47 | 1.312 | 1.391 | 1.953 |  |  |  |  |  | 24 | 7 | 11 | 1 | 2 | 1 | 1 |
| depth 16-31 | 12 | 1.307 | 1.319 | 1.441 |  |  |  |  |  | 11 | 1 |  |  |  |  |  |
| depth 32-63 | 2 | 1.317 | 1.318 | 1.320 |  |  |  |  |  | 2 |  |  |  |  |  |  |

![T_D/t50 by sink depth](elmore_4.svg)

## T_D/t50 by branch nodes on the path

| T_D/t50 by branch nodes on the path | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 1.303 | 1.331 | 1.443 |  |  |  |  |  | 8 | 1 |  |  |  |  |  |
| branch nodes 1 | 112 | 1.299 | 1.443 | 71.168 |  |  |  |  | 1 | 12 | 85 |  | 2 | 2 | 1 | 9 |
| branch nodes 2 | 75 | 1.209 | 1.461 | 13.172 |  |  |  |  | 4 | 13 | 25 | 5 | 7 | 3 |  | 18 |
| branch nodes 3+ | 244 | 1.258 | 1.429 | 14.633 |  |  |  |  | 3 | 92 | 52 | 53 | 4 | 5 | 1 | 34 |

![T_D/t50 by branch nodes on the path](elmore_5.svg)

## T_D/t50 by family

| T_D/t50 by family | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 1.338 | 1.391 | 1.422 |  |  |  |  |  | 47 | 17 |  |  |  |  |  |
| chain | 7 | 1.303 | 1.319 | 1.363 |  |  |  |  |  | 7 |  |  |  |  |  |  |
| shielded | 4 | 1.441 | 25.488 | 56.281 |  |  |  |  |  |  | 2 |  |  |  |  | 2 |
| single | 1 | 1.443 | 1.443 | 1.443 |  |  |  |  |  |  | 1 |  |  |  |  |  |
| unbalanced | 158 | 1.258 | 1.443 | 71.168 |  |  |  |  | 7 | 55 | 37 | 11 | 11 | 10 | 2 | 25 |
| wide | 206 | 1.209 | 1.443 | 14.633 |  |  |  |  | 1 | 16 | 106 | 47 | 2 |  |  | 34 |

![T_D/t50 by family](elmore_6.svg)

## Engine speed beside OpenSTA (tla bench, one core, not a timed test)

| case | nets | nodes | sinks | tla read + T_D, s | OpenSTA read_spef, s | ratio |
|---|---:|---:|---:|---:|---:|---:|
| one net | 1 | 1000000 | 100 | 2.192 | 5.657 | 0.388 |
| split | 10000 | 1000000 | 100000 | 1.246 | 6.381 | 0.195 |

```
bench_nodes = 1000000
walk_seconds_best = 0.0418218
elmore_nodes_per_s = 2.3911e+07
note: the walk alone, T_D, T_int, T_ext and m2 of every node of the one-net tree, one core, best of 5 passes, the engine's arrays reused from pass to pass (checksum 1.40367e+20)
one_net_nets = 1
one_net_nodes = 1000000
one_net_sinks = 100
one_net_tla_read_td_s = 2.19242
one_net_sta_read_spef_s = 5.65675
one_net_ratio = 0.387575
split_nets = 10000
split_nodes = 1000000
split_sinks = 100000
split_tla_read_td_s = 1.24563
split_sta_read_spef_s = 6.38067
split_ratio = 0.19522
read_goal_met = yes
note: tla_read_td_s is SPEF text to T_D of every sink (the file read, every tree built, the Elmore passes), one pass on one core; sta_read_spef_s is OpenSTA's read_spef alone of the same file in the same run, after its Liberty and Verilog are linked; the goal is a ratio under 1 in both cases
```
