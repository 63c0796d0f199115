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
cwrst rst 0 100f
cwrstb rstb 0 100f
cws1 s1 0 200f
cws2 s2 0 200f
cwt3 t3 0 150f
cwt5 t5 0 150f
cwib1 ib1 0 50f
cwib2 ib2 0 50f
