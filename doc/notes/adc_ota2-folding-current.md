# OTA2 folding current and bias at need

OTA2 now folds 4/3 of its tail current into each side. Every current is a count of two units, an nfet 1/0.5 that carries 2 uA and a pfet 2/2 that carries a third of that. The tail has 20 nfet units and each folding source 80 pfet units. The replica is a tenth of one side, and the pbias, pcasc and ncasc branches carry 2 uA each. On a full-scale step the cascode on the side that takes the whole tail keeps a third of the tail current (8.8 uA at ss_cold in mdac2_settle, against 0 uA before).

The input pair went from 17.5/1 to 35/0.5. The gate area and so the feedback factor stay the same, while gm/ID rises from 15 to 22 at tt. The pair's lower output resistance costs little gain because the fold node also sees the folding sources.

We hit three failures on the way.

## Folding sources near triode

The first cut scaled the pcasc branch from 10 uA to 2 uA with the same ratio of triode drop device to diode. It left 0.165 V across the folding sources at tt, against a Vdsat of 0.134 V, so each source had 32 uS of output conductance and the fold node only 28 kohm. ota2_loop at tt read dc_gain_db 65.6. A longer drop device (0.42/1.3 instead of 0.52/1) gives 0.24 V at tt and 0.20 V at ss_cold, and dc_gain_db rose to 71.0.

## Cascodes at the ends of the swing

With the outputs at 0.9 V plus and minus 0.3 V, gain_030_db read 65.2 dB at ff_hot and 65.9 dB at ss_hot. At ff_hot the NMOS cascode of the low output had 0.27 V across it with a Vdsat of 0.13 V. At ss_hot the PMOS cascode of the high output had 0.23 V across it, and the NMOS one 0.24 V. We widened the PMOS cascodes from 55 to 120 um and the NMOS cascodes from 24 to 48 um, scaled their bias diodes and replica copies with them, and set the sinks about 0.04 V lower.

| Sizing | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cascodes 55 and 24 um | 69.3 | 69.4 | 65.9 | 65.2 |
| Cascodes 120 and 48 um, tail of 20 units | 71.8 | 71.9 | 68.6 | 69.7 |

Values are gain_030_db from ota2_loop in dB. gain_027_db is at least 70.1 dB at every corner.

## Slewing at ss_cold

With 16 tail units (32 uA at tt, 22 uA at ss_cold) and folding sources at 1.5 times the tail, mdac2_settle read 0.84 mV at ss_cold against 0.13 mV at ss_hot. The waveform showed why. The residue slews at half the tail current a side for about 30 ns, about 7.5 mV/ns a side into 1.4 pF, and then settles with a time constant of 10.7 ns. We moved current from the folding sources into the tail by lowering the ratio to 4/3, which needs the pfet unit at a third of the nfet unit. The tail is now 40 uA at tt and 28 uA at ss_cold, and mdac2_settle reads 0.13 mV at ss_cold.

For comparison, the former OTA2 reads 0.007 mV at ss_cold on the same bench although its cascode cuts off, because its 47 uA tail slews faster. The new sizing gives up that margin for 24 uA less from AVDD.

## Open at a crossing

At ff, 85 C and 1.7 V with low resistors, gain_030_db reads 65.8 dB and gain_027_db 68.0 dB. The PMOS cascode of the high output then has 0.19 V across it with a Vdsat of 0.12 V, because the folding sources take 0.31 V at that current. Lower folding-source Vdsat (wider units) would win it back at some cost in fold-node capacitance.
