testmode: stage-1 gain read at the test pins after a held amplify phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

.include benches/include/stage1.inc

* CLOCKS
* two normal periods, then for each step one sample and an amplify phase
* held for 10.2 us; 50 ohm, 1 ns edges
vphi1 phi1_src 0 pwl(0 0 5n 0 6n {vdd} 100n {vdd} 101n 0 205n 0 206n {vdd} 300n {vdd} 301n 0
+ 405n 0 406n {vdd} 500n {vdd} 501n 0
+ 10.805u 0 10.806u {vdd} 10.9u {vdd} 10.901u 0)
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pwl(0 0 105n 0 106n {vdd} 200n {vdd} 201n 0 305n 0 306n {vdd} 400n {vdd} 401n 0
+ 505n 0 506n {vdd} 10.7u {vdd} 10.701u 0
+ 10.905u 0 10.906u {vdd} 21.1u {vdd} 21.101u 0)
rphi2 phi2_src phi2 50

* FORCED DECISION
* d = 0, the residues are -Vref/2 and +Vref/2 as in the direct bench
vtest test 0 {vdd}
vtdh tdh 0 0
vtdl tdl 0 {vdd}

* INPUT
* -150 mV for the first step, +150 mV for the second, 50 ohm a side
vinp inp_src 0 pwl(0 0.825 10.75u 0.825 10.751u 0.975)
vinn inn_src 0 pwl(0 0.975 10.75u 0.975 10.751u 0.825)
rinp inp_src vinp 50
rinn inn_src vinn 50

* TEST BUFFERS
* into the tester's 10 pF and 1 Mohm
vtbuf tbuf_en 0 {vdd}
xtbp out1p toutp tbuf_en ibt1 avdd 0 adc_tbuf
xtbn out1n toutn tbuf_en ibt2 avdd 0 adc_tbuf
cwibt1 ibt1 0 100f
cwibt2 ibt2 0 100f
ctoutp toutp 0 10p
rtoutp toutp 0 1meg
ctoutn toutn 0 10p
rtoutn toutn 0 1meg

.control
set num_threads=1
save v(inp_src) v(inn_src) v(out1p) v(out1n) v(toutp) v(toutn)
tran 0.2n 21u 0 2n
let vin = v(inp_src) - v(inn_src)
let vout = v(out1p) - v(out1n)
let vtest = v(toutp) - v(toutn)

* STEPS
* direct reading 93 ns after the amplify edge, test pins 10 us after it
echo "step vin_v vtest_v vdirect_v" > steps.txt
meas tran vin_a find vin at=500n
meas tran vdirect_a find vout at=598n
meas tran vtest_a find vtest at=10.505u
echo "0 $&vin_a $&vtest_a $&vdirect_a" >> steps.txt
meas tran vin_b find vin at=10.9u
meas tran vdirect_b find vout at=10.998u
meas tran vtest_b find vtest at=20.905u
echo "1 $&vin_b $&vtest_b $&vdirect_b" >> steps.txt
.endc
.end
