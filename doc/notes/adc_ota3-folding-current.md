# OTA3 folding current and stage-3 settling

In the first OTA3 each folding source carried 0.66 of the tail at tt and 0.63 at ss_cold. On a full-scale step one input device takes the whole tail, its cascode cuts off, and that output moves only on the sink's current (3 uA at ss_cold). We held the old OTA3 on the mdac3_settle bench at ss_cold, and its +Vref residue read 0.482 V at the end of amplify against 0.600 V held for 2 us, so the settling script rejected the step as short of full scale. At tt the same bench read 0.25 mV.

The new OTA3 is built of unit devices. A tail unit carries t (about 0.91 uA at tt), a folding unit 5t, and a side holds eight folding units against 32 tail units, so the folding source is 1.25 times the whole tail by construction. The input pair went from L 1 to L 0.5 at the same gate area, which raises gm/ID from about 15 to 20. With about 10% less tail current than before the input gm rose from 0.209 to 0.242 mS at ss_cold, and the loop with the next stage as load crosses unity at 13.3 MHz there instead of 11.0 MHz.

| Corner | Tail (uA) | Folding source (uA) | Ratio | Output branch (uA) | settle_error_mv |
|---|---|---|---|---|---|
| tt | 28.6 | 36.9 | 1.29 | 22.7 | 0.008 |
| ss_cold | 20.9 | 26.9 | 1.28 | 16.4 | 0.851 |
| ss_hot | 28.2 | 36.2 | 1.29 | 22.2 | 0.288 |
| ff_hot | 41.3 | 53.6 | 1.30 | 33.0 | 0.034 |

Currents come from the operating point of ota3_loop, settling errors from mdac3_settle.

The larger folding and sink currents raise the OTA's own noise. The model's noise deck reads 333 uV rms at the stage-3 output at tt against 274 uV for the old OTA3, about 42 uV referred to the converter's input. With stages 4 to 8 added at their lower weights that is about 48 uV, inside the 60 uV that stages 3 to 8 are given.
