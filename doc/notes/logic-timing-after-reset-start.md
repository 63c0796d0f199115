# Logic timing after the reset start

The first clean-clone sign-off after the CMFB start on reset failed one row: logic_odd_settle_offset read 0.824 ns at tt against +-0.5 ns, and 0.37 ns at ss_hot. Every other clock and logic row was met.

clockgen_timing reads the decision lines in the second period of a run that now starts from the reset. While rst is high every stage's outputs sit at vcm, so stage 8 still holds a residue of almost zero in that period, and the flash's middle latch, whose threshold is zero, resolves it slowly. Its line fm was the last odd line to settle, at 103.52 ns, where the timing file had 102.70 ns from runs that started from initial conditions. The lines of stages 1 to 7 settled by 102.93 ns.

The logic captures the odd decisions at the next rising CLK edge, about 100 ns later, so the slow latch costs no margin. We renewed every column of rtl/adc_logic_timing.txt from the four clockgen_timing runs of that sign-off, so the file describes the converter as it now starts. The logic bench and the flow take their windows and input delays from the file, and both were rerun on it (logic_bench 0 failures, slack_slow 0.666 ns, slack_fast 0.201 ns).
