# Cell drives tree, flavour R, corner ff

Made by `make audit-study FLAVOURS="R L SL" CORNERS="tt ss ff"` (tla audit --flavour R --corner ff --libs liberty --workers 6, then tla audit-report) at commit 499d406 with ngspice-45 and OpenSTA 3.1.0.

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
| P1 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +8.5 % (+3.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| P1 | chain | 224 | 96.4 % | 200 | 100.0 % | 0 | +11.0 % (+34.3 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps |
| P1 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P1 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.7 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps |
| P1 | unbalanced | 5056 | 70.0 % | 3636 | 68.9 % | 0 | +721.5 % (+332.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, unbal_39_e9/s1, 10 ps |
| P1 | wide | 6592 | 33.3 % | 0 | none | 0 | +487.0 % (+354.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| P1 | all | 14080 | 57.5 % | 5072 | 76.7 % | 0 | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P2 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.3 % (+0.8 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q fall, bal2_15/s1, 10 ps |
| P2 | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -7.0 % (-23.4 ps) | optimistic | wire | DLLx1_ASAP7_75t_R D-Q rise, chain_40/s1, 10 ps |
| P2 | shielded | 128 | 68.0 % | 104 | 72.1 % | 0 | +62.2 % (+8.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, shield_22_h2/s1, 10 ps |
| P2 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +3.4 % (+0.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps |
| P2 | unbalanced | 5056 | 94.1 % | 3636 | 94.1 % | 0 | +245.2 % (+79.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| P2 | wide | 6592 | 58.1 % | 0 | none | 0 | +99.8 % (+3029.6 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| P2 | all | 14080 | 78.0 % | 5072 | 95.2 % | 0 | +245.2 % (+79.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| dmp_ceff_two_pole | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.8 % (+0.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| dmp_ceff_two_pole | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -8.9 % (-21.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| dmp_ceff_two_pole | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -2.4 % (-0.5 ps) | optimistic | wire | DHLx2_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| dmp_ceff_two_pole | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +3.7 % (+0.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| dmp_ceff_two_pole | unbalanced | 5056 | 96.9 % | 3636 | 97.3 % | 10 | +297.2 % (+468.4 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_40_t/s8, 10 ps |
| dmp_ceff_two_pole | wide | 6592 | 59.3 % | 0 | none | 28 | +40.2 % (+9448.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s54, 10 ps |
| dmp_ceff_two_pole | all | 14080 | 79.8 % | 5072 | 98.1 % | 38 | +297.2 % (+468.4 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_40_t/s8, 10 ps |
| arnoldi | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +7.5 % (+5.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_31/s1, 10 ps |
| arnoldi | chain | 224 | 81.7 % | 200 | 85.5 % | 0 | +17.9 % (+55.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps |
| arnoldi | shielded | 128 | 81.2 % | 104 | 82.7 % | 0 | +218.3 % (+51.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, shield_22_h2/s1, 10 ps |
| arnoldi | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +4.7 % (+0.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| arnoldi | unbalanced | 5056 | 82.3 % | 3636 | 83.7 % | 0 | +264.0 % (+112.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| arnoldi | wide | 6592 | 66.2 % | 0 | none | 0 | +166.0 % (+120.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| arnoldi | all | 14080 | 77.4 % | 5072 | 87.4 % | 0 | +264.0 % (+112.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| P4 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +8.8 % (+3.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| P4 | chain | 224 | 66.1 % | 200 | 74.0 % | 0 | +18.1 % (+56.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps |
| P4 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +758.1 % (+162.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P4 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.7 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps |
| P4 | unbalanced | 4096 | 75.4 % | 3076 | 71.1 % | 0 | +91.8 % (+23.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| P4 | all | 6528 | 82.4 % | 4512 | 78.0 % | 0 | +758.1 % (+162.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P4_played | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +0.0 % (+0.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, bal2_31/s1, 10 ps |
| P4_played | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | +2.2 % (+5.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_40/s1, 10 ps |
| P4_played | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -2.2 % (-0.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, shield_22_h2/s1, 10 ps |
| P4_played | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +0.0 % (+0.0 ps) | exact | even | DFFHQNx2_ASAP7_75t_R CLK-QN rise, rc1/s1, 10 ps |
| P4_played | unbalanced | 4096 | 100.0 % | 3076 | 100.0 % | 0 | +6.6 % (+4.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps |
| P4_played | all | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +6.6 % (+4.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps |

## Share within 10% by cell and arc

| cell | arc | predictor | sinks | within 10% | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P1 | 1760 | 59.7 % | 0 | +353.6 % (+578.1 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN rise, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P2 | 1760 | 70.1 % | 0 | +105.4 % (+84.8 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN fall, unbal_32_n3/s2, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | dmp_ceff_two_pole | 1760 | 72.8 % | 0 | +43.5 % (+24.9 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN rise, unbal_39_e9/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | arnoldi | 1760 | 79.3 % | 0 | +120.7 % (+185.5 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN fall, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P4 | 816 | 85.0 % | 0 | +206.1 % (+89.4 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P4_played | 816 | 100.0 % | 0 | +3.0 % (+3.2 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN fall, unbal_09_s1/s1, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P1 | 1760 | 57.3 % | 0 | +290.4 % (+300.7 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q rise, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P2 | 1760 | 68.4 % | 0 | +113.2 % (+76.1 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | dmp_ceff_two_pole | 1760 | 67.8 % | 30 | +297.2 % (+468.4 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_40_t/s8, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | arnoldi | 1760 | 81.5 % | 0 | +98.1 % (+91.6 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P4 | 816 | 83.2 % | 0 | +78.4 % (+42.4 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P4_played | 816 | 100.0 % | 0 | +4.4 % (+4.2 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P1 | 1760 | 57.1 % | 0 | +435.9 % (+173.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P2 | 1760 | 70.2 % | 0 | +146.6 % (+85.0 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | dmp_ceff_two_pole | 1760 | 72.8 % | 0 | +63.1 % (+25.1 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | arnoldi | 1760 | 77.0 % | 0 | +150.0 % (+57.3 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P4 | 816 | 77.7 % | 0 | +266.3 % (+83.9 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P4_played | 816 | 100.0 % | 0 | +4.2 % (+3.6 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P1 | 1760 | 55.7 % | 0 | +589.7 % (+173.2 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P2 | 1760 | 69.9 % | 0 | +165.7 % (+84.8 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R D-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | dmp_ceff_two_pole | 1760 | 72.7 % | 0 | +84.1 % (+24.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | arnoldi | 1760 | 76.2 % | 0 | +181.5 % (+57.1 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P4 | 816 | 74.8 % | 0 | +394.9 % (+83.4 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P4_played | 816 | 100.0 % | 0 | +4.5 % (+3.6 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R D-Q fall, unbal_09_s1/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P1 | 1760 | 59.1 % | 0 | +647.9 % (+332.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P2 | 1760 | 92.6 % | 0 | +110.1 % (+97.2 ps) | pessimistic | wire | DLLx1_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | dmp_ceff_two_pole | 1760 | 94.7 % | 0 | +85.6 % (+43.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | arnoldi | 1760 | 76.1 % | 0 | +205.6 % (+112.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P4 | 816 | 89.8 % | 0 | +613.6 % (+162.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P4_played | 816 | 100.0 % | 0 | +2.1 % (+2.5 ps) | pessimistic | wire | DLLx1_ASAP7_75t_R CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P1 | 1760 | 58.2 % | 0 | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P2 | 1760 | 92.5 % | 0 | +127.8 % (+96.9 ps) | pessimistic | wire | DLLx1_ASAP7_75t_R D-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | dmp_ceff_two_pole | 1760 | 94.6 % | 0 | +95.4 % (+40.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | arnoldi | 1760 | 75.6 % | 0 | +264.0 % (+112.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P4 | 816 | 88.1 % | 0 | +758.1 % (+162.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P4_played | 816 | 100.0 % | 0 | +2.4 % (+2.5 ps) | pessimistic | wire | DLLx1_ASAP7_75t_R D-Q fall, unbal_09_s1/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P1 | 1760 | 53.1 % | 0 | +675.3 % (+117.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P2 | 1760 | 67.4 % | 0 | +245.2 % (+79.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | dmp_ceff_two_pole | 1760 | 68.1 % | 8 | +100.8 % (+17.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | arnoldi | 1760 | 75.9 % | 0 | +235.4 % (+38.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P4 | 816 | 68.3 % | 0 | +399.4 % (+55.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P4_played | 816 | 100.0 % | 0 | +6.6 % (+4.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P1 | 1760 | 59.8 % | 0 | +462.5 % (+330.2 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P2 | 1760 | 92.8 % | 0 | +96.2 % (+96.5 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_32_n3/s2, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | dmp_ceff_two_pole | 1760 | 94.9 % | 0 | +60.2 % (+43.0 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | arnoldi | 1760 | 77.2 % | 0 | +165.5 % (+111.7 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P4 | 816 | 92.5 % | 0 | +387.8 % (+165.3 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P4_played | 816 | 100.0 % | 0 | +1.9 % (+2.4 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_09_s1/s1, 10 ps |
| port | in-sink | P1 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | P2 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | dmp_ceff_two_pole | 1760 | 14.3 % | 0 | +223492300.1 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 10 ps |
| port | in-sink | arnoldi | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |

## Trees where Elmore breaks

A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by more than 10% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.

| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |
|---|---|---|---|---|---|---|---|
| chain_30 | chain | 56.22 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 3 of 32 | +10.4 % (+28.2 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -6.7 % (-19.5 ps) optimistic, wire (DLLx1_ASAP7_75t_R rise, s1, 10 ps) |
| chain_40 | chain | 64.29 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 5 of 32 | +11.0 % (+34.3 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -7.0 % (-23.4 ps) optimistic, wire (DLLx1_ASAP7_75t_R rise, s1, 10 ps) |
| shield_13_h1 | shielded | 32.15 | none | 32 of 64 | +464.2 % (+86.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 9 of 64 | +22.9 % (+2.8 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| shield_22_h2 | shielded | 62.63 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +796.9 % (+170.9 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 32 of 64 | +62.2 % (+8.4 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_06_n1 | unbalanced | 16.14 | none | 32 of 64 | +59.2 % (+10.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) | 0 of 64 | +8.7 % (+3.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_09_s1 | unbalanced | 28.28 | none | 33 of 64 | +30.4 % (+18.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 2 of 64 | +13.1 % (+7.9 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_11_r4 | unbalanced | 22.29 | none | 7 of 192 | +22.3 % (+5.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 0 of 192 | +4.9 % (+1.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_12_d | unbalanced | 24.99 | none | 32 of 64 | +55.1 % (+13.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 2 of 64 | +16.0 % (+4.0 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_13_s2 | unbalanced | 43.05 | none | 32 of 64 | +29.8 % (+53.0 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 7 of 64 | +13.2 % (+16.3 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_16_r5 | unbalanced | 33.79 | none | 2 of 224 | +13.3 % (+4.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) | 0 of 224 | +3.0 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) |
| unbal_17_s3 | unbalanced | 57.81 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +40.3 % (+96.8 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 26 of 64 | +24.6 % (+42.8 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_19_r6 | unbalanced | 37.89 | none | 1 of 288 | +11.6 % (+4.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s8, 10 ps) | 0 of 288 | +3.0 % (+1.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s8, 10 ps) |
| unbal_20_n2 | unbalanced | 67.81 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +333.0 % (+152.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s2, 10 ps) | 30 of 64 | +44.3 % (+7.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) |
| unbal_24_r7 | unbalanced | 56.60 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 193 of 320 | +28.4 % (+18.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) | 0 of 320 | -6.3 % (-5.4 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s4, 10 ps) |
| unbal_24_t | unbalanced | 52.62 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 190 of 384 | +86.7 % (+28.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 12 of 384 | +18.5 % (+6.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_27_r8 | unbalanced | 58.77 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 102 of 448 | +25.1 % (+12.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s12, 10 ps) | 0 of 448 | +6.3 % (+3.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s12, 10 ps) |
| unbal_30_d | unbalanced | 44.02 | none | 32 of 64 | +112.6 % (+28.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 20 of 64 | +25.1 % (+6.3 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_32_n3 | unbalanced | 115.72 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +457.1 % (+147.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 32 of 64 | +245.2 % (+79.2 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_32_r9 | unbalanced | 74.07 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 53 of 512 | +24.5 % (+14.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s5, 10 ps) | 0 of 512 | +4.9 % (+2.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s5, 10 ps) |
| unbal_35_r10 | unbalanced | 75.34 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 126 of 544 | +35.3 % (+19.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s16, 10 ps) | 0 of 544 | +8.2 % (+4.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s16, 10 ps) |
| unbal_38_r11 | unbalanced | 85.73 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 110 of 512 | +19.2 % (+16.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | 0 of 512 | -3.3 % (-4.5 ps) optimistic, wire (DFFLQx4_ASAP7_75t_R rise, s7, 10 ps) |
| unbal_39_e9 | unbalanced | 135.32 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +721.5 % (+332.4 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 32 of 64 | +105.6 % (+18.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_40_t | unbalanced | 90.65 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 444 of 640 | +233.3 % (+74.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 135 of 640 | +74.0 % (+23.5 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| wide_300_w2 | wide | 4641.97 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 3968 of 5824 | +119.5 % (+3628.2 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) | 2504 of 5824 | +99.8 % (+3029.6 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) |
| wide_40_w1 | wide | 517.90 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 428 of 768 | +487.0 % (+354.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s17, 10 ps) | 256 of 768 | +26.9 % (+19.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s17, 10 ps) |

Elmore breaks on 25 of 40 trees.

## Trees where Elmore holds

On these trees P1 and P2 are both within 10% of ngspice at every sink, for every cell, arc, edge and slew.

| tree | family | C_total (fF) | over max_capacitance of | sink arrivals | P1 worst | P2 worst |
|---|---|---|---|---|---|---|
| bal2_07 | balanced | 16.32 | none | 128 | +1.9 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.8 % (+0.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| bal2_15 | balanced | 29.97 | none | 256 | +8.5 % (+3.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +1.3 % (+0.8 ps) pessimistic, driver (DHLx2_ASAP7_75t_R fall, s1, 10 ps) |
| bal2_31 | balanced | 64.05 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 512 | +6.8 % (+4.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +1.3 % (+0.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| bal3_13 | balanced | 40.52 | none | 288 | +4.0 % (+1.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +1.2 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| bal3_40 | balanced | 110.62 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 864 | +3.7 % (+3.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +1.1 % (+1.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| chain_03 | chain | 4.96 | none | 32 | +0.5 % (+0.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | +0.2 % (+0.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) |
| chain_05 | chain | 8.70 | none | 32 | +3.0 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.8 % (+0.3 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) |
| chain_08 | chain | 10.54 | none | 32 | +3.1 % (+0.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.9 % (+0.4 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) |
| chain_12 | chain | 23.34 | none | 32 | +9.1 % (+6.2 ps) pessimistic, driver (DHLx2_ASAP7_75t_R fall, s1, 10 ps) | -5.0 % (-2.6 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_20 | chain | 32.29 | none | 32 | +7.9 % (+10.1 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | -6.0 % (-4.8 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| rc1 | single | 2.00 | none | 32 | +2.7 % (+0.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | +3.4 % (+0.8 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_04_r1 | unbalanced | 7.49 | none | 32 | +2.4 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.9 % (+0.3 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_05_r2 | unbalanced | 6.47 | none | 96 | -0.3 % (-0.2 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s2, 10 ps) | -0.3 % (-0.2 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_08_r3 | unbalanced | 20.51 | none | 128 | +5.3 % (+1.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | +1.5 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_10_t | unbalanced | 17.15 | none | 160 | +5.3 % (+1.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | +1.4 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |

Elmore holds on 15 of 40 trees.

## Where the second moment mends Elmore

P4 is P1 with the wire part taken from the sink's two-moment model (its step 50% delay) in place of ln(2) * T_D, so the two differ only in what the second moment adds. P4_played is that model's transfer part simulated in P3's own run, sensing the driver pin, so its error is the model's alone and carries no driver part. P4 mends Elmore's miss at a sink arrival where P1 misses by more than 10% and P4 holds.

| family | sink arrivals | P1 within 10% | P4 within 10% | P4_played within 10% | P4 mends P1 | P4 misses where P1 holds | P1 worst | sign | part | where | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balanced | 2048 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +8.5 % (+3.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps | +8.8 % (+3.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| chain | 224 | 96.4 % | 66.1 % | 100.0 % | 0 | 68 | +11.0 % (+34.3 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps | +18.1 % (+56.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps |
| shielded | 128 | 50.0 % | 50.0 % | 100.0 % | 0 | 0 | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | +758.1 % (+162.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| single | 32 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +2.7 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps | +2.7 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps |
| unbalanced | 4096 | 77.7 % | 75.4 % | 100.0 % | 82 | 176 | +112.6 % (+28.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_30_d/s1, 10 ps | +91.8 % (+23.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| all | 6528 | 84.9 % | 82.4 % | 100.0 % | 82 | 244 | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | +758.1 % (+162.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |

P4 holds at every sink arrival of 0 of the 32 trees with a model where P1 breaks.

P4 breaks on 2 trees where P1 holds at every sink arrival:

| tree | family | sink arrivals | P1 misses | P1 worst | sign | part | where | P4 misses | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain_12 | chain | 32 | 0 | +9.1 % (+6.2 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q fall, chain_12/s1, 10 ps | 10 | +13.5 % (+6.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_12/s1, 10 ps |
| chain_20 | chain | 32 | 0 | +7.9 % (+10.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_20/s1, 10 ps | 10 | +12.3 % (+12.0 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q fall, chain_20/s1, 10 ps |

These trees have no wire model in the study (left out by the playback, or a refused sink), so no P4: unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_32_n3, unbal_39_e9, unbal_40_t, wide_300_w2, wide_40_w1.

## Arrivals before the driver or the input

A predicted arrival before the input's 50% (arrival below 0) or before the driver pin's own arrival (a negative wire delay) is no circuit's response. Such rows are marked in column acausal of findings.csv and are counted here, apart from the ordinary misses; they stay out of every worst-miss column.

| predictor | acausal rows | before the input | before the driver pin only | worst | arrival (ps) | driver pin (ps) | where |
|---|---|---|---|---|---|---|---|
| P1 | 0 | 0 | 0 | none | | | |
| P2 | 0 | 0 | 0 | none | | | |
| dmp_ceff_two_pole | 38 | 32 | 6 | -3842.3 % (-2582.9 ps) | -2515.7 | 64.9 | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| arnoldi | 0 | 0 | 0 | none | | | |
| P4 | 0 | 0 | 0 | none | | | |
| P4_played | 0 | 0 | 0 | none | | | |

## Error distribution

Each plot counts one predictor's sink arrivals by error against ngspice (error_pct of findings.csv) in bins of 2.5%, a row per tree family of the cells and one for the port. The end bins are clipped: the first holds every error below -22.5% and the last every error from 22.5% up, acausal rows included.

![P1: error against ngspice by tree family](audit-R-ff_P1.svg)

![P2: error against ngspice by tree family](audit-R-ff_P2.svg)

![dmp_ceff_two_pole: error against ngspice by tree family](audit-R-ff_dmp_ceff_two_pole.svg)

![arnoldi: error against ngspice by tree family](audit-R-ff_arnoldi.svg)

![P4: error against ngspice by tree family](audit-R-ff_P4.svg)

![P4_played: error against ngspice by tree family](audit-R-ff_P4_played.svg)

## Rank agreement of wire delays

The "Elmore delay" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is usually faithful, and the "Net Delays" lecture slides ("Properties of Elmore Delay") call it of high fidelity: it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay (sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.

| predictor | Spearman rho | pairs |
|---|---|---|
| P1 | 0.9958 | 14080 |
| P2 | 0.9963 | 14080 |
| dmp_ceff_two_pole | 0.9892 | 14080 |
| arnoldi | 0.9982 | 14080 |
| P4 | 0.9428 | 6528 |
| P4_played | 0.9994 | 6528 |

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
