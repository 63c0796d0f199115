model stage3: stage-3 residue at forced decisions, loaded by stage 4
* Stage 3 has the test-mode sub-ADC here, in place of its plain one, so that its
* decisions can be forced; both hold the same latches. Stages 4 to 8 are copies
* of stage 3.
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

.param period=200n
.csparam supply={vdd}

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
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
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50

* STAGE 3 WITH FORCED DECISIONS
xsub3 vinp vinn t5 t3 s1 p2 test tdh tdl h3 l3 dp3 dpb3 dz3 dzb3 dn3 dnb3 dvdd 0 adc_subadc
xmdac3 vinp vinn out3p out3n p1 p1b p1d p1db p2 p2b dp3 dpb3 dz3 dzb3 dn3 dnb3 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_mdac3

* STAGE 4 AS LOAD
xsub4 out3p out3n t5 t3 s2 p1 h4 l4 dp4 dpb4 dz4 dzb4 dn4 dnb4 dvdd 0 adc_subadc_plain
xmdac4 out3p out3n out4p out4n p2 p2b p2d p2db p1 p1b dp4 dpb4 dz4 dzb4 dn4 dnb4 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_mdac3

* UNUSED BIAS OUTPUTS
xdio1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdio2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* WIRE LOADS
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

* LEVELS AND FORCED DECISIONS
* as the stage-1 deck
vtest test 0 {vdd}
vtdh tdh 0 pwl(0 0 2202n 0 2203n {vdd} 2402n {vdd} 2403n 0)
vtdl tdl 0 pwl(0 {vdd} 2402n {vdd} 2403n 0)
vinp inp_src 0 pwl(0 0.9 402n 0.9 403n 0.745 602n 0.745 603n 0.755 802n 0.755 803n 0.775 1002n 0.775 1003n 0.825 1202n 0.825 1203n 0.9 1402n 0.9 1403n 0.975 1602n 0.975 1603n 1.025 1802n 1.025 1803n 1.045 2002n 1.045 2003n 1.055 2402n 1.055 2403n 0.745)
vinn inn_src 0 pwl(0 0.9 402n 0.9 403n 1.055 602n 1.055 603n 1.045 802n 1.045 803n 1.025 1002n 1.025 1003n 0.975 1202n 0.975 1203n 0.9 1402n 0.9 1403n 0.825 1602n 0.825 1603n 0.775 1802n 0.775 1803n 0.755 2002n 0.755 2003n 0.745 2402n 0.745 2403n 1.055)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_src) v(inn_src) v(out3p) v(out3n) v(tdh) v(tdl) v(p2)
tran 0.1n 2600n 0 1n
let vin = v(inp_src) - v(inn_src)
let residue = v(out3p) - v(out3n)
let mid = supply/2

* EACH PERIOD
* sampled as PHI1 falls, read 1 ns before the stage-4 top plates open
echo "vin_v decision residue_v start_s end_s" > levels.txt
let level = 2
while level <= 12
  let tsample = 100.5n + level*200n
  let tread = 199n + level*200n
  let vin_at = 10
  let residue_at = 10
  let high = -1
  let low = -1
  meas tran vin_at find vin at=$&tsample
  meas tran residue_at find residue at=$&tread
  meas tran high find v(tdh) at=$&tread
  meas tran low find v(tdl) at=$&tread
  let decision = -1
  if low > mid
    let decision = 0
  end
  if high > mid
    let decision = 1
  end
  let start = 105n + level*200n
  echo "$&vin_at $&decision $&residue_at $&start $&tread" >> levels.txt
  let level = level + 1
end

* AMPLIFY WINDOW
* PHI2 on the loaded line, rising to the stage-4 top plates opening
let amplify_rise = 0
let amplify_fall = 0
meas tran amplify_rise when v(p2)=$&mid rise=1 td=1500n
meas tran amplify_fall when v(p2)=$&mid fall=1 td=1550n
let amplify_ns = (amplify_fall - amplify_rise)*1e9
echo "amplify_ns = $&amplify_ns"

wrdata residue.txt residue
.endc
.end
