# Folding-source ratio in the shared OTA3 bias

The first shared bias network fed pbias from a plain diode of one folding unit on five tail units, which should give a folding source of 1.25 times the tail. ota3_loop read 1.235 at tt and 1.217 at ss_cold, too close to the 1.2 that every corner must keep.

The diode sat at its own source-gate voltage (about 0.8 V), while the OTA's folding sources had only 0.185 V across them at ss_cold, so at L 1 they carried a few percent less than the diode. The triode device under the pcasc diode (0.7 um wide) also set less drop than the intended 0.25 V.

We put two cascode units on pcasc between the pbias diode and its sink and take the diode's gate below them, so the diode's drain sits where the folding nodes do. The pcasc triode device went to 0.5 um, which gives 0.21 V across the folding sources at ss_cold and 0.33 V at ff_hot. The ratio is now 1.28 at ss_cold and 1.29 to 1.30 elsewhere.
