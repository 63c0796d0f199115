# Latch decisions under a coarse charge tolerance

The first MDAC-driven subadc runs at ss_cold borrowed `.option chgtol=1e-13` from the whole-converter benches. The stage-2 high comparator then never set h for settled residues from +150 to +244 mV, 94 mV past its threshold, and the low comparator flipped at -70 mV, 80 mV away from its own. The same deck with the default charge tolerance found both thresholds within 7 mV of their ideal levels, with a 1 ns and with a 5 ns largest step.

A dynamic latch resolves an input of a few millivolts in its first hundred picoseconds. With 0.1 pC of charge tolerance the simulator takes steps through that interval whose own error is larger than the input, so the decision follows the integration error.

The subadc bench runs with the default charge tolerance and a 1 ns largest step. Note that the ramp and sine benches still set 0.1 pC. A comparator error of that size is within the 150 mV of redundancy, so those benches would not show it, and their comparator decisions have not been checked under this option. The runs that showed the fault are `signoff sim signoff/adc.toml subadc --corner ss_cold --samples 0` with and without the option.
