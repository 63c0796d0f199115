# Stage-2 gain error on the extracted layout at ss_cold

The first complete layout of adc_mdac2 passed DRC in both decks and LVS, but its own row missed by a hair at ss_cold. Mean and 3 sigma of six samples gave -0.302 %, and -0.3001 % after the change to the folding straps below, against the -0.3 % limit. The schematic, with the same seeds, gives -0.163 %. The other corners held with room to spare.

| Corner | Extracted, mean minus 3 sigma | Schematic, mean minus 3 sigma |
|---|---|---|
| tt | -0.125 % | -0.109 % |
| ss_cold | -0.300 % | -0.163 % |
| ss_hot | -0.176 % | -0.122 % |
| ff_hot | -0.139 % | -0.111 % |

## Cause

The miss was in the low segment (residues of -Vref to -Vref/2) of two samples, -0.218 % and -0.179 %. There the inner and high segments of the same samples stayed near -0.05 to -0.09 %. A trace of one such run showed that the -0.6 V residue had not settled at the end of amplify. It slews for about 35 ns and then settles with a time constant of about 11 ns. It still moved by 0.4 mV in the last 8 ns and was an estimated 0.4 mV short when it was read. The -0.3 V residue had settled by then, so the shortfall of the large residue appears as gain error in the low segment.

We removed groups of extracted capacitors from the netlist of that run to find the cause:

| Capacitors removed | Differential output at the end of amplify |
|---|---|
| none | 0.60083 V |
| those on fold_n and fold_p | 0.60076 V |
| those on sump and sumn | 0.60093 V |
| those on outp and outn | 0.60117 V |
| all wiring | 0.60131 V |

The output nets carried most of the loss, with 95 fF (outp) and 100 fF (outn) of wiring, a third of it to avss. Extracting each block alone with its pins labelled, OTA2's own output straps and columns account for 41 and 43 fF of that, the CMFB for 14 fF and the output short's cell for 4 fF. The rest, 37 and 39 fF, was the route. The flip switch sat at the top of the switch cell, so each output ran 62 um down the cell and another 133 um of met3 down to the output short below the CMFB, with met2 lines across to OTA2 and the CMFB and a met4 line to the short (80 um on the minus side). The summing nodes and the folding nodes matter little.

The folding straps in the source rows first coupled unevenly to pbias (30.4 fF from fold_n, 24.6 fF from fold_p), because fold_n always ran next to the gate bar. The two straps now take turns there, and the coupling is 27.4 and 27.8 fF. That made no measurable difference to the row.

## Fix

The floorplan was changed so that each output runs about 150 um instead of 290 um (plus) and 330 um (minus):

- The flip row is at the foot of the switch cell, nearest OTA2, so the output leaves the cell after 8 um. The Cf sampling row is above it, and the Cs spine starts above both.
- Each output comes straight down on met3 to the height of OTA2's output pin and joins it on met2.
- OTA2's output columns run on down to its bottom edge and cross the CMFB's cmc track on met4 (and cmref on the minus side) to the output tracks.
- The output short runs on phs and phsb, which are the CMFB's refresh clocks, so it is now a column in the middle of the CMFB's switch rows, where the two output tracks meet. The pfet row moved up 1.2 um to clear the short's 3 um nfet.
- The CMFB is centred between OTA2's ibias and right avss columns, which drop past it to the channel. The gap between each refresh capacitor and the switch rows is 0.6 um narrower, so that the wider CMFB keeps the 1.2 um from a capacitor's bottom plate to other met3 (capm.2b_a).
- The Cs line meets the array at its upper Cs track, and the Cf spine runs up to just under the Cs spine, where its line meets the lower Cf track (minus side) or a short rise of the collector (plus side).

| Extracted | First cut | Now |
|---|---|---|
| Wiring on outp | 95.1 fF | 78.9 fF |
| Wiring on outn | 100.4 fF | 80.5 fF |
| Wiring on cfp, cfn | 90.6, 92.1 fF | 92.2, 93.2 fF |
| Capacitance from an output to a summing node | none | none |
| All wiring | 2149 fF | 2039 fF |
| Size | 153.9 x 234.5 um | 153.9 x 219.3 um |

Of the 79 fF on outp, OTA2 now holds 43 fF, the CMFB with the short 19 fF, the switch cell 6 fF and the route 11 fF. Both decks are clean, netgen matches 89 devices and 24 ports, and `signoff run signoff/mdac2.toml` ends in SIGNOFF PASS:

| Corner | Extracted, mean -/+ 3 sigma | Schematic, mean -/+ 3 sigma |
|---|---|---|
| tt | -0.100 / -0.017 % | -0.109 / -0.007 % |
| ss_cold | -0.204 / -0.017 % | -0.163 / +0.001 % |
| ss_hot | -0.162 / -0.041 % | -0.122 / -0.038 % |
| ff_hot | -0.110 / -0.028 % | -0.111 / -0.029 % |

The low segment is still the worst of each sample at ss_cold, at -0.08 to -0.15 %. The extracted netlist now lists its devices in another order, so the same seeds need not give each device the same mismatch draw as before, and the samples can't be compared one by one with those of the first cut.
