stage-2 sub-ADC thresholds on the shared ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/adc_latch.spice
.include spice/adc_ladder.spice
.include spice/adc_subadc.spice
.param vdd=1.8

* SUPPLY
vdd dvdd 0 {vdd}

* REFERENCES
vrefp refp_source 0 1.2
vrefn refn_source 0 0.6
rrefp refp_source refp 10
rrefn refn_source refn 10
crefp refp 0 100n
crefn refn 0 100n
xladder refp refn t2 t3 t4 t5 t6 0 adc_ladder

* INPUT
* 2 kohm and 1 pF a side stand in for the stage-2 OTA output, so the kickback reaches the input
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 2k
rinn inn_source inn 2k
cinp inp 0 1p
cinn inn 0 1p

* CLOCKS
* the strobe driver stands in for the clock generator's output stage and its 0.3 pF line
vstrobe strobe_source 0 pulse(0 {vdd} 4n 1n 1n 94n 200n)
rstrobe strobe_source strobe_in 50
xstrobe strobe_in 0 0 dvdd dvdd s2 sky130_fd_sc_hd__clkbuf_16
cs2 s2 0 0.2p
vamplify p1_source 0 pulse(0 {vdd} 9n 1n 1n 94n 200n)
ramplify p1_source p1 50

* DEVICE UNDER TEST
xdut inp inn t5 t3 s2 p1 0 0 0 h l dp dpb dz dzb dn dnb dvdd 0 adc_subadc
ch h 0 20f
cl l 0 20f
cdp dp 0 50f
cdpb dpb 0 50f
cdz dz 0 50f
cdzb dzb 0 50f
cdn dn 0 50f
cdnb dnb 0 50f

* OTHER EVEN STAGES
* the comparators of stages 4, 6 and 8 fire on the same strobe and kick the same taps
vother_high other_high 0 1.1
vother_mid other_mid 0 0.9
vother_low other_low 0 0.7
xstage4_high other_high other_low t5 t3 s2 q4h qb4h rdy4h dvdd 0 adc_latch
xstage4_low other_high other_low t3 t5 s2 q4l qb4l rdy4l dvdd 0 adc_latch
xstage6_high other_mid other_mid t5 t3 s2 q6h qb6h rdy6h dvdd 0 adc_latch
xstage6_low other_mid other_mid t3 t5 s2 q6l qb6l rdy6l dvdd 0 adc_latch
xstage8_high other_low other_high t5 t3 s2 q8h qb8h rdy8h dvdd 0 adc_latch
xstage8_low other_low other_high t3 t5 s2 q8l qb8l rdy8l dvdd 0 adc_latch

.control
set num_threads=1
save h l i(vrefp)
let ideal = 0.15
let high_error_mv = 0
let low_error_mv = 0
let ladder_current_ua = 0

* BISECTION ON THE HIGH COMPARATOR
* each step starts from the operating point and reads the decision 13 ns after the strobe
let below = 0.05
let above = 0.25
let step = 0
while step < 10
  let trial = (below + above)/2
  let plus = 0.9 + trial/2
  let minus = 0.9 - trial/2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 0.2n 18n
  let decided = v(h)[length(v(h)) - 1]
  if decided > 0.9
    let above = trial
  else
    let below = trial
  end
  let step = step + 1
end
let high_error_mv = ((below + above)/2 - ideal)*1000

* BISECTION ON THE LOW COMPARATOR
let below = -0.25
let above = -0.05
let step = 0
while step < 10
  let trial = (below + above)/2
  let plus = 0.9 + trial/2
  let minus = 0.9 - trial/2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 0.2n 18n
  let decided = v(l)[length(v(l)) - 1]
  if decided > 0.9
    let above = trial
  else
    let below = trial
  end
  let step = step + 1
end
let low_error_mv = ((below + above)/2 + ideal)*1000

let ladder_current_ua = -i(vrefp)[0]*1e6
echo "ladder_current_ua = $&ladder_current_ua"
echo "high_error_mv = $&high_error_mv"
echo "low_error_mv = $&low_error_mv"
.endc

.end
