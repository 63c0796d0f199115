model stage1: stage-1 residue at forced decisions, loaded by stage 2
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

.param period=200n
.csparam supply={vdd}

.include benches/include/stage1.inc

* CLOCKS
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50

* LEVELS AND FORCED DECISIONS
* two periods of warm-up, nine levels at d = 0, closer together towards the
* ends where a slow output branch shows first, then d = +1 at +0.31 V and
* d = -1 at -0.31 V; each is set while stage 1 tracks and its DAC is idle
* The last period samples a ramp of 8 mV/ns, about the steepest slope of the
* near-Nyquist sine, at d = 0. Its residue, read back through the static
* curve, gives the instant at which stage 1 holds its input.
vtest test 0 {vdd}
vtdh tdh 0 pwl(0 0 2202n 0 2203n {vdd} 2402n {vdd} 2403n 0)
vtdl tdl 0 pwl(0 {vdd} 2402n {vdd} 2403n 0 2602n 0 2603n {vdd})
vinp inp_src 0 pwl(0 0.9 402n 0.9 403n 0.745 602n 0.745 603n 0.755 802n 0.755 803n 0.775 1002n 0.775 1003n 0.825 1202n 0.825 1203n 0.9 1402n 0.9 1403n 0.975 1602n 0.975 1603n 1.025 1802n 1.025 1803n 1.045 2002n 1.045 2003n 1.055 2402n 1.055 2403n 0.745 2602n 0.745 2603n 0.723 2650n 0.723 2750n 1.123)
vinn inn_src 0 pwl(0 0.9 402n 0.9 403n 1.055 602n 1.055 603n 1.045 802n 1.045 803n 1.025 1002n 1.025 1003n 0.975 1202n 0.975 1203n 0.9 1402n 0.9 1403n 0.825 1602n 0.825 1603n 0.775 1802n 0.775 1803n 0.755 2002n 0.755 2003n 0.745 2402n 0.745 2403n 1.055 2602n 1.055 2603n 1.077 2650n 1.077 2750n 0.677)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_src) v(inn_src) v(out1p) v(out1n) v(tdh) v(tdl) v(p2)
tran 0.1n 2800n 0 1n
let vin = v(inp_src) - v(inn_src)
let residue = v(out1p) - v(out1n)
let mid = supply/2

* EACH PERIOD
* sampled as PHI1 falls, read 1 ns before the stage-2 top plates open
echo "vin_v decision residue_v start_s end_s" > levels.txt
let level = 2
while level <= 12
  let tsample = 100.5n + level*200n
  let tread = 199n + level*200n
  let vin_at = 10
  let residue_at = 10
  let high = -1
  let low = -1
  meas tran vin_at find vin at=$&tsample
  meas tran residue_at find residue at=$&tread
  meas tran high find v(tdh) at=$&tread
  meas tran low find v(tdl) at=$&tread
  let decision = -1
  if low > mid
    let decision = 0
  end
  if high > mid
    let decision = 1
  end
  let start = 105n + level*200n
  echo "$&vin_at $&decision $&residue_at $&start $&tread" >> levels.txt
  let level = level + 1
end

* RAMP
* the slope from two points, because deriv() warns where time points crowd
let tsample = 100.5n + 13*200n
let tread = 199n + 13*200n
let tbefore = tsample - 1n
let tafter = tsample + 1n
let ramp_vin = 10
let ramp_before = 10
let ramp_after = 10
let ramp_residue = 10
meas tran ramp_vin find vin at=$&tsample
meas tran ramp_before find vin at=$&tbefore
meas tran ramp_after find vin at=$&tafter
meas tran ramp_residue find residue at=$&tread
let ramp_slope = (ramp_after - ramp_before)/2
echo "ramp_vin_v = $&ramp_vin"
echo "ramp_slope_v_per_ns = $&ramp_slope"
echo "ramp_residue_v = $&ramp_residue"

* AMPLIFY WINDOW
* PHI2 on the loaded line, rising to the stage-2 top plates opening
let amplify_rise = 0
let amplify_fall = 0
meas tran amplify_rise when v(p2)=$&mid rise=1 td=1500n
meas tran amplify_fall when v(p2)=$&mid fall=1 td=1550n
let amplify_ns = (amplify_fall - amplify_rise)*1e9
echo "amplify_ns = $&amplify_ns"

wrdata residue.txt residue
.endc
.end
