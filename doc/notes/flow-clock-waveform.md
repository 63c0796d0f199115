# Clock waveform lost in the stock global route

The first run of the logic through the OpenROAD flow timed CLK's falling edge at 100 ns, although the constraints give CLK a high time of 95 ns (PHI1 buffered). The SDC that the flow wrote after synthesis, floorplan, placement and clock tree still held `-waveform {0 95}`, but every SDC from global routing on (5_1_grt.sdc to 6_final.sdc) held the period alone.

The stock global-route step writes a reference SDC with a shortened period, and for that it redefines the clock with `create_clock -period` and no waveform. It then restores the period the same way, so the clock leaves the step with a 50% duty cycle. Detailed routing, the final reports and their slack all used it.

We read the constraints again in a POST_GLOBAL_ROUTE_TCL hook (flow/clock.tcl) and set the clock propagated once more. The routed and final SDC then hold the 95 ns waveform, and the even-stage paths are timed from the real falling edge. The setup slack at the slow corner read 87.68 ns before the fix and 92.68 ns after (flow bench, both runs of the same netlist).

The OpenSTA of this flow also has no `-corner` on report_worst_slack, so flow/slack.tcl writes each corner's worst setup and hold slack from `sta::worst_slack_scene`.

## Read back from the final timing

The fix above held the waveform, but nothing checked that it stayed, nor that the 5% derate of the constraints (0.95 early, 1.05 late) reached the final timing. After the final reports, flow/slack.tcl now has the timer write its constraints as it holds them (`write_sdc`, 6_final_constraints.sdc in the reports). The flow's reader fails the flow bench unless that file holds exactly one clock, clk, with a period of 200 ns and edges at 0 and 95 ns, and one early and one late derate for all delays, 0.95 and 1.05. write_sdc leaves out a waveform of half the period, and splits a derate that differs by delay type into several lines, so either reads as a failure. The bench prints the values it read (clock_period_ns, clock_high_ns, derate_early, derate_late).

The first flow run with the check (`signoff sim signoff/adc.toml flow`, 250 s of CPU) read 200 ns, 95 ns, 0.95 and 1.05, with no routing violation, 0.666 ns of slack at the slow corner and 0.201 ns at the fast one, the figures of the run before.
