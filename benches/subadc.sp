subadc: stage-2 sub-ADC thresholds on the stage-1 residue in the converter's timing
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

.param period=200n
.csparam supply={vdd}

.include benches/include/stage1.inc

* CLOCKS
* 50 ohm, 1 ns edges, 95 ns high, 5 ns gaps
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50

* FORCED DECISION
* d = 0 in every period, so the residue is twice the input
vtest test 0 {vdd}
vtdh tdh 0 0
vtdl tdl 0 {vdd}

* INPUT
* the control block steps the DC level once a period
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src vinp 50
rinn inn_src vinn 50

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
save out1p out1n s2 h2 l2 xsub2.ready_high xsub2.ready_low i(vrefp)
let ideal = 0.15
let half_span = 0.096
let steps = 7
let warm = 2
let mid = supply/2

* SEARCH PLAN
* One bisection step a period. Stage 1 samples period k's level as PHI1 falls
* and the stage-2 latches decide on it just after PHI2 falls. The transient
* pauses 12 ns later, the decision is read, and the next level is set while
* stage 1 tracks again. Seven steps narrow 192 mV to 1.5 mV.
let below = ideal - half_span
let above = ideal + half_span
let trial = ideal
let plus = 0.9 + trial/4
let minus = 0.9 - trial/4
alter vinp dc = $&plus
alter vinn dc = $&minus
let period = 200n
let pause = 212n + warm*period
let tend = pause + (2*steps - 1)*period + 3n
stop when time > $&pause
tran 0.1n $&tend 0 1n

let search = 0
let worst_strobe_error = 0
let decision_time = 0
let high_threshold = 0
let low_threshold = 0
let high_found = 0
let low_found = 0
while search < 2
  let residue_below = 0
  let residue_above = 0
  let below_moved = 0
  let above_moved = 0
  let step = 0
  while step < steps
    let edge = pause - 12n

    * SETTLED RESIDUE AND STROBE INSTANT
    * A measurement that finds nothing keeps the value set before it, so each
    * starts from a value that the checks below reject.
    let residue = v(out1p) - v(out1n)
    let settled = 10
    let strobe_time = 0
    let strobed = 10
    meas tran settled find residue at=$&edge
    meas tran strobe_time when v(s2)=$&mid rise=last
    meas tran strobed find residue at=$&strobe_time
    if strobe_time < edge
      echo "error: no strobe edge after $&edge s"
      quit 1
    end
    if abs(settled) > 1
      echo "error: no residue at $&edge s"
      quit 1
    end
    let strobe_error = strobed - settled
    if abs(strobe_error) > abs(worst_strobe_error)
      let worst_strobe_error = strobe_error
    end

    * DECISION
    let read_time = pause - 2n
    let decided = -1
    let ready_time = 0
    if search = 0
      meas tran decided find v(h2) at=$&read_time
      meas tran ready_time when v(xsub2.ready_high)=$&mid rise=last
    else
      meas tran decided find v(l2) at=$&read_time
      meas tran ready_time when v(xsub2.ready_low)=$&mid rise=last
    end
    if decided < -0.5
      echo "error: no decision at $&read_time s"
      quit 1
    end
    if ready_time < strobe_time
      echo "error: no decision after the strobe at $&strobe_time s"
      quit 1
    end
    if ready_time - strobe_time > decision_time
      let decision_time = ready_time - strobe_time
    end
    if decided > mid
      let above = trial
      let residue_above = settled
      let above_moved = 1
    else
      let below = trial
      let residue_below = settled
      let below_moved = 1
    end

    * NEXT LEVEL
    let step = step + 1
    if step = steps
      if search = 0
        let below = -ideal - half_span
        let above = -ideal + half_span
      end
    end
    let trial = (below + above)/2
    let plus = 0.9 + trial/4
    let minus = 0.9 - trial/4
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    let pause = pause + period
    delete all
    stop when time > $&pause
    resume
  end

  * THRESHOLD
  * only a bracket that moved at both ends holds the threshold
  if search = 0
    let high_threshold = (residue_below + residue_above)/2
    let high_found = below_moved * above_moved
  else
    let low_threshold = (residue_below + residue_above)/2
    let low_found = below_moved * above_moved
  end
  let search = search + 1
end

let ladder_current_ua = -i(vrefp)[0]*1e6
let strobe_residue_error_mv = worst_strobe_error*1000
echo "ladder_current_ua = $&ladder_current_ua"
echo "strobe_residue_error_mv = $&strobe_residue_error_mv"
let decision_time_ns = decision_time*1e9
echo "decision_time_ns = $&decision_time_ns"
if high_found
  let high_error_mv = (high_threshold - ideal)*1000
  echo "high_error_mv = $&high_error_mv"
else
  echo "error: the high threshold lies outside the search range"
end
if low_found
  let low_error_mv = (low_threshold + ideal)*1000
  echo "low_error_mv = $&low_error_mv"
else
  echo "error: the low threshold lies outside the search range"
end
.endc

.end
