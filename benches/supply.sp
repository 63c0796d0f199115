supply: supply current of each block over four periods of a full-scale ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice
.include spice/adc_bias.spice
.include spice/adc_ladder.spice
.include spice/adc_clockgen.spice
.include spice/adc_latch.spice
.include spice/adc_bootstrap.spice
.include spice/adc_ota1.spice
.include spice/adc_ota2.spice
.include spice/adc_ota3.spice
.include spice/adc_ota3_bias.spice
.include spice/adc_cmfb.spice

.param period=200n

* SUPPLIES
* one source a block, so each current is read on its own pin
vavdd_bias avdd_bias 0 {vdd}
vavdd_bias3 avdd_bias3 0 {vdd}
vavdd1 avdd1 0 {vdd}
vavdd2 avdd2 0 {vdd}
vavdd3 avdd3 0 {vdd}
vdvdd_clock dvdd_clock 0 {vdd}
vdvdd_sub dvdd_sub 0 {vdd}

* REFERENCES
vrefp refp_src 0 1.2
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 0.6
rrefn refn_src refn 10
crefn refn 0 100n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 100n

* CLOCKS AND RESET
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50
vrst rst_src 0 pwl(0 {vdd} 150n {vdd} 151n 0)
rrst rst_src rst 50
vrstb rstb_src 0 pwl(0 0 150n 0 151n {vdd})
rrstb rstb_src rstb 50
vtest test 0 0

* INPUT
* a ramp over the full scale, so every stage takes each of its decisions
vinp inp_src 0 pwl(0 0.9 200n 0.9 2200n 1.195)
vinn inn_src 0 pwl(0 0.9 200n 0.9 2200n 0.605)
rinp inp_src vinp 50
rinn inn_src vinn 50

* BIAS, LADDER AND CLOCKS
xbias avdd_bias 0 ib1 ib2 ib3 ibt1 ibt2 adc_bias
xbias3 ib3 pbias3 pcasc3 ncasc3 cmref3 avdd_bias3 0 adc_ota3_bias
xladder refp refn t2 t3 t4 t5 t6 0 adc_ladder
xclk phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd_clock 0 adc_clockgen

* STAGES 1 TO 3
xsub1 vinp vinn t5 t3 s1 p2 test 0 0 h1 l1 dp1 dpb1 dz1 dzb1 dn1 dnb1 dvdd_sub 0 adc_subadc
xmdac1 vinp vinn out1p out1n p1 p1b p1d p1db p2 p2b dp1 dpb1 dz1 dzb1 dn1 dnb1 refp refn vcm rst rstb ib1 avdd1 0 adc_mdac1
xsub2 out1p out1n t5 t3 s2 p1 h2 l2 dp2 dpb2 dz2 dzb2 dn2 dnb2 dvdd_sub 0 adc_subadc_plain
xmdac2 out1p out1n out2p out2n p2 p2b p2d p2db p1 p1b dp2 dpb2 dz2 dzb2 dn2 dnb2 refp refn vcm rst rstb ib2 avdd2 0 adc_mdac2
xsub3 out2p out2n t5 t3 s1 p2 h3 l3 dp3 dpb3 dz3 dzb3 dn3 dnb3 dvdd_sub 0 adc_subadc_plain
xmdac3 out2p out2n out3p out3n p1 p1b p1d p1db p2 p2b dp3 dpb3 dz3 dzb3 dn3 dnb3 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd3 0 adc_mdac3

* STAGE-4 LOAD
* its sampling capacitors and the flip capacitors in series, 0.4 pF a side
cload3p out3p 0 0.4p
cload3n out3n 0 0.4p

* UNUSED BIAS OUTPUTS
* each into a diode like an OTA's own, so the bias block carries every leg

* WIRE LOADS
* the same estimates as in the core
cwvinp vinp 0 60f
cwvinn vinn 0 60f
cwout1p out1p 0 80f
cwout1n out1n 0 80f
cwout2p out2p 0 40f
cwout2n out2n 0 40f
cwout3p out3p 0 40f
cwout3n out3n 0 40f
cwp1 p1 0 300f
cwp1b p1b 0 300f
cwp1d p1d 0 300f
cwp1db p1db 0 300f
cwp2 p2 0 300f
cwp2b p2b 0 300f
cwp2d p2d 0 300f
cwp2db p2db 0 300f
cws1 s1 0 200f
cws2 s2 0 200f
cwrst rst 0 100f
cwrstb rstb 0 100f
cwt3 t3 0 150f
cwt5 t5 0 150f

.control
set num_threads=1
tran 0.1n 2000n 0 1n

* CURRENTS
* averaged over the last four periods, after reset and warm-up
let window = 4*200n
meas tran q_bias integ i(vavdd_bias) from=1200n to=2000n
meas tran q_bias3 integ i(vavdd_bias3) from=1200n to=2000n
meas tran q_mdac1 integ i(vavdd1) from=1200n to=2000n
meas tran q_mdac2 integ i(vavdd2) from=1200n to=2000n
meas tran q_mdac3 integ i(vavdd3) from=1200n to=2000n
meas tran q_clock integ i(vdvdd_clock) from=1200n to=2000n
meas tran q_sub integ i(vdvdd_sub) from=1200n to=2000n
let supply_bias_ua = -1e6*q_bias/window
let supply_bias3_ua = -1e6*q_bias3/window
let supply_mdac1_ua = -1e6*q_mdac1/window
let supply_mdac2_ua = -1e6*q_mdac2/window
let supply_mdac3_ua = -1e6*q_mdac3/window
let supply_clock_ua = -1e6*q_clock/window
let supply_subadc_ua = -1e6*q_sub/window
let avdd_total_ua = supply_bias_ua + supply_bias3_ua + supply_mdac1_ua + supply_mdac2_ua + 6*supply_mdac3_ua
echo "supply_bias_ua = $&supply_bias_ua"
echo "supply_bias3_ua = $&supply_bias3_ua"
echo "supply_mdac1_ua = $&supply_mdac1_ua"
echo "supply_mdac2_ua = $&supply_mdac2_ua"
echo "supply_mdac3_ua = $&supply_mdac3_ua"
echo "supply_clock_ua = $&supply_clock_ua"
echo "supply_subadc_ua = $&supply_subadc_ua"
echo "avdd_total_ua = $&avdd_total_ua"
.endc
.end
