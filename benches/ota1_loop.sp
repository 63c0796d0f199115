* Stage-1 OTA loop gain in amplify

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_ota1.spice
.include spice/adc_cmfb.spice
.include spice/adc_bias.spice

* REFERENCE AND PHASES
vgate_on gate_on 0 {vdd}
vcm_source vcm_ext 0 0.9
rcm vcm_ext vcm 10
ccm vcm 0 100n
vpr pr_ext 0 0
rpr pr_ext pr 50
vprb prb_ext 0 {vdd}
rprb prb_ext prb 50
vpt pt_ext 0 {vdd}
rpt pt_ext pt 50
vptb ptb_ext 0 0
rptb ptb_ext ptb 50

* STAGE 1
vsupply1 avdd1 0 {vdd}
xbias1 avdd1 0 ibias1 ibx1_2 ibx1_3 ibx1_9 ibx1_10 adc_bias
xota1 inp1 inn1 op1 on1 cmc1 cmref1 ibias1 avdd1 0 adc_ota1
xcmfb1 xp1 xn1 cmc1 vcm cmref1 pr prb pt ptb 0 avdd1 avdd1 0 adc_cmfb

* LOOP BREAK
vinjp1 xp1 op1 dc 0 ac 0
vinjn1 xn1 on1 dc 0 ac 0
iinjp1 0 xp1 dc 0 ac 0
iinjn1 0 xn1 dc 0 ac 0

* FLIP-AROUND CAPACITORS, DAC LEG AT VCM
xcfp1_0 inn1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1_0 inp1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp1_1 inn1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1_1 inp1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp1_2 inn1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1_2 inp1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp1_3 inn1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1_3 inp1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1_0 inp1 dacp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1_0 inn1 dacn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1_1 inp1 dacp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1_1 inn1 dacn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1_2 inp1 dacp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1_2 inn1 dacn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1_3 inp1 dacp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1_3 inn1 dacn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmdacp1n dacp1 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdacp1p dacp1 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmdacn1n dacn1 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdacn1p dacn1 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58

* NEXT STAGE SAMPLING
xmsamplep1n xp1 gate_on samplep1 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmsamplep1p xp1 0 samplep1 gate_on sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmsamplen1n xn1 gate_on samplen1 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmsamplen1p xn1 0 samplen1 gate_on sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xnextp1_0 samplep1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn1_0 samplen1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextp1_1 samplep1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn1_1 samplen1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextp1_2 samplep1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn1_2 samplen1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextp1_3 samplep1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn1_3 samplen1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* LATCHES, BUFFER AND WIRES
xloadp1 xp1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn1 xn1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* HELD CHARGE
* Large resistors stand in for the charge held on the top plates and by the refresh, so the AC runs
* see the settled operating point. The cmc one is 1 Gohm so that junction gmin cannot pull it.
rholdp1 xp1 shiftp1 1e12
vshiftp1 shiftp1 inn1 0
rholdn1 xn1 shiftn1 1e12
vshiftn1 shiftn1 inp1 0
ehold1 cmhold1 0 vol='(v(xp1)+v(xn1))/2+v(cmref1)-v(vcm)'
rhold1 cmc1 cmhold1 1e9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* OPERATING POINT
op
let supply1 = -i(vsupply1)*1e6
let gm1 = @m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let outcm1 = (v(op1)+v(on1))/2
echo "supply_ua = $&supply1"
echo "input_gm_ms = $&gm1"
let reference = v(cmref1)
echo "cmref_v = $&reference"
echo "output_cm_v = $&outcm1"

* DIFFERENTIAL LOOP, TIAN INJECTION
* half the injection on each side, in opposite phase
alter @vinjp1[acmag]=0.5
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0.5
alter @vinjn1[acphase]=180
alter @iinjn1[acmag]=0
alter @iinjn1[acphase]=180
ac dec 20 10 10g
let vxp = v(xp1)
let vxn = v(xn1)
let ixp = i(vinjp1)
let ixn = i(vinjn1)
wrdata diff_voltage.txt vxp vxn ixp ixn
alter @vinjp1[acmag]=0
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=1
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0
alter @vinjn1[acphase]=180
alter @iinjn1[acmag]=1
alter @iinjn1[acphase]=180
ac dec 20 10 10g
let vxp = v(xp1)
let vxn = v(xn1)
let ixp = i(vinjp1)
let ixn = i(vinjn1)
wrdata diff_current.txt vxp vxn ixp ixn

* COMMON-MODE LOOP
alter @vinjp1[acmag]=1
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=1
alter @vinjn1[acphase]=0
alter @iinjn1[acmag]=0
alter @iinjn1[acphase]=0
ac dec 20 10 10g
let vxp = v(xp1)
let vxn = v(xn1)
let ixp = i(vinjp1)
let ixn = i(vinjn1)
wrdata cm_voltage.txt vxp vxn ixp ixn
alter @vinjp1[acmag]=0
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0.5
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0
alter @vinjn1[acphase]=0
alter @iinjn1[acmag]=0.5
alter @iinjn1[acphase]=0
ac dec 20 10 10g
let vxp = v(xp1)
let vxn = v(xn1)
let ixp = i(vinjp1)
let ixn = i(vinjn1)
wrdata cm_current.txt vxp vxn ixp ixn

* GAIN AGAINST OUTPUT DIFFERENCE
* the held output difference is stepped over +-0.3 V a side
alter @vinjp1[acmag]=0.5
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0.5
alter @vinjn1[acphase]=180
alter @iinjn1[acmag]=0
alter @iinjn1[acphase]=180
echo "shift_v out_v in_v" > gain_sweep.txt
foreach shift -0.3 -0.27 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.27 0.3
  let opposite = -($shift)
  alter vshiftp1 dc = $&opposite
  alter vshiftn1 dc = $shift
  ac lin 1 10 10
  let out_v = mag(v(op1)-v(on1))
  let in_v = mag(v(inp1)-v(inn1))
  echo "$shift $&out_v $&in_v" >> gain_sweep.txt
end
.endc

.end
