model stage2: stage-2 residue at forced decisions, loaded by stage 3
* Stage 2 has the test-mode sub-ADC here, in place of its plain one, so that its
* decisions can be forced; both hold the same latches.
.include spice/adc_mdac2.spice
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

* STAGE 2 WITH FORCED DECISIONS
xsub2 vinp vinn t5 t3 s2 p1 test tdh tdl h2 l2 dp2 dpb2 dz2 dzb2 dn2 dnb2 dvdd 0 adc_subadc
xmdac2 vinp vinn out2p out2n p2 p2b p2d p2db p1 p1b dp2 dpb2 dz2 dzb2 dn2 dnb2 refp refn vcm rst rstb ib2 avdd 0 adc_mdac2

* STAGE 3 AS LOAD
xsub3 out2p out2n t5 t3 s1 p2 h3 l3 dp3 dpb3 dz3 dzb3 dn3 dnb3 dvdd 0 adc_subadc_plain
xmdac3 out2p out2n out3p out3n p1 p1b p1d p1db p2 p2b dp3 dpb3 dz3 dzb3 dn3 dnb3 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd 0 adc_mdac3

* UNUSED BIAS OUTPUTS
xdio1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* WIRE LOADS
cwvinp vinp 0 80f
cwvinn vinn 0 80f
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
cwt3 t3 0 150f
cwt5 t5 0 150f
cwib2 ib2 0 50f
cwib3 ib3 0 150f
cwpbias3 pbias3 0 150f
cwpcasc3 pcasc3 0 150f
cwncasc3 ncasc3 0 150f
cwcmref3 cmref3 0 150f

* LEVELS AND FORCED DECISIONS
* as the stage-1 deck, half a period later: each level is set in the phase
* gap before stage 2 tracks, while its DAC is idle
vtest test 0 {vdd}
vtdh tdh 0 pwl(0 0 2302n 0 2303n {vdd} 2502n {vdd} 2503n 0)
vtdl tdl 0 pwl(0 {vdd} 2502n {vdd} 2503n 0)
vinp inp_src 0 pwl(0 0.9 502n 0.9 503n 0.745 702n 0.745 703n 0.755 902n 0.755 903n 0.775 1102n 0.775 1103n 0.825 1302n 0.825 1303n 0.9 1502n 0.9 1503n 0.975 1702n 0.975 1703n 1.025 1902n 1.025 1903n 1.045 2102n 1.045 2103n 1.055 2502n 1.055 2503n 0.745)
vinn inn_src 0 pwl(0 0.9 502n 0.9 503n 1.055 702n 1.055 703n 1.045 902n 1.045 903n 1.025 1102n 1.025 1103n 0.975 1302n 0.975 1303n 0.9 1502n 0.9 1503n 0.825 1702n 0.825 1703n 0.775 1902n 0.775 1903n 0.755 2102n 0.755 2103n 0.745 2502n 0.745 2503n 1.055)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_src) v(inn_src) v(out2p) v(out2n) v(tdh) v(tdl) v(p1)
tran 0.1n 2700n 0 1n
let vin = v(inp_src) - v(inn_src)
let residue = v(out2p) - v(out2n)
let mid = supply/2

* EACH PERIOD
* sampled as PHI2 falls, read 1 ns before the stage-3 top plates open
echo "vin_v decision residue_v start_s end_s" > levels.txt
let level = 2
while level <= 12
  let tsample = 200.5n + level*200n
  let tread = 299n + level*200n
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
  let start = 205n + level*200n
  echo "$&vin_at $&decision $&residue_at $&start $&tread" >> levels.txt
  let level = level + 1
end

* AMPLIFY WINDOW
* PHI1 on the loaded line, rising to the stage-3 top plates opening
let amplify_rise = 0
let amplify_fall = 0
meas tran amplify_rise when v(p1)=$&mid rise=1 td=1600n
meas tran amplify_fall when v(p1)=$&mid fall=1 td=1650n
let amplify_ns = (amplify_fall - amplify_rise)*1e9
echo "amplify_ns = $&amplify_ns"

wrdata residue.txt residue
.endc
.end
