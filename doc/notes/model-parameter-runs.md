# Model parameter runs

The model takes its parameters from six short decks under benches/model, which `python3 -m model.block_runs` runs at the corner and mismatch draw of its run. Stage 1 runs on its extracted netlist, stages 2 and 3 on schematics, and stages 4 to 8 take the figures of stage 3.

## Stage-1 skew at core load

The skew deck drives the clock generator into lumped line loads in place of the converter. Each line carries the gate area that the converter hangs on it, summed from the schematics with stage 1 extracted, as one lvt device of each type at L 0.35, and the core's wire load plus the drawn stage 1's own wiring as a capacitor. We compared it with clockgen_timing, which runs the whole converter (no mismatch sample in either).

| Corner | clockgen_timing (ns) | skew deck (ns) |
|---|---|---|
| tt | 0.522 | 0.481 |
| ss_cold | 0.796 | 0.735 |
| ss_hot | 0.722 | 0.694 |
| ff_hot | 0.399 | 0.372 |

The lumped loads read 0.03 to 0.06 ns short of the converter at every corner. At the 9.4 mV/ns of a full-scale near-Nyquist input this is under 0.6 mV of threshold, against 150 mV of redundancy. The skew deck takes 1.6 s of CPU, against 42 to 55 s for clockgen_timing.

## Stage-3 DAC step at ss_cold

At ss_cold the stage-3 deck first read DAC steps of 0.428 and -0.396 V at zero input, against 0.600 and -0.601 V at tt. With a forced +1 at zero input the output first kicks about 0.2 V the wrong way as the bottom plates switch, then creeps at about 6 mV/ns, and it had not reached -0.6 V when amplify ended. With every stage-3 draw at ss_cold carrying such a step, the model read 3.5 to 5.5 bit of ENOB and 20 to 55 LSB of INL (model bench, ss_cold, 4 samples).

The converter never meets that case, since a stage decides +1 only for an input above +Vref/4. The decks now force +1 at +0.31 V and -1 at -0.31 V, where the residue after the step is small, and the parameter file gives the input of each step (dac_input_v), about which the model takes the step as a shift of its decision-0 curve. The same run then read 9.75 to 9.80 bit.

The residue at decision 0 and an input of -0.31 V still reads -0.589 V for one stage-3 draw at ss_cold, where the output creeps the last 30 mV (the curve's time constant fit gives 10 to 13 ns there). That value is the converter's own at the end of its amplify window, so it stays in the curve. Because the model interpolates linearly between five points, it makes the lowest 30 codes about 7 LSB wide in all for that draw (largest DNL 0.74 LSB at codes 1 to 7, ss_cold sample 4), more than the ramp at ss_cold shows there (1 LSB at -593 mV). More points near full scale would mend that and have not been added.
