# Stage-2 gain error on the extracted layout at ss_cold

The first complete layout of adc_mdac2 passes DRC in both decks and LVS, but its own row misses by a hair at ss_cold. Mean and 3 sigma of six samples gave -0.302 %, and -0.3001 % after the change below, against the -0.3 % limit. The schematic, with the same seeds, gives -0.163 %. The other corners hold with room to spare.

| Corner | Extracted, mean minus 3 sigma | Schematic, mean minus 3 sigma |
|---|---|---|
| tt | -0.125 % | -0.109 % |
| ss_cold | -0.300 % | -0.163 % |
| ss_hot | -0.176 % | -0.122 % |
| ff_hot | -0.139 % | -0.111 % |

The miss is in the low segment (residues of -Vref to -Vref/2) of two samples, -0.218 % and -0.179 %. There the inner and high segments of the same samples stay near -0.05 to -0.09 %. A trace of one such run shows that the -0.6 V residue has not settled at the end of amplify. It slews for about 35 ns and then settles with a time constant of about 11 ns. It still moves by 0.4 mV in the last 8 ns and is an estimated 0.4 mV short when it is read. The -0.3 V residue has settled by then, so the shortfall of the large residue appears as gain error in the low segment.

We removed groups of extracted capacitors from the netlist of that run to find the cause:

| Capacitors removed | Differential output at the end of amplify |
|---|---|
| none | 0.60083 V |
| those on fold_n and fold_p | 0.60076 V |
| those on sump and sumn | 0.60093 V |
| those on outp and outn | 0.60117 V |
| all wiring | 0.60131 V |

The output nets carry most of the loss. Each has about 95 fF of wiring, a third of it to avss. Most of that comes from the route from the flip switch at the top of the switch cell down to OTA2, the CMFB and the output short, about 200 um of met3 a side, and from the met2 and met4 lines across to them. The summing nodes and the folding nodes matter little.

The folding straps in the source rows first coupled unevenly to pbias (30.4 fF from fold_n, 24.6 fF from fold_p), because fold_n always ran next to the gate bar. The two straps now take turns there, and the coupling is 27.4 and 27.8 fF. That made no measurable difference to the row.

The row can be met by shortening the output routes. Placing the flip row at the foot of the switch cell and the output short beside OTA2's outputs would save about a third of the length. That is a change of floorplan and has not been made yet.
