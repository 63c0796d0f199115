# Slow bias start after a fast supply ramp

The first powerup run at tt held the stage-1 residue near 40 mV, where 300 mV was due, for 26 periods after a 1 us supply ramp, and then jumped to its settled value in one period. A run that saved the bias nodes showed ngate at 0.47 V and the supply current near 3 uA for 5 us. A scratch run of the bias alone with the same ramp reached 99% of its current 5 us after the ramp at tt and 15 us after it at ss_cold. The bias_start row did not see it, because it reads the current 15 us after a 5 us ramp.

The start-up sense device was an lvt NMOS of L 0.5 um. It took sense low, and so released the kick device, as soon as ngate passed about 0.45 V, while the core still carried a few nA. From there the beta multiplier crept up on its own loop gain, which is close to one at low currents.

The sense device is now an nfet_01v8 of L 2 um, the core device's own type and length, at half its width. It releases the kick only when the core carries about twice the pull-up current. The same scratch run then reached 99% of the current 0.2 to 1.0 us after the ramp at tt, ss_cold, ss_hot, ff_hot and ff at 1.7 V, the powerup bench at tt settled in 5 periods instead of 27, and bias_start still reads a start_ratio of 1 at every corner. The planted fault (no kick device) still gives a start_ratio below 1e-4.
