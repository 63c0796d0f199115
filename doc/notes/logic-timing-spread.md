# Logic input edges spread beyond one timing file

The logic benches and the flow's input delays take the edges of the logic's inputs from one file (rtl/adc_logic_timing.txt), and own rows hold clockgen_timing's measurement of each edge to that file within 0.5 ns at every corner. The clock rows are met, but the decision rows can't all be met with one set of values.

clockgen_timing runs the converter with the extracted stage 1 and a +-0.2 V input that changes sign each period, so every ideal stage alternates between +1 and -1. The post script reads CLK at 0.9 V and each decision line where it leaves or reaches the 0.3 to 0.7 DVDD band, in the second period. Within 415 ns only stages 1 to 6 move (stages 1 to 4 carry the input, and stages 5 and 6 some of the start-up residue at ss_cold); the flash and stages 7 and 8 hold, so their edges are not measured. One run at each corner gave these times within the period, in ns:

| Edge | tt | ss_cold | ss_hot | ff_hot | spread |
|---|---|---|---|---|---|
| clk_rise | 5.806 | 5.962 | 5.929 | 5.724 | 0.24 |
| clk_fall | 100.889 | 101.045 | 100.982 | 100.795 | 0.25 |
| odd_change | 102.282 | 103.035 | 102.863 | 101.936 | 1.10 |
| odd_settle | 102.696 | 103.765 | 103.063 | 102.272 | 1.49 |
| even_change | 202.334 | 203.179 | 202.900 | 201.977 | 1.20 |
| even_settle | 202.771 | 203.818 | 203.445 | 202.329 | 1.49 |

The latches and the hold gates behind them are slower at ss_cold (1.7 V, -20 C) than at ff_hot by about 1 ns, and the rising decision lines cross the band in 0.3 to 0.5 ns against 0.1 ns for the falling ones. A spread above 1 ns can't be covered within 0.5 ns by any one value.

We kept the file conservative. Each change is the earliest corner's (ff_hot) and each settle the latest corner's (ss_cold), and the clock is ss_cold's, so the flow's maximum input delays equal ss_cold's own (2.72 ns after CLK falls for the odd decisions, 102.77 ns for the even ones) and its minimum delays lie below ff_hot's. The four decision rows then miss at the far corners:

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| logic_odd_change_offset | 0.346 | 1.099 | 0.927 | 0.000 |
| logic_odd_settle_offset | -1.069 | 0.000 | -0.702 | -1.493 |
| logic_even_change_offset | 0.357 | 1.202 | 0.923 | 0.000 |
| logic_even_settle_offset | -1.047 | 0.000 | -0.373 | -1.489 |

The misses are on the safe side for the logic, which captures each decision about 97 ns after it settles. They stay open until the timing file can hold one set of edges per corner or the rows are changed by the specification's owner. A latch left within 0.75 mV of its threshold by mismatch takes up to 2.6 ns from mid-strobe at ss_cold (subadc), later than any settle in the table, and the file does not carry that case.

The flow run with delays from the file (flow bench, once) read a setup slack of 94.21 ns at the slow corner and 97.18 ns at the fast one, against 92.68 and 95.63 ns with the former typed-in delays, because the odd decisions' maximum delay fell from 4.25 to 2.72 ns. The hold slack, which sets slack_slow and slack_fast, stayed at 0.666 and 0.201 ns.
