# Cell drives tree, flavour L, corner ss

Made by `make audit-study FLAVOURS="R L SL" CORNERS="tt ss ff"` (tla audit --flavour L --corner ss --libs liberty --workers 6, then tla audit-report) at commit 499d406 with ngspice-45 and OpenSTA 3.1.0.

Each characterised cell drives every tree from its output pin through each of its arcs, at each input slew, and the arrival at every sink (input 50% to sink 50%) is predicted four ways and simulated once in ngspice with the cell's transistor netlist, the tree's R and C and the sink pin capacitors. A predictor holds at a sink when it is within 10% of ngspice. The driver pin's arrival is kept beside the sink's, so each miss splits into a driver part (the cell's delay into the tree) and a wire part (the delay across the tree); the part named is the larger. Every miss is given in % of ngspice's arrival and in ps.

| predictor | method |
|---|---|
| P1 | the written Liberty's table at C_total (tla's bilinear lookup) plus ln(2) * T_D |
| P2 | OpenSTA, dmp_ceff_elmore (its default calculator) |
| dmp_ceff_two_pole | OpenSTA, dmp_ceff_two_pole |
| arnoldi | OpenSTA, arnoldi |
| P4 | the written Liberty's table at C_total (as P1) plus the step 50% delay of the sink's two-moment wire model (wire.csv) |
| P4_played | the wire model's transfer part played back in P3's own ngspice run, sensing the driver pin; its arrival at the sink's port |
| ngspice | the reference: the slowest side state of the arc, from a set state |

The study covers 6 cells, 8 arcs, 40 trees and input slews of 10 and 80 ps: 14080 sink arrivals (cell, arc, output edge, tree, sink and slew) per predictor. The port drives 40 trees besides: 1760 sink arrivals per predictor, reported in their own section.

## Share within 10% by tree family

Sinks in range are those of a tree whose C_total is within the output pin's max_capacitance in the shipped library; the others are driven past the library's load axis. Acausal rows (see below) count as misses in the shares and stay out of the worst miss.

| predictor | family | sinks | within 10% | sinks in range | in range within 10% | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|
| P1 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +5.6 % (+3.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| P1 | chain | 224 | 96.0 % | 200 | 100.0 % | 0 | +12.0 % (+50.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| P1 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P1 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +1.5 % (+0.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| P1 | unbalanced | 5056 | 79.9 % | 3636 | 79.7 % | 0 | +699.5 % (+224.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| P1 | wide | 6592 | 30.9 % | 0 | none | 0 | +439.4 % (+595.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| P1 | all | 14080 | 59.9 % | 5072 | 84.4 % | 0 | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P2 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.6 % (+7.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, bal3_40/s1, 10 ps |
| P2 | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -7.1 % (-20.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, chain_40/s1, 10 ps |
| P2 | shielded | 128 | 75.0 % | 104 | 80.8 % | 0 | +45.4 % (+9.1 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| P2 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.6 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| P2 | unbalanced | 5056 | 96.8 % | 3636 | 97.4 % | 0 | +173.3 % (+86.8 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| P2 | wide | 6592 | 78.6 % | 0 | none | 0 | +64.4 % (+3026.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_300_w2/s70, 10 ps |
| P2 | all | 14080 | 88.6 % | 5072 | 97.7 % | 0 | +173.3 % (+86.8 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| dmp_ceff_two_pole | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.6 % (+7.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, bal3_40/s1, 10 ps |
| dmp_ceff_two_pole | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -8.0 % (-23.1 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, chain_40/s1, 10 ps |
| dmp_ceff_two_pole | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -1.6 % (-0.5 ps) | optimistic | wire | DHLx2_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| dmp_ceff_two_pole | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.9 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| dmp_ceff_two_pole | unbalanced | 5056 | 97.7 % | 3636 | 98.7 % | 0 | +180.3 % (+527.0 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_17_s3/s1, 10 ps |
| dmp_ceff_two_pole | wide | 6592 | 80.6 % | 0 | none | 0 | +35.8 % (+1598.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_40_w1/s13, 10 ps |
| dmp_ceff_two_pole | all | 14080 | 90.1 % | 5072 | 99.1 % | 0 | +180.3 % (+527.0 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_17_s3/s1, 10 ps |
| arnoldi | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +6.0 % (+3.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| arnoldi | chain | 224 | 84.4 % | 200 | 88.5 % | 0 | +17.5 % (+73.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| arnoldi | shielded | 128 | 76.6 % | 104 | 76.9 % | 0 | +241.2 % (+91.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, shield_22_h2/s1, 10 ps |
| arnoldi | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +4.1 % (+0.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| arnoldi | unbalanced | 5056 | 86.3 % | 3636 | 86.6 % | 0 | +230.5 % (+65.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| arnoldi | wide | 6592 | 60.9 % | 0 | none | 0 | +152.9 % (+207.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| arnoldi | all | 14080 | 76.3 % | 5072 | 89.5 % | 0 | +241.2 % (+91.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, shield_22_h2/s1, 10 ps |
| P4 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +5.8 % (+3.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| P4 | chain | 224 | 72.3 % | 200 | 80.0 % | 0 | +17.3 % (+72.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| P4 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +943.4 % (+318.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P4 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +1.5 % (+0.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| P4 | unbalanced | 4096 | 90.6 % | 3076 | 87.7 % | 0 | +78.8 % (+35.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| P4 | all | 6528 | 92.2 % | 4512 | 89.6 % | 0 | +943.4 % (+318.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P4_played | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +0.0 % (+0.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, bal2_31/s1, 10 ps |
| P4_played | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | +1.8 % (+4.8 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, chain_40/s1, 10 ps |
| P4_played | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -1.5 % (-0.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| P4_played | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +0.0 % (+0.0 ps) | exact | even | DFFHQNx2_ASAP7_75t_L CLK-QN rise, rc1/s1, 10 ps |
| P4_played | unbalanced | 4096 | 100.0 % | 3076 | 100.0 % | 0 | +4.3 % (+3.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_09_s1/s1, 10 ps |
| P4_played | all | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +4.3 % (+3.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_09_s1/s1, 10 ps |

## Share within 10% by cell and arc

| cell | arc | predictor | sinks | within 10% | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P1 | 1760 | 61.2 % | 0 | +327.1 % (+1089.2 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN rise, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P2 | 1760 | 93.1 % | 0 | +66.5 % (+91.8 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_32_n3/s2, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | dmp_ceff_two_pole | 1760 | 94.7 % | 0 | +180.3 % (+527.0 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_17_s3/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | arnoldi | 1760 | 79.2 % | 0 | +113.4 % (+318.7 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN fall, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P4 | 816 | 95.6 % | 0 | +258.8 % (+170.7 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN rise, shield_22_h2/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P4_played | 816 | 100.0 % | 0 | +1.3 % (+2.0 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_09_s1/s1, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P1 | 1760 | 61.9 % | 0 | +286.6 % (+570.4 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_L CLK-Q rise, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P2 | 1760 | 70.8 % | 0 | +80.6 % (+82.1 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | dmp_ceff_two_pole | 1760 | 72.3 % | 0 | +35.8 % (+1598.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_40_w1/s13, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | arnoldi | 1760 | 80.7 % | 0 | +97.9 % (+156.6 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P4 | 816 | 92.6 % | 0 | +94.9 % (+82.5 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P4_played | 816 | 100.0 % | 0 | +2.9 % (+3.7 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P1 | 1760 | 60.1 % | 0 | +428.6 % (+325.8 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P2 | 1760 | 92.7 % | 0 | +95.6 % (+93.5 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | dmp_ceff_two_pole | 1760 | 94.4 % | 0 | +108.5 % (+277.9 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_17_s3/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | arnoldi | 1760 | 76.7 % | 0 | +139.1 % (+95.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P4 | 816 | 92.0 % | 0 | +335.2 % (+162.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P4_played | 816 | 100.0 % | 0 | +2.1 % (+2.6 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P1 | 1760 | 59.3 % | 0 | +549.1 % (+325.3 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P2 | 1760 | 92.6 % | 0 | +106.1 % (+93.5 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L D-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | dmp_ceff_two_pole | 1760 | 94.3 % | 0 | +112.6 % (+277.4 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L D-Q fall, unbal_17_s3/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | arnoldi | 1760 | 76.4 % | 0 | +160.1 % (+94.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P4 | 816 | 89.7 % | 0 | +511.6 % (+162.4 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P4_played | 816 | 100.0 % | 0 | +2.3 % (+2.6 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L D-Q fall, unbal_09_s1/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P1 | 1760 | 60.1 % | 0 | +771.6 % (+327.3 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P2 | 1760 | 92.8 % | 0 | +61.6 % (+104.5 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | dmp_ceff_two_pole | 1760 | 94.0 % | 0 | +51.1 % (+59.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | arnoldi | 1760 | 73.6 % | 0 | +158.8 % (+183.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P4 | 816 | 96.1 % | 0 | +752.0 % (+319.0 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P4_played | 816 | 100.0 % | 0 | -0.7 % (-0.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P1 | 1760 | 59.3 % | 0 | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P2 | 1760 | 92.7 % | 0 | +69.0 % (+102.8 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L D-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | dmp_ceff_two_pole | 1760 | 94.0 % | 0 | +60.2 % (+57.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | arnoldi | 1760 | 73.2 % | 0 | +241.2 % (+91.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P4 | 816 | 95.8 % | 0 | +943.4 % (+318.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P4_played | 816 | 100.0 % | 0 | -0.9 % (-0.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P1 | 1760 | 57.2 % | 0 | +699.5 % (+224.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P2 | 1760 | 80.7 % | 0 | +173.3 % (+86.8 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | dmp_ceff_two_pole | 1760 | 83.0 % | 0 | +97.8 % (+31.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | arnoldi | 1760 | 77.1 % | 0 | +230.5 % (+65.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P4 | 816 | 78.9 % | 0 | +538.3 % (+107.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P4_played | 816 | 100.0 % | 0 | +4.3 % (+3.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_09_s1/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P1 | 1760 | 60.5 % | 0 | +491.7 % (+329.2 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN rise, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P2 | 1760 | 93.4 % | 0 | +54.6 % (+103.8 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_32_n3/s2, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | dmp_ceff_two_pole | 1760 | 94.1 % | 0 | +41.4 % (+56.8 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | arnoldi | 1760 | 73.9 % | 0 | +144.5 % (+97.8 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN fall, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P4 | 816 | 96.7 % | 0 | +479.3 % (+320.9 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN rise, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P4_played | 816 | 100.0 % | 0 | +0.6 % (+1.2 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_09_s1/s1, 10 ps |
| port | in-sink | P1 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | P2 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | dmp_ceff_two_pole | 1760 | 14.3 % | 0 | +223492300.1 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 10 ps |
| port | in-sink | arnoldi | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |

## Trees where Elmore breaks

A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by more than 10% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.

| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |
|---|---|---|---|---|---|---|---|
| chain_30 | chain | 56.22 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 3 of 32 | +11.0 % (+40.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | 0 of 32 | -6.9 % (-17.3 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| chain_40 | chain | 64.29 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 6 of 32 | +12.0 % (+50.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | 0 of 32 | -7.1 % (-20.3 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| shield_13_h1 | shielded | 32.15 | none | 32 of 64 | +587.4 % (+166.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s1, 10 ps) | 2 of 64 | +15.6 % (+2.8 ps) pessimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| shield_22_h2 | shielded | 62.63 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +968.0 % (+326.9 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s1, 10 ps) | 30 of 64 | +45.4 % (+9.1 ps) pessimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| unbal_06_n1 | unbalanced | 16.14 | none | 32 of 64 | +47.6 % (+13.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 1 of 64 | +10.5 % (+3.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s2, 10 ps) |
| unbal_09_s1 | unbalanced | 28.28 | none | 32 of 64 | +29.4 % (+23.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 0 of 64 | +7.9 % (+6.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_11_r4 | unbalanced | 22.29 | none | 1 of 192 | +12.4 % (+5.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 0 of 192 | +2.6 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_12_d | unbalanced | 24.99 | none | 29 of 64 | +38.8 % (+16.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 0 of 64 | +9.3 % (+4.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_13_s2 | unbalanced | 43.05 | none | 37 of 64 | +28.2 % (+41.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 1 of 64 | +10.2 % (+14.9 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_17_s3 | unbalanced | 57.81 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 37 of 64 | +39.2 % (+78.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 14 of 64 | +20.4 % (+40.9 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_20_n2 | unbalanced | 67.81 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 34 of 64 | +330.9 % (+105.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s2, 10 ps) | 27 of 64 | +39.9 % (+12.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s2, 10 ps) |
| unbal_24_r7 | unbalanced | 56.60 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 65 of 320 | +20.9 % (+20.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s7, 10 ps) | 0 of 320 | -2.7 % (-4.9 ps) optimistic, wire (DFFLQx4_ASAP7_75t_L rise, s4, 10 ps) |
| unbal_24_t | unbalanced | 52.62 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 125 of 384 | +50.7 % (+33.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 0 of 384 | +9.2 % (+6.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| unbal_27_r8 | unbalanced | 58.77 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 14 of 448 | +13.8 % (+12.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s12, 10 ps) | 0 of 448 | +3.4 % (+3.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s12, 10 ps) |
| unbal_30_d | unbalanced | 44.02 | none | 32 of 64 | +90.4 % (+40.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 7 of 64 | +16.8 % (+7.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_32_n3 | unbalanced | 115.72 | DFFHQNx2_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +404.6 % (+202.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 32 of 64 | +173.3 % (+86.8 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| unbal_32_r9 | unbalanced | 74.07 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 5 of 512 | +13.2 % (+14.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s5, 10 ps) | 0 of 512 | +2.8 % (+3.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s5, 10 ps) |
| unbal_35_r10 | unbalanced | 75.34 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 43 of 544 | +19.0 % (+19.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s16, 10 ps) | 0 of 544 | +4.1 % (+4.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s16, 10 ps) |
| unbal_38_r11 | unbalanced | 85.73 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 16 of 512 | +12.5 % (+17.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | 0 of 512 | +1.9 % (+7.4 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s3, 10 ps) |
| unbal_39_e9 | unbalanced | 135.32 | DFFHQNx2_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +699.5 % (+224.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s1, 10 ps) | 32 of 64 | +100.3 % (+32.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| unbal_40_t | unbalanced | 90.65 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 449 of 640 | +157.6 % (+100.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 49 of 640 | +33.6 % (+21.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| wide_300_w2 | wide | 4641.97 | DFFHQNx2_ASAP7_75t_L, DFFLQx4_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 3968 of 5824 | +84.8 % (+3982.4 ps) pessimistic, driver (DFFLQx4_ASAP7_75t_L fall, s70, 10 ps) | 1136 of 5824 | +64.4 % (+3026.0 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_L fall, s70, 10 ps) |
| wide_40_w1 | wide | 517.90 | DFFHQNx2_ASAP7_75t_L, DFFLQx4_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 584 of 768 | +439.4 % (+595.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s17, 10 ps) | 274 of 768 | +20.7 % (+134.8 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s17, 10 ps) |

Elmore breaks on 23 of 40 trees.

## Trees where Elmore holds

On these trees P1 and P2 are both within 10% of ngspice at every sink, for every cell, arc, edge and slew.

| tree | family | C_total (fF) | over max_capacitance of | sink arrivals | P1 worst | P2 worst |
|---|---|---|---|---|---|---|
| bal2_07 | balanced | 16.32 | none | 128 | +1.2 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | -0.8 % (-0.8 ps) optimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| bal2_15 | balanced | 29.97 | none | 256 | +5.6 % (+3.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.2 % (+0.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| bal2_31 | balanced | 64.05 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 512 | +4.4 % (+4.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.2 % (+1.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| bal3_13 | balanced | 40.52 | none | 288 | +2.5 % (+1.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +0.8 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| bal3_40 | balanced | 110.62 | DFFHQNx2_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 864 | +2.3 % (+4.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.6 % (+7.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| chain_03 | chain | 4.96 | none | 32 | -0.3 % (-0.3 ps) optimistic, wire (DFFHQNx2_ASAP7_75t_L fall, s1, 10 ps) | -0.3 % (-0.3 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_L fall, s1, 10 ps) |
| chain_05 | chain | 8.70 | none | 32 | +2.1 % (+0.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +0.7 % (+0.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| chain_08 | chain | 10.54 | none | 32 | +2.4 % (+0.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +0.6 % (+0.5 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 80 ps) |
| chain_12 | chain | 23.34 | none | 32 | +9.3 % (+6.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | -3.1 % (-2.4 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| chain_20 | chain | 32.29 | none | 32 | +7.4 % (+7.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | -4.7 % (-5.2 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| rc1 | single | 2.00 | none | 32 | +1.5 % (+0.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +2.6 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_04_r1 | unbalanced | 7.49 | none | 32 | +1.8 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +0.7 % (+0.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_05_r2 | unbalanced | 6.47 | none | 96 | -0.3 % (-0.3 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_L fall, s2, 10 ps) | -0.3 % (-0.3 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_L fall, s3, 10 ps) |
| unbal_08_r3 | unbalanced | 20.51 | none | 128 | +3.2 % (+1.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | -1.2 % (-1.4 ps) optimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_10_t | unbalanced | 17.15 | none | 160 | +3.3 % (+1.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | +1.0 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| unbal_16_r5 | unbalanced | 33.79 | none | 224 | +7.7 % (+4.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s7, 10 ps) | +1.7 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s7, 10 ps) |
| unbal_19_r6 | unbalanced | 37.89 | none | 288 | +6.7 % (+4.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s8, 10 ps) | +1.6 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s8, 10 ps) |

Elmore holds on 17 of 40 trees.

## Where the second moment mends Elmore

P4 is P1 with the wire part taken from the sink's two-moment model (its step 50% delay) in place of ln(2) * T_D, so the two differ only in what the second moment adds. P4_played is that model's transfer part simulated in P3's own run, sensing the driver pin, so its error is the model's alone and carries no driver part. P4 mends Elmore's miss at a sink arrival where P1 misses by more than 10% and P4 holds.

| family | sink arrivals | P1 within 10% | P4 within 10% | P4_played within 10% | P4 mends P1 | P4 misses where P1 holds | P1 worst | sign | part | where | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balanced | 2048 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +5.6 % (+3.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps | +5.8 % (+3.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| chain | 224 | 96.0 % | 72.3 % | 100.0 % | 0 | 53 | +12.0 % (+50.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps | +17.3 % (+72.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| shielded | 128 | 50.0 % | 50.0 % | 100.0 % | 0 | 0 | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | +943.4 % (+318.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| single | 32 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +1.5 % (+0.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps | +1.5 % (+0.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| unbalanced | 4096 | 90.4 % | 90.6 % | 100.0 % | 80 | 70 | +90.4 % (+40.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps | +78.8 % (+35.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| all | 6528 | 92.8 % | 92.2 % | 100.0 % | 80 | 123 | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | +943.4 % (+318.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |

P4 holds at every sink arrival of 0 of the 32 trees with a model where P1 breaks.

P4 breaks on 2 trees where P1 holds at every sink arrival:

| tree | family | sink arrivals | P1 misses | P1 worst | sign | part | where | P4 misses | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain_12 | chain | 32 | 0 | +9.3 % (+6.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, chain_12/s1, 10 ps | 2 | +12.9 % (+8.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, chain_12/s1, 10 ps |
| chain_20 | chain | 32 | 0 | +7.4 % (+7.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, chain_20/s1, 10 ps | 3 | +12.7 % (+12.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, chain_20/s1, 10 ps |

These trees have no wire model in the study (left out by the playback, or a refused sink), so no P4: unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_32_n3, unbal_39_e9, unbal_40_t, wide_300_w2, wide_40_w1.

## Arrivals before the driver or the input

A predicted arrival before the input's 50% (arrival below 0) or before the driver pin's own arrival (a negative wire delay) is no circuit's response. Such rows are marked in column acausal of findings.csv and are counted here, apart from the ordinary misses; they stay out of every worst-miss column.

| predictor | acausal rows | before the input | before the driver pin only | worst | arrival (ps) | driver pin (ps) | where |
|---|---|---|---|---|---|---|---|
| P1 | 0 | 0 | 0 | none | | | |
| P2 | 0 | 0 | 0 | none | | | |
| dmp_ceff_two_pole | 0 | 0 | 0 | none | | | |
| arnoldi | 0 | 0 | 0 | none | | | |
| P4 | 0 | 0 | 0 | none | | | |
| P4_played | 0 | 0 | 0 | none | | | |

## Error distribution

Each plot counts one predictor's sink arrivals by error against ngspice (error_pct of findings.csv) in bins of 2.5%, a row per tree family of the cells and one for the port. The end bins are clipped: the first holds every error below -22.5% and the last every error from 22.5% up, acausal rows included.

![P1: error against ngspice by tree family](audit-L-ss_P1.svg)

![P2: error against ngspice by tree family](audit-L-ss_P2.svg)

![dmp_ceff_two_pole: error against ngspice by tree family](audit-L-ss_dmp_ceff_two_pole.svg)

![arnoldi: error against ngspice by tree family](audit-L-ss_arnoldi.svg)

![P4: error against ngspice by tree family](audit-L-ss_P4.svg)

![P4_played: error against ngspice by tree family](audit-L-ss_P4_played.svg)

## Rank agreement of wire delays

The "Elmore delay" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is usually faithful, and the "Net Delays" lecture slides ("Properties of Elmore Delay") call it of high fidelity: it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay (sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.

| predictor | Spearman rho | pairs |
|---|---|---|
| P1 | 0.9963 | 14080 |
| P2 | 0.9968 | 14080 |
| dmp_ceff_two_pole | 0.9991 | 14080 |
| arnoldi | 0.9989 | 14080 |
| P4 | 0.9407 | 6528 |
| P4_played | 0.9995 | 6528 |

## Loads over max_capacitance

9008 of 14080 sink arrivals come from a tree whose C_total exceeds the output pin's max_capacitance in the shipped library (column over_max_cap of findings.csv). Their tables are extrapolated past the last index_2 point.

## The port as a driver

Every tree is also driven at its own input port by an ideal ramp whose 10-90% time is the slew (by the header's thresholds, as the cells' stimulus), with no driver between: ngspice simulates the tree as read from its SPEF, OpenSTA reads the tree's Verilog and SPEF with set_input_transition on port in, and P1 is ln(2) * T_D alone. Both edges are rows of their own. T_D is an upper bound of a sink's t50 for a step and for a ramp (the Elmore bound), and a slow ramp moves t50 from ln(2) * T_D towards T_D, so ln(2) * T_D grows optimistic as the ramp grows. In the first table t50 is ngspice's and T_D is the engine's, taken from P1's rows as arrival / ln(2). ngspice's measures keep 7 significant digits, so a sink at the slow-ramp limit, where t50 meets T_D, can read up to 5e-7 of T_D over it. The table counts the sinks whose t50 lies more than 1e-6 of T_D over it apart, and gives the largest t50 / T_D to 6 decimals.

| slew (ps) | family | sinks | T_D >= t50 | t50 over T_D past the printed digits | t50 / T_D min | median | max | P1 within 10% |
|---|---|---|---|---|---|---|---|---|
| 10 | balanced | 128 | 100.0 % | 0 | 0.766 | 0.805 | 0.984751 | 25.0 % |
| 10 | chain | 14 | 100.0 % | 0 | 0.758 | 0.760 | 0.997452 | 57.1 % |
| 10 | shielded | 8 | 100.0 % | 0 | 0.025 | 0.361 | 0.693889 | 50.0 % |
| 10 | single | 2 | 100.0 % | 0 | 0.987 | 0.987 | 0.987473 | 0.0 % |
| 10 | unbalanced | 316 | 97.5 % | 0 | 0.048 | 0.734 | 1.000000 | 45.6 % |
| 10 | wide | 412 | 91.5 % | 0 | 0.099 | 0.694 | 1.000000 | 53.4 % |
| 10 | all | 880 | 95.1 % | 0 | 0.025 | 0.744 | 1.000000 | 46.4 % |
| 80 | balanced | 128 | 100.0 % | 0 | 0.996 | 0.999 | 1.000000 | 0.0 % |
| 80 | chain | 14 | 85.7 % | 0 | 0.768 | 0.950 | 1.000000 | 14.3 % |
| 80 | shielded | 8 | 100.0 % | 0 | 0.026 | 0.361 | 0.693904 | 50.0 % |
| 80 | single | 2 | 100.0 % | 0 | 1.000 | 1.000 | 1.000000 | 0.0 % |
| 80 | unbalanced | 316 | 93.0 % | 0 | 0.123 | 0.921 | 1.000000 | 9.5 % |
| 80 | wide | 412 | 85.9 % | 0 | 0.123 | 0.701 | 1.000000 | 47.6 % |
| 80 | all | 880 | 90.7 % | 0 | 0.026 | 0.918 | 1.000000 | 26.4 % |

The median t50 is 0.744 T_D at 10 ps and 0.918 T_D at 80 ps (ln(2) is 0.693).

| predictor | slew (ps) | sinks | within 10% | median error | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| P1 | 10 | 880 | 46.4 % | -6.9 % (-0.4 ps) | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| P1 | 80 | 880 | 26.4 % | -24.5 % (-1.5 ps) | 0 | +2610.2 % (+8.0 ps) | pessimistic | wire | port in-sink rise, shield_22_h2/s1, 80 ps |
| P2 | 10 | 880 | 46.4 % | -6.9 % (-0.4 ps) | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| P2 | 80 | 880 | 26.4 % | -24.5 % (-1.5 ps) | 0 | +2610.2 % (+8.0 ps) | pessimistic | wire | port in-sink rise, shield_22_h2/s1, 80 ps |
| dmp_ceff_two_pole | 10 | 880 | 17.7 % | -11.9 % (-0.3 ps) | 0 | +223492300.1 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 10 ps |
| dmp_ceff_two_pole | 80 | 880 | 10.9 % | -25.8 % (-1.4 ps) | 0 | +222226345.9 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 80 ps |
| arnoldi | 10 | 880 | 46.4 % | -6.9 % (-0.4 ps) | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| arnoldi | 80 | 880 | 26.4 % | -24.5 % (-1.5 ps) | 0 | +2610.2 % (+8.0 ps) | pessimistic | wire | port in-sink rise, shield_22_h2/s1, 80 ps |
