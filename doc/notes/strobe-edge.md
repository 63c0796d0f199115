# Slow comparator strobe at ss_cold

After the residue was held through the phase gap, the ramp still missed at ss_cold by 17 LSB while the other three corners read 1 LSB. A run that saved the stage outputs and decisions showed the comparators of stages 2 to 8 deciding at random: the stage-2 high comparator tripped at +70 mV in one sample and stayed low at +317 mV in another, while its input held steady through the strobe. The same latch alone at ss, 1.7 V, -20 C decided correctly for every input, with strobe edges of 0.4 and 2.5 ns.

The strobe drivers had been cut from inv_16 to inv_4 to save devices, and in the core each strobe carries the eight latches of four stages (or the odd stages and the flash) with their wire. Its rising edge took about 2 ns at ss_cold, so the latches of a stage turned on over a slow ramp while the other stages' latches kicked the shared taps and their inputs.

We put the inv_16 strobe drivers back. The ramp at ss_cold then read 1 LSB (`signoff sim signoff/adc.toml ramp --corner ss_cold`).
