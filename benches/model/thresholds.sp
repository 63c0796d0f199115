model thresholds: trip points of the stage 1 to 3 latches and the flash
* Each latch under test has its own input, so all nine are bisected at once.
* A sub-ADC or flash is placed once for each of its latches, and only that
* latch is read, so every latch decides beside its neighbours on shared taps.
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice
.include spice/adc_flash.spice

.csparam supply={vdd}

* SUPPLIES AND REFERENCES
vdvdd dvdd 0 {vdd}
vrefp refp_src 0 1.2
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 0.6
rrefn refn_src refn 10
crefn refn 0 100n
xladder refp refn t2 t3 t4 t5 t6 0 adc_ladder

* STROBE
* one decision every 20 ns, with edges like the loaded strobe lines
vstrobe strobe_src 0 pulse(0 {vdd} 10n 0.4n 0.4n 9.2n 20n)
rstrobe strobe_src strobe 50
cwstrobe strobe 0 200f

* INPUTS
* each a differential level about 0.9 V behind 50 ohm a side, set by its own trial source
.subckt model_drive trial outp outn
eplus plus 0 vol='0.9 + v(trial)/2'
eminus minus 0 vol='0.9 - v(trial)/2'
rplus plus outp 50
rminus minus outn 50
cwirep outp 0 40f
cwiren outn 0 40f
.ends model_drive
vtrial_h1 trial_h1 0 0.15
vtrial_l1 trial_l1 0 -0.15
vtrial_h2 trial_h2 0 0.15
vtrial_l2 trial_l2 0 -0.15
vtrial_h3 trial_h3 0 0.15
vtrial_l3 trial_l3 0 -0.15
vtrial_fh trial_fh 0 0.3
vtrial_fm trial_fm 0 0
vtrial_fl trial_fl 0 -0.3
xdrive_h1 trial_h1 in_h1p in_h1n model_drive
xdrive_l1 trial_l1 in_l1p in_l1n model_drive
xdrive_h2 trial_h2 in_h2p in_h2n model_drive
xdrive_l2 trial_l2 in_l2p in_l2n model_drive
xdrive_h3 trial_h3 in_h3p in_h3n model_drive
xdrive_l3 trial_l3 in_l3p in_l3n model_drive
xdrive_fh trial_fh in_fhp in_fhn model_drive
xdrive_fm trial_fm in_fmp in_fmn model_drive
xdrive_fl trial_fl in_flp in_fln model_drive

* SUB-ADCS
* test mode off on stage 1, DAC enables held low
vzero zero 0 0
xsub_h1 in_h1p in_h1n t5 t3 strobe zero zero zero zero h1 h1_other dp_h1 dpb_h1 dz_h1 dzb_h1 dn_h1 dnb_h1 dvdd 0 adc_subadc
xsub_l1 in_l1p in_l1n t5 t3 strobe zero zero zero zero l1_other l1 dp_l1 dpb_l1 dz_l1 dzb_l1 dn_l1 dnb_l1 dvdd 0 adc_subadc
xsub_h2 in_h2p in_h2n t5 t3 strobe zero h2 h2_other dp_h2 dpb_h2 dz_h2 dzb_h2 dn_h2 dnb_h2 dvdd 0 adc_subadc_plain
xsub_l2 in_l2p in_l2n t5 t3 strobe zero l2_other l2 dp_l2 dpb_l2 dz_l2 dzb_l2 dn_l2 dnb_l2 dvdd 0 adc_subadc_plain
xsub_h3 in_h3p in_h3n t5 t3 strobe zero h3 h3_other dp_h3 dpb_h3 dz_h3 dzb_h3 dn_h3 dnb_h3 dvdd 0 adc_subadc_plain
xsub_l3 in_l3p in_l3n t5 t3 strobe zero l3_other l3 dp_l3 dpb_l3 dz_l3 dzb_l3 dn_l3 dnb_l3 dvdd 0 adc_subadc_plain

* FLASH
xflash_fh in_fhp in_fhn t2 t4 t6 strobe fh fh_mid fh_low dvdd 0 adc_flash
xflash_fm in_fmp in_fmn t2 t4 t6 strobe fm_high fm fm_low dvdd 0 adc_flash
xflash_fl in_flp in_fln t2 t4 t6 strobe fl_high fl_mid fl dvdd 0 adc_flash

* WIRE LOADS
cwt2 t2 0 150f
cwt3 t3 0 150f
cwt4 t4 0 150f
cwt5 t5 0 150f
cwt6 t6 0 150f

.control
set num_threads=1
let mid = supply/2
let ideal = vector(9)
let ideal[0] = 0.15
let ideal[1] = -0.15
let ideal[2] = 0.15
let ideal[3] = -0.15
let ideal[4] = 0.15
let ideal[5] = -0.15
let ideal[6] = 0.3
let ideal[7] = 0
let ideal[8] = -0.3
let half_span = 0.096
let below = ideal - half_span
let above = ideal + half_span
let trial = ideal
let below_moved = vector(9)*0
let above_moved = vector(9)*0
let decided = vector(9)*0

* BISECTION
* One step a strobe cycle. The decision is read from the SR latches once the
* strobe has fallen, and the next level is set while the latches are in reset.
* Seven steps narrow 192 mV to 1.5 mV.
let steps = 7
let pause = 41n
stop when time > $&pause
tran 0.05n 182n 0 0.5n
let step = 0
while step < steps
  let read_time = pause - 0.5n
  let index = 0
  foreach latch h1 l1 h2 l2 h3 l3 fh fm fl
    let value = -1
    meas tran value find v($latch) at=$&read_time
    if value < -0.5
      echo "error: no decision of $latch at $&read_time s"
      quit 1
    end
    if value > mid
      let above[index] = trial[index]
      let above_moved[index] = 1
    else
      let below[index] = trial[index]
      let below_moved[index] = 1
    end
    let index = index + 1
  end
  let trial = (below + above)/2
  let index = 0
  foreach latch h1 l1 h2 l2 h3 l3 fh fm fl
    let level = trial[index]
    alter vtrial_$latch dc = $&level
    let index = index + 1
  end
  let step = step + 1
  let pause = pause + 20n
  delete all
  stop when time > $&pause
  resume
end

* REFERENCE AT THE LADDER
meas tran refp_at find v(refp) at=180n
meas tran refn_at find v(refn) at=180n
let vref_at = refp_at - refn_at
echo "vref_v = $&vref_at"

* THRESHOLDS
* only a bracket that moved at both ends holds the threshold
let index = 0
foreach latch h1 l1 h2 l2 h3 l3 fh fm fl
  if below_moved[index]*above_moved[index] < 0.5
    echo "error: the $latch threshold lies outside the search range"
    quit 1
  end
  let threshold_mv = (below[index] + above[index])/2*1000
  echo "threshold_mv_$latch = $&threshold_mv"
  let index = index + 1
end
.endc
.end
