test buffer loop gain into the tester load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_bias.spice
.include spice/adc_tbuf.spice
.param vdd=1.8

* SUPPLY, ENABLE AND BIAS
vsupply avdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50
xbias avdd 0 ib1 ib2 ib3 ibias ibt2 adc_bias
xload_t2 ibt2 ibt2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* INPUT FROM THE STAGE-1 OUTPUT
vin in_src 0 dc 0.9 ac 1
rin in_src inp 50

* BUFFER AND TESTER LOAD
xbuf inp out en ibias avdd 0 adc_tbuf
cload out 0 10p
rload out 0 1meg

* The feedback is a wire inside the buffer, so the closed-loop response H = A / (1 + A)
* gives the loop gain exactly as A = H / (1 - H), with the operating point untouched.
.control
set num_threads=1
save out inp

* LOOP GAIN AT MID-RANGE
ac dec 40 1 1g
let closed = v(out) / v(inp)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac gain_1hz_db find loop_db at=1
let dc_gain_db = gain_1hz_db
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let pm_deg = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6

* DC GAIN OVER THE INPUT RANGE
let gain_min_db = dc_gain_db
foreach level 0.7 0.8 1.0 1.1
  alter vin dc = $level
  ac lin 1 1 1
  let closed = v(out) / v(inp)
  let gain_level = db(closed / (1 - closed))
  if gain_level < ac1.gain_min_db
    let ac1.gain_min_db = gain_level
  end
  destroy
end

echo "pm_deg = $&ac1.pm_deg"
echo "unity_mhz = $&ac1.unity_mhz"
echo "dc_gain_db = $&ac1.dc_gain_db"
echo "gain_min_db = $&ac1.gain_min_db"
.endc
.end
