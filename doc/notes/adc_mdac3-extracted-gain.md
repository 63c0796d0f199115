# Stage-3 gain on the extracted layout

On schematics the stage-3 MDAC meets its own row (stage3_gain_error_extracted, within 0.6%, mean and 3 sigma of 6 samples) at every corner, but with little to spare at ss_cold. The gain budget (Architecture of the 10-bit 5 MS/s pipelined ADC, Stage-1 gain error budget) gives stages 3 to 8 four times the error of stage 1 and an OTA of 60 dB, which at a feedback factor near 0.4 is about 0.25% of gain error. The schematic agrees with that.

| Corner | Schematic mean (%) | Schematic, mean - 3 sigma (%) | First layout, mean - 3 sigma (%) | Present layout, mean (%) | Present layout, mean - 3 sigma (%) |
|---|---|---|---|---|---|
| tt | -0.074 | -0.145 | -0.260 | -0.096 | -0.139 |
| ss_cold | -0.240 | -0.535 | -1.471 | -0.520 | -1.087 |
| ss_hot | -0.157 | -0.255 | -0.684 | -0.291 | -0.485 |
| ff_hot | -0.088 | -0.147 | -0.155 | -0.082 | -0.120 |

The extracted block misses the row at ss_cold. The first layout also missed it at ss_hot.

## Cause

The loss is in the lowest segment of the bench (residues of -Vref and -Vref/2). The -Vref residue follows a zero residue, so stage 4's capacitors start from zero and the step is the largest of the bench. At ss_cold it is still settling 2 ns before the end of amplify. Three points 10 ns apart near the end of amplify gave a time constant of 13.1 ns on the first layout against 11.2 ns on the schematic, and the slewing ended later. The capacitance from an output to its own summing node reads 0.000 fF in the extraction, and the Cs and Cf units of a side see the same stray to their summing node within 0.06 fF (0.02% of a unit), so the charge transfer itself is right.

We ran mdac3_gain at ss_cold without mismatch, with groups of the extracted wiring capacitors taken out of the netlist of both stages. Figures are the gain error of the three segments in %.

| Netlist of adc_mdac3 | Low | Inner | High |
|---|---|---|---|
| Schematic | -0.200 | -0.102 | -0.057 |
| First layout | -0.493 | -0.198 | 0.004 |
| First layout without the output nets' wiring | -0.371 | -0.164 | -0.002 |
| First layout without the summing nodes' wiring | -0.340 | -0.156 | -0.039 |
| First layout without any wiring | -0.204 | -0.099 | -0.055 |
| Present layout | -0.413 | -0.170 | 0.002 |
| Present layout, only the MIM units' own perimeter stray kept | -0.219 | -0.102 | -0.035 |

On an intermediate layout, taking out the outputs' wiring, the summing nodes' wiring (apart from the units' own stray) or the bottom-plate nets' wiring each recovered about 0.08%, and the clock, bias and CMFB nets about 0.03%. The block's wiring as a whole still costs about 0.19% at ss_cold, three times the schematic's margin at 3 sigma. The sample that sets the 3-sigma figure (sample 2) has the largest output offset of the six, and its error grows the most, to -0.882% against -0.438% on the schematic.

The settling bench shows the same. mdac3_settle at ss_cold reads 0.868 mV on the schematic, 2.475 mV on the first layout and 2.285 mV on the present one, against the 2.34 mV that the stage-3 settling row allows in the converter's configuration.

## Changes made

- The flip switch moved to the foot of each switch cell, where the output leaves it, and the outputs run down to the output short on met4. OTA3's output pins moved off the substrate tap, and its output straps now alternate with the sink and fold straps (2.6 fF from output to output, down from 4.8 fF).
- Each bottom-plate track runs from its unit's tab to the array's edge only, 0.5 um wide. The tabs of the minus side mirror those of the plus side.
- The channels under the summing-node spines carry no avss shield, and the dummies tie onto side strips or onto their neighbours instead. The sumn spine stops once it has passed its own Cs unit.

The outputs went from 66.7 and 72.4 fF of wiring to 56.3 and 62.7 fF, and the summing nodes from 51.9 to 47.4 and 46.1 fF, of which 22.1 fF is the units' own stray. The low segment at ss_cold without mismatch went from -0.493% to -0.413%.

## Open

No layout of this block can remove the remaining 0.19%, since most of it sits on wires that must exist. The stage needs more settling margin at ss_cold in the circuit itself. With 12 uA in place of 10 uA into the shared OTA3 bias, the six mismatch samples at ss_cold read -0.167% mean and -0.257% at 3 sigma on the present layout. That current also flows in stages 4 to 8, so the choice belongs to the power budget and is not made here.

## More OTA3 current, and where it could come from

We tried the bias of the shared network on the same layout, six samples at ss_cold, with the output mirror of ib3 in adc_bias widened (`signoff sim signoff/mdac3.toml mdac3_gain --corner ss_cold`):

| ib3 | Row figure, mean - 3 sigma |
|---|---|
| 10 uA (as drawn) | -1.087 % |
| 11 uA | -0.667 % |
| 11.5 uA | -0.523 % |
| 12 uA | -0.257 % |

The figure falls steeply with the current, because the -Vref step slews on the tail current for most of its error. Stages 3 to 8 draw 443 uA at tt, so 11.5 uA costs about 66 uA (0.12 mW) and 12 uA about 89 uA (0.16 mW). The converter draws 1.68 mW at tt against the 1.71 mW that it may not exceed, so the current has to come from another block. Stage 1 settles with the most room (0.049 mV against 0.59 mV at ss_cold), so we took ib1 from 10 to 7.5 uA with ib3 at 11.5 uA. The stage-1 row of signoff/mdac1.toml then missed at ss_cold (-0.206 % against -0.15 %), with ten samples near -0.05 % and two at +0.11 and +0.12 %, so OTA1 loses more than its settling at that current. Stage 2 has no room either (-0.204 % against -0.3 % on its own layout). The folding sources cannot give way, since 8 units of 5 tail units against 32 tail units is the least ratio of whole units above the 1.2 that OTA3's row asks. Neither bias change was kept.

The row stays open in signoff/pending at -1.087 %. With all six stage-3 MDACs run from the merged netlist of this layout, the converter's sign-off run of 471cb56 also missed stage3_settle at ss_cold (mdac3_settle 2.481 mV against 2.34 mV, 0.868 mV on the schematic), and the drawn block's wiring on the shared clock lines and supplies moved other rows out as well:

| Row | Limit | Stage 3 drawn | Stages 1 and 2 drawn alone |
|---|---|---|---|
| power_budget at tt | at most 1.71 mW | 1.716 mW | 1.685 mW |
| top_lead_2 at ff_hot | at least 1 ns | 0.918 ns | 1.092 ns |
| strobe_lead_2 at ff_hot | at least 0.7 ns | 0.558 ns | 0.724 ns |
| logic_odd_settle_offset | within +-0.5 ns | -0.614 ns at tt | 0.362 ns at ff_hot |

The model also refused stage 3 at ss_cold sample 2, whose time constant of 13.8 ns leaves more than 1e-3 of a step unsettled after 94.8 ns. The right-hand column comes from `signoff sim` of clockgen_timing and ramp at the four corners with adc_mdac3 on its schematic. The converter therefore runs stages 3 to 8 on the schematic until OTA3 settles faster for the same current (for example a larger share of its current in the tail, which means redrawing its tail and folding arrays) and the clock generator's phase-2 strobe has room for the drawn wiring.
