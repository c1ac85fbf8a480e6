# Elmore delay against ngspice's step response

Made by `make report` (tla report) at commit 11ecc6b with ngspice-45 on 2 cores.

Per sink: ln(2)*T_D/t50 (the single-pole 50% estimate over the simulated 50% delay), T_D/t50 (at or above 1 where the Elmore bound holds) and D2M/t50, where D2M = ln(2)*m1^2/sqrt(m2) is the delay metric of the first two moments ("RC delay metrics for performance optimization", section on D2M). Bins of 0.1; values outside the range fall into the end bins.

## Figures of the proof

| figure | value |
|---|---:|
| moment_error_max_pct | 0.0135536636053 |
| bound_margin_min_pct | 20.8820094916 |
| single_rc_t50_error_pct | 0.000225213013674 |
| single_rc_t1090_error_pct | 0.00111652755896 |
| sinks_unmeasured | 0 |
| trees | 39 |
| trees_chain | 7 |
| trees_balanced | 5 |
| trees_unbalanced | 23 |
| tree_nodes_min | 3 |
| tree_nodes_max | 300 |
| m2_error_max_pct | 0.10923568007 |
| m2_sinks_unmeasured | 0 |
| k50 | 0.693145619507 |
| k1090 | 2.19720004499 |

k50 = 0.69315 (ln 2 = 0.69315), k1090 = 2.19720 (ln 9 = 2.19722), measured on rc1/s1

worst moment error at unbal_20_n2/s2, least bound margin at wide_300_w2/s173

worst m2 error at unbal_16_r5/s7

trees = 39 counts the case set without the single RC (1 tree of family single, rc1), which stands apart for the constants: 40 trees were measured in all

## ln(2)*T_D/t50 by sink depth

| ln(2)*T_D/t50 by sink depth | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 65 | 0.999 | 1.000 | 1.000 |  |  |  |  |  | 49 | 16 |  |  |  |  |  |
| depth 2-3 | 157 | 0.838 | 0.997 | 49.333 |  |  |  |  | 1 | 93 | 19 | 13 | 1 | 1 | 2 | 27 |
| depth 4-7 | 157 | 0.872 | 1.022 | 39.007 |  |  |  |  | 6 | 66 | 45 | 9 | 1 | 1 | 2 | 27 |
| depth 8-15 | 47 | 0.910 | 0.964 | 1.354 |  |  |  |  |  | 25 | 17 | 1 | 3 | 1 |  |  |
| depth 16-31 | 12 | 0.906 | 0.914 | 0.999 |  |  |  |  |  | 12 |  |  |  |  |  |  |
| depth 32-63 | 2 | 0.913 | 0.914 | 0.915 |  |  |  |  |  | 2 |  |  |  |  |  |  |

![ln(2)*T_D/t50 by sink depth](elmore_1.svg)

## ln(2)*T_D/t50 by branch nodes on the path

| ln(2)*T_D/t50 by branch nodes on the path | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 0.903 | 0.923 | 1.000 |  |  |  |  |  | 8 | 1 |  |  |  |  |  |
| branch nodes 1 | 112 | 0.901 | 1.000 | 49.333 |  |  |  |  |  | 83 | 15 | 4 | 1 | 1 |  | 8 |
| branch nodes 2 | 75 | 0.838 | 1.013 | 9.130 |  |  |  |  | 4 | 30 | 11 | 11 | 1 |  | 2 | 16 |
| branch nodes 3+ | 244 | 0.872 | 0.990 | 10.143 |  |  |  |  | 3 | 126 | 70 | 8 | 3 | 2 | 2 | 30 |

![ln(2)*T_D/t50 by branch nodes on the path](elmore_2.svg)

## ln(2)*T_D/t50 by family

| ln(2)*T_D/t50 by family | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 0.928 | 0.965 | 0.985 |  |  |  |  |  | 64 |  |  |  |  |  |  |
| chain | 7 | 0.903 | 0.914 | 0.944 |  |  |  |  |  | 7 |  |  |  |  |  |  |
| shielded | 4 | 0.999 | 17.657 | 39.007 |  |  |  |  |  | 2 |  |  |  |  |  | 2 |
| single | 1 | 1.000 | 1.000 | 1.000 |  |  |  |  |  |  | 1 |  |  |  |  |  |
| unbalanced | 158 | 0.872 | 1.000 | 49.333 |  |  |  |  | 6 | 79 | 23 | 20 | 5 | 2 | 3 | 20 |
| wide | 206 | 0.838 | 1.000 | 10.143 |  |  |  |  | 1 | 95 | 73 | 3 |  | 1 | 1 | 32 |

![ln(2)*T_D/t50 by family](elmore_3.svg)

## T_D/t50 by sink depth

| T_D/t50 by sink depth | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 65 | 1.442 | 1.443 | 1.443 |  |  |  |  |  |  | 65 |  |  |  |  |  |
| depth 2-3 | 157 | 1.209 | 1.439 | 71.173 |  |  |  |  | 1 | 44 | 61 | 9 | 8 | 4 |  | 30 |
| depth 4-7 | 157 | 1.258 | 1.474 | 56.275 |  |  |  |  | 7 | 44 | 29 | 38 | 4 | 4 | 1 | 30 |
| depth 8-15 | 47 | 1.312 | 1.391 | 1.954 |  |  |  |  |  | 24 | 7 | 11 | 1 | 2 | 1 | 1 |
| depth 16-31 | 12 | 1.307 | 1.319 | 1.441 |  |  |  |  |  | 11 | 1 |  |  |  |  |  |
| depth 32-63 | 2 | 1.317 | 1.318 | 1.320 |  |  |  |  |  | 2 |  |  |  |  |  |  |

![T_D/t50 by sink depth](elmore_4.svg)

## T_D/t50 by branch nodes on the path

| T_D/t50 by branch nodes on the path | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 1.303 | 1.331 | 1.443 |  |  |  |  |  | 8 | 1 |  |  |  |  |  |
| branch nodes 1 | 112 | 1.300 | 1.443 | 71.173 |  |  |  |  | 1 | 12 | 85 |  | 2 | 2 | 1 | 9 |
| branch nodes 2 | 75 | 1.209 | 1.461 | 13.172 |  |  |  |  | 4 | 13 | 25 | 5 | 7 | 3 |  | 18 |
| branch nodes 3+ | 244 | 1.258 | 1.429 | 14.633 |  |  |  |  | 3 | 92 | 52 | 53 | 4 | 5 | 1 | 34 |

![T_D/t50 by branch nodes on the path](elmore_5.svg)

## T_D/t50 by family

| T_D/t50 by family | sinks | min | median | max | <0.90 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | 1.50 | 1.60 | 1.70 | 1.80 | >=1.90 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 1.338 | 1.391 | 1.422 |  |  |  |  |  | 47 | 17 |  |  |  |  |  |
| chain | 7 | 1.303 | 1.319 | 1.363 |  |  |  |  |  | 7 |  |  |  |  |  |  |
| shielded | 4 | 1.441 | 25.474 | 56.275 |  |  |  |  |  |  | 2 |  |  |  |  | 2 |
| single | 1 | 1.443 | 1.443 | 1.443 |  |  |  |  |  |  | 1 |  |  |  |  |  |
| unbalanced | 158 | 1.258 | 1.442 | 71.173 |  |  |  |  | 7 | 55 | 37 | 11 | 11 | 10 | 2 | 25 |
| wide | 206 | 1.209 | 1.443 | 14.633 |  |  |  |  | 1 | 16 | 106 | 47 | 2 |  |  | 34 |

![T_D/t50 by family](elmore_6.svg)

## Second moment and D2M

m2 is the engine's second moment (G m2 = C m1, elmore.csv), and ngspice's is the integral of t(1 - v/V) under the step, from the same session as m1. D2M takes the engine's m1 = T_D and m2. Where r = m2/m1^2 is 1, a single pole, D2M equals ln(2)*T_D, and the two are counted as equal.

| family | sinks | worst m2 error % | r min | r median | r max | D2M closer | ln(2)*T_D closer | equal |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| balanced | 64 | 0.003 | 0.8798 | 0.9265 | 0.9692 | 64 | 0 | 0 |
| chain | 7 | 0.003 | 0.8245 | 0.8312 | 0.8921 | 7 | 0 | 0 |
| shielded | 4 | 0.003 | 0.9975 | 2500 | 8.916e+04 | 4 | 0 | 0 |
| single | 1 | 0.003 | 1 | 1 | 1 | 0 | 0 | 1 |
| unbalanced | 158 | 0.109 | 0.7996 | 0.9925 | 1778 | 139 | 8 | 11 |
| wide | 206 | 0.085 | 0.7666 | 1 | 195.3 | 146 | 7 | 53 |

### Sinks where ln(2)*T_D is closer to t50 than D2M

| sink | depth | r | t50 ps | ln(2)*T_D ps | error % | D2M ps | error % |
|---|---:|---:|---:|---:|---:|---:|---:|
| unbal_11_r4/s3 | 3 | 0.9804 | 5.133 | 5.168 | +0.68 | 5.219 | +1.68 |
| unbal_16_r5/s4 | 3 | 0.9927 | 4.939 | 5.057 | +2.40 | 5.076 | +2.78 |
| unbal_19_r6/s6 | 2 | 0.9975 | 3.582 | 3.582 | -0.01 | 3.586 | +0.12 |
| unbal_19_r6/s4 | 4 | 0.9757 | 7.352 | 7.421 | +0.94 | 7.513 | +2.19 |
| unbal_27_r8/s13 | 4 | 2.253 | 2.12 | 2.414 | +13.88 | 1.608 | -24.13 |
| unbal_27_r8/s14 | 4 | 2.443 | 1.914 | 2.288 | +19.54 | 1.464 | -23.52 |
| unbal_32_r9/s8 | 8 | 0.9992 | 11.9 | 12.16 | +2.19 | 12.17 | +2.23 |
| unbal_40_t/s13 | 13 | 0.9923 | 131.1 | 134.3 | +2.40 | 134.8 | +2.80 |
| wide_300_w2/s97 | 3 | 1.237 | 115.4 | 120.3 | +4.27 | 108.1 | -6.26 |
| wide_300_w2/s126 | 3 | 0.9983 | 860.8 | 864.4 | +0.42 | 865.1 | +0.50 |
| wide_300_w2/s90 | 3 | 1.913 | 0.9547 | 0.9424 | -1.29 | 0.6813 | -28.64 |
| wide_300_w2/s159 | 4 | 2.028 | 0.9009 | 0.906 | +0.57 | 0.6362 | -29.38 |
| wide_300_w2/s69 | 9 | 0.9935 | 2.11e+04 | 2.165e+04 | +2.59 | 2.172e+04 | +2.92 |
| wide_300_w2/s116 | 9 | 0.9979 | 2.097e+04 | 2.156e+04 | +2.81 | 2.158e+04 | +2.92 |
| wide_300_w2/s54 | 11 | 0.9984 | 2.095e+04 | 2.155e+04 | +2.84 | 2.156e+04 | +2.92 |

### The ten sinks where D2M gains the most on ln(2)*T_D

| sink | depth | r | t50 ps | ln(2)*T_D ps | error % | D2M ps | error % |
|---|---:|---:|---:|---:|---:|---:|---:|
| unbal_39_e9/s1 | 2 | 1778 | 0.01194 | 0.589 | +4833.35 | 0.01397 | +16.98 |
| shield_22_h2/s1 | 4 | 5000 | 0.2131 | 8.314 | +3800.69 | 0.1176 | -44.83 |
| shield_13_h1/s1 | 3 | 8.916e+04 | 0.0577 | 1.98 | +3331.38 | 0.006631 | -88.51 |
| wide_300_w2/s74 | 3 | 15.15 | 2.138 | 21.69 | +914.31 | 5.573 | +160.61 |
| wide_300_w2/s119 | 2 | 16.86 | 2.108 | 19.25 | +813.03 | 4.687 | +122.36 |
| unbal_32_n3/s2 | 2 | 9.44 | 9.398 | 74.35 | +691.19 | 24.2 | +157.50 |
| unbal_40_t/s2 | 2 | 5.407 | 2.838 | 20.44 | +620.09 | 8.79 | +209.67 |
| wide_300_w2/s70 | 3 | 4.639 | 674.9 | 3821 | +466.25 | 1774 | +162.91 |
| wide_300_w2/s172 | 5 | 4.601 | 702.4 | 3839 | +446.57 | 1790 | +154.81 |
| wide_300_w2/s137 | 4 | 4.603 | 711.6 | 3838 | +439.30 | 1789 | +151.38 |

## D2M/t50 by sink depth

| D2M/t50 by sink depth | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| depth 1 | 65 | 0.999 | 1.000 | 1.000 |  |  |  |  |  | 49 | 16 |  |  |  |  |  |
| depth 2-3 | 157 | 0.115 | 1.000 | 3.097 | 3 |  |  | 1 | 2 | 30 | 94 | 9 | 3 |  | 1 | 14 |
| depth 4-7 | 157 | 0.552 | 1.002 | 2.548 |  | 1 |  | 3 | 1 | 42 | 79 | 5 | 6 | 1 | 1 | 18 |
| depth 8-15 | 47 | 0.991 | 1.002 | 1.214 |  |  |  |  |  | 19 | 23 | 4 | 1 |  |  |  |
| depth 16-31 | 12 | 0.996 | 0.999 | 1.003 |  |  |  |  |  | 6 | 6 |  |  |  |  |  |
| depth 32-63 | 2 | 1.002 | 1.002 | 1.003 |  |  |  |  |  |  | 2 |  |  |  |  |  |

![D2M/t50 by sink depth](elmore_7.svg)

## D2M/t50 by branch nodes on the path

| D2M/t50 by branch nodes on the path | sinks | min | median | max | <0.50 | 0.50 | 0.60 | 0.70 | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 | 1.40 | >=1.50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| branch nodes 0 | 9 | 0.987 | 1.000 | 1.003 |  |  |  |  |  | 4 | 5 |  |  |  |  |  |
| branch nodes 1 | 112 | 0.115 | 1.000 | 3.097 | 1 | 1 |  |  |  | 57 | 44 | 4 | 1 |  |  | 4 |
| branch nodes 2 | 75 | 0.190 | 1.001 | 2.330 | 2 |  |  |  | 2 | 24 | 32 | 3 | 3 |  | 1 | 8 |
| branch nodes 3+ | 244 | 0.706 | 1.002 | 2.629 |  |  |  | 4 | 1 | 61 | 139 | 11 | 6 | 1 | 1 | 20 |

![D2M/t50 by branch nodes on the path](elmore_8.svg)

## Engine speed beside OpenSTA (tla bench, one core, not a timed test)

| case | nets | nodes | sinks | tla read + T_D, s | OpenSTA read_spef, s | ratio |
|---|---:|---:|---:|---:|---:|---:|
| one net | 1 | 1000000 | 100 | 2.268 | 5.210 | 0.435 |
| split | 10000 | 1000000 | 100000 | 0.787 | 5.257 | 0.150 |

```
bench_nodes = 1000000
walk_seconds_best = 0.0376048
elmore_nodes_per_s = 2.65924e+07
note: the walk alone, T_D, T_int, T_ext and m2 of every node of the one-net tree, one core, best of 5 passes, the engine's arrays reused from pass to pass (checksum 1.40367e+20)
one_net_nets = 1
one_net_nodes = 1000000
one_net_sinks = 100
one_net_tla_read_td_s = 2.2681
one_net_sta_read_spef_s = 5.21043
one_net_ratio = 0.4353
split_nets = 10000
split_nodes = 1000000
split_sinks = 100000
split_tla_read_td_s = 0.786795
split_sta_read_spef_s = 5.25674
split_ratio = 0.149673
read_goal_met = yes
note: tla_read_td_s is SPEF text to T_D of every sink (the file read, every tree built, the Elmore passes), one pass on one core; sta_read_spef_s is OpenSTA's read_spef alone of the same file in the same run, after its Liberty and Verilog are linked; the goal is a ratio under 1 in both cases
```
