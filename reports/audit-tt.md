# Cell drives tree, corner tt

Made by `make audit-study` (tla audit --workers 2, then tla audit-report) at commit 12ff2c7 with ngspice-45 and OpenSTA 3.1.0.

Each characterised cell drives every tree from its output pin through each of its arcs, at each input slew, and the arrival at every sink (input 50% to sink 50%) is predicted four ways and simulated once in ngspice with the cell's transistor netlist, the tree's R and C and the sink pin capacitors. A predictor holds at a sink when it is within 10% of ngspice. The driver pin's arrival is kept beside the sink's, so each miss splits into a driver part (the cell's delay into the tree) and a wire part (the delay across the tree); the part named is the larger.

| predictor | method |
|---|---|
| P1 | the written Liberty's table at C_total (tla's bilinear lookup) plus ln(2) * T_D |
| P2 | OpenSTA, dmp_ceff_elmore (its default calculator) |
| dmp_ceff_two_pole | OpenSTA, dmp_ceff_two_pole |
| arnoldi | OpenSTA, arnoldi |
| ngspice | the reference: the slowest side state of the arc, from a set state |

The study covers 3 cells, 3 arcs, 40 trees and input slews of 10 and 80 ps: 5280 sink arrivals (cell, arc, output edge, tree, sink and slew) per predictor.

## Share within 10% by tree family

Sinks in range are those of a tree whose C_total is within the output pin's max_capacitance in the shipped library; the others are driven past the library's load axis.

| predictor | family | sinks | within 10% | sinks in range | in range within 10% | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| P1 | balanced | 768 | 100.0 % | 488 | 100.0 % | +3.7 % | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, bal2_31/s1, 10 ps |
| P1 | chain | 84 | 95.2 % | 76 | 100.0 % | +11.5 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, chain_40/s1, 10 ps |
| P1 | shielded | 48 | 50.0 % | 40 | 50.0 % | +429.1 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| P1 | single | 12 | 100.0 % | 12 | 100.0 % | +0.7 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, rc1/s1, 10 ps |
| P1 | unbalanced | 1896 | 79.1 % | 1428 | 79.3 % | +394.9 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, unbal_39_e9/s1, 10 ps |
| P1 | wide | 2472 | 31.6 % | 0 | none | +339.7 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, wide_40_w1/s17, 10 ps |
| P1 | all | 5280 | 59.9 % | 2044 | 84.6 % | +429.1 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| P2 | balanced | 768 | 100.0 % | 488 | 100.0 % | +0.8 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, bal3_40/s1, 10 ps |
| P2 | chain | 84 | 100.0 % | 76 | 100.0 % | -4.9 % | optimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q rise, chain_40/s1, 10 ps |
| P2 | shielded | 48 | 79.2 % | 40 | 85.0 % | +17.3 % | pessimistic | wire | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| P2 | single | 12 | 100.0 % | 12 | 100.0 % | +1.1 % | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, rc1/s1, 10 ps |
| P2 | unbalanced | 1896 | 96.0 % | 1428 | 96.1 % | +87.8 % | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| P2 | wide | 2472 | 64.6 % | 0 | none | +76.5 % | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| P2 | all | 5280 | 81.8 % | 2044 | 97.0 % | +87.8 % | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| dmp_ceff_two_pole | balanced | 768 | 100.0 % | 488 | 100.0 % | +0.9 % | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, bal2_31/s1, 10 ps |
| dmp_ceff_two_pole | chain | 84 | 100.0 % | 76 | 100.0 % | -6.8 % | optimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q rise, chain_40/s1, 10 ps |
| dmp_ceff_two_pole | shielded | 48 | 100.0 % | 40 | 100.0 % | -0.8 % | optimistic | wire | SDFHx1_ASAP7_75t_R CLK-QN fall, shield_22_h2/s1, 10 ps |
| dmp_ceff_two_pole | single | 12 | 100.0 % | 12 | 100.0 % | +1.2 % | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, rc1/s1, 10 ps |
| dmp_ceff_two_pole | unbalanced | 1896 | 97.9 % | 1428 | 98.4 % | +97.8 % | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN rise, unbal_17_s3/s1, 10 ps |
| dmp_ceff_two_pole | wide | 2472 | 65.4 % | 0 | none | -949.1 % | optimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s56, 10 ps |
| dmp_ceff_two_pole | all | 5280 | 83.0 % | 2044 | 98.9 % | -949.1 % | optimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s56, 10 ps |
| arnoldi | balanced | 768 | 100.0 % | 488 | 100.0 % | +4.1 % | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, bal2_31/s1, 10 ps |
| arnoldi | chain | 84 | 90.5 % | 76 | 94.7 % | +17.0 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, chain_40/s1, 10 ps |
| arnoldi | shielded | 48 | 75.0 % | 40 | 75.0 % | +136.5 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, shield_22_h2/s1, 10 ps |
| arnoldi | single | 12 | 100.0 % | 12 | 100.0 % | +1.4 % | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, rc1/s1, 10 ps |
| arnoldi | unbalanced | 1896 | 87.3 % | 1428 | 88.0 % | +147.1 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_39_e9/s1, 10 ps |
| arnoldi | wide | 2472 | 40.1 % | 0 | none | +126.6 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, wide_40_w1/s17, 10 ps |
| arnoldi | all | 5280 | 67.0 % | 2044 | 90.9 % | +147.1 % | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_39_e9/s1, 10 ps |

## Trees where Elmore breaks

A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by more than 10% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.

| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |
|---|---|---|---|---|---|---|---|
| chain_30 | chain | 56.22 | SDFHx1_ASAP7_75t_R | 2 of 12 | +10.6 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 12 | -4.7 % optimistic, wire (DFFLQx4_ASAP7_75t_R rise, s1, 10 ps) |
| chain_40 | chain | 64.29 | SDFHx1_ASAP7_75t_R | 2 of 12 | +11.5 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 12 | -4.9 % optimistic, wire (DFFLQx4_ASAP7_75t_R rise, s1, 10 ps) |
| shield_13_h1 | shielded | 32.15 | none | 12 of 24 | +246.0 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s1, 10 ps) | 0 of 24 | +5.4 % pessimistic, wire (DFFHQNx2_ASAP7_75t_R rise, s1, 10 ps) |
| shield_22_h2 | shielded | 62.63 | SDFHx1_ASAP7_75t_R | 12 of 24 | +429.1 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s1, 10 ps) | 10 of 24 | +17.3 % pessimistic, wire (SDFHx1_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_06_n1 | unbalanced | 16.14 | none | 12 of 24 | +16.6 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s2, 10 ps) | 0 of 24 | +3.4 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_09_s1 | unbalanced | 28.28 | none | 12 of 24 | +19.3 % pessimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s1, 10 ps) | 0 of 24 | +7.2 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_12_d | unbalanced | 24.99 | none | 12 of 24 | +16.4 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s1, 10 ps) | 0 of 24 | +4.7 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_13_s2 | unbalanced | 43.05 | none | 14 of 24 | +25.2 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 24 | +9.7 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_17_s3 | unbalanced | 57.81 | SDFHx1_ASAP7_75t_R | 13 of 24 | +35.5 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s1, 10 ps) | 8 of 24 | +19.2 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_20_n2 | unbalanced | 67.81 | SDFHx1_ASAP7_75t_R | 12 of 24 | +172.4 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s2, 10 ps) | 7 of 24 | +18.4 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s2, 10 ps) |
| unbal_24_r7 | unbalanced | 56.60 | SDFHx1_ASAP7_75t_R | 23 of 120 | +15.6 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s7, 10 ps) | 0 of 120 | -3.0 % optimistic, wire (DFFLQx4_ASAP7_75t_R rise, s4, 10 ps) |
| unbal_24_t | unbalanced | 52.62 | SDFHx1_ASAP7_75t_R | 52 of 144 | +31.2 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s2, 10 ps) | 0 of 144 | +6.4 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_27_r8 | unbalanced | 58.77 | SDFHx1_ASAP7_75t_R | 6 of 168 | +11.1 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s12, 10 ps) | 0 of 168 | +2.6 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s12, 10 ps) |
| unbal_30_d | unbalanced | 44.02 | none | 12 of 24 | +39.6 % pessimistic, driver (DFFHQNx2_ASAP7_75t_R rise, s1, 10 ps) | 0 of 24 | +8.0 % pessimistic, driver (DFFHQNx2_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_32_n3 | unbalanced | 115.72 | DFFHQNx2_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 12 of 24 | +248.6 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s2, 10 ps) | 12 of 24 | +87.8 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_32_r9 | unbalanced | 74.07 | SDFHx1_ASAP7_75t_R | 4 of 192 | +11.9 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s5, 10 ps) | 0 of 192 | +2.2 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s5, 10 ps) |
| unbal_35_r10 | unbalanced | 75.34 | SDFHx1_ASAP7_75t_R | 24 of 204 | +16.6 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s16, 10 ps) | 0 of 204 | +3.4 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s16, 10 ps) |
| unbal_38_r11 | unbalanced | 85.73 | SDFHx1_ASAP7_75t_R | 9 of 192 | +11.5 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s3, 10 ps) | 0 of 192 | -1.6 % optimistic, wire (DFFLQx4_ASAP7_75t_R rise, s7, 10 ps) |
| unbal_39_e9 | unbalanced | 135.32 | DFFHQNx2_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 12 of 24 | +394.9 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s1, 10 ps) | 12 of 24 | +47.7 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_40_t | unbalanced | 90.65 | SDFHx1_ASAP7_75t_R | 167 of 240 | +83.5 % pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s2, 10 ps) | 36 of 240 | +29.5 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s3, 10 ps) |
| wide_300_w2 | wide | 4641.97 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 1488 of 2184 | +96.8 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) | 779 of 2184 | +76.5 % pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) |
| wide_40_w1 | wide | 517.90 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 204 of 288 | +339.7 % pessimistic, driver (SDFHx1_ASAP7_75t_R fall, s17, 10 ps) | 96 of 288 | +14.8 % pessimistic, driver (SDFHx1_ASAP7_75t_R rise, s17, 10 ps) |

Elmore breaks on 22 of 40 trees.

## Rank agreement of wire delays

The "Elmore delay" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is usually faithful, and the "Net Delays" lecture slides ("Properties of Elmore Delay") call it of high fidelity: it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay (sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.

| predictor | Spearman rho | pairs |
|---|---|---|
| P1 | 0.9959 | 5280 |
| P2 | 0.9965 | 5280 |
| dmp_ceff_two_pole | 0.9938 | 5280 |
| arnoldi | 0.9983 | 5280 |

## Loads over max_capacitance

3236 of 5280 sink arrivals come from a tree whose C_total exceeds the output pin's max_capacitance in the shipped library (column over_max_cap of findings.csv). Their tables are extrapolated past the last index_2 point.
