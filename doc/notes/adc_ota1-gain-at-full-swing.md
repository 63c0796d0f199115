# OTA1 gain at full output swing

The first cut of adc_ota1 reached 71.0 dB at ff_hot with the outputs 0.3 V either side of the common mode (ota1_loop gain_030_db), against the 72 dB that the gain budget asks at every corner. An operating-point run at that swing showed where the gain went. At ff_hot the bottom output sits at 0.61 V, and its NMOS cascode had 0.22 V across it with a Vdsat of 0.15 V, so its gm/gds fell from 136 to 28. At ss_hot (1.7 V) the top side limits, with 0.24 V across the PMOS cascode (gm/gds 73) and the fold node's own resistance split between the folding sources and the input pair.

We made three attempts, each on top of the one before. Gains are gain_030_db in dB, phase margins are diff_pm_deg and cm_pm_deg in degrees, all from ota1_loop.

| Sizing | tt | ss_cold | ss_hot | ff_hot | Lowest diff / cm margin |
|---|---|---|---|---|---|
| First cut | 75.20 | 75.66 | 72.16 | 71.05 | 83.4 / 89.8 |
| 1: NMOS cascodes 24 to 48 um, their bias diode 6 to 12 um | 75.63 | 75.92 | 72.60 | 72.25 | 83.4 / 88.9 |
| 2: as 1, triode device under the bias diode 1 to 1.25 um wide | 75.29 | 75.48 | 72.61 | 73.31 | 83.4 / 88.8 |
| 3: as 2, folding sources and their mirror at L 3 um (W 1.5 times) | 75.56 | 75.68 | 73.02 | 73.65 | 80.8 / 88.6 |

- Attempt 1 lowers the cascode's Vdsat to 0.12 V at ff_hot, but the wider devices also raise the sink node by 30 mV, so the bottom output gains only 1.2 dB.
- Attempt 2 lowers the sink node by about 60 mV at ff_hot and 20 mV at ss_cold, where the sinks keep 0.11 V over Vdsat.
- Attempt 3 raises the fold node's resistance by a third, which lifts ss_hot. The larger drains at the fold cost 3 degrees of differential margin.

We keep attempt 3. It meets 72 dB at every corner, with 1.0 dB to spare at ss_hot. The input pair is unchanged, so its gate load stays near 0.2 pF. On mdac1_gain without mismatch samples the gain error moved from -0.045% to -0.043% at tt and from -0.047% to -0.044% at ff_hot. A two-point fit of the stage-1 residue 15 to 25 ns into amplify at ss_cold gave time constants of 3.9 to 6.5 ns, against 4.0 to 7.1 ns for the first cut.

Attempt 3 has a cost at power-up. The folding sources put about 2.25 times the gate area on pbias, which the 7.5 uA of the bias mirror pulls down at ss_cold, so the powerup bench there settles in 11 periods against 7 with attempt 2. Both are well inside the 20 periods that the power-up row allows.

At the crossing of ff, 85 C and 1.7 V the top output limits again, and gain_030_db reads 69.7 dB (68.7 dB for the first cut). The PMOS cascode then has under 0.2 V across it, because the folding sources and the cascode share the 0.5 V above a 1.2 V output. Winning that back needs a lower cascode bias or a gain-boosted cascode, and it stays open.
