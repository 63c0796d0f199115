# Stage-1 switch and bootstrap cells

## Fingers out of the whole device's model bin

We first drew the top-plate reset, DAC and flip switches as fingers of 3 to 5 um (the reset nfet as 2 x 4, the DAC pfet as 4 x 3, and so on). LVS passed, because netgen merges the fingers, but the extracted netlist simulates every finger as its own device, and ngspice then takes the kit's model bin of the finger width. The switches work at mid-rail, where the threshold dominates, so the bin matters there.

An operating-point deck (kit's ss section, -20 C, gate at 1.7 V for the nfets and 0 V for the pfets, source at 0.85 V, drain at 0.9 V, body on the rail) compared each schematic device with its fingers in parallel:

| Device | Whole | Fingers | Change |
|---|---|---|---|
| nfet_01v8_lvt 10/0.35 (flip) | 49.2 uA | 2 x 5: 46.4 uA | -5.8% |
| nfet_01v8_lvt 8/0.35 (reset) | 39.3 uA | 2 x 4: 35.6 uA | -9.3% |
| nfet_01v8_lvt 6/0.35 (DAC) | 28.5 uA | 2 x 3: 25.0 uA | -12.1% |
| pfet_01v8_lvt 20/0.35 (flip) | 38.1 uA | 4 x 5: 34.9 uA | -8.5% |
| pfet_01v8_lvt 16/0.35 (reset) | 30.5 uA | 4 x 4: 28.4 uA | -6.9% |
| pfet_01v8_lvt 12/0.35 (DAC) | 22.8 uA | 4 x 3: 21.8 uA | -4.5% |

The flip switch sits inside the feedback loop and the reset was sized at ss_cold, so we redrew them with every finger in the bin of the whole device. The DAC and flip nfets and the reset nfet are now one finger each, the reset pfet is 2 x 8, the flip pfet 2 x 10 and the DAC pfet one finger of 12 um. The extracted netlists now list exactly those widths.

The bootstrap's xin and xbot stay at 2 x 2 um (nfet_01v8, l = 0.15). With their gate fully driven (1.7 V, 50 mV across) the split carries 2.4% more current than the whole device, which we judged too small to redraw for.

## Drawing faults met on the way

- Via stacks placed on a tap rail that already had its own via1 row gave overlapping cuts (via.1a_b, via.2) and a met3 pad under 0.24 um2 (met3.6). The shield stacks now start at met2 and carry a 0.5 x 0.6 um met3 pad.
- Two tap strips that overlapped merged their contacts (licon.2, mcon.2, ct.1). Joined strips now abut.
- nfets or pfets 0.4 to 0.5 um apart left their implants 0.15 to 0.25 um apart (nsdm.1, psdm.1). One implant rectangle now covers each such row.
- A via placed 0.3 um above the top of the 1 um kick device left its drain open, so LVS split gp in two. The tie now sits inside the diffusion, and the wire is carried to the gp column on met2.
- Once the reset fingers were 8 um long, the ends of the diffusion were almost 9 um from the rail taps. A tap column now runs beside each device.

Every cell was rechecked with `signoff run --only drc,lvs` on a configuration that holds that cell alone, against a subcircuit holding its device lines from the MDAC schematic (the bootstrap against adc_bootstrap itself).
