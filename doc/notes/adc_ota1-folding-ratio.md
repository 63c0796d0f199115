# OTA1 folding ratio

OTA1 keeps its drawn sizes, so its folding sources carry 0.77 of the tail current at tt (99 uA a side against 128.6 uA in the pair). On a full-scale step its cascode still cuts off, but stage 1 settles the step anyway: mdac1_settle reads 0.004 mV at ss_cold and 0.029 mV at ss_hot on the schematic, against 0.59 mV, because OTA1's tail slews the 1.75 pF load fast enough.

We tried the cheapest change that gives a ratio of 1.25, the tail diode and the pbias mirror xm7 and xm8 made of two tail units each (tail 80 uA, folding sources unchanged at 100 uA). The phase margins held, but the DC gain fell to 59 to 61 dB at every corner (ota1_loop on the schematic, gain_015_db 59.0 dB at ss_hot against 72 dB), because each output branch then carries 60 uA instead of 35 uA and the sinks, sized for the old current and held at 0.25 to 0.4 V by the ncasc drop, leave saturation. A working ratio needs wider sinks and NMOS cascodes and a new ncasc drop, which means redrawing the bottom three rows of the drawn OTA, so the change was backed out. The ratio stays in signoff/pending.
