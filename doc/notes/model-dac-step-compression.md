# DAC step added on a compressed output

The first version of the model's stage arithmetic took the measured decision-0 residue curve at the stage input and added the DAC step of the decision. The stage-1 block run reads both DAC steps at zero input, where a decision of +1 or -1 drives the output to about -Vref or +Vref. Each step therefore carries the OTA's compression at full swing. Added to the curve, it was applied to every residue of that decision, even to the small ones just past a threshold. With an amplifier whose gain falls 1% at full swing, the residue just past a threshold came out 4.5 mV high, about 2 LSB at the input, and more where the curve had to be extended past its measured inputs.

We now read each step as an input shift. The shift is where the decision-0 curve reaches its zero-input value plus the step, and the residue at decision d is the curve read at the input plus that shift. The output then compresses with its own voltage, and a straight curve gives exactly the sum of curve and step as before. This relies on the steps being read at zero input.

The fault was shown by `python3 -m pytest tests/test_model.py -k compresses`, which fails with the additive form (4 of 7 residues off by more than 0.1 mV) and passes with the shift.
