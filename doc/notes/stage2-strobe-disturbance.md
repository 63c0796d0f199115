# Residue disturbed at the stage-2 strobe

In mdac1_gain at ss_cold the stage-1 residue held -599.8 mV at the end of amplify. As PHI2 fell, the stage-2 sampling switches opened and the residue dipped to -639 mV about 1.5 ns later, then swung to -573 mV. The stage-2 strobe rose about 2.5 ns after PHI2 fell, inside this disturbance. The subadc bench of the time drove the sub-ADC through 2 kohm and 1 pF, so its thresholds left the disturbance out.

The strobe was timed from the delayed (bottom-plate) phase. On the loaded lines of the core at ss_cold it rose 1.9 ns after the top-plate switches were off and 1.4 ns after the bottom-plate gates had begun to move (clockgen_timing run on the earlier clock generator).

We now sense each strobe on the loaded top-plate lines themselves (an or2b_4 on p and pb into the inv_16), so a latch fires once both gates of every top-plate switch have passed mid-supply. The sampled charge is fixed by then, so kickback is harmless. The bottom-plate delay grew from two to five clkdlybuf4s50_1 cells so that the latches decide before any bottom-plate switch starts to open. The three strobe delay cells and the or2_4 were removed, so the clock generator has about as many transistors as before.

The subadc bench now drives the stage-2 sub-ADC from the stage-1 MDAC in the converter's timing. With the earlier strobe the nominal run at ss_cold read a residue 5.5 mV off its settled level at the strobe instant. With the new strobe it reads 1.2 mV there, and at most 2.2 mV over the 12 mismatch samples of any corner. In clockgen_timing the strobes now start 0.27 to 0.63 ns after their top-plate edge and lead the bottom-plate edge by 0.74 ns (ff_hot) to 1.29 ns (ss_hot).
