clockgen_timing: clock generator edges on the loaded lines of the whole converter
.include spice/adc_core.spice
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice
.include spice/adc_flash.spice

.param period=200n
.csparam supply={vdd}

.include benches/include/converter.inc

* SIMULATOR
* The default charge tolerance is kept, because the 0.1 pC of the ramp bench
* moves the strobe lead by up to 0.12 ns at ss_cold.

* LOGIC
.model adc_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* INPUT
* +-0.2 V differential, changing sign each period while stage 1 holds, 50 ohm a
* side. Every ideal stage then alternates between +1 and -1, so the decision
* lines of stages 1 to 4 move in the second period.
vinp inp_src 0 pulse(1.0 0.8 200n 1n 1n 199n 400n)
vinn inn_src 0 pulse(0.8 1.0 200n 1n 1n 199n 400n)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
save xadc.p1 xadc.p1b xadc.p1d xadc.p1db xadc.s1 xadc.p2 xadc.p2b xadc.p2d xadc.p2db xadc.s2
+ xadc.clk dvdd xadc.h1 xadc.h2 xadc.h3 xadc.h4 xadc.h5 xadc.h6 xadc.h7 xadc.h8
+ xadc.l1 xadc.l2 xadc.l3 xadc.l4 xadc.l5 xadc.l6 xadc.l7 xadc.l8 xadc.fh xadc.fm xadc.fl
tran 0.1n 415n 0 1n
let mid = supply/2
let low = 0.1*supply
let high = 0.9*supply

* PHASE 1 FALLING, SECOND PERIOD
* The operating point has PHI1 and PHI2 low, so each strobe starts high and
* rises first at the end of the first period.
meas tran top1_n when v(xadc.p1)=mid fall=2
meas tran top1_p when v(xadc.p1b)=mid rise=2
meas tran bottom1_n when v(xadc.p1d)=high fall=2
meas tran bottom1_p when v(xadc.p1db)=low rise=2
meas tran bottom1_end when v(xadc.p1d)=mid fall=2
meas tran strobe1_start when v(xadc.s1)=low rise=2
meas tran strobe1_mid when v(xadc.s1)=mid rise=2

* PHASE 2 FALLING, SECOND PERIOD
meas tran top2_n when v(xadc.p2)=mid fall=2
meas tran top2_p when v(xadc.p2b)=mid rise=2
meas tran bottom2_n when v(xadc.p2d)=high fall=2
meas tran bottom2_p when v(xadc.p2db)=low rise=2
meas tran bottom2_end when v(xadc.p2d)=mid fall=2
meas tran strobe2_start when v(xadc.s2)=low rise=2
meas tran strobe2_mid when v(xadc.s2)=mid rise=2

* NEXT PHASE RISING
meas tran next2_n when v(xadc.p2)=mid rise=2
meas tran next2_p when v(xadc.p2b)=mid fall=2
meas tran late1_n when v(xadc.p1d)=mid fall=2
meas tran late1_p when v(xadc.p1db)=mid rise=2
meas tran next1_n when v(xadc.p1)=mid rise=3
meas tran next1_p when v(xadc.p1b)=mid fall=3
meas tran late2_n when v(xadc.p2d)=mid fall=2
meas tran late2_p when v(xadc.p2db)=mid rise=2

* SLOWEST EDGES, 10 TO 90 PERCENT
meas tran bottom1_fall trig v(xadc.p1d) val=high fall=2 targ v(xadc.p1d) val=low fall=2
meas tran top2_rise trig v(xadc.p2) val=low rise=2 targ v(xadc.p2) val=high rise=2
meas tran strobe2_rise trig v(xadc.s2) val=low rise=2 targ v(xadc.s2) val=high rise=2

* EDGES
* A top-plate switch is off once both of its gates have crossed mid-supply.
* A bottom-plate switch starts to open as its gates leave the rails.
let top1 = (top1_n + top1_p + abs(top1_n - top1_p))/2
let bottom1 = (bottom1_n + bottom1_p - abs(bottom1_n - bottom1_p))/2
let top2 = (top2_n + top2_p + abs(top2_n - top2_p))/2
let bottom2 = (bottom2_n + bottom2_p - abs(bottom2_n - bottom2_p))/2

let top_lead_1_ns = (bottom1 - top1)*1e9
let top_lead_2_ns = (bottom2 - top2)*1e9
let strobe_after_top_1_ns = (strobe1_start - top1)*1e9
let strobe_after_top_2_ns = (strobe2_start - top2)*1e9
let strobe_lead_1_ns = (bottom1 - strobe1_mid)*1e9
let strobe_lead_2_ns = (bottom2 - strobe2_mid)*1e9
let bottom_delay_1_ns = (bottom1_end - top1_n)*1e9
let bottom_delay_2_ns = (bottom2_end - top2_n)*1e9
let gap_12_ns = ((next2_n + next2_p - abs(next2_n - next2_p))/2 - (late1_n + late1_p + abs(late1_n - late1_p))/2)*1e9
let gap_21_ns = ((next1_n + next1_p - abs(next1_n - next1_p))/2 - (late2_n + late2_p + abs(late2_n - late2_p))/2)*1e9
let gap_ns = (gap_12_ns + gap_21_ns - abs(gap_12_ns - gap_21_ns))/2
let stage1_skew_ns = (strobe1_mid - top1)*1e9
let bottom_fall_ns = bottom1_fall*1e9
let top_rise_ns = top2_rise*1e9
let strobe_rise_ns = strobe2_rise*1e9

echo "top_lead_1_ns = $&top_lead_1_ns"
echo "top_lead_2_ns = $&top_lead_2_ns"
echo "strobe_after_top_1_ns = $&strobe_after_top_1_ns"
echo "strobe_after_top_2_ns = $&strobe_after_top_2_ns"
echo "strobe_lead_1_ns = $&strobe_lead_1_ns"
echo "strobe_lead_2_ns = $&strobe_lead_2_ns"
echo "bottom_delay_1_ns = $&bottom_delay_1_ns"
echo "bottom_delay_2_ns = $&bottom_delay_2_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "gap_ns = $&gap_ns"
echo "stage1_skew_ns = $&stage1_skew_ns"
echo "bottom_fall_ns = $&bottom_fall_ns"
echo "top_rise_ns = $&top_rise_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"

* LOGIC INPUTS
* written for python3 -m adcmeas.logic_timing, which finds the edges as the
* logic reads them
set wr_vecnames
set wr_singlescale
let clk = v(xadc.clk)
let supply_v = v(dvdd)
let h1 = v(xadc.h1)
let h2 = v(xadc.h2)
let h3 = v(xadc.h3)
let h4 = v(xadc.h4)
let h5 = v(xadc.h5)
let h6 = v(xadc.h6)
let h7 = v(xadc.h7)
let h8 = v(xadc.h8)
let l1 = v(xadc.l1)
let l2 = v(xadc.l2)
let l3 = v(xadc.l3)
let l4 = v(xadc.l4)
let l5 = v(xadc.l5)
let l6 = v(xadc.l6)
let l7 = v(xadc.l7)
let l8 = v(xadc.l8)
let fh = v(xadc.fh)
let fm = v(xadc.fm)
let fl = v(xadc.fl)
wrdata logic_lines.txt clk supply_v h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 fh fm fl
.endc

.end
