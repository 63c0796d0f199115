# CMFB state at the start of a transient

The first mdac1_gain runs read a residue of -0.545 V where -0.6 V was due, but only for the first level after the warm-up. The output common mode started at 0.18 V and crept towards 0.9 V by about a fifth of the error each period.

The operating point has every switch of the switched-capacitor CMFB open, so the sensing capacitors start with whatever charge the open-loop operating point gives them. The refresh capacitors (50 fF) are small against the control node (200 fF of sensing capacitors and about 0.3 pF of sink gates in OTA1), so the refresh needs about twenty periods to clear the error. On silicon the same time, about 4 us by this estimate, must pass after power-up before the codes are valid.

The benches now set each stage's outputs to 0.9 V and its CMFB control node to 0.7 V (the replica level at tt) as initial conditions, so the common mode starts within about 50 mV of its settled level at every corner. The same mdac1_gain run then read -0.59975 V for the first level and -0.59985 V for a repeat of it at the end.
