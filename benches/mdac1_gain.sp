mdac1_gain: stage-1 residue gain with forced decisions, loaded by stage 2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

* LEAF BLOCKS
* The MDAC's own configuration lists stage 1 alone, so the deck brings every
* other block; the converter's configuration drops the copies of its cells.
.include spice/adc_bias.spice
.include spice/adc_ladder.spice
.include spice/adc_clockgen.spice
.include spice/adc_latch.spice
.include spice/adc_bootstrap.spice
.include spice/adc_ota1.spice
.include spice/adc_ota2.spice
.include spice/adc_cmfb.spice

.param period=200n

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
* one level a period after two periods of warm-up: residues of -Vref,
* -Vref/2, +Vref/2 and +Vref
vinp inp_src 0 pwl(0 0.9 401n 0.9 402n 0.75 601n 0.75 602n 0.825 801n 0.825 802n 0.975 1001n 0.975 1002n 1.05)
vinn inn_src 0 pwl(0 0.9 401n 0.9 402n 1.05 601n 1.05 602n 0.975 801n 0.975 802n 0.825 1001n 0.825 1002n 0.75)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
save v(inp_src) v(inn_src) v(out1p) v(out1n)
tran 0.1n 1200n 0 1n
let vin = v(inp_src) - v(inn_src)
let vout = v(out1p) - v(out1n)

* LEVELS
* each level is sampled as PHI1 falls and read at the end of its amplify phase
echo "vin_v vout_v" > levels.txt
let level = 2
while level <= 5
  let tsample = 100.5n + level*200n
  let tread = 198n + level*200n
  meas tran vin_at find vin at=$&tsample
  meas tran vout_at find vout at=$&tread
  echo "$&vin_at $&vout_at" >> levels.txt
  let level = level + 1
end
.endc
.end
