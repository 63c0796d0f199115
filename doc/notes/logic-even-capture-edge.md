# Even stages captured on the wrong CLK edge

The logic captures the even stages on CLK's falling edge, about 97 ns after their decisions settle. A copy of the RTL that captured them on the rising edge gave the same codes in a zero-delay bench, and we expected the timed logic bench to catch it. It does not.

The bench drives each decision unknown from its strobe for 3 ns. The times come from the converter at ss_cold (clockgen_timing deck, extracted stage 1, a +-0.2 V input alternating each period):

| Edge, within the period | ns |
|---|---|
| CLK rises (0.9 V) | 5.96 |
| CLK falls | 101.04 |
| s1 rises (mid-supply) | 102.29 |
| s2 rises | 202.36 |
| slowest even decision at 0.9 V after s2 | 1.20 |
| slowest even decision at 90% after s2 | 1.84 |
| slowest decision of the run (flash) at 90% after s1 | 2.27 |

CLK rises 3.60 ns after s2 (205.96 against 202.36 ns). An even decision thus settles 2.4 ns ahead of the rising edge in this run, and the bench's window still ends 0.60 ns ahead of it. A stage-2 latch left within 0.75 mV of its threshold by mismatch decides in up to 2.6 ns at ss_cold (clockgen_timing's strobe_lead row), which also ends before the edge. In scratch runs the rising-edge copy passed with windows up to 3.55 ns and failed every sample from 3.65 ns, so only a decision slower than 3.6 ns would expose it, and no run shows one.

The rising-edge capture is therefore a timing hazard, not a functional error, at every corner that we simulated. The planted logic fault is a decode error instead (the odd stages' h and l exchanged), which the bench catches on every sample in which an odd stage decides 0. The flow's input delays place the even decisions 104.32 ns after CLK falls, 0.68 ns before it rises. The rising-edge copy through the flow read a setup slack of 0.40 ns at the slow corner and 0.63 ns at the fast one, against 92.68 and 95.63 ns for the logic as designed, so the flow shows the hazard plainly but still meets its rows.
