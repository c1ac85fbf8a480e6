# Cell drives tree, over the sets

Made by `make audit-study FLAVOURS="R L SL" CORNERS="tt ss ff"` (tla audit-sets over the sets' findings) at commit 499d406 with ngspice-45 and OpenSTA 3.1.0.

A set is a flavour at a corner (R/tt is flavour R at corner tt). The study ran at each set over that set's written libraries and prepared netlists, with the model card of its corner and the supply and temperature of its shipped library, in ngspice and in OpenSTA. This summary covers the sets R/tt, R/ss, R/ff, L/tt, L/ss, L/ff, SL/tt, SL/ss, SL/ff, each from the findings.csv named in the last table, and leaves out the rows of the port, which drive the trees without a cell. A predictor holds at a sink within 10% of ngspice. Acausal rows count as misses in the shares and stay out of every worst miss.

## Each predictor at each set

The shares, worst misses and Spearman's rho of each set are those of its own report (its "all" row of the share by tree family, and its rank agreement of wire delays), over the cells' sink arrivals. Sinks in range are those of a tree whose C_total is within the output pin's max_capacitance in the set's shipped library.

| predictor | set | sinks | within 10% | sinks in range | in range within 10% | acausal | worst miss | sign | part | where | Spearman rho |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P1 | R/tt | 14080 | 58.5 % | 5072 | 81.0 % | 0 | +852.7 % (+254.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 0.9962 |
| P1 | R/ss | 14080 | 60.2 % | 5072 | 86.2 % | 0 | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 0.9965 |
| P1 | R/ff | 14080 | 57.5 % | 5072 | 76.7 % | 0 | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 0.9958 |
| P1 | L/tt | 14080 | 58.2 % | 5072 | 78.8 % | 0 | +899.2 % (+212.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 0.9960 |
| P1 | L/ss | 14080 | 59.9 % | 5072 | 84.4 % | 0 | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 0.9963 |
| P1 | L/ff | 14080 | 57.0 % | 5072 | 75.2 % | 0 | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 0.9956 |
| P1 | SL/tt | 14080 | 58.2 % | 5072 | 77.6 % | 0 | +952.3 % (+187.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 0.9958 |
| P1 | SL/ss | 14080 | 59.9 % | 5072 | 82.8 % | 0 | +1015.5 % (+276.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 0.9962 |
| P1 | SL/ff | 14080 | 57.2 % | 5072 | 75.0 % | 0 | +900.6 % (+136.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 0.9955 |
| P2 | R/tt | 14080 | 83.7 % | 5072 | 96.7 % | 0 | +198.2 % (+84.3 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9967 |
| P2 | R/ss | 14080 | 92.3 % | 5072 | 98.4 % | 0 | +142.2 % (+91.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9970 |
| P2 | R/ff | 14080 | 78.0 % | 5072 | 95.2 % | 0 | +245.2 % (+79.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9963 |
| P2 | L/tt | 14080 | 82.3 % | 5072 | 96.0 % | 0 | +225.7 % (+81.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9965 |
| P2 | L/ss | 14080 | 88.6 % | 5072 | 97.7 % | 0 | +173.3 % (+86.8 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9968 |
| P2 | L/ff | 14080 | 77.4 % | 5072 | 94.3 % | 0 | +266.4 % (+77.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9961 |
| P2 | SL/tt | 14080 | 78.5 % | 5072 | 95.3 % | 0 | +245.2 % (+79.5 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9963 |
| P2 | SL/ss | 14080 | 85.8 % | 5072 | 97.0 % | 0 | +196.1 % (+83.9 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9966 |
| P2 | SL/ff | 14080 | 77.2 % | 5072 | 93.8 % | 0 | +281.6 % (+76.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_32_n3/s2, 10 ps | 0.9960 |
| dmp_ceff_two_pole | R/tt | 14080 | 85.5 % | 5072 | 98.7 % | 6 | +97.8 % (+271.1 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_R CLK-QN rise, unbal_17_s3/s1, 10 ps | 0.9971 |
| dmp_ceff_two_pole | R/ss | 14080 | 94.3 % | 5072 | 99.4 % | 0 | +83.9 % (+37.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 0.9993 |
| dmp_ceff_two_pole | R/ff | 14080 | 79.8 % | 5072 | 98.1 % | 38 | +297.2 % (+468.4 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, unbal_40_t/s8, 10 ps | 0.9892 |
| dmp_ceff_two_pole | L/tt | 14080 | 83.7 % | 5072 | 98.4 % | 10 | +107.4 % (+21.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 0.9963 |
| dmp_ceff_two_pole | L/ss | 14080 | 90.1 % | 5072 | 99.1 % | 0 | +180.3 % (+527.0 ps) | pessimistic | wire | DFFHQNx2_ASAP7_75t_L CLK-QN fall, unbal_17_s3/s1, 10 ps | 0.9991 |
| dmp_ceff_two_pole | L/ff | 14080 | 78.2 % | 5072 | 97.3 % | 56 | +260.0 % (+399.9 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q rise, unbal_40_t/s8, 10 ps | 0.9848 |
| dmp_ceff_two_pole | SL/tt | 14080 | 80.0 % | 5072 | 98.0 % | 32 | +808.3 % (+1261.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_SL CLK-Q fall, unbal_40_t/s8, 10 ps | 0.9902 |
| dmp_ceff_two_pole | SL/ss | 14080 | 86.8 % | 5072 | 98.8 % | 0 | +107.5 % (+27.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 0.9987 |
| dmp_ceff_two_pole | SL/ff | 14080 | 77.8 % | 5072 | 96.6 % | 72 | +1529.0 % (+2009.9 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_40_t/s8, 80 ps | 0.9808 |
| arnoldi | R/tt | 14080 | 68.7 % | 5072 | 88.1 % | 0 | +240.3 % (+56.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_39_e9/s1, 10 ps | 0.9985 |
| arnoldi | R/ss | 14080 | 72.5 % | 5072 | 91.7 % | 0 | +234.3 % (+119.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, shield_22_h2/s1, 10 ps | 0.9991 |
| arnoldi | R/ff | 14080 | 77.4 % | 5072 | 87.4 % | 0 | +264.0 % (+112.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, unbal_39_e9/s1, 10 ps | 0.9982 |
| arnoldi | L/tt | 14080 | 77.8 % | 5072 | 88.0 % | 0 | +244.2 % (+45.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_39_e9/s1, 10 ps | 0.9985 |
| arnoldi | L/ss | 14080 | 76.3 % | 5072 | 89.5 % | 0 | +241.2 % (+91.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, shield_22_h2/s1, 10 ps | 0.9989 |
| arnoldi | L/ff | 14080 | 83.6 % | 5072 | 96.2 % | 0 | +279.0 % (+94.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, unbal_39_e9/s1, 10 ps | 0.9983 |
| arnoldi | SL/tt | 14080 | 80.8 % | 5072 | 96.0 % | 0 | +260.9 % (+112.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, unbal_39_e9/s1, 10 ps | 0.9984 |
| arnoldi | SL/ss | 14080 | 81.3 % | 5072 | 93.7 % | 0 | +243.9 % (+73.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, shield_22_h2/s1, 10 ps | 0.9988 |
| arnoldi | SL/ff | 14080 | 91.4 % | 5072 | 100.0 % | 0 | +291.6 % (+84.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, unbal_39_e9/s1, 10 ps | 0.9983 |
| P4 | R/tt | 6528 | 89.2 % | 4512 | 85.4 % | 0 | +824.8 % (+246.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 0.9420 |
| P4 | R/ss | 6528 | 95.0 % | 4512 | 93.4 % | 0 | +902.6 % (+404.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 0.9425 |
| P4 | R/ff | 6528 | 82.4 % | 4512 | 78.0 % | 0 | +758.1 % (+162.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 0.9428 |
| P4 | L/tt | 6528 | 86.2 % | 4512 | 81.5 % | 0 | +864.0 % (+204.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 0.9413 |
| P4 | L/ss | 6528 | 92.2 % | 4512 | 89.6 % | 0 | +943.4 % (+318.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 0.9407 |
| P4 | L/ff | 6528 | 80.7 % | 4512 | 76.4 % | 0 | +800.0 % (+141.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 0.9431 |
| P4 | SL/tt | 6528 | 84.3 % | 4512 | 79.6 % | 0 | +910.0 % (+178.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 0.9408 |
| P4 | SL/ss | 6528 | 90.6 % | 4512 | 87.3 % | 0 | +985.0 % (+268.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 0.9408 |
| P4 | SL/ff | 6528 | 80.3 % | 4512 | 76.5 % | 0 | +845.8 % (+128.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 0.9427 |
| P4_played | R/tt | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +5.3 % (+3.7 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9997 |
| P4_played | R/ss | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +3.3 % (+3.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9997 |
| P4_played | R/ff | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +6.6 % (+4.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9994 |
| P4_played | L/tt | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +6.0 % (+3.9 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9994 |
| P4_played | L/ss | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +4.3 % (+3.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9995 |
| P4_played | L/ff | 6528 | 100.0 % | 4512 | 100.0 % | 0 | -7.9 % (-1.7 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_30_d/s1, 10 ps | 0.9995 |
| P4_played | SL/tt | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +6.5 % (+4.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9995 |
| P4_played | SL/ss | 6528 | 100.0 % | 4512 | 100.0 % | 0 | +5.0 % (+3.6 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_09_s1/s1, 10 ps | 0.9997 |
| P4_played | SL/ff | 6528 | 100.0 % | 4512 | 100.0 % | 0 | -9.3 % (-1.8 ps) | optimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_30_d/s1, 10 ps | 0.9995 |

## Where P1 and P2 break, by tree family

Elmore breaks on a tree when P1 or P2 misses one of its sink arrivals by more than 10% for some cell, arc, edge and slew, as in each set's list of trees where Elmore breaks.

| family | set | trees | Elmore breaks on | P1 within 10% | P1 worst miss | sign | part | where | P2 within 10% | P2 worst miss | sign | part | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balanced | R/tt | 5 | 0 of 5 | 100.0 % | +6.8 % (+3.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | -2.0 % (-8.0 ps) | optimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, bal3_40/s1, 10 ps |
| balanced | R/ss | 5 | 0 of 5 | 100.0 % | +4.7 % (+3.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.2 % (+0.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps |
| balanced | R/ff | 5 | 0 of 5 | 100.0 % | +8.5 % (+3.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.3 % (+0.8 ps) | pessimistic | driver | DHLx2_ASAP7_75t_R D-Q fall, bal2_15/s1, 10 ps |
| balanced | L/tt | 5 | 0 of 5 | 100.0 % | +7.6 % (+3.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.5 % (+1.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_31/s1, 10 ps |
| balanced | L/ss | 5 | 0 of 5 | 100.0 % | +5.6 % (+3.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.6 % (+7.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, bal3_40/s1, 10 ps |
| balanced | L/ff | 5 | 0 of 5 | 100.0 % | +8.8 % (+3.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.3 % (+1.2 ps) | pessimistic | driver | DHLx2_ASAP7_75t_L D-Q fall, bal2_31/s1, 10 ps |
| balanced | SL/tt | 5 | 0 of 5 | 100.0 % | +7.8 % (+3.1 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.2 % (+0.9 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, bal2_31/s1, 10 ps |
| balanced | SL/ss | 5 | 0 of 5 | 100.0 % | +6.1 % (+3.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | -2.7 % (-11.5 ps) | optimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, bal3_40/s1, 80 ps |
| balanced | SL/ff | 5 | 0 of 5 | 100.0 % | +8.7 % (+2.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, bal2_15/s1, 10 ps | 100.0 % | +1.3 % (+1.1 ps) | pessimistic | driver | DHLx2_ASAP7_75t_SL D-Q fall, bal2_31/s1, 10 ps |
| chain | R/tt | 7 | 3 of 7: chain_12, chain_30, chain_40 | 94.2 % | +12.2 % (+47.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R CLK-Q fall, chain_40/s1, 10 ps | 100.0 % | -6.0 % (-15.8 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| chain | R/ss | 7 | 2 of 7: chain_30, chain_40 | 92.4 % | +11.4 % (+56.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps | 100.0 % | -6.1 % (-19.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, chain_40/s1, 10 ps |
| chain | R/ff | 7 | 2 of 7: chain_30, chain_40 | 96.4 % | +11.0 % (+34.3 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, chain_40/s1, 10 ps | 100.0 % | -7.0 % (-23.4 ps) | optimistic | wire | DLLx1_ASAP7_75t_R D-Q rise, chain_40/s1, 10 ps |
| chain | L/tt | 7 | 2 of 7: chain_30, chain_40 | 96.0 % | +11.1 % (+39.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L CLK-Q fall, chain_40/s1, 10 ps | 100.0 % | -6.9 % (-19.8 ps) | optimistic | wire | DHLx2_ASAP7_75t_L D-Q rise, chain_40/s1, 10 ps |
| chain | L/ss | 7 | 2 of 7: chain_30, chain_40 | 96.0 % | +12.0 % (+50.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps | 100.0 % | -7.1 % (-20.3 ps) | optimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, chain_40/s1, 10 ps |
| chain | L/ff | 7 | 0 of 7 | 100.0 % | +9.3 % (+27.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, chain_40/s1, 10 ps | 100.0 % | -7.7 % (-24.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_L D-Q rise, chain_40/s1, 10 ps |
| chain | SL/tt | 7 | 1 of 7: chain_40 | 99.6 % | +10.0 % (+32.1 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, chain_40/s1, 10 ps | 100.0 % | -7.4 % (-20.4 ps) | optimistic | wire | DHLx2_ASAP7_75t_SL D-Q rise, chain_40/s1, 10 ps |
| chain | SL/ss | 7 | 2 of 7: chain_30, chain_40 | 98.2 % | +11.0 % (+41.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, chain_40/s1, 10 ps | 100.0 % | -7.7 % (-24.8 ps) | optimistic | wire | DHLx2_ASAP7_75t_SL D-Q rise, chain_40/s1, 10 ps |
| chain | SL/ff | 7 | 0 of 7 | 100.0 % | +8.7 % (+6.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, chain_12/s1, 10 ps | 100.0 % | -8.3 % (-25.3 ps) | optimistic | wire | DLLx1_ASAP7_75t_SL D-Q rise, chain_40/s1, 10 ps |
| shielded | R/tt | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +852.7 % (+254.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 75.0 % | +47.4 % (+8.7 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| shielded | R/ss | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +921.2 % (+412.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 78.9 % | +35.6 % (+9.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| shielded | R/ff | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +796.9 % (+170.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, shield_22_h2/s1, 10 ps | 68.0 % | +62.2 % (+8.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, shield_22_h2/s1, 10 ps |
| shielded | L/tt | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +899.2 % (+212.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 68.0 % | +58.9 % (+8.7 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| shielded | L/ss | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +968.0 % (+326.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 75.0 % | +45.4 % (+9.1 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| shielded | L/ff | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +847.1 % (+149.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, shield_22_h2/s1, 10 ps | 60.9 % | +73.3 % (+8.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, shield_22_h2/s1, 10 ps |
| shielded | SL/tt | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +952.3 % (+187.2 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 64.8 % | +69.0 % (+8.7 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| shielded | SL/ss | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +1015.5 % (+276.9 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 69.5 % | +54.4 % (+9.0 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| shielded | SL/ff | 2 | 2 of 2: shield_13_h1, shield_22_h2 | 50.0 % | +900.6 % (+136.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, shield_22_h2/s1, 10 ps | 57.0 % | +83.0 % (+8.5 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK rise, shield_22_h2/s1, 10 ps |
| single | R/tt | 1 | 0 of 1 | 100.0 % | +1.9 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, rc1/s1, 10 ps | 100.0 % | +2.9 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps |
| single | R/ss | 1 | 0 of 1 | 100.0 % | +1.3 % (+0.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, rc1/s1, 10 ps | 100.0 % | +2.2 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, rc1/s1, 10 ps |
| single | R/ff | 1 | 0 of 1 | 100.0 % | +2.7 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps | 100.0 % | +3.4 % (+0.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q fall, rc1/s1, 10 ps |
| single | L/tt | 1 | 0 of 1 | 100.0 % | +2.3 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps | 100.0 % | +3.2 % (+0.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| single | L/ss | 1 | 0 of 1 | 100.0 % | +1.5 % (+0.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps | 100.0 % | +2.6 % (+0.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, rc1/s1, 10 ps |
| single | L/ff | 1 | 0 of 1 | 100.0 % | +2.9 % (+0.6 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps | 100.0 % | +3.8 % (+0.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q fall, rc1/s1, 10 ps |
| single | SL/tt | 1 | 0 of 1 | 100.0 % | +2.4 % (+0.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, rc1/s1, 10 ps | 100.0 % | +3.3 % (+0.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, rc1/s1, 10 ps |
| single | SL/ss | 1 | 0 of 1 | 100.0 % | +1.6 % (+0.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, rc1/s1, 10 ps | 100.0 % | +2.7 % (+0.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, rc1/s1, 10 ps |
| single | SL/ff | 1 | 0 of 1 | 100.0 % | +2.9 % (+0.5 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, rc1/s1, 10 ps | 100.0 % | +4.0 % (+0.7 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q fall, rc1/s1, 10 ps |
| unbalanced | R/tt | 23 | 17 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 75.7 % | +679.7 % (+175.4 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 95.7 % | +198.2 % (+84.3 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | R/ss | 23 | 16 of 23: unbal_06_n1, unbal_09_s1, unbal_12_d, unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 82.8 % | +622.7 % (+280.6 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 97.3 % | +142.2 % (+91.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | R/ff | 23 | 19 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_16_r5, unbal_17_s3, unbal_19_r6, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 70.0 % | +721.5 % (+332.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_R D-Q rise, unbal_39_e9/s1, 10 ps | 94.1 % | +245.2 % (+79.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_R CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | L/tt | 23 | 18 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_16_r5, unbal_17_s3, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 73.1 % | +732.7 % (+146.3 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 95.0 % | +225.7 % (+81.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | L/ss | 23 | 17 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 79.9 % | +699.5 % (+224.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 96.8 % | +173.3 % (+86.8 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | L/ff | 23 | 19 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_16_r5, unbal_17_s3, unbal_19_r6, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 67.9 % | +800.6 % (+291.8 ps) | pessimistic | driver | DLLx1_ASAP7_75t_L D-Q rise, unbal_39_e9/s1, 10 ps | 93.2 % | +266.4 % (+77.4 ps) | pessimistic | wire | ICGx3_ASAP7_75t_L CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | SL/tt | 23 | 19 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_16_r5, unbal_17_s3, unbal_19_r6, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 71.9 % | +776.5 % (+128.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 94.3 % | +245.2 % (+79.5 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | SL/ss | 23 | 17 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_17_s3, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 78.3 % | +755.7 % (+190.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK rise, unbal_39_e9/s1, 10 ps | 96.1 % | +196.1 % (+83.9 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| unbalanced | SL/ff | 23 | 19 of 23: unbal_06_n1, unbal_09_s1, unbal_11_r4, unbal_12_d, unbal_13_s2, unbal_16_r5, unbal_17_s3, unbal_19_r6, unbal_20_n2, unbal_24_r7, unbal_24_t, unbal_27_r8, unbal_30_d, unbal_32_n3, unbal_32_r9, unbal_35_r10, unbal_38_r11, unbal_39_e9, unbal_40_t | 67.5 % | +868.5 % (+266.4 ps) | pessimistic | driver | DLLx1_ASAP7_75t_SL D-Q rise, unbal_39_e9/s1, 10 ps | 92.8 % | +281.6 % (+76.2 ps) | pessimistic | wire | ICGx3_ASAP7_75t_SL CLK-GCLK fall, unbal_32_n3/s2, 10 ps |
| wide | R/tt | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 31.1 % | +454.9 % (+498.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps | 69.0 % | +76.5 % (+3057.5 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | R/ss | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 29.4 % | +414.6 % (+750.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps | 86.1 % | +52.7 % (+3040.6 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | R/ff | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 33.3 % | +487.0 % (+354.7 ps) | pessimistic | driver | ICGx3_ASAP7_75t_R CLK-GCLK fall, wide_40_w1/s17, 10 ps | 58.1 % | +99.8 % (+3029.6 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_R CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | L/tt | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 32.6 % | +475.5 % (+419.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, wide_40_w1/s17, 10 ps | 66.7 % | +86.6 % (+3026.8 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_300_w2/s70, 80 ps |
| wide | L/ss | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 30.9 % | +439.4 % (+595.0 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, wide_40_w1/s17, 10 ps | 78.6 % | +64.4 % (+3026.0 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | L/ff | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 33.7 % | +503.8 % (+312.5 ps) | pessimistic | driver | ICGx3_ASAP7_75t_L CLK-GCLK fall, wide_40_w1/s17, 10 ps | 57.6 % | +108.4 % (+3003.1 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_L CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | SL/tt | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 33.3 % | +491.1 % (+374.8 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, wide_40_w1/s17, 10 ps | 59.2 % | +94.0 % (+3003.1 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_SL CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | SL/ss | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 31.9 % | +457.7 % (+511.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, wide_40_w1/s17, 10 ps | 73.1 % | +72.0 % (+2990.8 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_SL CLK-Q fall, wide_300_w2/s70, 10 ps |
| wide | SL/ff | 2 | 2 of 2: wide_300_w2, wide_40_w1 | 34.4 % | +517.0 % (+288.2 ps) | pessimistic | driver | ICGx3_ASAP7_75t_SL CLK-GCLK fall, wide_40_w1/s17, 10 ps | 57.6 % | +113.5 % (+2982.6 ps) | pessimistic | wire | DFFLQx4_ASAP7_75t_SL CLK-Q fall, wide_300_w2/s70, 10 ps |

## How the worst misses move from ff to ss

For each flavour run at both ff and ss, each cell, arc and tree has a worst miss at each corner: the causal sink arrival, edge and slew that misses most. The table gives the 10 of P1 and of P2 whose worst miss at ff or ss is largest, with tt beside them where it ran, and the move from ff to ss in points of %. A miss names its part and the sink, edge and slew where it lies, which can differ between the corners.

### Flavour R

| predictor | cell | arc | tree | ff | tt | ss | ss less ff (points) |
|---|---|---|---|---|---|---|---|
| P1 | DLLx1_ASAP7_75t_R | D-Q | shield_22_h2 | +796.9 % (+170.9 ps), driver, s1 rise 10 ps | +852.7 % (+254.7 ps), driver, s1 rise 10 ps | +921.2 % (+412.5 ps), driver, s1 rise 10 ps | +124.4 |
| P1 | DLLx1_ASAP7_75t_R | CLK-Q | shield_22_h2 | +644.9 % (+171.3 ps), driver, s1 rise 10 ps | +687.0 % (+255.3 ps), driver, s1 rise 10 ps | +732.1 % (+413.4 ps), driver, s1 rise 10 ps | +87.2 |
| P1 | DLLx1_ASAP7_75t_R | D-Q | unbal_39_e9 | +721.5 % (+332.4 ps), driver, s1 rise 10 ps | +568.0 % (+406.2 ps), driver, s1 fall 10 ps | +425.9 % (+606.1 ps), driver, s1 fall 10 ps | -295.6 |
| P1 | ICGx3_ASAP7_75t_R | CLK-GCLK | unbal_39_e9 | +675.3 % (+117.6 ps), driver, s1 rise 10 ps | +679.7 % (+175.4 ps), driver, s1 rise 10 ps | +622.7 % (+280.6 ps), driver, s1 rise 10 ps | -52.6 |
| P1 | DLLx1_ASAP7_75t_R | CLK-Q | unbal_39_e9 | +647.9 % (+332.7 ps), driver, s1 rise 10 ps | +514.7 % (+484.8 ps), driver, s1 rise 10 ps | +357.4 % (+610.3 ps), driver, s1 fall 10 ps | -290.6 |
| P1 | DHLx2_ASAP7_75t_R | D-Q | unbal_39_e9 | +589.7 % (+173.2 ps), driver, s1 rise 10 ps | +559.6 % (+256.7 ps), driver, s1 rise 10 ps | +475.2 % (+404.7 ps), driver, s1 rise 10 ps | -114.5 |
| P1 | DLLx1_ASAP7_75t_R | D-Q | shield_13_h1 | +464.2 % (+86.1 ps), driver, s1 rise 10 ps | +504.2 % (+129.2 ps), driver, s1 rise 10 ps | +555.4 % (+210.7 ps), driver, s1 rise 10 ps | +91.2 |
| P1 | ICGx3_ASAP7_75t_R | CLK-GCLK | shield_22_h2 | +459.4 % (+63.7 ps), driver, s1 rise 10 ps | +498.9 % (+91.9 ps), driver, s1 rise 10 ps | +552.1 % (+145.3 ps), driver, s1 rise 10 ps | +92.8 |
| P1 | DHLx2_ASAP7_75t_R | D-Q | shield_22_h2 | +434.2 % (+91.7 ps), driver, s1 rise 10 ps | +463.6 % (+134.0 ps), driver, s1 rise 10 ps | +504.0 % (+214.1 ps), driver, s1 rise 10 ps | +69.8 |
| P1 | ICGx3_ASAP7_75t_R | CLK-GCLK | wide_40_w1 | +487.0 % (+354.7 ps), driver, s17 fall 10 ps | +454.9 % (+498.7 ps), driver, s17 fall 10 ps | +414.6 % (+750.2 ps), driver, s17 fall 10 ps | -72.4 |
| P2 | ICGx3_ASAP7_75t_R | CLK-GCLK | unbal_32_n3 | +245.2 % (+79.2 ps), wire, s2 fall 10 ps | +198.2 % (+84.3 ps), wire, s2 fall 10 ps | +142.2 % (+91.4 ps), wire, s2 fall 10 ps | -103.0 |
| P2 | DHLx2_ASAP7_75t_R | D-Q | unbal_32_n3 | +165.7 % (+84.8 ps), wire, s2 fall 10 ps | +125.0 % (+90.8 ps), wire, s2 fall 10 ps | +82.7 % (+97.6 ps), wire, s2 fall 10 ps | -82.9 |
| P2 | DHLx2_ASAP7_75t_R | CLK-Q | unbal_32_n3 | +146.6 % (+85.0 ps), wire, s2 fall 10 ps | +111.2 % (+91.0 ps), wire, s2 fall 10 ps | +74.6 % (+97.8 ps), wire, s2 fall 10 ps | -72.0 |
| P2 | DLLx1_ASAP7_75t_R | D-Q | unbal_32_n3 | +127.8 % (+96.9 ps), wire, s2 fall 10 ps | +87.6 % (+102.0 ps), wire, s2 fall 10 ps | +50.6 % (+105.7 ps), wire, s2 fall 10 ps | -77.2 |
| P2 | DFFLQx4_ASAP7_75t_R | CLK-Q | unbal_32_n3 | +113.2 % (+76.1 ps), wire, s2 fall 10 ps | +87.8 % (+80.1 ps), wire, s2 fall 10 ps | +63.0 % (+85.9 ps), wire, s2 fall 10 ps | -50.2 |
| P2 | DLLx1_ASAP7_75t_R | CLK-Q | unbal_32_n3 | +110.1 % (+97.2 ps), wire, s2 fall 10 ps | +76.5 % (+102.9 ps), wire, s2 fall 10 ps | +44.7 % (+106.1 ps), wire, s2 fall 10 ps | -65.4 |
| P2 | ICGx3_ASAP7_75t_R | CLK-GCLK | unbal_39_e9 | +105.6 % (+18.4 ps), driver, s1 rise 10 ps | +100.6 % (+26.0 ps), driver, s1 rise 10 ps | +85.6 % (+38.6 ps), driver, s1 rise 10 ps | -20.0 |
| P2 | DFFHQNx2_ASAP7_75t_R | CLK-QN | unbal_32_n3 | +105.4 % (+84.8 ps), wire, s2 fall 10 ps | +77.5 % (+90.8 ps), wire, s2 rise 10 ps | +50.9 % (+98.2 ps), wire, s2 rise 10 ps | -54.6 |
| P2 | DFFLQx4_ASAP7_75t_R | CLK-Q | wide_300_w2 | +99.8 % (+3029.6 ps), wire, s70 fall 10 ps | +76.5 % (+3057.5 ps), wire, s70 fall 10 ps | +52.7 % (+3040.6 ps), wire, s70 fall 10 ps | -47.1 |
| P2 | DLLx1_ASAP7_75t_R | D-Q | unbal_39_e9 | +97.3 % (+41.3 ps), driver, s1 fall 10 ps | +73.1 % (+52.3 ps), driver, s1 fall 10 ps | +47.6 % (+67.7 ps), driver, s1 fall 10 ps | -49.7 |

P1: over 320 cells, arcs and trees, the worst miss is larger at ss than at ff on 43, and the median move from ff to ss is -2.8 points.

P2: over 320 cells, arcs and trees, the worst miss is larger at ss than at ff on 30, and the median move from ff to ss is -0.8 points.

### Flavour L

| predictor | cell | arc | tree | ff | tt | ss | ss less ff (points) |
|---|---|---|---|---|---|---|---|
| P1 | DLLx1_ASAP7_75t_L | D-Q | shield_22_h2 | +847.1 % (+149.7 ps), driver, s1 rise 10 ps | +899.2 % (+212.4 ps), driver, s1 rise 10 ps | +968.0 % (+326.9 ps), driver, s1 rise 10 ps | +120.9 |
| P1 | DLLx1_ASAP7_75t_L | D-Q | unbal_39_e9 | +800.6 % (+291.8 ps), driver, s1 rise 10 ps | +659.5 % (+349.9 ps), driver, s1 fall 10 ps | +529.4 % (+502.4 ps), driver, s1 fall 10 ps | -271.2 |
| P1 | DLLx1_ASAP7_75t_L | CLK-Q | shield_22_h2 | +677.7 % (+150.0 ps), driver, s1 rise 10 ps | +721.4 % (+212.7 ps), driver, s1 rise 10 ps | +771.6 % (+327.3 ps), driver, s1 rise 10 ps | +93.9 |
| P1 | ICGx3_ASAP7_75t_L | CLK-GCLK | unbal_39_e9 | +716.0 % (+102.7 ps), driver, s1 rise 10 ps | +732.7 % (+146.3 ps), driver, s1 rise 10 ps | +699.5 % (+224.0 ps), driver, s1 rise 10 ps | -16.5 |
| P1 | DLLx1_ASAP7_75t_L | CLK-Q | unbal_39_e9 | +712.7 % (+291.9 ps), driver, s1 rise 10 ps | +595.9 % (+409.3 ps), driver, s1 rise 10 ps | +430.6 % (+602.1 ps), driver, s1 rise 10 ps | -282.1 |
| P1 | DHLx2_ASAP7_75t_L | D-Q | unbal_39_e9 | +637.2 % (+151.6 ps), driver, s1 rise 10 ps | +615.8 % (+214.7 ps), driver, s1 rise 10 ps | +549.1 % (+325.3 ps), driver, s1 rise 10 ps | -88.1 |
| P1 | DLLx1_ASAP7_75t_L | D-Q | shield_13_h1 | +496.3 % (+75.2 ps), driver, s1 rise 10 ps | +534.9 % (+107.4 ps), driver, s1 rise 10 ps | +587.4 % (+166.7 ps), driver, s1 rise 10 ps | +91.1 |
| P1 | ICGx3_ASAP7_75t_L | CLK-GCLK | shield_22_h2 | +485.3 % (+56.5 ps), driver, s1 rise 10 ps | +525.7 % (+77.6 ps), driver, s1 rise 10 ps | +579.7 % (+116.3 ps), driver, s1 rise 10 ps | +94.4 |
| P1 | DHLx2_ASAP7_75t_L | D-Q | shield_22_h2 | +465.5 % (+80.9 ps), driver, s1 rise 10 ps | +495.4 % (+112.6 ps), driver, s1 rise 10 ps | +537.8 % (+170.7 ps), driver, s1 rise 10 ps | +72.3 |
| P1 | SDFHx1_ASAP7_75t_L | CLK-QN | unbal_39_e9 | +506.1 % (+289.6 ps), driver, s1 rise 10 ps | +450.1 % (+405.9 ps), driver, s1 rise 10 ps | +358.3 % (+491.4 ps), driver, s1 fall 10 ps | -147.8 |
| P2 | ICGx3_ASAP7_75t_L | CLK-GCLK | unbal_32_n3 | +266.4 % (+77.4 ps), wire, s2 fall 10 ps | +225.7 % (+81.4 ps), wire, s2 fall 10 ps | +173.3 % (+86.8 ps), wire, s2 fall 10 ps | -93.1 |
| P2 | DHLx2_ASAP7_75t_L | D-Q | unbal_32_n3 | +187.5 % (+82.6 ps), wire, s2 fall 10 ps | +148.7 % (+87.4 ps), wire, s2 fall 10 ps | +106.1 % (+93.5 ps), wire, s2 fall 10 ps | -81.4 |
| P2 | DHLx2_ASAP7_75t_L | CLK-Q | unbal_32_n3 | +166.2 % (+82.7 ps), wire, s2 fall 10 ps | +132.6 % (+87.6 ps), wire, s2 fall 10 ps | +95.6 % (+93.5 ps), wire, s2 fall 10 ps | -70.7 |
| P2 | DLLx1_ASAP7_75t_L | D-Q | unbal_32_n3 | +145.7 % (+94.0 ps), wire, s2 fall 10 ps | +108.2 % (+99.5 ps), wire, s2 fall 10 ps | +69.0 % (+102.8 ps), wire, s2 fall 10 ps | -76.7 |
| P2 | DFFLQx4_ASAP7_75t_L | CLK-Q | unbal_32_n3 | +130.7 % (+74.8 ps), wire, s2 fall 10 ps | +106.5 % (+77.8 ps), wire, s2 fall 10 ps | +80.6 % (+82.1 ps), wire, s2 fall 10 ps | -50.1 |
| P2 | DLLx1_ASAP7_75t_L | CLK-Q | unbal_32_n3 | +125.9 % (+94.2 ps), wire, s2 fall 10 ps | +94.2 % (+99.9 ps), wire, s2 fall 10 ps | +61.6 % (+104.5 ps), wire, s2 fall 10 ps | -64.3 |
| P2 | DFFHQNx2_ASAP7_75t_L | CLK-QN | unbal_32_n3 | +125.3 % (+82.9 ps), wire, s2 fall 10 ps | +95.9 % (+87.0 ps), wire, s2 fall 10 ps | +66.5 % (+91.8 ps), wire, s2 fall 10 ps | -58.8 |
| P2 | ICGx3_ASAP7_75t_L | CLK-GCLK | unbal_39_e9 | +113.9 % (+16.3 ps), driver, s1 rise 10 ps | +111.5 % (+22.3 ps), driver, s1 rise 10 ps | +100.3 % (+32.1 ps), driver, s1 rise 10 ps | -13.6 |
| P2 | SDFHx1_ASAP7_75t_L | CLK-QN | unbal_32_n3 | +112.0 % (+93.8 ps), wire, s2 fall 10 ps | +83.3 % (+99.1 ps), wire, s2 fall 10 ps | +54.6 % (+103.8 ps), wire, s2 fall 10 ps | -57.4 |
| P2 | DLLx1_ASAP7_75t_L | D-Q | unbal_39_e9 | +110.6 % (+40.3 ps), driver, s1 rise 10 ps | +88.1 % (+46.7 ps), driver, s1 fall 10 ps | +60.9 % (+57.8 ps), driver, s1 fall 10 ps | -49.7 |

P1: over 320 cells, arcs and trees, the worst miss is larger at ss than at ff on 53, and the median move from ff to ss is -2.4 points.

P2: over 320 cells, arcs and trees, the worst miss is larger at ss than at ff on 36, and the median move from ff to ss is -0.8 points.

### Flavour SL

| predictor | cell | arc | tree | ff | tt | ss | ss less ff (points) |
|---|---|---|---|---|---|---|---|
| P1 | DLLx1_ASAP7_75t_SL | D-Q | shield_22_h2 | +900.6 % (+136.7 ps), driver, s1 rise 10 ps | +952.3 % (+187.2 ps), driver, s1 rise 10 ps | +1015.5 % (+276.9 ps), driver, s1 rise 10 ps | +114.9 |
| P1 | DLLx1_ASAP7_75t_SL | D-Q | unbal_39_e9 | +868.5 % (+266.4 ps), driver, s1 rise 10 ps | +731.7 % (+315.1 ps), driver, s1 fall 10 ps | +595.8 % (+430.5 ps), driver, s1 fall 10 ps | -272.6 |
| P1 | DLLx1_ASAP7_75t_SL | CLK-Q | shield_22_h2 | +711.4 % (+136.8 ps), driver, s1 rise 10 ps | +757.3 % (+187.4 ps), driver, s1 rise 10 ps | +808.2 % (+277.0 ps), driver, s1 rise 10 ps | +96.8 |
| P1 | DLLx1_ASAP7_75t_SL | CLK-Q | unbal_39_e9 | +767.0 % (+266.5 ps), driver, s1 rise 10 ps | +661.6 % (+362.9 ps), driver, s1 rise 10 ps | +502.4 % (+520.3 ps), driver, s1 rise 10 ps | -264.6 |
| P1 | ICGx3_ASAP7_75t_SL | CLK-GCLK | unbal_39_e9 | +750.0 % (+93.4 ps), driver, s1 rise 10 ps | +776.5 % (+128.8 ps), driver, s1 rise 10 ps | +755.7 % (+190.2 ps), driver, s1 rise 10 ps | +5.7 |
| P1 | DHLx2_ASAP7_75t_SL | D-Q | unbal_39_e9 | +680.7 % (+138.2 ps), driver, s1 rise 10 ps | +666.5 % (+189.4 ps), driver, s1 rise 10 ps | +607.7 % (+277.2 ps), driver, s1 rise 10 ps | -73.0 |
| P1 | DLLx1_ASAP7_75t_SL | D-Q | shield_13_h1 | +528.9 % (+68.4 ps), driver, s1 rise 10 ps | +569.3 % (+94.5 ps), driver, s1 rise 10 ps | +618.6 % (+140.7 ps), driver, s1 rise 10 ps | +89.7 |
| P1 | ICGx3_ASAP7_75t_SL | CLK-GCLK | shield_22_h2 | +505.6 % (+51.9 ps), driver, s1 rise 10 ps | +549.0 % (+68.9 ps), driver, s1 rise 10 ps | +600.8 % (+99.2 ps), driver, s1 rise 10 ps | +95.2 |
| P1 | DHLx2_ASAP7_75t_SL | D-Q | shield_22_h2 | +491.9 % (+74.1 ps), driver, s1 rise 10 ps | +525.3 % (+99.6 ps), driver, s1 rise 10 ps | +565.4 % (+144.9 ps), driver, s1 rise 10 ps | +73.5 |
| P1 | SDFHx1_ASAP7_75t_SL | CLK-QN | unbal_39_e9 | +543.0 % (+263.9 ps), driver, s1 rise 10 ps | +495.2 % (+359.3 ps), driver, s1 rise 10 ps | +406.7 % (+425.7 ps), driver, s1 fall 10 ps | -136.3 |
| P2 | ICGx3_ASAP7_75t_SL | CLK-GCLK | unbal_32_n3 | +281.6 % (+76.2 ps), wire, s2 fall 10 ps | +245.2 % (+79.5 ps), wire, s2 fall 10 ps | +196.1 % (+83.9 ps), wire, s2 fall 10 ps | -85.5 |
| P2 | DHLx2_ASAP7_75t_SL | D-Q | unbal_32_n3 | +204.6 % (+81.1 ps), wire, s2 fall 10 ps | +168.0 % (+85.2 ps), wire, s2 fall 10 ps | +124.9 % (+90.3 ps), wire, s2 fall 10 ps | -79.6 |
| P2 | DHLx2_ASAP7_75t_SL | CLK-Q | unbal_32_n3 | +181.8 % (+81.1 ps), wire, s2 fall 10 ps | +149.8 % (+85.2 ps), wire, s2 fall 10 ps | +112.7 % (+90.3 ps), wire, s2 fall 10 ps | -69.1 |
| P2 | DLLx1_ASAP7_75t_SL | D-Q | unbal_32_n3 | +158.8 % (+92.0 ps), wire, s2 fall 10 ps | +123.2 % (+97.2 ps), wire, s2 fall 10 ps | +84.6 % (+101.4 ps), wire, s2 fall 10 ps | -74.1 |
| P2 | DFFLQx4_ASAP7_75t_SL | CLK-Q | unbal_32_n3 | +143.4 % (+73.9 ps), wire, s2 fall 10 ps | +121.2 % (+76.4 ps), wire, s2 fall 10 ps | +94.8 % (+79.8 ps), wire, s2 fall 10 ps | -48.6 |
| P2 | DFFHQNx2_ASAP7_75t_SL | CLK-QN | unbal_32_n3 | +140.9 % (+81.3 ps), wire, s2 fall 10 ps | +112.8 % (+85.0 ps), wire, s2 fall 10 ps | +81.6 % (+89.2 ps), wire, s2 fall 10 ps | -59.3 |
| P2 | DLLx1_ASAP7_75t_SL | CLK-Q | unbal_32_n3 | +137.6 % (+92.3 ps), wire, s2 fall 10 ps | +107.3 % (+97.4 ps), wire, s2 fall 10 ps | +75.0 % (+102.3 ps), wire, s2 fall 10 ps | -62.6 |
| P2 | SDFHx1_ASAP7_75t_SL | CLK-QN | unbal_32_n3 | +124.4 % (+91.8 ps), wire, s2 fall 10 ps | +96.6 % (+96.8 ps), wire, s2 fall 10 ps | +67.1 % (+101.5 ps), wire, s2 fall 10 ps | -57.3 |
| P2 | DLLx1_ASAP7_75t_SL | D-Q | unbal_39_e9 | +122.6 % (+37.6 ps), driver, s1 rise 10 ps | +100.1 % (+43.1 ps), driver, s1 fall 10 ps | +74.1 % (+53.5 ps), driver, s1 fall 10 ps | -48.5 |
| P2 | ICGx3_ASAP7_75t_SL | CLK-GCLK | unbal_39_e9 | +119.7 % (+14.9 ps), driver, s1 rise 10 ps | +119.6 % (+19.8 ps), driver, s1 rise 10 ps | +110.8 % (+27.9 ps), driver, s1 rise 10 ps | -9.0 |

P1: over 320 cells, arcs and trees, the worst miss is larger at ss than at ff on 61, and the median move from ff to ss is -2.1 points.

P2: over 320 cells, arcs and trees, the worst miss is larger at ss than at ff on 25, and the median move from ff to ss is -0.6 points.

## Time and CPU of each set's study

Wall time is that of `tla audit` for the set; ngspice and OpenSTA CPU are the CPU times of their runs, as the study printed them (audit_wall_s, audit_ngspice_cpu_s and audit_sta_cpu_s) and wrote them to run.csv beside findings.csv.

| set | findings | wall (s) | ngspice CPU (s) | OpenSTA CPU (s) | workers | ngspice runs | runs reused | OpenSTA sessions |
|---|---|---|---|---|---|---|---|---|
| R/tt | build/audit/tt/findings.csv | 280.2 | 1555.3 | 93.0 | 6 | 1200 | 0 | 2160 |
| R/ss | build/audit/ss/findings.csv | 306.7 | 1720.9 | 89.7 | 6 | 1200 | 0 | 2160 |
| R/ff | build/audit/ff/findings.csv | 280.3 | 1552.3 | 96.2 | 6 | 1200 | 0 | 2160 |
| L/tt | build/audit/L-tt/findings.csv | 281.8 | 1567.4 | 91.2 | 6 | 1200 | 0 | 2160 |
| L/ss | build/audit/L-ss/findings.csv | 295.2 | 1648.7 | 89.9 | 6 | 1200 | 0 | 2160 |
| L/ff | build/audit/L-ff/findings.csv | 266.0 | 1470.5 | 93.6 | 6 | 1200 | 0 | 2160 |
| SL/tt | build/audit/SL-tt/findings.csv | 268.8 | 1490.6 | 90.9 | 6 | 1200 | 0 | 2160 |
| SL/ss | build/audit/SL-ss/findings.csv | 286.7 | 1596.4 | 92.8 | 6 | 1200 | 0 | 2160 |
| SL/ff | build/audit/SL-ff/findings.csv | 263.2 | 1457.2 | 90.1 | 6 | 1200 | 0 | 2160 |

All 9 sets: 2528.9 s wall, 14059.3 s of ngspice CPU and 827.4 s of OpenSTA CPU.
