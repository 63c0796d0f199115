powerup: stage 1 and its load from zero supplies, periods to a settled residue
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

.param period=200n
.param ramp=1u ; a whole number of periods, so reads fall at the ends of amplify
.param reads=40
.csparam period={period}
.csparam ramp={ramp}
.csparam reads={reads}

* SUPPLY RAMP
* Every source of the board follows the same ramp from zero, so the operating
* point at t = 0 is all zeros and no node starts from an initial condition.
vramp ramp_src 0 pwl(0 0 {ramp} 1)
vavdd avdd_src 0 pwl(0 0 {ramp} {vdd})
ravdd avdd_src avdd 1
cavdd avdd 0 100n
vdvdd dvdd_src 0 pwl(0 0 {ramp} {vdd})
rdvdd dvdd_src dvdd 1
cdvdd dvdd 0 100n

* REFERENCES
* 10 ohm sources with 100 nF beside each pin
vrefp refp_src 0 pwl(0 0 {ramp} 1.2)
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 pwl(0 0 {ramp} 0.6)
rrefn refn_src refn 10
crefn refn 0 100n
vvcm vcm_src 0 pwl(0 0 {ramp} 0.9)
rvcm vcm_src vcm 10
cvcm vcm 0 100n

* CLOCKS
* The clock driver runs from the same ramp, so each phase's swing follows the supply.
* 50 ohm, 1 ns edges, 95 ns high, 5 ns gaps
vphi1_unit phi1_unit 0 pulse(0 1 5n 1n 1n 94n {period})
bphi1 phi1_src 0 v = v(phi1_unit) * v(ramp_src) * {vdd}
rphi1 phi1_src phi1 50
vphi2_unit phi2_unit 0 pulse(0 1 105n 1n 1n 94n {period})
bphi2 phi2_src 0 v = v(phi2_unit) * v(ramp_src) * {vdd}
rphi2 phi2_src phi2 50

* RESET
* RST_N low on the board until the supplies are up
vrst rst_src 0 pwl(0 0 {ramp} {vdd} {ramp+1n} 0)
rrst rst_src rst 50
vrstb rstb_src 0 pwl(0 0 {ramp} 0 {ramp+1n} {vdd})
rrstb rstb_src rstb 50

* FORCED DECISION
* pins strapped on the board: TEST and TDL high, TDH low, so d = 0
rtest dvdd test 1k
rtdh tdh 0 1k
rtdl dvdd tdl 1k

* INPUT
* +150 mV differential, so the settled residue is +Vref/2
vinp inp_src 0 pwl(0 0 {ramp} 0.975)
vinn inn_src 0 pwl(0 0 {ramp} 0.825)
rinp inp_src vinp 50
rinn inn_src vinn 50

* BIAS, LADDER AND CLOCK GENERATOR
xbias avdd 0 ib1 ib2 ib3 ibt1 ibt2 adc_bias
xladder refp refn t2 t3 t4 t5 t6 0 adc_ladder
xclk phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd 0 adc_clockgen

* STAGE 1 WITH FORCED DECISIONS
xsub1 vinp vinn t5 t3 s1 p2 test tdh tdl h1 l1 dp1 dpb1 dz1 dzb1 dn1 dnb1 dvdd 0 adc_subadc
xmdac1 vinp vinn out1p out1n p1 p1b p1d p1db p2 p2b dp1 dpb1 dz1 dzb1 dn1 dnb1 refp refn vcm rst rstb ib1 avdd 0 adc_mdac1

* STAGE 2 AS LOAD
xsub2 out1p out1n t5 t3 s2 p1 h2 l2 dp2 dpb2 dz2 dzb2 dn2 dnb2 dvdd 0 adc_subadc_plain
xmdac2 out1p out1n out2p out2n p2 p2b p2d p2db p1 p1b dp2 dpb2 dz2 dzb2 dn2 dnb2 refp refn vcm rst rstb ib2 avdd 0 adc_mdac2

* UNUSED BIAS OUTPUTS
* each into a diode like an OTA's own, so the mirror sees its normal load
xdio3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdiot1 ibt1 ibt1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdiot2 ibt2 ibt2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* WIRE LOADS
* the same estimates as in the core
cwvinp vinp 0 60f
cwvinn vinn 0 60f
cwout1p out1p 0 80f
cwout1n out1n 0 80f
cwout2p out2p 0 40f
cwout2n out2n 0 40f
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
cwt3 t3 0 150f
cwt5 t5 0 150f
cwib1 ib1 0 50f
cwib2 ib2 0 50f

.control
set num_threads=1
save v(out1p) v(out1n)
let tstop = ramp + reads*period
tran 0.1n $&tstop 0 1n
let vout = v(out1p) - v(out1n)

* RESIDUES
* read at the end of each amplify phase after the ramp, numbered from 1
echo "period residue_v" > residues.txt
let read = 1
while read <= reads
  let tread = ramp + read*period - 2n
  * a failed read leaves 1e30, which the measurement rejects
  let residue_at = 1e30
  meas tran residue_at find vout at=$&tread
  echo "$&read $&residue_at" >> residues.txt
  let read = read + 1
end
.endc
.end
