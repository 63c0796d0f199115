# Strobe lead with the drawn stage 1

The first sign-off with the stage-1 MDAC extracted missed two own rows at ff_hot: top_lead_1 read 0.99 ns (at least 1 ns) and strobe_lead_1 0.61 ns (at least 0.7 ns), against 1.12 and 0.73 ns on the schematic. The layout had put 100 fF of wiring on each top-plate line of phase 1 (phs, phsb) and 120 to 140 fF on its bottom-plate lines, because every control trunk ran the full height of the MDAC and every channel line its full width.

The strobe s1 is sensed on the loaded top-plate lines and follows the later of the two edges, which is p1b rising. A slower p1b moves the strobe and the end of the top-plate window later, while the bottom-plate lines leave their rails at the same time, so both leads shrink.

- The top cell now routes the DAC and flip lines over the top of the bootstraps and the clocks of the blocks below OTA1 along the bottom, and each trunk and channel line spans only its own pins. The reset's clocks have their own trunks beside OTA1. This brought phs and phsb to 46 and 50 fF, phd and phdb to 48 and 52 fF, and strobe_lead_1 back to 0.67 ns at ff_hot.
- The p1b driver in adc_clockgen grew from eight to twelve inverter units. clockgen_timing at ff_hot then read strobe_lead_1 0.81 ns and top_lead_1 1.20 ns, and at ss_cold clock_gap 1.99 ns, so the gap that the larger driver could narrow is still twice its row.

The runs were `signoff sim signoff/adc.toml clockgen_timing --corner ff_hot` (and ss_cold) after each step.
