# Logic input edges at each corner

The logic benches and the flow's input delays take the edges of the logic's inputs from one file (rtl/adc_logic_timing.txt), and own rows hold clockgen_timing's measurement of each edge to that file within 0.5 ns at every corner.

clockgen_timing runs the converter with the extracted stage 1 and a +-0.2 V input that changes sign each period, so every ideal stage alternates between +1 and -1. The post script reads CLK at 0.9 V and each decision line where it leaves or reaches the 0.3 to 0.7 DVDD band, in the second period. Within 415 ns only stages 1 to 6 move (stages 1 to 4 carry the input, and stages 5 and 6 some of the start-up residue at ss_cold). The flash and stages 7 and 8 hold, so their edges are not measured. One run at each corner gave these times within the period, in ns:

| Edge | tt | ss_cold | ss_hot | ff_hot | spread |
|---|---|---|---|---|---|
| clk_rise | 5.806 | 5.962 | 5.929 | 5.724 | 0.24 |
| clk_fall | 100.889 | 101.045 | 100.982 | 100.795 | 0.25 |
| odd_change | 102.282 | 103.035 | 102.863 | 101.936 | 1.10 |
| odd_settle | 102.696 | 103.765 | 103.063 | 102.272 | 1.49 |
| even_change | 202.334 | 203.179 | 202.900 | 201.977 | 1.20 |
| even_settle | 202.771 | 203.818 | 203.445 | 202.329 | 1.49 |

The latches and the hold gates behind them are slower at ss_cold (1.7 V, -20 C) than at ff_hot by about 1 ns, and the rising decision lines cross the band in 0.3 to 0.5 ns against 0.1 ns for the falling ones.

## One column per corner

A spread above 1 ns can't be covered within 0.5 ns by one value, and the first file, which held one value per edge (the earliest change and the latest settle), missed four of the six rows by up to 1.5 ns at the far corners. The file now holds the table above: a header line `name tt ss_cold ss_hot ff_hot`, then one line per edge with a value for each corner. The header must name exactly the configuration's four corners in that order, and a missing or repeated line, a missing or extra value, anything but a plain decimal, a time outside two periods or edges out of order fails both readers.

- clockgen_timing's post script compares each run with the column of its own corner, taken from SIGNOFF_CORNER. An unset or unknown corner fails.
- The logic benches use the envelope. CLK comes from ss_cold, and each decision group is known only from its latest settle over the corners to its earliest next change (and within 2 ns of its capture edge, as before). These are the values of the first file, so the benches did not change.
- The SDC takes each group's largest (settle - clk_fall) over the corners as its maximum input delay and its smallest (change - clk_fall) as its minimum. Its Tcl reader is tested against the Python one on the same good and damaged files.

| Input delay after CLK falls, ns | odd -min | odd -max | even -min | even -max |
|---|---|---|---|---|
| first file (envelope edges against ss_cold's CLK) | 0.891 | 2.720 | 100.932 | 102.773 |
| per corner, then envelope | 1.141 (ff_hot) | 2.720 (ss_cold) | 101.182 (ff_hot) | 102.773 (ss_cold) |

The minimum delays rose by 0.25 ns because ff_hot's CLK is also earlier than ss_cold's.

## Runs

`signoff sim signoff/adc.toml clockgen_timing --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` reproduced the table to the picosecond, so all six offset rows read 0.000 ns at every corner, and the clock rows were met (clock_gap 1.998 ns at ss_cold, top_lead_1 1.208 ns, top_lead_2 1.138 ns, strobe_lead_1 0.810 ns and strobe_lead_2 0.768 ns at ff_hot). Each ngspice process took 150 to 158 s of CPU, read from `ps` every 2 s, and its wall time was the same, since it runs on one thread. The whole command took 625 s of user CPU for the four runs (/usr/bin/time). The deck has taken this long since it started to write the decision lines with an input that changes sign each period; the 68 to 73 s of the sign-off before was with a static mid-scale input. We did not rerun the old deck to confirm that cause. A rerun of a run folder's ngspice command outside signoff is a different run (no compatibility mode, 1615 time points against 1611) and took 194 s, so it is not used for the figure.

`signoff sim signoff/adc.toml logic` gave 0 failures, 0 unknown outputs and 0 reset mismatches over 289 records. The two planted logic faults, applied to scratch copies, are still caught: the even stages on the rising edge give 289 failures and 279 reset mismatches, and the odd h and l exchanged give 243 and 236.

`signoff sim signoff/adc.toml flow`, run once with the new minimum delays (1.141 and 101.182 ns in the routed design's SDC), read slack_slow 0.666 ns and slack_fast 0.201 ns, with setup slacks of 94.21 and 97.18 ns and no routing violation, the same as with the first file. The worst hold path runs from register to register (even_pipe to d), and the worst setup path starts at flash[0] with the unchanged maximum delay of 2.72 ns. The flow took 180 s of user CPU on 2 threads.

A latch left within 0.75 mV of its threshold by mismatch takes up to 2.6 ns from mid-strobe at ss_cold (subadc), later than any settle in the table, and the file does not carry that case.
