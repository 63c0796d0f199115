# Bias start-up deadlock

The first cut of adc_bias used pfet_01v8 for the cascoded mirror and a start-up device that tied the PMOS gate to the NMOS gate. The operating point settled with every current near 3 pA and the start-up device fully on.

Two things combined. In this PDK a pfet_01v8 of L 0.35 um or more has a threshold near 1.0 V (about 0.5 V for pfet_01v8_lvt at the same L), so the mirror could not run from 1.7 V with a cascode. The start-up also pulled the mirror gate down while the cascode gate, which is made from the core current, stayed high, so the cascodes blocked the kick.

We moved every PMOS of the mirror to pfet_01v8_lvt and made the start-up device a source follower from avdd into the NMOS gate, which turns on the core and the cascode bias together. An operating-point run of the block with ten 5/1 NMOS diode loads at tt, 1.8 V, showed the failure, and the bias_start bench at all four corners and at -20 and 85 C shows the fix. With the start-up device removed, the same bench reads a start_ratio of 2e-6.
