# Merged unit devices and the kit's bins

To shorten the converter's netlist we wanted to draw each array of unit devices that matches nothing (OTA tails, folding sources, common-mode sinks, the fingers of a select driver) as one device. A wider device, or the same width split into nf fingers, does not behave like its units. ngspice picks the kit's model bin from the total width, while BSIM4 takes the finger width w/nf inside that bin, so a merged device that leaves the unit's width bin is simulated with another bin's parameters. The kit's threshold correction at the slow and fast corners is also a function of the total width, so even nf moves the threshold there.

An operating-point deck compared each merged form with its units at tt and at ss, both at 27 C:

| Units | Current of the units | One device, w = N w | Same, nf = N | Unit with m = N |
|---|---|---|---|---|
| 8 x nfet 3.5/0.5, tt | 127.4 uA | 145.1 uA | 140.5 uA | 127.4 uA |
| 4 x nfet 2/1, tt | 14.25 uA | 15.96 uA | 15.14 uA | 14.25 uA |
| 4 x pfet 36/2, tt | 112.9 nA | 110.2 nA | 112.9 nA | 112.9 nA |
| 2 x nfet 0.65/0.15, tt | 132.2 uA | 151.2 uA | 140.1 uA | 132.2 uA |
| 8 x nfet 3.5/0.5, ss | 97.4 uA | 115.3 uA | | 97.4 uA |

nf gives the units' current only where the merged width stays in the unit's bin (the 36 um folding sources, in the bin from 7 um up). m repeats the unit exactly at both corners, but its copies share one mismatch draw. The kit divides its threshold mismatch by sqrt(l w mult), so we give mult the same count as m. The merged device then has the mismatch of the mean of its units, which is what the separate units give.

A merged array is therefore written on the unit's line with `m=N mult=N`. Matched devices stay separate instances, because their draws must differ: capacitor units, input pairs, the latches and the ladder segments.
