# Cell drives tree, corner tt

Made by `make audit-study` (tla audit --workers 2, then tla audit-report) at commit d06cd09 with ngspice-45 and OpenSTA 3.1.0.

Each characterised cell drives every tree from its output pin through each of its arcs, at each input slew, and the arrival at every sink (input 50% to sink 50%) is predicted four ways and simulated once in ngspice with the cell's transistor netlist, the tree's R and C and the sink pin capacitors. A predictor holds at a sink when it is within 10% of ngspice. The driver pin's arrival is kept beside the sink's, so each miss splits into a driver part (the cell's delay into the tree) and a wire part (the delay across the tree); the part named is the larger.

| predictor | method |
|---|---|
| P1 | the written Liberty's table at C_total (tla's bilinear lookup) plus ln(2) * T_D |
| P2 | OpenSTA, dmp_ceff_elmore (its default calculator) |
| dmp_ceff_two_pole | OpenSTA, dmp_ceff_two_pole |
| arnoldi | OpenSTA, arnoldi |
| ngspice | the reference: the slowest side state of the arc, from a set state |

The study covers 6 cells, 8 arcs, 40 trees and input slews of 10 and 80 ps: 14080 sink arrivals (cell, arc, output edge, tree, sink and slew) per predictor.

## Share within 10% by tree family

Sinks in range are those of a tree whose C_total is within the output pin's max_capacitance in the shipped library; the others are driven past the library's load axis.

| predictor | family | sinks | within 10% | sinks in range | in range within 10% | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| P1 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | +6.8 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| P1 | chain | 224 | 94.2 % | 200 | 99.5 % | +12.2 % | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q fall, chain_40/s1, 10 ps |
| P1 | shielded | 128 | 50.0 % | 104 | 50.0 % | +852.7 % | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P1 | single | 32 | 100.0 % | 32 | 100.0 % | +1.9 % | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, rc1/s1, 10 ps |
| P1 | unbalanced | 5056 | 75.7 % | 3636 | 75.0 % | +679.7 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| P1 | wide | 6592 | 31.1 % | 0 | none | +454.9 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| P1 | all | 14080 | 58.5 % | 5072 | 81.0 % | +852.7 % | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P2 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | -2.0 % | optimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, bal3_40/s1, 10 ps |
| P2 | chain | 224 | 100.0 % | 200 | 100.0 % | -6.0 % | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| P2 | shielded | 128 | 75.0 % | 104 | 80.8 % | +47.4 % | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| P2 | single | 32 | 100.0 % | 32 | 100.0 % | +2.9 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| P2 | unbalanced | 5056 | 95.7 % | 3636 | 96.0 % | +198.2 % | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| P2 | wide | 6592 | 69.0 % | 0 | none | +76.5 % | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| P2 | all | 14080 | 83.7 % | 5072 | 96.7 % | +198.2 % | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| dmp_ceff_two_pole | balanced | 2048 | 100.0 % | 1100 | 100.0 % | -2.0 % | optimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, bal3_40/s1, 10 ps |
| dmp_ceff_two_pole | chain | 224 | 100.0 % | 200 | 100.0 % | -8.4 % | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| dmp_ceff_two_pole | shielded | 128 | 100.0 % | 104 | 100.0 % | -2.6 % | optimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| dmp_ceff_two_pole | single | 32 | 100.0 % | 32 | 100.0 % | +3.3 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| dmp_ceff_two_pole | unbalanced | 5056 | 97.5 % | 3636 | 98.2 % | +97.8 % | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN rise, unbal_17_s3/s1, 10 ps |
| dmp_ceff_two_pole | wide | 6592 | 71.0 % | 0 | none | -949.1 % | optimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s56, 10 ps |
| dmp_ceff_two_pole | all | 14080 | 85.5 % | 5072 | 98.7 % | -949.1 % | optimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s56, 10 ps |
| arnoldi | balanced | 2048 | 100.0 % | 1100 | 100.0 % | +7.3 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| arnoldi | chain | 224 | 82.6 % | 200 | 86.5 % | +18.0 % | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q fall, chain_40/s1, 10 ps |
| arnoldi | shielded | 128 | 75.0 % | 104 | 75.0 % | +219.4 % | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, shield_22_h2/s1, 10 ps |
| arnoldi | single | 32 | 100.0 % | 32 | 100.0 % | +4.5 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| arnoldi | unbalanced | 5056 | 84.8 % | 3636 | 84.9 % | +240.3 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| arnoldi | wide | 6592 | 45.9 % | 0 | none | +164.1 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| arnoldi | all | 14080 | 68.7 % | 5072 | 88.1 % | +240.3 % | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_39_e9/s1, 10 ps |

## Trees where Elmore breaks

A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by more than 10% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.

| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |
|---|---|---|---|---|---|---|---|
| chain_12 | chain | 23.34 | none | 1 of 32 | +10.2 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -3.9 % optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_30 | chain | 56.22 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 6 of 32 | +11.3 % pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -5.9 % optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_40 | chain | 64.29 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 6 of 32 | +12.2 % pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -6.0 % optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| shield_13_h1 | shielded | 32.15 | none | 32 of 64 | +504.2 % pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 2 of 64 | +15.8 % pessimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| shield_22_h2 | shielded | 62.63 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +852.7 % pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 30 of 64 | +47.4 % pessimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_06_n1 | unbalanced | 16.14 | none | 32 of 64 | +52.3 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 0 of 64 | +9.4 % pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) |
| unbal_09_s1 | unbalanced | 28.28 | none | 35 of 64 | +31.4 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 1 of 64 | +11.0 % pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_11_r4 | unbalanced | 22.29 | none | 2 of 192 | +15.2 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 0 of 192 | +3.0 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_12_d | unbalanced | 24.99 | none | 32 of 64 | +45.1 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 1 of 64 | +10.9 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_13_s2 | unbalanced | 43.05 | none | 38 of 64 | +28.7 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 2 of 64 | +12.4 % pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_17_s3 | unbalanced | 57.81 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 37 of 64 | +39.9 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 22 of 64 | +23.2 % pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_20_n2 | unbalanced | 67.81 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +325.2 % pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) | 27 of 64 | +40.7 % pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) |
| unbal_24_r7 | unbalanced | 56.60 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 113 of 320 | +24.8 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) | 0 of 320 | -3.6 % optimistic, wire (ICGx3_ASAP7_75t_R rise, s4, 10 ps) |
| unbal_24_t | unbalanced | 52.62 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 163 of 384 | +63.5 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 1 of 384 | +11.4 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_27_r8 | unbalanced | 58.77 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 448 | +17.2 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s12, 10 ps) | 0 of 448 | +3.9 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s12, 10 ps) |
| unbal_30_d | unbalanced | 44.02 | none | 32 of 64 | +98.9 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 9 of 64 | +18.3 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_32_n3 | unbalanced | 115.72 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +425.9 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 32 of 64 | +198.2 % pessimistic, wire (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_32_r9 | unbalanced | 74.07 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 15 of 512 | +16.5 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s5, 10 ps) | 0 of 512 | +3.0 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s5, 10 ps) |
| unbal_35_r10 | unbalanced | 75.34 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 75 of 544 | +23.8 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s16, 10 ps) | 0 of 544 | +5.1 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s16, 10 ps) |
| unbal_38_r11 | unbalanced | 85.73 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 41 of 512 | +15.2 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | 0 of 512 | -1.6 % optimistic, wire (DFFLQx4_ASAP7_75t_R rise, s7, 10 ps) |
| unbal_39_e9 | unbalanced | 135.32 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +679.7 % pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) | 32 of 64 | +100.6 % pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_40_t | unbalanced | 90.65 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 484 of 640 | +186.4 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 88 of 640 | +45.9 % pessimistic, wire (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| wide_300_w2 | wide | 4641.97 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 3968 of 5824 | +96.8 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) | 1778 of 5824 | +76.5 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) |
| wide_40_w1 | wide | 517.90 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 576 of 768 | +454.9 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s17, 10 ps) | 264 of 768 | +21.2 % pessimistic, driver (ICGx3_ASAP7_75t_R fall, s17, 10 ps) |

Elmore breaks on 24 of 40 trees.

## Rank agreement of wire delays

The "Elmore delay" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is usually faithful, and the "Net Delays" lecture slides ("Properties of Elmore Delay") call it of high fidelity: it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay (sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.

| predictor | Spearman rho | pairs |
|---|---|---|
| P1 | 0.9962 | 14080 |
| P2 | 0.9967 | 14080 |
| dmp_ceff_two_pole | 0.9971 | 14080 |
| arnoldi | 0.9985 | 14080 |

## Loads over max_capacitance

9008 of 14080 sink arrivals come from a tree whose C_total exceeds the output pin's max_capacitance in the shipped library (column over_max_cap of findings.csv). Their tables are extrapolated past the last index_2 point.
