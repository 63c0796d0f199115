# Whole-converter simulation time

The first assembled converter had 2,936 transistors, and a 400 ns piece of the ramp bench took 73 s of CPU at tt, so the 72-period ramp would have taken about 40 minutes. Half of the devices were in the sub-ADCs and a fifth in the clock generator. The kit's large cells are built of fingers (an inv_16 holds 32 transistors, a buf_16 44), and every finger is a full BSIM4 instance.

We drive each clock line from one inv_8 instead of five inv_16 in parallel, sized for the 0.7 pF that we estimate a line carries in the core (its edges in the core have not been measured yet), the strobe drivers were later restored to inv_16 (doc/notes, slow comparator strobe at ss_cold), and the sub-ADC selects now come straight from the decode NAND gates with an inv_2 for the true phase. The simulator runs with KLU and the default reltol of 1e-3. On mdac1_gain at tt the gain error moved by 0.003% between reltol 1e-4 and 1e-3, while the run time fell by a factor of 2.4.
