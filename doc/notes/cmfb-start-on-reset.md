# CMFB start on reset in the stage-1 layout

While rst is high the CMFB holds outp and outn at vcm and cmc at cmref. The output clamps (xms1n and xms1p on outp, xms2n and xms2p on outn) are lvt transmission gates, with the nfet (w = 2, l = 0.35) on rst and the pfet (w = 4, l = 0.35) on rstb. xms3 stays a standard-threshold nfet (w = 1, l = 0.5) on rst.

## Layout

The start devices sit at the ends of the CMFB's switch rows. The outp clamp is in the column left of the switches, the outn clamp and xms3 in the two columns right of them. Each clamp pfet is placed above its nfet in the same column, so the two share the met2 risers that carry their terminals up to the outp or outn track and to the vcm track. On the outputs only the pfets' own met1 stripes and vias were added, and the extraction gives 1.6 fF more on outp and 1.7 fF more on outn than with the nfet clamps.

The pfets are 4 um tall, so the following was changed:

- The pfet row moved up from 5.4 um to 6.0 um, which keeps the nwell 0.4 um from the 2 um clamp nfets.
- The n-tap runs across the whole CMFB above the clamp pfets, and the nwell was extended up to enclose it. The avdd drop is where it was.

The clamp pfets' gates run on met1 into the free gap beside their column and come down on met2 to the cell's bottom edge. rstb has its own line in the bottom channel, below rst, so that it stays away from the summing nodes and the inputs. rstb is labelled on that line like every other port.

| Figure | Nfet clamps | Transmission gates |
|---|---|---|
| Devices and ports matched by netgen | 156, 23 | 158, 24 |
| Area (bounding box) | 46,338 um2 | 46,490 um2 (152 x 306 um) |
| Wiring capacitance (adc_mdac1.wiring_fF) | 2,942 fF | 2,964 fF |
| Wiring on outp, outn | 98.1 fF, 104.0 fF | 99.7 fF, 105.6 fF |
| Wiring on sump, sumn | 154.5 fF, 145.8 fF | 154.5 fF, 145.8 fF |

The added area is the rstb line of the channel. We extracted no capacitance from an output to a summing node. rstb couples 5.4 fF to rst along the channel, and less than 0.7 fF to each output.

## Sign-off

`signoff run signoff/mdac1.toml -j 2` ended in SIGNOFF PASS. Magic and KLayout found no DRC violation, netgen matched the layout, and LVS caught the planted Cf fault. The run took 7.7 minutes and 15.2 CPU minutes.

stage1_gain_error_extracted, worst end of mean +- 3 sigma over 12 samples (limit +-0.15 %):

| Corner | Extracted | Schematic |
|---|---|---|
| tt | -0.080 % | -0.089 % |
| ss_cold | -0.082 % | -0.091 % |
| ss_hot | -0.092 % | -0.087 % |
| ff_hot | -0.092 % | -0.097 % |

The schematic column comes from `signoff sim signoff/mdac1.toml mdac1_gain --schematic` with the same deck and seeds. The low residue segment, which missed with the nfet clamps, reads -0.087 % at ss_hot in the extracted deck.

In the extracted deck at ss_hot (sample 4, run again with the common mode measured) the output common mode is 0.906 V at 140 ns, while rst is high, and 0.903 V at the end of the warm-up (398 ns). With the nfet clamps it read 1.36 V and 1.15 V.

## Nfet clamps

The first layout used a single nfet_01v8 (w = 1, l = 0.5) for each output clamp. It passed DRC and LVS but missed the gain row at ss_cold and ss_hot (-0.161 % and -0.321 %). With cmc tied to cmref, OTA1's common mode rises towards avdd during reset, and an nfet with its gate at 1.7 V and its source at 0.9 V barely conducts at ss. The outputs therefore rose to about 1.3 V, and the first level after the warm-up was read while the CMFB was still settling. The same extracted decks started from the former initial conditions met the row, so the miss lay in the schematic, and the pfet half of each transmission gate now holds the outputs down.

## Power-up with the reset start

With RST_N released at the end of the 1 us supply ramp, powerup still reads 13 periods at ff_hot with stage 1 extracted (4 on the schematic). The CMFB is not what is slow now. A run with the common mode and the references printed at each read showed VCM at 0.43 V and REFP at 0.58 V one period after the ramp, rising to 0.87 and 1.16 V fifteen periods later, because the bench's references sit behind 10 ohm and 100 nF (1 us) and follow the same ramp. The clamps set each output to that low VCM, and the output common mode then follows VCM up, so the residue creeps by about 1 mV while the references settle. The row counts from the end of the ramp, so it includes the references' settling as a board would give it.
