mdac3_gain: stage-3 residue gain with forced decisions, loaded by stage 4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

* LEAF BLOCKS
* The MDAC's own configuration lists stage 3 alone, so the deck brings every
* other block; the converter's configuration drops the copies of its cells.
.include spice/adc_bias.spice
.include spice/adc_ota3_bias.spice
.include spice/adc_ladder.spice
.include spice/adc_clockgen.spice
.include spice/adc_latch.spice
.include spice/adc_ota3.spice
.include spice/adc_cmfb.spice

.param period=200n

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* REFERENCES
* 10 ohm sources with 100 nF beside each pin
vrefp refp_src 0 1.2
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 0.6
rrefn refn_src refn 10
crefn refn 0 100n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 100n

* RESET
* released halfway through the first period, as RST_N in the converter
vrst rst_src 0 pwl(0 {vdd} 150n {vdd} 151n 0)
rrst rst_src rst 50
vrstb rstb_src 0 pwl(0 0 150n 0 151n {vdd})
rrstb rstb_src rstb 50

* BIAS, LADDER AND CLOCKS
* stages 3 and 4 share one bias network on ib3, as in the core
xbias avdd 0 ib1 ib2 ib3 ibt1 ibt2 adc_bias
xbias3 ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_ota3_bias
xladder refp refn t2 t3 t4 t5 t6 0 adc_ladder
xclk phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd 0 adc_clockgen

* 50 ohm, 1 ns edges, 95 ns high, 5 ns gaps
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50

* STAGE 3 WITH FORCED DECISIONS
* The test-mode sub-ADC holds d = 0 in every period, so the residue is twice the input.
vtest test 0 {vdd}
vtdh tdh 0 0
vtdl tdl 0 {vdd}
xsub3 vinp vinn t5 t3 s1 p2 test tdh tdl h3 l3 dp3 dpb3 dz3 dzb3 dn3 dnb3 dvdd 0 adc_subadc
xmdac3 vinp vinn out3p out3n p1 p1b p1d p1db p2 p2b dp3 dpb3 dz3 dzb3 dn3 dnb3 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_mdac3

* STAGE 4 AS LOAD
xsub4 out3p out3n t5 t3 s2 p1 h4 l4 dp4 dpb4 dz4 dzb4 dn4 dnb4 dvdd 0 adc_subadc_plain
xmdac4 out3p out3n out4p out4n p2 p2b p2d p2db p1 p1b dp4 dpb4 dz4 dzb4 dn4 dnb4 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_mdac3

* UNUSED BIAS OUTPUTS
* each into a diode like an OTA's own, so the mirror sees its normal load
xdio1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdio2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* WIRE LOADS
* the same estimates as in the core
cwvinp vinp 0 40f
cwvinn vinn 0 40f
cwout3p out3p 0 40f
cwout3n out3n 0 40f
cwout4p out4p 0 40f
cwout4n out4n 0 40f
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
cwib3 ib3 0 150f
cwpbias3 pbias3 0 150f
cwpcasc3 pcasc3 0 150f
cwncasc3 ncasc3 0 150f
cwcmref3 cmref3 0 150f

* INPUT
* The stage-2 output that drives stage 3 stands as a 50 ohm source. One level
* a period, changed in the gap after phase 2, for residues of -Vref, -Vref/2,
* +Vref/2 and +Vref after two periods of warm-up.
vinp inp_src 0 pwl(0 0.9 401n 0.9 402n 0.75 601n 0.75 602n 0.825 801n 0.825 802n 0.975 1001n 0.975 1002n 1.05)
vinn inn_src 0 pwl(0 0.9 401n 0.9 402n 1.05 601n 1.05 602n 0.975 801n 0.975 802n 0.825 1001n 0.825 1002n 0.75)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
save v(inp_src) v(inn_src) v(out3p) v(out3n)
tran 0.1n 1200n 0 1n
let vin = v(inp_src) - v(inn_src)
let vout = v(out3p) - v(out3n)

* LEVELS
* each level is sampled as PHI1 falls and read at the end of the phase-2
* amplify that follows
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
