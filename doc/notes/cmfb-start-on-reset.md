# CMFB start on reset in the stage-1 layout

The three start devices of the CMFB (xms1, xms2, xms3) are drawn at the ends of the CMFB's nfet row. xms1 sits left of the switches, xms2 and xms3 right of them, and each terminal rises on met2 to its own track as the switch terminals do. The gates leave on met2 at the cell's bottom edge (one drop for xms1, one for the xms2 and xms3 pair), and rst joins them on the lowest line of the bottom channel, far from the summing nodes and the inputs. The layout passes both DRC decks, netgen matches 156 devices and 23 ports, and the planted Cf fault is still caught by LVS.

The extraction adds 1.8 fF of wiring on outp and 2.2 fF on outn, 2.9 fF on cmc and 3.3 fF on cmref. Nothing on the summing nodes changed (sump 154.5 fF, sumn 145.8 fF), and no capacitance from an output to a summing node was extracted.

## Gain row missed with the reset start

`signoff run signoff/mdac1.toml -j 2` on this layout ended in SIGNOFF FAIL. DRC, LVS, pex and the fault passed, but stage1_gain_error_extracted missed at two corners. `signoff sim ... --schematic` with the same deck and seeds gave the schematic's figures.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | -0.109 % | -0.093 % |
| ss_cold | -0.161 % | -0.095 % |
| ss_hot | -0.321 % | -0.250 % |
| ff_hot | -0.147 % | -0.096 % |

Only the low residue segment, read in the first level after the warm-up, is off. The inner and high segments stay within -0.07 %.

The reset does not hold the outputs at vcm. In the extracted deck at ss_hot (sample 4) the output common mode sits at 1.36 V at 140 ns while rst is high, and is still at 1.15 V at the end of the warm-up (398 ns), so the first level is read while the CMFB is settling. With cmc tied to cmref, OTA1's own common mode rises towards avdd, and an nfet with its gate at 1.7 V and its source at 0.9 V barely conducts at ss. In the schematic at ss_hot (sample 6), xms1 and xms2 at w = 4 read 1.33 V during reset and a low segment of -0.208 % (-0.234 % as drawn), and lvt devices of w = 1, l = 0.35 read 1.32 V and -0.184 %. Without xms3 the common mode sat at 1.56 V.

The layout itself does not cause the miss. The same extracted decks with rst held low and the former initial conditions (outputs at 0.9 V, cmc at 0.7 V) read -0.048 % at ss_cold (sample 3, -0.135 % from reset) and -0.048 % at ss_hot (sample 4, -0.304 % from reset).

The start scheme needs another look before stage 1 can sign off again, because the clamps as sized cannot hold OTA1's outputs against its own common-mode drive. A longer reset alone will not help, since the common mode during reset is already the problem.
