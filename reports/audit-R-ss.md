# Cell drives tree, flavour R, corner ss

Made by `make audit-study FLAVOURS="R L SL" CORNERS="tt ss ff"` (tla audit --flavour R --corner ss --libs liberty --workers 6, then tla audit-report) at commit 499d406 with ngspice-45 and OpenSTA 3.1.0.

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
| P1 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +4.7 % (+3.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| P1 | chain | 224 | 92.4 % | 200 | 96.0 % | 0 | +11.4 % (+56.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps |
| P1 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P1 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +1.3 % (+0.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| P1 | unbalanced | 5056 | 82.8 % | 3636 | 82.5 % | 0 | +622.7 % (+280.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| P1 | wide | 6592 | 29.4 % | 0 | none | 0 | +414.6 % (+750.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| P1 | all | 14080 | 60.2 % | 5072 | 86.2 % | 0 | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P2 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.2 % (+0.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| P2 | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -6.1 % (-19.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| P2 | shielded | 128 | 78.9 % | 104 | 84.6 % | 0 | +35.6 % (+9.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| P2 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.2 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, rc1/s1, 10 ps |
| P2 | unbalanced | 5056 | 97.3 % | 3636 | 98.2 % | 0 | +142.2 % (+91.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| P2 | wide | 6592 | 86.1 % | 0 | none | 0 | +52.7 % (+3040.6 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| P2 | all | 14080 | 92.3 % | 5072 | 98.4 % | 0 | +142.2 % (+91.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| dmp_ceff_two_pole | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +1.3 % (+1.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| dmp_ceff_two_pole | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | -5.8 % (-18.4 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| dmp_ceff_two_pole | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -2.2 % (-0.9 ps) | optimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| dmp_ceff_two_pole | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +2.3 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, rc1/s1, 10 ps |
| dmp_ceff_two_pole | unbalanced | 5056 | 98.1 % | 3636 | 99.2 % | 0 | +83.9 % (+37.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| dmp_ceff_two_pole | wide | 6592 | 89.2 % | 0 | none | 0 | +34.4 % (+1567.8 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_40_w1/s13, 10 ps |
| dmp_ceff_two_pole | all | 14080 | 94.3 % | 5072 | 99.4 % | 0 | +83.9 % (+37.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| arnoldi | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +5.0 % (+4.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| arnoldi | chain | 224 | 83.9 % | 200 | 88.0 % | 0 | +17.4 % (+49.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_40/s1, 10 ps |
| arnoldi | shielded | 128 | 75.0 % | 104 | 75.0 % | 0 | +234.3 % (+119.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, shield_22_h2/s1, 10 ps |
| arnoldi | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +3.3 % (+0.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| arnoldi | unbalanced | 5056 | 88.0 % | 3636 | 89.8 % | 0 | +222.2 % (+86.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| arnoldi | wide | 6592 | 51.5 % | 0 | none | 0 | +152.6 % (+276.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps |
| arnoldi | all | 14080 | 72.5 % | 5072 | 91.7 % | 0 | +234.3 % (+119.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, shield_22_h2/s1, 10 ps |
| P4 | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +4.9 % (+3.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| P4 | chain | 224 | 75.0 % | 200 | 80.0 % | 0 | +17.9 % (+50.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_40/s1, 10 ps |
| P4 | shielded | 128 | 50.0 % | 104 | 50.0 % | 0 | +902.6 % (+404.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P4 | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +1.3 % (+0.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| P4 | unbalanced | 4096 | 95.0 % | 3076 | 93.3 % | 0 | +67.4 % (+41.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| P4 | all | 6528 | 95.0 % | 4512 | 93.4 % | 0 | +902.6 % (+404.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| P4_played | balanced | 2048 | 100.0 % | 1100 | 100.0 % | 0 | +0.0 % (+0.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, bal2_31/s1, 10 ps |
| P4_played | chain | 224 | 100.0 % | 200 | 100.0 % | 0 | +1.6 % (+4.6 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_40/s1, 10 ps |
| P4_played | shielded | 128 | 100.0 % | 104 | 100.0 % | 0 | -1.1 % (-0.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| P4_played | single | 32 | 100.0 % | 32 | 100.0 % | 0 | +0.0 % (+0.0 ps) | exact | even | DFFHQNx2_ASAP7_75t_R CLK-QN rise, rc1/s1, 10 ps |
| P4_played | unbalanced | 4096 | 100.0 % | 3076 | 100.0 % | 0 | +3.3 % (+3.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps |
| P4_played | all | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +3.3 % (+3.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps |

## Share within 10% by cell and arc

| cell | arc | predictor | sinks | within 10% | acausal | worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P1 | 1760 | 60.6 % | 0 | +305.6 % (+1368.8 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN rise, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P2 | 1760 | 94.3 % | 0 | +50.9 % (+98.2 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN rise, unbal_32_n3/s2, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | dmp_ceff_two_pole | 1760 | 96.0 % | 0 | +32.4 % (+47.6 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN rise, unbal_39_e9/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | arnoldi | 1760 | 57.7 % | 0 | +108.6 % (+415.0 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN fall, wide_40_w1/s17, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P4 | 816 | 96.8 % | 0 | +244.8 % (+217.8 ps) | pessimistic | driver | DFFHQNx2_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| DFFHQNx2_ASAP7_75t_R | CLK-QN | P4_played | 816 | 100.0 % | 0 | +0.8 % (+3.6 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN fall, chain_40/s1, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P1 | 1760 | 63.0 % | 0 | +263.1 % (+570.1 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P2 | 1760 | 82.4 % | 0 | +63.0 % (+85.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | dmp_ceff_two_pole | 1760 | 84.7 % | 0 | +34.4 % (+1567.8 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_40_w1/s13, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | arnoldi | 1760 | 81.3 % | 0 | +96.7 % (+209.4 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_40_w1/s17, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P4 | 816 | 96.1 % | 0 | +84.7 % (+104.6 ps) | pessimistic | driver | DFFLQx4_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DFFLQx4_ASAP7_75t_R | CLK-Q | P4_played | 816 | 100.0 % | 0 | +2.1 % (+3.4 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P1 | 1760 | 59.1 % | 0 | +376.3 % (+405.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P2 | 1760 | 92.9 % | 0 | +74.6 % (+97.8 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | dmp_ceff_two_pole | 1760 | 94.9 % | 0 | +47.0 % (+50.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | arnoldi | 1760 | 73.8 % | 0 | +129.3 % (+124.7 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P4 | 816 | 95.3 % | 0 | +317.3 % (+206.5 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_R | CLK-Q | P4_played | 816 | 100.0 % | 0 | +1.3 % (+2.1 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R CLK-Q fall, unbal_09_s1/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P1 | 1760 | 58.9 % | 0 | +504.0 % (+214.1 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P2 | 1760 | 92.8 % | 0 | +82.7 % (+97.6 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R D-Q fall, unbal_32_n3/s2, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | dmp_ceff_two_pole | 1760 | 94.9 % | 0 | +58.9 % (+50.1 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | arnoldi | 1760 | 75.8 % | 0 | +144.5 % (+120.3 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P4 | 816 | 95.0 % | 0 | +484.5 % (+205.8 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DHLx2_ASAP7_75t_R | D-Q | P4_played | 816 | 100.0 % | 0 | +1.5 % (+2.1 ps) | pessimistic | wire | DHLx2_ASAP7_75t_R D-Q fall, unbal_09_s1/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P1 | 1760 | 60.9 % | 0 | +732.1 % (+413.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P2 | 1760 | 94.8 % | 0 | +44.7 % (+106.1 ps) | pessimistic | wire | DLLx1_ASAP7_75t_R CLK-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | dmp_ceff_two_pole | 1760 | 96.5 % | 0 | +39.3 % (+67.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | arnoldi | 1760 | 71.6 % | 0 | +152.4 % (+120.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q fall, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P4 | 816 | 96.8 % | 0 | +717.4 % (+405.0 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | CLK-Q | P4_played | 816 | 100.0 % | 0 | -0.5 % (-0.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_R CLK-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P1 | 1760 | 60.5 % | 0 | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P2 | 1760 | 94.8 % | 0 | +50.6 % (+105.7 ps) | pessimistic | wire | DLLx1_ASAP7_75t_R D-Q fall, unbal_32_n3/s2, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | dmp_ceff_two_pole | 1760 | 96.5 % | 0 | +47.2 % (+67.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | arnoldi | 1760 | 71.6 % | 0 | +234.3 % (+119.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P4 | 816 | 96.8 % | 0 | +902.6 % (+404.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| DLLx1_ASAP7_75t_R | D-Q | P4_played | 816 | 100.0 % | 0 | -0.7 % (-0.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P1 | 1760 | 57.1 % | 0 | +622.7 % (+280.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P2 | 1760 | 91.9 % | 0 | +142.2 % (+91.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | dmp_ceff_two_pole | 1760 | 94.3 % | 0 | +83.9 % (+37.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | arnoldi | 1760 | 76.7 % | 0 | +222.2 % (+86.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_39_e9/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P4 | 816 | 85.8 % | 0 | +520.5 % (+136.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| ICGx3_ASAP7_75t_R | CLK-GCLK | P4_played | 816 | 100.0 % | 0 | +3.3 % (+3.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P1 | 1760 | 61.6 % | 0 | +460.9 % (+416.3 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P2 | 1760 | 94.8 % | 0 | +39.6 % (+105.5 ps) | pessimistic | wire | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_32_n3/s2, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | dmp_ceff_two_pole | 1760 | 96.5 % | 0 | +32.3 % (+64.9 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, unbal_39_e9/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | arnoldi | 1760 | 71.4 % | 0 | +138.6 % (+130.2 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN fall, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P4 | 816 | 97.5 % | 0 | +451.7 % (+408.0 ps) | pessimistic | driver | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| SDFHx1_ASAP7_75t_R | CLK-QN | P4_played | 816 | 100.0 % | 0 | -0.3 % (-0.3 ps) | optimistic | wire | SDFHx1_ASAP7_75t_R CLK-QN rise, shield_22_h2/s1, 10 ps |
| port | in-sink | P1 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | P2 | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |
| port | in-sink | dmp_ceff_two_pole | 1760 | 14.3 % | 0 | +223492300.1 % (+181702.9 ps) | pessimistic | wire | port in-sink rise, shield_13_h1/s1, 10 ps |
| port | in-sink | arnoldi | 1760 | 36.4 % | 0 | +2685.9 % (+8.0 ps) | pessimistic | wire | port in-sink fall, shield_22_h2/s1, 10 ps |

## Trees where Elmore breaks

A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by more than 10% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.

| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |
|---|---|---|---|---|---|---|---|
| chain_30 | chain | 56.22 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 6 of 32 | +10.4 % (+45.6 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -5.9 % (-16.3 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_40 | chain | 64.29 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 11 of 32 | +11.4 % (+56.2 ps) pessimistic, driver (DLLx1_ASAP7_75t_R fall, s1, 10 ps) | 0 of 32 | -6.1 % (-19.3 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| shield_13_h1 | shielded | 32.15 | none | 32 of 64 | +555.4 % (+210.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 2 of 64 | +11.9 % (+2.8 ps) pessimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| shield_22_h2 | shielded | 62.63 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +921.2 % (+412.5 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s1, 10 ps) | 25 of 64 | +35.6 % (+9.4 ps) pessimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_06_n1 | unbalanced | 16.14 | none | 23 of 64 | +39.1 % (+15.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 0 of 64 | +8.2 % (+3.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) |
| unbal_09_s1 | unbalanced | 28.28 | none | 30 of 64 | +28.9 % (+26.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 0 of 64 | +6.7 % (+6.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_12_d | unbalanced | 24.99 | none | 17 of 64 | +31.0 % (+17.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 0 of 64 | +6.9 % (+4.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_13_s2 | unbalanced | 43.05 | none | 38 of 64 | +30.1 % (+48.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 0 of 64 | +9.7 % (+15.6 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_17_s3 | unbalanced | 57.81 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 38 of 64 | +41.2 % (+89.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 13 of 64 | +19.4 % (+42.1 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_20_n2 | unbalanced | 67.81 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 38 of 64 | +290.2 % (+130.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) | 26 of 64 | +33.0 % (+14.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s2, 10 ps) |
| unbal_24_r7 | unbalanced | 56.60 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 39 of 320 | +18.1 % (+22.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) | 0 of 320 | +1.4 % (+3.8 ps) pessimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s7, 10 ps) |
| unbal_24_t | unbalanced | 52.62 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 92 of 384 | +38.0 % (+34.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 0 of 384 | +6.4 % (+5.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_27_r8 | unbalanced | 58.77 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 4 of 448 | +10.6 % (+12.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s12, 10 ps) | 0 of 448 | +2.2 % (+2.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s12, 10 ps) |
| unbal_30_d | unbalanced | 44.02 | none | 32 of 64 | +75.9 % (+46.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | 4 of 64 | +13.5 % (+8.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_32_n3 | unbalanced | 115.72 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +370.4 % (+237.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 32 of 64 | +142.2 % (+91.4 ps) pessimistic, wire (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| unbal_32_r9 | unbalanced | 74.07 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 2 of 512 | +10.2 % (+14.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s5, 10 ps) | 0 of 512 | +1.9 % (+2.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s5, 10 ps) |
| unbal_35_r10 | unbalanced | 75.34 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 15 of 544 | +14.4 % (+19.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s16, 10 ps) | 0 of 544 | +3.0 % (+4.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s16, 10 ps) |
| unbal_38_r11 | unbalanced | 85.73 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 2 of 512 | +10.4 % (+18.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | 0 of 512 | +1.5 % (+2.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_39_e9 | unbalanced | 135.32 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 32 of 64 | +622.7 % (+280.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) | 32 of 64 | +85.6 % (+38.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_40_t | unbalanced | 90.65 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 434 of 640 | +125.2 % (+113.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) | 28 of 640 | +22.1 % (+20.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s2, 10 ps) |
| wide_300_w2 | wide | 4641.97 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 3968 of 5824 | +73.8 % (+4253.8 ps) pessimistic, driver (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) | 660 of 5824 | +52.7 % (+3040.6 ps) pessimistic, wire (DFFLQx4_ASAP7_75t_R fall, s70, 10 ps) |
| wide_40_w1 | wide | 517.90 | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 684 of 768 | +414.6 % (+750.2 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s17, 10 ps) | 257 of 768 | +23.6 % (+213.7 ps) pessimistic, driver (DLLx1_ASAP7_75t_R rise, s17, 10 ps) |

Elmore breaks on 22 of 40 trees.

## Trees where Elmore holds

On these trees P1 and P2 are both within 10% of ngspice at every sink, for every cell, arc, edge and slew.

| tree | family | C_total (fF) | over max_capacitance of | sink arrivals | P1 worst | P2 worst |
|---|---|---|---|---|---|---|
| bal2_07 | balanced | 16.32 | none | 128 | +1.0 % (+0.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.4 % (+0.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| bal2_15 | balanced | 29.97 | none | 256 | +4.7 % (+3.8 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +1.2 % (+0.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| bal2_31 | balanced | 64.05 | DLLx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 512 | +3.6 % (+5.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.9 % (+1.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| bal3_13 | balanced | 40.52 | none | 288 | +2.1 % (+2.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.6 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| bal3_40 | balanced | 110.62 | DFFHQNx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx3_ASAP7_75t_R, SDFHx1_ASAP7_75t_R | 864 | +1.8 % (+4.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | -0.9 % (-3.0 ps) optimistic, driver (DHLx2_ASAP7_75t_R fall, s1, 10 ps) |
| chain_03 | chain | 4.96 | none | 32 | -0.4 % (-0.4 ps) optimistic, wire (DFFHQNx2_ASAP7_75t_R fall, s1, 10 ps) | -0.4 % (-0.4 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s1, 10 ps) |
| chain_05 | chain | 8.70 | none | 32 | +1.7 % (+0.7 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.6 % (+0.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_08 | chain | 10.54 | none | 32 | +2.1 % (+1.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.7 % (+0.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_12 | chain | 23.34 | none | 32 | +9.2 % (+7.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | -1.9 % (-1.8 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| chain_20 | chain | 32.29 | none | 32 | +8.3 % (+9.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | -3.2 % (-4.1 ps) optimistic, wire (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| rc1 | single | 2.00 | none | 32 | +1.3 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +2.2 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_04_r1 | unbalanced | 7.49 | none | 32 | +1.5 % (+0.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +0.6 % (+0.3 ps) pessimistic, driver (ICGx3_ASAP7_75t_R rise, s1, 10 ps) |
| unbal_05_r2 | unbalanced | 6.47 | none | 96 | -0.3 % (-0.4 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s2, 10 ps) | -0.3 % (-0.4 ps) optimistic, driver (DFFHQNx2_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_08_r3 | unbalanced | 20.51 | none | 128 | +2.6 % (+1.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | +0.7 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_10_t | unbalanced | 17.15 | none | 160 | +2.7 % (+1.5 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) | +0.7 % (+0.4 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s3, 10 ps) |
| unbal_11_r4 | unbalanced | 22.29 | none | 192 | +9.5 % (+5.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) | +1.8 % (+1.1 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s1, 10 ps) |
| unbal_16_r5 | unbalanced | 33.79 | none | 224 | +6.1 % (+4.9 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) | +1.2 % (+1.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s7, 10 ps) |
| unbal_19_r6 | unbalanced | 37.89 | none | 288 | +5.3 % (+4.6 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s8, 10 ps) | +1.2 % (+1.0 ps) pessimistic, driver (ICGx3_ASAP7_75t_R fall, s8, 10 ps) |

Elmore holds on 18 of 40 trees.

## Where the second moment mends Elmore

P4 is P1 with the wire part taken from the sink's two-moment model (its step 50% delay) in place of ln(2) * T_D, so the two differ only in what the second moment adds. P4_played is that model's transfer part simulated in P3's own run, sensing the driver pin, so its error is the model's alone and carries no driver part. P4 mends Elmore's miss at a sink arrival where P1 misses by more than 10% and P4 holds.

| family | sink arrivals | P1 within 10% | P4 within 10% | P4_played within 10% | P4 mends P1 | P4 misses where P1 holds | P1 worst | sign | part | where | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balanced | 2048 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +4.7 % (+3.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps | +4.9 % (+3.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| chain | 224 | 92.4 % | 75.0 % | 100.0 % | 0 | 39 | +11.4 % (+56.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps | +17.9 % (+50.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_40/s1, 10 ps |
| shielded | 128 | 50.0 % | 50.0 % | 100.0 % | 0 | 0 | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | +902.6 % (+404.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |
| single | 32 | 100.0 % | 100.0 % | 100.0 % | 0 | 0 | +1.3 % (+0.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps | +1.3 % (+0.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| unbalanced | 4096 | 93.8 % | 95.0 % | 100.0 % | 85 | 34 | +75.9 % (+46.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_30_d/s1, 10 ps | +67.4 % (+41.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_30_d/s1, 10 ps |
| all | 6528 | 94.8 % | 95.0 % | 100.0 % | 85 | 73 | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | +902.6 % (+404.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps |

P4 holds at every sink arrival of 1 of the 32 trees with a model where P1 breaks:

| tree | family | sink arrivals | P1 misses | P1 worst | sign | part | where | P4 misses | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| unbal_38_r11 | unbalanced | 512 | 2 | +10.4 % (+18.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_38_r11/s3, 10 ps | 0 | +9.5 % (+16.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_38_r11/s4, 10 ps |

P4 breaks on 2 trees where P1 holds at every sink arrival:

| tree | family | sink arrivals | P1 misses | P1 worst | sign | part | where | P4 misses | P4 worst | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain_12 | chain | 32 | 0 | +9.2 % (+7.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_12/s1, 10 ps | 1 | +12.2 % (+9.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_12/s1, 10 ps |
| chain_20 | chain | 32 | 0 | +8.3 % (+9.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_20/s1, 10 ps | 2 | +12.8 % (+14.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, chain_20/s1, 10 ps |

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

![P1: error against ngspice by tree family](audit-R-ss_P1.svg)

![P2: error against ngspice by tree family](audit-R-ss_P2.svg)

![dmp_ceff_two_pole: error against ngspice by tree family](audit-R-ss_dmp_ceff_two_pole.svg)

![arnoldi: error against ngspice by tree family](audit-R-ss_arnoldi.svg)

![P4: error against ngspice by tree family](audit-R-ss_P4.svg)

![P4_played: error against ngspice by tree family](audit-R-ss_P4_played.svg)

## Rank agreement of wire delays

The "Elmore delay" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is usually faithful, and the "Net Delays" lecture slides ("Properties of Elmore Delay") call it of high fidelity: it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay (sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.

| predictor | Spearman rho | pairs |
|---|---|---|
| P1 | 0.9965 | 14080 |
| P2 | 0.9970 | 14080 |
| dmp_ceff_two_pole | 0.9993 | 14080 |
| arnoldi | 0.9991 | 14080 |
| P4 | 0.9425 | 6528 |
| P4_played | 0.9997 | 6528 |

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
