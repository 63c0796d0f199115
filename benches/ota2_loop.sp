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
xbias2 avdd2 0 ibias2 ibx2_2 ibx2_3 ibx2_4 ibx2_5 ibx2_6 ibx2_7 ibx2_8 ibx2_9 ibx2_10 adc_bias
xota2 inp2 inn2 op2 on2 cmc2 cmref2 ibias2 avdd2 0 adc_ota2
xcmfb2 xp2 xn2 cmc2 vcm cmref2 pr prb pt ptb avdd2 0 adc_cmfb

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

* OPERATING POINT
op
let supply2 = -i(vsupply2)*1e6
let gm2 = @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let outcm2 = (v(op2)+v(on2))/2
echo "supply_ua = $&supply2"
echo "input_gm_ms = $&gm2"
let reference = v(cmref2)
echo "cmref_v = $&reference"
echo "output_cm_v = $&outcm2"

* DIFFERENTIAL LOOP, TIAN INJECTION
alter @vinjp2[acmag]=0.5
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0.5
alter @vinjn2[acphase]=180
alter @iinjn2[acmag]=0
alter @iinjn2[acphase]=180
ac dec 20 10 10g
alter @vinjp2[acmag]=0
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=1
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0
alter @vinjn2[acphase]=180
alter @iinjn2[acmag]=1
alter @iinjn2[acphase]=180
ac dec 20 10 10g
let vx2 = v(xp2)-v(xn2)
let ix2 = (i(vinjp2)-i(vinjn2))/2
let vx1 = (ac1.v(xp2)-ac1.v(xn2))
let ix1 = ((ac1.i(vinjp2)-ac1.i(vinjn2))/2)
let loop2 = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let mag = db(loop2)
let phase = cph(loop2)*180/pi
let freq = real(frequency)
let diff2_ugf = 0
let diff2_pm = 0
let points = length(mag) - 1
let k = 0
while k < points
  if mag[k] >= 0
    if mag[k+1] < 0
      let share = mag[k]/(mag[k]-mag[k+1])
      let diff2_ugf = exp(ln(freq[k]) + share*(ln(freq[k+1])-ln(freq[k])))
      let diff2_pm = 180 + phase[k] + share*(phase[k+1]-phase[k])
      let k = points
    end
  end
  let k = k + 1
end
let gain2 = db((ac1.v(op2)-ac1.v(on2))/(ac1.v(inp2)-ac1.v(inn2)))
let dc2 = gain2[0]
let diff_pm = diff2_pm
let diff_ugf = diff2_ugf/1e6
echo "diff_pm_deg = $&diff_pm"
echo "diff_ugf_mhz = $&diff_ugf"
echo "dc_gain_db = $&dc2"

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
alter @vinjp2[acmag]=0
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0.5
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0
alter @vinjn2[acphase]=0
alter @iinjn2[acmag]=0.5
alter @iinjn2[acphase]=0
ac dec 20 10 10g
let vx2 = (v(xp2)+v(xn2))/2
let ix2 = i(vinjp2)+i(vinjn2)
let vx1 = ((ac3.v(xp2)+ac3.v(xn2))/2)
let ix1 = (ac3.i(vinjp2)+ac3.i(vinjn2))
let loop2 = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let mag = db(loop2)
let phase = cph(loop2)*180/pi
let freq = real(frequency)
let cm2_ugf = 0
let cm2_pm = 0
let points = length(mag) - 1
let k = 0
while k < points
  if mag[k] >= 0
    if mag[k+1] < 0
      let share = mag[k]/(mag[k]-mag[k+1])
      let cm2_ugf = exp(ln(freq[k]) + share*(ln(freq[k+1])-ln(freq[k])))
      let cm2_pm = 180 + phase[k] + share*(phase[k+1]-phase[k])
      let k = points
    end
  end
  let k = k + 1
end
let cm_pm = cm2_pm
let cm_ugf = cm2_ugf/1e6
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf"

* GAIN AGAINST OUTPUT DIFFERENCE
alter @vinjp2[acmag]=0.5
alter @vinjp2[acphase]=0
alter @iinjp2[acmag]=0
alter @iinjp2[acphase]=0
alter @vinjn2[acmag]=0.5
alter @vinjn2[acphase]=180
alter @iinjn2[acmag]=0
alter @iinjn2[acphase]=180
alter vshiftp2 dc = -0.3
alter vshiftn2 dc = 0.3
ac lin 1 10 10
let point0 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = -0.25
alter vshiftn2 dc = 0.25
ac lin 1 10 10
let point1 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = -0.2
alter vshiftn2 dc = 0.2
ac lin 1 10 10
let point2 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = -0.15
alter vshiftn2 dc = 0.15
ac lin 1 10 10
let point3 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = -0.1
alter vshiftn2 dc = 0.1
ac lin 1 10 10
let point4 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = -0.05
alter vshiftn2 dc = 0.05
ac lin 1 10 10
let point5 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0
alter vshiftn2 dc = -0
ac lin 1 10 10
let point6 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0.05
alter vshiftn2 dc = -0.05
ac lin 1 10 10
let point7 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0.1
alter vshiftn2 dc = -0.1
ac lin 1 10 10
let point8 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0.15
alter vshiftn2 dc = -0.15
ac lin 1 10 10
let point9 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0.2
alter vshiftn2 dc = -0.2
ac lin 1 10 10
let point10 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0.25
alter vshiftn2 dc = -0.25
ac lin 1 10 10
let point11 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
alter vshiftp2 dc = 0.3
alter vshiftn2 dc = -0.3
ac lin 1 10 10
let point12 = db((v(op2)-v(on2))/(v(inp2)-v(inn2)))
let gain_015 = ac11.point6
let gain_030 = gain_015
if ac5.point0 < gain_030
  let gain_030 = ac5.point0
end
if ac6.point1 < gain_030
  let gain_030 = ac6.point1
end
if ac7.point2 < gain_030
  let gain_030 = ac7.point2
end
if ac8.point3 < gain_030
  let gain_030 = ac8.point3
end
if ac8.point3 < gain_015
  let gain_015 = ac8.point3
end
if ac9.point4 < gain_030
  let gain_030 = ac9.point4
end
if ac9.point4 < gain_015
  let gain_015 = ac9.point4
end
if ac10.point5 < gain_030
  let gain_030 = ac10.point5
end
if ac10.point5 < gain_015
  let gain_015 = ac10.point5
end
if ac11.point6 < gain_030
  let gain_030 = ac11.point6
end
if ac11.point6 < gain_015
  let gain_015 = ac11.point6
end
if ac12.point7 < gain_030
  let gain_030 = ac12.point7
end
if ac12.point7 < gain_015
  let gain_015 = ac12.point7
end
if ac13.point8 < gain_030
  let gain_030 = ac13.point8
end
if ac13.point8 < gain_015
  let gain_015 = ac13.point8
end
if ac14.point9 < gain_030
  let gain_030 = ac14.point9
end
if ac14.point9 < gain_015
  let gain_015 = ac14.point9
end
if ac15.point10 < gain_030
  let gain_030 = ac15.point10
end
if ac16.point11 < gain_030
  let gain_030 = ac16.point11
end
if ac17.point12 < gain_030
  let gain_030 = ac17.point12
end
echo "gain_015_db = $&gain_015"
echo "gain_030_db = $&gain_030"
.endc

.end
