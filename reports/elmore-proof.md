# Elmore delay against ngspice's step response

Made by `make report` (tla report) at commit 06647d6 with ngspice-45 on 8 cores.

Per sink: ln(2)*T_D/t50 (the single-pole 50% estimate over the simulated 50% delay) and T_D/t50 (at or above 1 where the Elmore bound holds). Bins of 0.1; values outside the range fall into the end bins.

## Figures of the proof

| figure | value |
|---|---:|
| moment_error_max_pct | 0.0175409723563 |
| bound_margin_min_pct | 25.8182323038 |
| single_rc_t50_error_pct | 0.000644783466865 |
| single_rc_t1090_error_pct | 0.00064890807147 |
| sinks_unmeasured | 0 |
| trees | 34 |
| trees_chain | 7 |
| trees_balanced | 5 |
| trees_unbalanced | 22 |
| tree_nodes_min | 3 |
| tree_nodes_max | 40 |
| k50 | 0.693142711292 |
| k1090 | 2.19721031946 |

k50 = 0.69314 (ln 2 = 0.69315), k1090 = 2.19721 (ln 9 = 2.19722), measured on rc1/s1

worst moment error at unbal_35_r10/s12, least bound margin at unbal_10_t/s1

## ln(2)*T_D/t50 by sink depth

| ln(2)*T_D/t50 by sink depth | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 12 | 1.000 | 1.000 | 1.000 |  |  |  |  |  | 10 | 2 |  |  |  |  |  |
| depth 2-3 | 100 | 0.910 | 0.981 | 7.907 |  |  |  |  |  | 64 | 9 | 11 | 1 |  | 2 | 13 |
| depth 4-7 | 84 | 0.872 | 0.965 | 2.580 |  |  |  |  | 6 | 53 | 8 | 8 | 1 | 1 | 1 | 6 |
| depth 8-15 | 20 | 0.910 | 0.947 | 1.354 |  |  |  |  |  | 12 | 3 | 1 | 3 | 1 |  |  |
| depth 16-31 | 11 | 0.906 | 0.914 | 0.923 |  |  |  |  |  | 11 |  |  |  |  |  |  |
| depth 32-63 | 1 | 0.913 | 0.913 | 0.913 |  |  |  |  |  | 1 |  |  |  |  |  |  |

Figure: elmore_1.svg

## ln(2)*T_D/t50 by branch nodes on the path

| ln(2)*T_D/t50 by branch nodes on the path | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 0.903 | 0.923 | 1.000 |  |  |  |  |  | 8 | 1 |  |  |  |  |  |
| branch nodes 1 | 34 | 0.901 | 1.000 | 7.907 |  |  |  |  |  | 22 | 1 | 4 | 1 | 1 |  | 5 |
| branch nodes 2 | 52 | 0.882 | 1.004 | 3.767 |  |  |  |  | 3 | 23 | 8 | 9 | 1 |  | 1 | 7 |
| branch nodes 3+ | 133 | 0.872 | 0.965 | 2.580 |  |  |  |  | 3 | 98 | 12 | 7 | 3 | 1 | 2 | 7 |

Figure: elmore_2.svg

## ln(2)*T_D/t50 by family

| ln(2)*T_D/t50 by family | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 0.928 | 0.965 | 0.985 |  |  |  |  |  | 64 |  |  |  |  |  |  |
| chain | 7 | 0.903 | 0.914 | 0.944 |  |  |  |  |  | 7 |  |  |  |  |  |  |
| single | 1 | 1.000 | 1.000 | 1.000 |  |  |  |  |  |  | 1 |  |  |  |  |  |
| unbalanced | 156 | 0.872 | 1.000 | 7.907 |  |  |  |  | 6 | 80 | 21 | 20 | 5 | 2 | 3 | 19 |

Figure: elmore_3.svg

## T_D/t50 by sink depth

| T_D/t50 by sink depth | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 12 | 1.442 | 1.443 | 1.443 |  |  |  |  |  |  | 12 |  |  |  |  |  |
| depth 2-3 | 100 | 1.313 | 1.415 | 11.407 |  |  |  |  |  | 42 | 28 | 5 | 6 | 4 |  | 15 |
| depth 4-7 | 84 | 1.258 | 1.391 | 3.722 |  |  |  |  | 7 | 42 | 12 | 6 | 4 | 4 | 1 | 8 |
| depth 8-15 | 20 | 1.312 | 1.366 | 1.953 |  |  |  |  |  | 12 | 3 |  | 1 | 2 | 1 | 1 |
| depth 16-31 | 11 | 1.307 | 1.319 | 1.332 |  |  |  |  |  | 11 |  |  |  |  |  |  |
| depth 32-63 | 1 | 1.316 | 1.316 | 1.316 |  |  |  |  |  | 1 |  |  |  |  |  |  |

Figure: elmore_4.svg

## T_D/t50 by branch nodes on the path

| T_D/t50 by branch nodes on the path | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 1.303 | 1.332 | 1.443 |  |  |  |  |  | 8 | 1 |  |  |  |  |  |
| branch nodes 1 | 34 | 1.299 | 1.443 | 11.407 |  |  |  |  | 1 | 11 | 11 |  | 2 | 2 | 1 | 6 |
| branch nodes 2 | 52 | 1.273 | 1.449 | 5.435 |  |  |  |  | 3 | 11 | 17 | 5 | 5 | 3 |  | 8 |
| branch nodes 3+ | 133 | 1.258 | 1.391 | 3.722 |  |  |  |  | 3 | 78 | 26 | 6 | 4 | 5 | 1 | 10 |

Figure: elmore_5.svg

## T_D/t50 by family

| T_D/t50 by family | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 1.338 | 1.391 | 1.422 |  |  |  |  |  | 47 | 17 |  |  |  |  |  |
| chain | 7 | 1.303 | 1.319 | 1.363 |  |  |  |  |  | 7 |  |  |  |  |  |  |
| single | 1 | 1.443 | 1.443 | 1.443 |  |  |  |  |  |  | 1 |  |  |  |  |  |
| unbalanced | 156 | 1.258 | 1.442 | 11.407 |  |  |  |  | 7 | 54 | 37 | 11 | 11 | 10 | 2 | 24 |

Figure: elmore_6.svg

## Engine speed (tla bench, one core, not a timed test)

```
bench_nodes = 1000000
bench_seconds_best = 0.0392975
elmore_nodes_per_s = 2.54469e+07
note: T_D, T_int, T_ext and m2 of every node, one core, best of 5 passes, the engine's arrays reused from pass to pass (checksum 2.34369e+20)
```
