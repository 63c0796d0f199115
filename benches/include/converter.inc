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

* CLOCKS
* 50 ohm, 1 ns edges, 95 ns high, 5 ns gaps
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50

* CONTROL
vrst rst_src 0 pwl(0 0 150n 0 151n {vdd})
rrst rst_src rst_n 50
vtest test 0 0
vtdh tdh 0 0
vtdl tdl 0 0
vtbuf tbuf_en 0 0

* CONVERTER
xadc avdd 0 dvdd 0 vinp vinn refp refn vcm phi1 phi2 rst_n test tdh tdl tbuf_en toutp toutn
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 adc_core

* TESTER LOAD
ctoutp toutp 0 10p
rtoutp toutp 0 1meg
ctoutn toutn 0 10p
rtoutn toutn 0 1meg
