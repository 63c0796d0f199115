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
xbias1 avdd1 0 ibias1 ibx1_2 ibx1_3 ibx1_4 ibx1_5 ibx1_6 ibx1_7 ibx1_8 ibx1_9 ibx1_10 adc_bias
xota1 inp1 inn1 op1 on1 cmc1 cmref1 ibias1 avdd1 0 adc_ota1
xcmfb1 xp1 xn1 cmc1 vcm cmref1 pr prb pt ptb avdd1 0 adc_cmfb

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
alter @vinjp1[acmag]=0.5
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0.5
alter @vinjn1[acphase]=180
alter @iinjn1[acmag]=0
alter @iinjn1[acphase]=180
ac dec 20 10 10g
alter @vinjp1[acmag]=0
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=1
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0
alter @vinjn1[acphase]=180
alter @iinjn1[acmag]=1
alter @iinjn1[acphase]=180
ac dec 20 10 10g
let vx2 = v(xp1)-v(xn1)
let ix2 = (i(vinjp1)-i(vinjn1))/2
let vx1 = (ac1.v(xp1)-ac1.v(xn1))
let ix1 = ((ac1.i(vinjp1)-ac1.i(vinjn1))/2)
let loop1 = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let mag = db(loop1)
let phase = cph(loop1)*180/pi
let freq = real(frequency)
let diff1_ugf = 0
let diff1_pm = 0
let points = length(mag) - 1
let k = 0
while k < points
  if mag[k] >= 0
    if mag[k+1] < 0
      let share = mag[k]/(mag[k]-mag[k+1])
      let diff1_ugf = exp(ln(freq[k]) + share*(ln(freq[k+1])-ln(freq[k])))
      let diff1_pm = 180 + phase[k] + share*(phase[k+1]-phase[k])
      let k = points
    end
  end
  let k = k + 1
end
let gain1 = db((ac1.v(op1)-ac1.v(on1))/(ac1.v(inp1)-ac1.v(inn1)))
let dc1 = gain1[0]
let diff_pm = diff1_pm
let diff_ugf = diff1_ugf/1e6
echo "diff_pm_deg = $&diff_pm"
echo "diff_ugf_mhz = $&diff_ugf"
echo "dc_gain_db = $&dc1"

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
alter @vinjp1[acmag]=0
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0.5
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0
alter @vinjn1[acphase]=0
alter @iinjn1[acmag]=0.5
alter @iinjn1[acphase]=0
ac dec 20 10 10g
let vx2 = (v(xp1)+v(xn1))/2
let ix2 = i(vinjp1)+i(vinjn1)
let vx1 = ((ac3.v(xp1)+ac3.v(xn1))/2)
let ix1 = (ac3.i(vinjp1)+ac3.i(vinjn1))
let loop1 = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let mag = db(loop1)
let phase = cph(loop1)*180/pi
let freq = real(frequency)
let cm1_ugf = 0
let cm1_pm = 0
let points = length(mag) - 1
let k = 0
while k < points
  if mag[k] >= 0
    if mag[k+1] < 0
      let share = mag[k]/(mag[k]-mag[k+1])
      let cm1_ugf = exp(ln(freq[k]) + share*(ln(freq[k+1])-ln(freq[k])))
      let cm1_pm = 180 + phase[k] + share*(phase[k+1]-phase[k])
      let k = points
    end
  end
  let k = k + 1
end
let cm_pm = cm1_pm
let cm_ugf = cm1_ugf/1e6
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf"

* GAIN AGAINST OUTPUT DIFFERENCE
alter @vinjp1[acmag]=0.5
alter @vinjp1[acphase]=0
alter @iinjp1[acmag]=0
alter @iinjp1[acphase]=0
alter @vinjn1[acmag]=0.5
alter @vinjn1[acphase]=180
alter @iinjn1[acmag]=0
alter @iinjn1[acphase]=180
alter vshiftp1 dc = -0.3
alter vshiftn1 dc = 0.3
ac lin 1 10 10
let point0 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = -0.25
alter vshiftn1 dc = 0.25
ac lin 1 10 10
let point1 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = -0.2
alter vshiftn1 dc = 0.2
ac lin 1 10 10
let point2 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = -0.15
alter vshiftn1 dc = 0.15
ac lin 1 10 10
let point3 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = -0.1
alter vshiftn1 dc = 0.1
ac lin 1 10 10
let point4 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = -0.05
alter vshiftn1 dc = 0.05
ac lin 1 10 10
let point5 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0
alter vshiftn1 dc = -0
ac lin 1 10 10
let point6 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0.05
alter vshiftn1 dc = -0.05
ac lin 1 10 10
let point7 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0.1
alter vshiftn1 dc = -0.1
ac lin 1 10 10
let point8 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0.15
alter vshiftn1 dc = -0.15
ac lin 1 10 10
let point9 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0.2
alter vshiftn1 dc = -0.2
ac lin 1 10 10
let point10 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0.25
alter vshiftn1 dc = -0.25
ac lin 1 10 10
let point11 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
alter vshiftp1 dc = 0.3
alter vshiftn1 dc = -0.3
ac lin 1 10 10
let point12 = db((v(op1)-v(on1))/(v(inp1)-v(inn1)))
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
