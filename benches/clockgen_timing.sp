clock generator timing into the switch loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/adc_clockgen.spice
.param vdd=1.8
.csparam supply={vdd}

* SUPPLY
vdd dvdd 0 {vdd}

* PHASES
* 95 ns high with 5 ns gaps, 50 ohm sources with 1 ns edges
vphi1 phi1_source 0 pulse(0 {vdd} 5n 1n 1n 94n 200n)
vphi2 phi2_source 0 pulse(0 {vdd} 105n 1n 1n 94n 200n)
rphi1 phi1_source phi1 50
rphi2 phi2_source phi2 50

* GENERATOR
xdut phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd 0 adc_clockgen

* LOADS
* switches of four stages on each phase line, the latches of four stages and the flash on each strobe
cp1 p1 0 1.5p
cp1b p1b 0 1.5p
cp1d p1d 0 1.5p
cp1db p1db 0 1.5p
cp2 p2 0 1.5p
cp2b p2b 0 1.5p
cp2d p2d 0 1.5p
cp2db p2db 0 1.5p
cs1 s1 0 0.3p
cs2 s2 0 0.3p
cclk clk 0 50f

.control
set num_threads=1
save p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk i(vdd)
tran 0.1n 410n
let mid = supply/2
let low = 0.1*supply
let high = 0.9*supply

* DELAYS, SECOND PERIOD
meas tran p1d_rise_delay trig v(p1) val=mid rise=2 targ v(p1d) val=mid rise=2
meas tran p1d_fall_delay trig v(p1) val=mid fall=2 targ v(p1d) val=mid fall=2
meas tran s1_delay trig v(p1d) val=mid fall=2 targ v(s1) val=mid rise=2
meas tran s1_fall_after_p1 trig v(p1) val=mid rise=2 targ v(s1) val=mid fall=2
meas tran p2d_rise_delay trig v(p2) val=mid rise=2 targ v(p2d) val=mid rise=2
meas tran s2_delay trig v(p2d) val=mid fall=2 targ v(s2) val=mid rise=2
meas tran p1b_skew trig v(p1) val=mid fall=2 targ v(p1b) val=mid rise=2
meas tran p1db_skew trig v(p1d) val=mid fall=2 targ v(p1db) val=mid rise=2

* NON-OVERLAP, 10 PERCENT POINTS
meas tran gap12 trig v(p1d) val=low fall=2 targ v(p2) val=low rise=2
meas tran gap12_bar trig v(p1db) val=high rise=2 targ v(p2b) val=high fall=2
meas tran gap21 trig v(p2d) val=low fall=1 targ v(p1) val=low rise=2
meas tran gap21_bar trig v(p2db) val=high rise=1 targ v(p1b) val=high fall=2

* EDGES, 10 TO 90 PERCENT
meas tran p1_rise trig v(p1) val=low rise=2 targ v(p1) val=high rise=2
meas tran p1_fall trig v(p1) val=high fall=2 targ v(p1) val=low fall=2
meas tran p1b_rise trig v(p1b) val=low rise=2 targ v(p1b) val=high rise=2
meas tran p1d_rise trig v(p1d) val=low rise=2 targ v(p1d) val=high rise=2
meas tran p1d_fall trig v(p1d) val=high fall=2 targ v(p1d) val=low fall=2
meas tran p1db_rise trig v(p1db) val=low rise=2 targ v(p1db) val=high rise=2
meas tran s1_rise trig v(s1) val=low rise=2 targ v(s1) val=high rise=2
meas tran clk_rise trig v(clk) val=low rise=2 targ v(clk) val=high rise=2

* SUPPLY
meas tran supply_current avg i(vdd) from=205n to=405n

let p1d_rise_delay_ns = p1d_rise_delay*1e9
echo "p1d_rise_delay_ns = $&p1d_rise_delay_ns"
let p1d_fall_delay_ns = p1d_fall_delay*1e9
echo "p1d_fall_delay_ns = $&p1d_fall_delay_ns"
let s1_delay_ns = s1_delay*1e9
echo "s1_delay_ns = $&s1_delay_ns"
let s1_fall_after_p1_ns = s1_fall_after_p1*1e9
echo "s1_fall_after_p1_ns = $&s1_fall_after_p1_ns"
let p2d_rise_delay_ns = p2d_rise_delay*1e9
echo "p2d_rise_delay_ns = $&p2d_rise_delay_ns"
let s2_delay_ns = s2_delay*1e9
echo "s2_delay_ns = $&s2_delay_ns"
let p1b_skew_ns = p1b_skew*1e9
echo "p1b_skew_ns = $&p1b_skew_ns"
let p1db_skew_ns = p1db_skew*1e9
echo "p1db_skew_ns = $&p1db_skew_ns"
let gap12_ns = gap12*1e9
echo "gap12_ns = $&gap12_ns"
let gap12_bar_ns = gap12_bar*1e9
echo "gap12_bar_ns = $&gap12_bar_ns"
let gap21_ns = gap21*1e9
echo "gap21_ns = $&gap21_ns"
let gap21_bar_ns = gap21_bar*1e9
echo "gap21_bar_ns = $&gap21_bar_ns"
let p1_rise_ns = p1_rise*1e9
echo "p1_rise_ns = $&p1_rise_ns"
let p1_fall_ns = p1_fall*1e9
echo "p1_fall_ns = $&p1_fall_ns"
let p1b_rise_ns = p1b_rise*1e9
echo "p1b_rise_ns = $&p1b_rise_ns"
let p1d_rise_ns = p1d_rise*1e9
echo "p1d_rise_ns = $&p1d_rise_ns"
let p1d_fall_ns = p1d_fall*1e9
echo "p1d_fall_ns = $&p1d_fall_ns"
let p1db_rise_ns = p1db_rise*1e9
echo "p1db_rise_ns = $&p1db_rise_ns"
let s1_rise_ns = s1_rise*1e9
echo "s1_rise_ns = $&s1_rise_ns"
let clk_rise_ns = clk_rise*1e9
echo "clk_rise_ns = $&clk_rise_ns"
let supply_current_ua = -supply_current*1e6
echo "supply_current_ua = $&supply_current_ua"
.endc

.end
