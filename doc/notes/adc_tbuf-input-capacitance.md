# Test buffer input capacitance

To keep the tail in saturation at a 0.7 V input, the first sized buffer used an input pair of 80 um / 2 um in weak inversion. It reached 87 dB of DC gain at the worst level, but its input capacitance at 1 MHz was 215 fF, more than four times the 50 fF that a stage-1 OTA output can carry. The gate-to-bulk capacitance of a device in weak inversion does not follow the input, so the unity-gain loop does not bootstrap it.

We cut the pair to 24 um / 0.8 um, which gives 31 fF. The lowest DC gain over 0.7 to 1.1 V then falls to 71 dB at ff_hot (input 0.7 V), which misses the 74 dB target, while tt, ss_cold and ss_hot stay at 75.6 dB or more. An attempt to win it back with a longer output device (300 um / 3 um) and a 100 uA output stage lowered the gain at ff_hot further and dropped the phase margin to 59.6 degrees, so it was not kept. Neither was a lower current density in the bias mirror (tail at 20 uA on twice the width, output stage at 90 uA), which gave 71.2 dB at ff_hot and 72.1 dB at ss_hot, nor a narrower, longer pair (16 um / 1.2 um and 12 um / 1.6 um), whose larger gate-source voltage squeezes the tail at a 0.7 V input and gave 67 and 62 dB at ff_hot. The figures come from tbuf_loop at the four corners and a scratch AC run of the input current.
