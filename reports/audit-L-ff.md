# Cell drives tree, flavour L, corner ff

Made by `make audit-study FLAVOURS="R L SL" CORNERS="tt ss ff"` (tla audit --flavour L --corner ff --libs liberty --workers 6, then tla audit-report) at commit 499d406 with ngspice-45 and OpenSTA 3.1.0.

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
| P1 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +8.8 % (+3.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| P1 | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | +9.3 % (+27.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| P1 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P1 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.9 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| P1 | unbalanced | 5056 | 67.9 % | 3636 | 66.8 % | 0 | +800.6 % (+291.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, unbal_39_e9/s1, 10 ps |
| P1 | wide | 6592 | 33.7 % | 0 | none | 0 | +503.8 % (+312.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| P1 | all | 14080 | 57.0 % | 5072 | 75.2 % | 0 | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P2 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.3 % (+1.2 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q fall, bal2_31/s1, 10 ps |
| P2 | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -7.7 % (-24.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_L D-Q rise, chain_40/s1, 10 ps |
| P2 | shielded | 128 | 60.9 % | 104 | 63.5 % | 0 | +73.3 % (+8.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, shield_22_h2/s1, 10 ps |
| P2 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +3.8 % (+0.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| P2 | unbalanced | 5056 | 93.2 % | 3636 | 93.1 % | 0 | +266.4 % (+77.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| P2 | wide | 6592 | 57.6 % | 0 | none | 0 | +108.4 % (+3003.1 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_300_w2/s70, 10 ps |
| P2 | all | 14080 | 77.4 % | 5072 | 94.3 % | 0 | +266.4 % (+77.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| dmp_ceff_two_pole | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.8 % (+1.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_31/s1, 10 ps |
| dmp_ceff_two_pole | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -9.7 % (-25.0 ps) | optimistic | wire | DHLx2_ASAP7_75t_L D-Q rise, chain_40/s1, 10 ps |
| dmp_ceff_two_pole | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -1.9 % (-0.3 ps) | optimistic | wire | DHLx2_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| dmp_ceff_two_pole | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +4.0 % (+0.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| dmp_ceff_two_pole | unbalanced | 5056 | 95.9 % | 3636 | 96.3 % | 16 | +260.0 % (+399.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q rise, unbal_40_t/s8, 10 ps |
| dmp_ceff_two_pole | wide | 6592 | 56.6 % | 0 | none | 40 | +40.8 % (+9475.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_300_w2/s54, 10 ps |
| dmp_ceff_two_pole | all | 14080 | 78.2 % | 5072 | 97.3 % | 56 | +260.0 % (+399.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q rise, unbal_40_t/s8, 10 ps |
| arnoldi | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | -5.5 % (-5.1 ps) | optimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal3_40/s1, 10 ps |
| arnoldi | chain | 224 | 91.5 % | 200 | 96.5 % | 0 | +16.5 % (+48.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| arnoldi | shielded | 128 | 92.2 % | 104 | 96.2 % | 0 | +223.0 % (+42.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, shield_22_h2/s1, 10 ps |
| arnoldi | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +5.0 % (+1.0 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| arnoldi | unbalanced | 5056 | 90.2 % | 3636 | 94.9 % | 0 | +279.0 % (+94.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps |
| arnoldi | wide | 6592 | 72.8 % | 0 | none | 0 | +146.1 % (+151.5 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q fall, wide_40_w1/s17, 10 ps |
| arnoldi | all | 14080 | 83.6 % | 5072 | 96.2 % | 0 | +279.0 % (+94.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps |
| P4 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +9.1 % (+3.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| P4 | chain | 224 | 67.9 % | 200 | 76.0 % | 0 | +16.7 % (+49.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| P4 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +800.0 % (+141.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P4 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.9 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| P4 | unbalanced | 4096 | 72.5 % | 3076 | 68.7 % | 0 | +95.4 % (+20.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| P4 | all | 6528 | 80.7 % | 4512 | 76.4 % | 0 | +800.0 % (+141.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| P4_played | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +0.0 % (+0.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, bal2_31/s1, 10 ps |
| P4_played | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | +2.3 % (+5.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, chain_40/s1, 10 ps |
| P4_played | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -2.6 % (-0.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, shield_22_h2/s1, 10 ps |
| P4_played | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +0.0 % (+0.0 ps) | exact | even | DFFHQNx2_ASAP7_75t_L CLK-QN rise, rc1/s1, 10 ps |
| P4_played | unbalanced | 4096 | 100.0 % | 3076 | 100.0 % | 0 | -7.9 % (-1.7 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| P4_played | all | 6528 | 100.0 % | 4512 | 100.0 % | 0 | -7.9 % (-1.7 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |

## Share within 10% by cell and arc

| cell | arc | predictor | sinks | within 10% | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P1 | 1760 | 58.0 % | 0 | +369.3 % (+505.0 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN rise, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P2 | 1760 | 69.4 % | 0 | +125.3 % (+82.9 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_32_n3/s2, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | dmp_ceff_two_pole | 1760 | 69.9 % | 0 | +48.3 % (+22.4 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN rise, unbal_39_e9/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | arnoldi | 1760 | 84.8 % | 0 | +121.3 % (+155.2 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN fall, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P4 | 816 | 81.1 % | 0 | +213.9 % (+77.0 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_L CLK-QN rise, shield_22_h2/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_L | CLK-QN | P4_played | 816 | 100.0 % | 0 | +3.7 % (+3.4 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_09_s1/s1, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P1 | 1760 | 56.8 % | 0 | +311.0 % (+263.6 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_L CLK-Q rise, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P2 | 1760 | 67.9 % | 0 | +130.7 % (+74.8 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | dmp_ceff_two_pole | 1760 | 67.4 % | 38 | +260.0 % (+399.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q rise, unbal_40_t/s8, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | arnoldi | 1760 | 100.0 % | 0 | +8.3 % (+3.6 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_L CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P4 | 816 | 82.2 % | 0 | +85.9 % (+36.9 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DFFLQx4_ASAP7_75t_L | CLK-Q | P4_played | 816 | 100.0 % | 0 | +5.0 % (+4.2 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P1 | 1760 | 56.0 % | 0 | +467.0 % (+152.0 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P2 | 1760 | 69.1 % | 0 | +166.2 % (+82.7 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | dmp_ceff_two_pole | 1760 | 69.7 % | 0 | +68.8 % (+22.4 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | arnoldi | 1760 | 80.5 % | 0 | +154.9 % (+48.1 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P4 | 816 | 75.0 % | 0 | +279.4 % (+73.0 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_L | CLK-Q | P4_played | 816 | 100.0 % | 0 | +4.7 % (+3.7 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P1 | 1760 | 55.0 % | 0 | +637.2 % (+151.6 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P2 | 1760 | 68.6 % | 0 | +187.5 % (+82.6 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L D-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | dmp_ceff_two_pole | 1760 | 69.5 % | 0 | +92.6 % (+22.0 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | arnoldi | 1760 | 80.3 % | 0 | +188.9 % (+48.0 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P4 | 816 | 73.5 % | 0 | +417.7 % (+72.6 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_L | D-Q | P4_played | 816 | 100.0 % | 0 | +5.1 % (+3.7 ps) | pessimistic | wire | DHLx2_ASAP7_75t_L D-Q fall, unbal_09_s1/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P1 | 1760 | 59.0 % | 0 | +712.7 % (+291.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P2 | 1760 | 92.4 % | 0 | +125.9 % (+94.2 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | dmp_ceff_two_pole | 1760 | 94.1 % | 0 | +124.3 % (+296.2 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_17_s3/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | arnoldi | 1760 | 76.5 % | 0 | +214.9 % (+95.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P4 | 816 | 88.0 % | 0 | +640.1 % (+141.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | CLK-Q | P4_played | 816 | 100.0 % | 0 | +2.6 % (+2.7 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P1 | 1760 | 58.5 % | 0 | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P2 | 1760 | 92.2 % | 0 | +145.7 % (+94.0 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L D-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | dmp_ceff_two_pole | 1760 | 93.8 % | 0 | +130.0 % (+296.3 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L D-Q fall, unbal_17_s3/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | arnoldi | 1760 | 76.2 % | 0 | +279.0 % (+94.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P4 | 816 | 87.0 % | 0 | +800.0 % (+141.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_L | D-Q | P4_played | 816 | 100.0 % | 0 | +2.9 % (+2.7 ps) | pessimistic | wire | DLLx1_ASAP7_75t_L D-Q fall, unbal_09_s1/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P1 | 1760 | 52.8 % | 0 | +716.0 % (+102.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P2 | 1760 | 66.8 % | 0 | +266.4 % (+77.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | dmp_ceff_two_pole | 1760 | 67.0 % | 18 | +108.1 % (+15.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | arnoldi | 1760 | 92.7 % | 0 | +27.2 % (+3.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P4 | 816 | 68.6 % | 0 | +414.0 % (+48.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| ICGx3_ASAP7_75t_L | CLK-GCLK | P4_played | 816 | 100.0 % | 0 | -7.9 % (-1.7 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P1 | 1760 | 59.8 % | 0 | +506.1 % (+289.6 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN rise, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P2 | 1760 | 92.5 % | 0 | +112.0 % (+93.8 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_32_n3/s2, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | dmp_ceff_two_pole | 1760 | 94.2 % | 0 | +145.1 % (+358.0 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_17_s3/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | arnoldi | 1760 | 77.5 % | 0 | +175.9 % (+94.5 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P4 | 816 | 89.7 % | 0 | +409.9 % (+143.5 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_L CLK-QN rise, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_L | CLK-QN | P4_played | 816 | 100.0 % | 0 | +2.3 % (+2.6 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_L CLK-QN fall, unbal_09_s1/s1, 10 ps |
| port | in-sink | P1 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | P2 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | dmp_ceff_two_pole | 1760 | 14.3 % | 0 | +223492300.1 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 10 ps |
| port | in-sink | arnoldi | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |

## Trees where Elmore breaks

A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by more than 10% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.

| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |
|---|---|---|---|---|---|---|---|
| shield_13_h1 | shielded | 32.15 | none | 32 of 64 | +496.3 % (+75.2 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s1, 10 ps) | 18 of 64 | +44.8 % (+81096.4 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_L fall, s2, 80 ps) |
| shield_22_h2 | shielded | 62.63 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +847.1 % (+149.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s1, 10 ps) | 32 of 64 | +73.3 % (+8.4 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_06_n1 | unbalanced | 16.14 | none | 32 of 64 | +63.3 % (+9.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s2, 10 ps) | 2 of 64 | +10.8 % (+3.8 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s2, 10 ps) |
| unbal_09_s1 | unbalanced | 28.28 | none | 32 of 64 | +29.4 % (+16.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 3 of 64 | +13.3 % (+7.6 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_11_r4 | unbalanced | 22.29 | none | 12 of 192 | +26.1 % (+5.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 0 of 192 | +6.1 % (+1.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_12_d | unbalanced | 24.99 | none | 32 of 64 | +59.1 % (+12.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 6 of 64 | +18.2 % (+3.9 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_13_s2 | unbalanced | 43.05 | none | 32 of 64 | +28.6 % (+47.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | 9 of 64 | +13.1 % (+15.7 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_16_r5 | unbalanced | 33.79 | none | 4 of 224 | +15.2 % (+4.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s7, 10 ps) | 0 of 224 | +3.5 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s7, 10 ps) |
| unbal_17_s3 | unbalanced | 57.81 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +38.9 % (+88.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | 26 of 64 | +24.6 % (+41.9 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_19_r6 | unbalanced | 37.89 | none | 3 of 288 | +13.2 % (+4.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s8, 10 ps) | 0 of 288 | +3.4 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s8, 10 ps) |
| unbal_20_n2 | unbalanced | 67.81 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +373.8 % (+135.0 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s2, 10 ps) | 30 of 64 | +48.6 % (+6.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s2, 10 ps) |
| unbal_24_r7 | unbalanced | 56.60 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 218 of 320 | +27.9 % (+16.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s7, 10 ps) | 0 of 320 | -7.5 % (-5.9 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s4, 10 ps) |
| unbal_24_t | unbalanced | 52.62 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 189 of 384 | +95.1 % (+26.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 21 of 384 | +21.4 % (+6.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| unbal_27_r8 | unbalanced | 58.77 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 133 of 448 | +28.8 % (+11.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s12, 10 ps) | 0 of 448 | +7.5 % (+3.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s12, 10 ps) |
| unbal_30_d | unbalanced | 44.02 | none | 32 of 64 | +119.7 % (+25.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | 28 of 64 | +28.9 % (+6.2 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_32_n3 | unbalanced | 115.72 | DFFHQNx2_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +473.6 % (+137.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 32 of 64 | +266.4 % (+77.4 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| unbal_32_r9 | unbalanced | 74.07 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 75 of 512 | +28.4 % (+14.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s5, 10 ps) | 0 of 512 | +6.2 % (+3.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s5, 10 ps) |
| unbal_35_r10 | unbalanced | 75.34 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 150 of 544 | +40.5 % (+18.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s16, 10 ps) | 0 of 544 | +9.5 % (+4.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s16, 10 ps) |
| unbal_38_r11 | unbalanced | 85.73 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 137 of 512 | +19.9 % (+14.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | 0 of 512 | -4.5 % (-5.3 ps) optimistic, wire (DFFLQx4_ASAP7_75t_L rise, s7, 10 ps) |
| unbal_39_e9 | unbalanced | 135.32 | DFFHQNx2_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 of 64 | +800.6 % (+291.8 ps) pessimistic, driver (DLLx1_ASAP7_75t_L rise, s1, 10 ps) | 32 of 64 | +113.9 % (+16.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| unbal_40_t | unbalanced | 90.65 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 412 of 640 | +252.0 % (+68.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s2, 10 ps) | 153 of 640 | +86.1 % (+23.2 ps) pessimistic, wire (ICGx3_ASAP7_75t_L fall, s2, 10 ps) |
| wide_300_w2 | wide | 4641.97 | DFFHQNx2_ASAP7_75t_L, DFFLQx4_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 3968 of 5824 | +127.7 % (+3540.5 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_L fall, s70, 10 ps) | 2539 of 5824 | +108.4 % (+3003.1 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_L fall, s70, 10 ps) |
| wide_40_w1 | wide | 517.90 | DFFHQNx2_ASAP7_75t_L, DFFLQx4_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 404 of 768 | +503.8 % (+312.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s17, 10 ps) | 256 of 768 | +29.5 % (+18.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s17, 10 ps) |

Elmore breaks on 23 of 40 trees.

## Trees where Elmore holds

On these trees P1 and P2 are both within 10% of ngspice at every sink, for every cell, arc, edge and slew.

| tree | family | C_total (fF) | over max_capacitance of | sink arrivals | P1 worst | P2 worst |
|---|---|---|---|---|---|---|
| bal2_07 | balanced | 16.32 | none | 128 | +1.9 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +0.8 % (+0.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| bal2_15 | balanced | 29.97 | none | 256 | +8.8 % (+3.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.3 % (+1.0 ps) pessimistic, driver (DFFHQNx2_ASAP7_75t_L fall, s1, 10 ps) |
| bal2_31 | balanced | 64.05 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 512 | +7.1 % (+4.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.3 % (+1.2 ps) pessimistic, driver (DHLx2_ASAP7_75t_L fall, s1, 10 ps) |
| bal3_13 | balanced | 40.52 | none | 288 | +4.2 % (+1.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.3 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| bal3_40 | balanced | 110.62 | DFFHQNx2_ASAP7_75t_L, DHLx2_ASAP7_75t_L, DLLx1_ASAP7_75t_L, ICGx3_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 864 | +4.0 % (+3.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.2 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) |
| chain_03 | chain | 4.96 | none | 32 | +0.5 % (+0.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | +0.3 % (+0.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| chain_05 | chain | 8.70 | none | 32 | +2.9 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +0.9 % (+0.3 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| chain_08 | chain | 10.54 | none | 32 | +2.7 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | -1.5 % (-0.4 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| chain_12 | chain | 23.34 | none | 32 | +8.9 % (+7.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | -6.1 % (-2.9 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| chain_20 | chain | 32.29 | none | 32 | +7.5 % (+8.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | -6.8 % (-5.1 ps) optimistic, wire (ICGx3_ASAP7_75t_L rise, s1, 10 ps) |
| chain_30 | chain | 56.22 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 | +8.7 % (+22.5 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | -7.6 % (-20.7 ps) optimistic, wire (DLLx1_ASAP7_75t_L rise, s1, 10 ps) |
| chain_40 | chain | 64.29 | DLLx1_ASAP7_75t_L, SDFHx1_ASAP7_75t_L | 32 | +9.3 % (+27.4 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | -7.7 % (-24.3 ps) optimistic, wire (DLLx1_ASAP7_75t_L rise, s1, 10 ps) |
| rc1 | single | 2.00 | none | 32 | +2.9 % (+0.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) | +3.8 % (+0.8 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_04_r1 | unbalanced | 7.49 | none | 32 | +2.2 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s1, 10 ps) | +1.0 % (+0.3 ps) pessimistic, driver (DLLx1_ASAP7_75t_L fall, s1, 10 ps) |
| unbal_05_r2 | unbalanced | 6.47 | none | 96 | +0.3 % (+0.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | -0.2 % (-0.1 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_L fall, s2, 10 ps) |
| unbal_08_r3 | unbalanced | 20.51 | none | 128 | +5.8 % (+1.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | +1.7 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) |
| unbal_10_t | unbalanced | 17.15 | none | 160 | +5.7 % (+1.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) | +1.6 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_L fall, s3, 10 ps) |

Elmore holds on 17 of 40 trees.

## Where the second moment mends Elmore

P4 is P1 with the wire part taken from the sink's two-moment model (its step 50% delay) in place of ln(2) * T_D, so the two differ only in what the second moment adds. P4_played is that model's transfer part simulated in P3's own run, sensing the driver pin, so its error is the model's alone and carries no driver part. P4 mends Elmore's miss at a sink arrival where P1 misses by more than 10% and P4 holds.

| family | sink arrivals | P1 within 10% | P4 within 10% | P4_played within 10% | P4 mends P1 | P4 misses where P1 holds | P1 worst | sign | part | where | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balanced | 2048 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +8.8 % (+3.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps | +9.1 % (+3.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps |
| chain | 224 | 100.0 % | 67.9 % | 100.0 % | 0 | 72 | +9.3 % (+27.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps | +16.7 % (+49.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |
| shielded | 128 | 50.0 % | 50.0 % | 100.0 % | 0 | 0 | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | +800.0 % (+141.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |
| single | 32 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +2.9 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps | +2.9 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| unbalanced | 4096 | 74.4 % | 72.5 % | 100.0 % | 108 | 186 | +119.7 % (+25.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps | +95.4 % (+20.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| all | 6528 | 83.0 % | 80.7 % | 100.0 % | 108 | 258 | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | +800.0 % (+141.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps |

P4 holds at every sink arrival of 0 of the 32 trees with a model where P1 breaks.

P4 breaks on 4 trees where P1 holds at every sink arrival:

| tree | family | sink arrivals | P1 misses | P1 worst | sign | part | where | P4 misses | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain_12 | chain | 32 | 0 | +8.9 % (+7.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_12/s1, 10 ps | 11 | +12.6 % (+7.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q fall, chain_12/s1, 10 ps |
| chain_20 | chain | 32 | 0 | +7.5 % (+8.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_20/s1, 10 ps | 11 | +11.9 % (+13.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_20/s1, 10 ps |
| chain_30 | chain | 32 | 0 | +8.7 % (+22.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_30/s1, 10 ps | 25 | +15.9 % (+40.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_30/s1, 10 ps |
| chain_40 | chain | 32 | 0 | +9.3 % (+27.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps | 25 | +16.7 % (+49.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps |

These trees have no wire model in the study (left out by the playback, or a refused sink), so no P4: unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_32_n3, unbal_39_e9, unbal_40_t, wide_300_w2, wide_40_w1.

## Arrivals before the driver or the input

A predicted arrival before the input's 50% (arrival below 0) or before the driver pin's own arrival (a negative wire delay) is no circuit's response. Such rows are marked in column acausal of findings.csv and are counted here, apart from the ordinary misses; they stay out of every worst-miss column.

| predictor | acausal rows | before the input | before the driver pin only | worst | arrival (ps) | driver pin (ps) | where |
|---|---|---|---|---|---|---|---|
| P1 | 0 | 0 | 0 | none | | | |
| P2 | 0 | 0 | 0 | none | | | |
| dmp_ceff_two_pole | 56 | 46 | 10 | -4517.0 % (-2583.7 ps) | -2526.5 | 54.1 | DFFLQx4_ASAP7_75t_L CLK-Q fall, unbal_32_n3/s2, 10 ps |
| arnoldi | 0 | 0 | 0 | none | | | |
| P4 | 0 | 0 | 0 | none | | | |
| P4_played | 0 | 0 | 0 | none | | | |

## Error distribution

Each plot counts one predictor's sink arrivals by error against ngspice (error_pct of findings.csv) in bins of 2.5%, a row per tree family of the cells and one for the port. The end bins are clipped: the first holds every error below -22.5% and the last every error from 22.5% up, acausal rows included.

![P1: error against ngspice by tree family](audit-L-ff_P1.svg)

![P2: error against ngspice by tree family](audit-L-ff_P2.svg)

![dmp_ceff_two_pole: error against ngspice by tree family](audit-L-ff_dmp_ceff_two_pole.svg)

![arnoldi: error against ngspice by tree family](audit-L-ff_arnoldi.svg)

![P4: error against ngspice by tree family](audit-L-ff_P4.svg)

![P4_played: error against ngspice by tree family](audit-L-ff_P4_played.svg)

## Rank agreement of wire delays

The "Elmore delay" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is usually faithful, and the "Net Delays" lecture slides ("Properties of Elmore Delay") call it of high fidelity: it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay (sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.

| predictor | Spearman rho | pairs |
|---|---|---|
| P1 | 0.9956 | 14080 |
| P2 | 0.9961 | 14080 |
| dmp_ceff_two_pole | 0.9848 | 14080 |
| arnoldi | 0.9983 | 14080 |
| P4 | 0.9431 | 6528 |
| P4_played | 0.9995 | 6528 |

## Loads over max_capacitance

9008 of 14080 sink arrivals come from a tree whose C_total exceeds the output pin's max_capacitance in the shipped library (column over_max_cap of findings.csv). Their tables are extrapolated past the last index_2 point.

## The port as a driver

Every tree is also driven at its own input port by an ideal ramp whose 10-90% time is the slew (by the header's thresholds, as the cells' stimulus), with no driver between: ngspice simulates the tree as read from its SPEF, OpenSTA reads the tree's Verilog and SPEF with set_input_transition on port in, and P1 is ln(2) * T_D alone. Both edges are rows of their own. T_D is an upper bound of a sink's t50 for a step and for a ramp (the Elmore bound), and a slow ramp moves t50 from ln(2) * T_D towards T_D, so ln(2) * T_D grows optimistic as the ramp grows. In the first table t50 is ngspice's and T_D is the engine's, taken from P1's rows as arrival / ln(2). ngspice's measures keep 7 significant digits, so a sink at the slow-ramp limit, where t50 meets T_D, can read up to 5e-7 of T_D over it. The table counts the sinks whose t50 lies more than 1e-6 of T_D over it apart, and gives the largest t50 / T_D to 6 decimals.

| slew (ps) | family | sinks | T_D >= t50 | t50 over T_D past the printed digits | t50 / T_D min | median | max | P1 within 10% |
|---|---|---|---|---|---|---|---|---|
| 10 | balanced | 128 | 100.0 % | 0 | 0.766 | 0.805 | 0.984751 | 25.0 % |
| 10 | chain | 14 | 100.0 % | 0 | 0.758 | 0.760 | 0.997452 | 57.1 % |
| 10 | shielded | 8 | 100.0 % | 0 | 0.025 | 0.361 | 0.693888 | 50.0 % |
| 10 | single | 2 | 100.0 % | 0 | 0.987 | 0.987 | 0.987473 | 0.0 % |
| 10 | unbalanced | 316 | 97.5 % | 0 | 0.048 | 0.734 | 1.000000 | 45.9 % |
| 10 | wide | 412 | 91.5 % | 0 | 0.099 | 0.694 | 1.000000 | 53.4 % |
| 10 | all | 880 | 95.1 % | 0 | 0.025 | 0.744 | 1.000000 | 46.5 % |
| 80 | balanced | 128 | 100.0 % | 0 | 0.996 | 0.999 | 1.000000 | 0.0 % |
| 80 | chain | 14 | 85.7 % | 0 | 0.768 | 0.950 | 1.000000 | 14.3 % |
| 80 | shielded | 8 | 100.0 % | 0 | 0.026 | 0.361 | 0.693900 | 50.0 % |
| 80 | single | 2 | 100.0 % | 0 | 1.000 | 1.000 | 1.000000 | 0.0 % |
| 80 | unbalanced | 316 | 93.0 % | 0 | 0.123 | 0.921 | 1.000000 | 9.5 % |
| 80 | wide | 412 | 85.9 % | 0 | 0.123 | 0.701 | 1.000000 | 47.6 % |
| 80 | all | 880 | 90.7 % | 0 | 0.026 | 0.918 | 1.000000 | 26.4 % |

The median t50 is 0.744 T_D at 10 ps and 0.918 T_D at 80 ps (ln(2) is 0.693).

| predictor | slew (ps) | sinks | within 10% | median error | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| P1 | 10 | 880 | 46.5 % | -6.9 % (-0.4 ps) | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| P1 | 80 | 880 | 26.4 % | -24.5 % (-1.5 ps) | 0 | +2610.2 % (+8.0 ps) | pessimistic | wire | port in-sink rise, shield_22_h2/s1, 80 ps |
| P2 | 10 | 880 | 46.5 % | -6.9 % (-0.4 ps) | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| P2 | 80 | 880 | 26.4 % | -24.5 % (-1.5 ps) | 0 | +2610.2 % (+8.0 ps) | pessimistic | wire | port in-sink rise, shield_22_h2/s1, 80 ps |
| dmp_ceff_two_pole | 10 | 880 | 17.7 % | -11.9 % (-0.3 ps) | 0 | +223492300.1 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 10 ps |
| dmp_ceff_two_pole | 80 | 880 | 10.9 % | -25.8 % (-1.4 ps) | 0 | +222226345.9 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 80 ps |
| arnoldi | 10 | 880 | 46.5 % | -6.9 % (-0.4 ps) | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| arnoldi | 80 | 880 | 26.4 % | -24.5 % (-1.5 ps) | 0 | +2610.2 % (+8.0 ps) | pessimistic | wire | port in-sink rise, shield_22_h2/s1, 80 ps |
