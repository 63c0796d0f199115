# Unknown decisions in the transistor runs

The converter's logic runs in Icarus under ngspice's d_cosim, fed by adc_bridge devices. Until now every input bridge had one threshold at 0.9 V, so a latch output still at mid-level when the logic captured it became a clean 0 or 1, and the code it spoiled looked like any other code.

The decision lines (h, l and the flash) now have their own bridge with an unknown band from 0.54 to 1.26 V (0.3 and 0.7 of 1.8 V). CLK and RST_N keep the single 0.9 V threshold, because Verilog takes a change from 0 to x as a rising edge and from 1 to x as a falling one, and either would clock or reset the logic falsely. The DOUT bridge shows an unknown bit at 0.9 V (out_undef), midway between its rails.

We checked what d_cosim does with an unknown on a small deck before relying on it. A module passed one decision through, captured it on CLK and flagged `decision === 1'bx`, with the core's own bridge models between it and the analog nodes. The deck drove the decision through 0, 0.9, 1.8, 0.9, 0.5 and 1.3 V.

- A decision at 0.9 V reached the Verilog as x (the flag was set), and Icarus printed it as x.
- The pass-through output and the captured bit both came back through the DOUT bridge at 0.9 V, so the unknown is not turned into 0 in either direction.
- 0.5 V and 1.3 V, just outside the band, read as clean 0 and 1.
- With the old single threshold the same deck read 0.9 V as a clean 0 and the flag never rose.

In the logic one x decision spoils only its own code, and all ten bits of it, because the correction adds the digits and an x operand makes the whole sum x. An Icarus testbench that drove stage 1's upper decision, and then the top flash bit, to x for one period each showed one all-x code per x decision and clean codes before and after.

The deck is kept as a test (the bridge test of the project's tests), which reads the bridge models from adc_core itself, so a return to a single threshold fails it. The ramp reads every DOUT level at each read and prints the number of bits at neither rail (unknown_bits). A read with unknown bits counts in the worst code error with the code that its unknown bits allow furthest from the ideal one, so it can never pass as a good code.

## Runs

The ramp with the new bridges (`signoff sim signoff/adc.toml ramp`, one corner a run, CPU from `/usr/bin/time -v`) read no unknown bit at any corner.

| Corner | max_error_lsb | power_mw | unknown_bits | CPU |
|---|---|---|---|---|
| tt | 1 | 1.706 | 0 | 1,349 s |
| ss_cold | 1 | 1.163 | 0 | 1,257 s |
| ss_hot | 1 | 1.576 | 0 | 1,082 s |
| ff_hot | 1 | 2.645 | 0 | 1,191 s |

The ramp of the revision before, run at tt on the same day, read the same 64 codes and 1.706 mW in 1,097 s. A 10.5-period piece of the tt deck with the old and with the new decision bridges took the same 2,911 time points and 219 s of analysis each, so the bridges cost nothing measurable. Both figures are about twice the 527 to 599 s of the last sign-off with the same deck, and we did not find why. The other jobs on the machine are the likely cause. clockgen_timing at tt still met its rows with the new bridges.
