* Stage-2 OTA loop gain in amplify

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_ota2.spice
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

* STAGE 2
vsupply2 avdd2 0 {vdd}
vsupply_ota2 avdd_ota2 0 {vdd}
xbias2 avdd2 0 ibias2_leg ibx2_2 ibx2_3 ibx2_9 ibx2_10 adc_bias
vleg2 ibias2_leg ibias2 0
xota2 inp2 inn2 op2 on2 cmc2 cmref2 ibias2 avdd_ota2 0 adc_ota2
xcmfb2 xp2 xn2 cmc2 vcm cmref2 pr prb pt ptb 0 avdd2 avdd2 0 adc_cmfb

* LOOP BREAK
vinjp2 xp2 op2 dc 0 ac 0
vinjn2 xn2 on2 dc 0 ac 0
iinjp2 0 xp2 dc 0 ac 0
iinjn2 0 xn2 dc 0 ac 0

* FLIP-AROUND CAPACITORS, DAC LEG AT VCM
xcfp2_0 inn2 xp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2_0 inp2 xn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp2_1 inn2 xp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2_1 inp2 xn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2_0 inp2 dacp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2_0 inn2 dacn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2_1 inp2 dacp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2_1 inn2 dacn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmdacp2n dacp2 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdacp2p dacp2 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmdacn2n dacn2 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdacn2p dacn2 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* NEXT STAGE SAMPLING
xmsamplep2n xp2 gate_on samplep2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmsamplep2p xp2 0 samplep2 gate_on sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmsamplen2n xn2 gate_on samplen2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmsamplen2p xn2 0 samplen2 gate_on sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnextp2_0 samplep2 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn2_0 samplen2 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextp2_1 samplep2 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn2_1 samplen2 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* LATCHES, BUFFER AND WIRES
xloadp2 xp2 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xloadn2 xn2 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* HELD CHARGE
* Large resistors stand in for the charge held on the top plates and by the refresh, so the AC runs
* see the settled operating point. The cmc one is 1 Gohm so that junction gmin cannot pull it.
rholdp2 xp2 shiftp2 1e12
vshiftp2 shiftp2 inn2 0
rholdn2 xn2 shiftn2 1e12
vshiftn2 shiftn2 inp2 0
ehold2 cmhold2 0 vol='(v(xp2)+v(xn2))/2+v(cmref2)-v(vcm)'
rhold2 cmc2 cmhold2 1e9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* OPERATING POINT
op
let supply2 = -(i(vsupply2)+i(vsupply_ota2))*1e6
let ota_supply2 = (i(vleg2)-i(vsupply_ota2))*1e6
let gm2 = @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let outcm2 = (v(op2)+v(on2))/2
echo "supply_ua = $&supply2"
echo "ota_supply_ua = $&ota_supply2"
echo "input_gm_ms = $&gm2"
let reference = v(cmref2)
echo "cmref_v = $&reference"
echo "output_cm_v = $&outcm2"

* DIFFERENTIAL LOOP, TIAN INJECTION
* half the injection on each side, in opposite phase
alter @vinjp2[acmag]=0.5
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0.5
alter @vinjn2[acphase]=180
alter @iinjn2[acmag]=0
alter @iinjn2[acphase]=180
ac dec 20 10 10g
let vxp = v(xp2)
let vxn = v(xn2)
let ixp = i(vinjp2)
let ixn = i(vinjn2)
wrdata diff_voltage.txt vxp vxn ixp ixn
alter @vinjp2[acmag]=0
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=1
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0
alter @vinjn2[acphase]=180
alter @iinjn2[acmag]=1
alter @iinjn2[acphase]=180
ac dec 20 10 10g
let vxp = v(xp2)
let vxn = v(xn2)
let ixp = i(vinjp2)
let ixn = i(vinjn2)
wrdata diff_current.txt vxp vxn ixp ixn

* COMMON-MODE LOOP
alter @vinjp2[acmag]=1
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=1
alter @vinjn2[acphase]=0
alter @iinjn2[acmag]=0
alter @iinjn2[acphase]=0
ac dec 20 10 10g
let vxp = v(xp2)
let vxn = v(xn2)
let ixp = i(vinjp2)
let ixn = i(vinjn2)
wrdata cm_voltage.txt vxp vxn ixp ixn
alter @vinjp2[acmag]=0
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0.5
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0
alter @vinjn2[acphase]=0
alter @iinjn2[acmag]=0.5
alter @iinjn2[acphase]=0
ac dec 20 10 10g
let vxp = v(xp2)
let vxn = v(xn2)
let ixp = i(vinjp2)
let ixn = i(vinjn2)
wrdata cm_current.txt vxp vxn ixp ixn

* GAIN AGAINST OUTPUT DIFFERENCE
* the held output difference is stepped over +-0.3 V a side
alter @vinjp2[acmag]=0.5
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0.5
alter @vinjn2[acphase]=180
alter @iinjn2[acmag]=0
alter @iinjn2[acphase]=180
echo "shift_v out_v in_v" > gain_sweep.txt
foreach shift -0.3 -0.27 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.27 0.3
  let opposite = -($shift)
  alter vshiftp2 dc = $&opposite
  alter vshiftn2 dc = $shift
  ac lin 1 10 10
  let out_v = mag(v(op2)-v(on2))
  let in_v = mag(v(inp2)-v(inn2))
  echo "$shift $&out_v $&in_v" >> gain_sweep.txt
end
.endc

.end
