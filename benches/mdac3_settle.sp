mdac3_settle: stage-3 full-scale residue step at the end of amplify against the same step held for 2 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

* LEAF BLOCKS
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
xbias avdd 0 ib1 ib2 ib3 ibt1 ibt2 adc_bias
xbias3 ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_ota3_bias
xladder refp refn t2 t3 t4 t5 t6 0 adc_ladder
xclk phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd 0 adc_clockgen

* CLOCKS
* Periods 0 to 4 as in the converter. The amplify phases of periods 5 and 6
* are held for 2 us, so their residues give the settled value of the same
* steps that periods 3 and 4 take in 95 ns.
vphi1 phi1_src 0 pwl(0 0 5n 0 6n {vdd} 100n {vdd} 101n 0 205n 0 206n {vdd} 300n {vdd} 301n 0 405n 0 406n {vdd} 500n {vdd} 501n 0
+ 605n 0 606n {vdd} 700n {vdd} 701n 0 805n 0 806n {vdd} 900n {vdd} 901n 0 1005n 0 1006n {vdd} 1100n {vdd} 1101n 0
+ 3110n 0 3111n {vdd} 3205n {vdd} 3206n 0)
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pwl(0 0 105n 0 106n {vdd} 200n {vdd} 201n 0 305n 0 306n {vdd} 400n {vdd} 401n 0 505n 0 506n {vdd} 600n {vdd} 601n 0
+ 705n 0 706n {vdd} 800n {vdd} 801n 0 905n 0 906n {vdd} 1000n {vdd} 1001n 0
+ 1105n 0 1106n {vdd} 3105n {vdd} 3106n 0 3210n 0 3211n {vdd} 5210n {vdd} 5211n 0)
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
* +-0.3 V, alternating each period from -0.3 V in period 0, so every residue
* is -Vref or +Vref and follows its opposite
vinp inp_src 0 pwl(0 0.75 102n 0.75 103n 1.05 302n 1.05 303n 0.75 502n 0.75 503n 1.05 702n 1.05 703n 0.75
+ 902n 0.75 903n 1.05 1102n 1.05 1103n 0.75)
vinn inn_src 0 pwl(0 1.05 102n 1.05 103n 0.75 302n 0.75 303n 1.05 502n 1.05 503n 0.75 702n 0.75 703n 1.05
+ 902n 1.05 903n 0.75 1102n 0.75 1103n 1.05)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
save v(out3p) v(out3n)
tran 0.1n 5210n 0 1n
let vout = v(out3p) - v(out3n)

* STEPS
* 2 ns before each amplify phase ends
meas tran normal_pos find vout at=798n
meas tran normal_neg find vout at=998n
meas tran held_pos find vout at=3103n
meas tran held_neg find vout at=5208n
echo "sign normal_v held_v" > steps.txt
echo "1 $&normal_pos $&held_pos" >> steps.txt
echo "-1 $&normal_neg $&held_neg" >> steps.txt
.endc
.end
