# DAC step added on a compressed output

The first version of the model's stage arithmetic took the measured decision-0 residue curve at the stage input and added the DAC step of the decision. The stage-1 block run reads both DAC steps at zero input, where a decision of +1 or -1 drives the output to about -Vref or +Vref. Each step therefore carries the OTA's compression at full swing. Added to the curve, it was applied to every residue of that decision, even to the small ones just past a threshold. With an amplifier whose gain falls 1% at full swing, the residue just past a threshold came out 4.5 mV high, about 2 LSB at the input, and more where the curve had to be extended past its measured inputs.

We now read each step as an input shift. The shift is where the decision-0 curve reaches its zero-input value plus the step, and the residue at decision d is the curve read at the input plus that shift. The output then compresses with its own voltage, and a straight curve gives exactly the sum of curve and step as before.

The block runs first read both steps at zero input. At ss_cold stage 3 then slewed from a full-swing start in the wrong direction and had not reached -0.6 V when amplify ended, so the step read 0.37 V and the model's ENOB fell to 3.5 bit with 20 to 55 LSB of INL (model bench, ss_cold, 4 samples). That forced case never occurs in the converter, where a decision of +1 comes only with an input above +Vref/4. The decks now force +1 at +0.31 V and -1 at -0.31 V, where the residue after the step is small, the parameter file gives each step's input (dac_input_v), and the shift is taken about that input.

The fault was shown by `python3 -m pytest tests/test_model.py -k compresses`, which fails with the additive form (4 of 7 residues off by more than 0.1 mV) and passes with the shift.
