# Even stages captured on the wrong CLK edge

The logic captures the even stages on CLK's falling edge and the odd stages and the flash on the rising edge that follows their strobe. A copy of the RTL that captured the even stages on the rising edge gave the same codes in a zero-delay bench, and the timed logic bench of the time passed it too (0 failures). A copy that moved stage 3's first register to the falling edge also passed.

## Cause

The bench drove each decision unknown for 3 ns after its strobe and known until the next strobe, a whole period. Both CLK edges fell inside that span, so either edge captured the right value. In the converter an even decision settles about 2 ns before CLK rises (ss_cold), so the rising-edge capture is a timing hazard rather than a functional error at every corner that we simulated, and a bench that models the real span can't see it.

## Fix

The bench now drives each decision only within 2 ns of the edge that must capture it, and unknown for the rest of the period. The span is also cut to the decision's real one (from its latest settle to its earliest next change over the corners of the logic timing file), so a timing file whose decision settles after its edge fails every sample. A register clocked on the other edge now reads X.

| Copy of the RTL (full records, 289 samples) | failures | reset_mismatches |
|---|---|---|
| as designed | 0 | 0 |
| even stages on the rising edge (planted fault logic_even_capture_rising) | 289 | 279 |
| odd h and l exchanged (planted fault logic_odd_decode_swapped) | 243 | 236 |
| stage 3 captured on the falling edge (scratch copy, not committed) | 289 | 279 |

These were run with `signoff sim signoff/adc.toml logic` on scratch copies of the project with each change applied. The tests of the logic bench repeat the two capture-edge copies.
