* Stage-3 to 8 OTA loop gain in amplify

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_ota3.spice
.include spice/adc_ota3_bias.spice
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

* SHARED BIAS
* Each OTA and the shared network have their own supply source, and the leg
* from adc_bias is read through vleg.
vsupply_core avdd_core 0 {vdd}
xbias avdd_core 0 ibx1 ibx2 ibleg ibx9 ibx10 adc_bias
vleg ibleg nbias 0
vsupply_bias avdd_bias 0 {vdd}
xotabias nbias pbias pcasc ncasc cmref avdd_bias 0 adc_ota3_bias

* STAGE 3, NEXT STAGE LOAD
vsupply3 avdd3 0 {vdd}
xota3 inp3 inn3 op3 on3 cmc3 nbias pbias pcasc ncasc avdd3 0 adc_ota3
xcmfb3 xp3 xn3 cmc3 vcm cmref pr prb pt ptb 0 avdd3 avdd3 0 adc_cmfb

* LOOP BREAK
vinjp3 xp3 op3 dc 0 ac 0
vinjn3 xn3 on3 dc 0 ac 0
iinjp3 0 xp3 dc 0 ac 0
iinjn3 0 xn3 dc 0 ac 0

* FLIP-AROUND CAPACITORS, DAC LEG AT VCM
xcfp3_0 inn3 xp3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn3_0 inp3 xn3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3_0 inp3 dacp3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3_0 inn3 dacn3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmdacp3n dacp3 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdacp3p dacp3 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdacn3n dacn3 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdacn3p dacn3 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* NEXT STAGE SAMPLING
xmsamplep3n xp3 gate_on samplep3 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmsamplep3p xp3 0 samplep3 gate_on sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmsamplen3n xn3 gate_on samplen3 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmsamplen3p xn3 0 samplen3 gate_on sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnextp3_0 samplep3 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn3_0 samplen3 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextp3_1 samplep3 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnextn3_1 samplen3 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* LATCHES, BUFFER AND WIRES
xloadp3 xp3 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn3 xn3 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* HELD CHARGE
* Large resistors stand in for the charge held on the top plates and by the refresh, so the AC runs
* see the settled operating point. The cmc one is 1 Gohm so that junction gmin cannot pull it.
rholdp3 xp3 shiftp3 1e12
vshiftp3 shiftp3 inn3 0
rholdn3 xn3 shiftn3 1e12
vshiftn3 shiftn3 inp3 0
ehold3 cmhold3 0 vol='(v(xp3)+v(xn3))/2+v(cmref)-v(vcm)'
rhold3 cmc3 cmhold3 1e9

* STAGE 8, FLASH LOAD
vsupply8 avdd8 0 {vdd}
xota8 inp8 inn8 op8 on8 cmc8 nbias pbias pcasc ncasc avdd8 0 adc_ota3
xcmfb8 xp8 xn8 cmc8 vcm cmref pr prb pt ptb 0 avdd8 avdd8 0 adc_cmfb

* LOOP BREAK
vinjp8 xp8 op8 dc 0 ac 0
vinjn8 xn8 on8 dc 0 ac 0
iinjp8 0 xp8 dc 0 ac 0
iinjn8 0 xn8 dc 0 ac 0

* FLIP-AROUND CAPACITORS, DAC LEG AT VCM
xcfp8_0 inn8 xp8 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn8_0 inp8 xn8 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp8_0 inp8 dacp8 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn8_0 inn8 dacn8 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmdacp8n dacp8 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdacp8p dacp8 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdacn8n dacn8 gate_on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdacn8p dacn8 0 vcm gate_on sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LATCHES, BUFFER AND WIRES
xloadp8 xp8 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn8 xn8 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* HELD CHARGE
* Large resistors stand in for the charge held on the top plates and by the refresh, so the AC runs
* see the settled operating point. The cmc one is 1 Gohm so that junction gmin cannot pull it.
rholdp8 xp8 shiftp8 1e12
vshiftp8 shiftp8 inn8 0
rholdn8 xn8 shiftn8 1e12
vshiftn8 shiftn8 inp8 0
ehold8 cmhold8 0 vol='(v(xp8)+v(xn8))/2+v(cmref)-v(vcm)'
rhold8 cmc8 cmhold8 1e9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* OPERATING POINT
op
let supply3 = -i(vsupply3)*1e6
let gm3 = @m.xota3.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let outcm3 = (v(op3)+v(on3))/2
let supply8 = -i(vsupply8)*1e6
let gm8 = @m.xota8.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let outcm8 = (v(op8)+v(on8))/2
echo "supply_next_ua = $&supply3"
echo "input_gm_next_ms = $&gm3"
let reference3 = v(cmref)
echo "cmref_next_v = $&reference3"
echo "output_cm_next_v = $&outcm3"
echo "supply_flash_ua = $&supply8"
echo "input_gm_flash_ms = $&gm8"
let reference8 = v(cmref)
echo "cmref_flash_v = $&reference8"
echo "output_cm_flash_v = $&outcm8"

* SHARED BIAS AND BRANCH CURRENTS
* The six OTAs of stages 3 to 8 draw six times one OTA's supply, beside the
* shared network and its leg from adc_bias.
let supply_bias = -i(vsupply_bias)*1e6
let leg = i(vleg)*1e6
let stages = 6*supply3 + supply_bias + leg
echo "supply_bias_ua = $&supply_bias"
echo "bias_leg_ua = $&leg"
echo "supply_stages_ua = $&stages"
let tail = @m.xota3.xm_tail.msky130_fd_pr__nfet_01v8[id]*1e6
let fold = @m.xota3.xm_source_n.msky130_fd_pr__pfet_01v8[id]*1e6
let branch = @m.xota3.xm_sink_n.msky130_fd_pr__nfet_01v8[id]*1e6
let ratio = fold/tail
echo "tail_ua = $&tail"
echo "fold_ua = $&fold"
echo "branch_ua = $&branch"
echo "fold_ratio = $&ratio"

* DIFFERENTIAL LOOP, TIAN INJECTION
* half the injection on each side, in opposite phase
alter @vinjp3[acmag]=0.5
alter @vinjp3[acphase]=0
alter @iinjp3[acmag]=0
alter @iinjp3[acphase]=0
alter @vinjn3[acmag]=0.5
alter @vinjn3[acphase]=180
alter @iinjn3[acmag]=0
alter @iinjn3[acphase]=180
alter @vinjp8[acmag]=0.5
alter @vinjp8[acphase]=0
alter @iinjp8[acmag]=0
alter @iinjp8[acphase]=0
alter @vinjn8[acmag]=0.5
alter @vinjn8[acphase]=180
alter @iinjn8[acmag]=0
alter @iinjn8[acphase]=180
ac dec 20 10 10g
let vxp = v(xp3)
let vxn = v(xn3)
let ixp = i(vinjp3)
let ixn = i(vinjn3)
wrdata next_diff_voltage.txt vxp vxn ixp ixn
let vxp = v(xp8)
let vxn = v(xn8)
let ixp = i(vinjp8)
let ixn = i(vinjn8)
wrdata flash_diff_voltage.txt vxp vxn ixp ixn
alter @vinjp3[acmag]=0
alter @vinjp3[acphase]=0
alter @iinjp3[acmag]=1
alter @iinjp3[acphase]=0
alter @vinjn3[acmag]=0
alter @vinjn3[acphase]=180
alter @iinjn3[acmag]=1
alter @iinjn3[acphase]=180
alter @vinjp8[acmag]=0
alter @vinjp8[acphase]=0
alter @iinjp8[acmag]=1
alter @iinjp8[acphase]=0
alter @vinjn8[acmag]=0
alter @vinjn8[acphase]=180
alter @iinjn8[acmag]=1
alter @iinjn8[acphase]=180
ac dec 20 10 10g
let vxp = v(xp3)
let vxn = v(xn3)
let ixp = i(vinjp3)
let ixn = i(vinjn3)
wrdata next_diff_current.txt vxp vxn ixp ixn
let vxp = v(xp8)
let vxn = v(xn8)
let ixp = i(vinjp8)
let ixn = i(vinjn8)
wrdata flash_diff_current.txt vxp vxn ixp ixn

* COMMON-MODE LOOP
alter @vinjp3[acmag]=1
alter @vinjp3[acphase]=0
alter @iinjp3[acmag]=0
alter @iinjp3[acphase]=0
alter @vinjn3[acmag]=1
alter @vinjn3[acphase]=0
alter @iinjn3[acmag]=0
alter @iinjn3[acphase]=0
alter @vinjp8[acmag]=1
alter @vinjp8[acphase]=0
alter @iinjp8[acmag]=0
alter @iinjp8[acphase]=0
alter @vinjn8[acmag]=1
alter @vinjn8[acphase]=0
alter @iinjn8[acmag]=0
alter @iinjn8[acphase]=0
ac dec 20 10 10g
let vxp = v(xp3)
let vxn = v(xn3)
let ixp = i(vinjp3)
let ixn = i(vinjn3)
wrdata next_cm_voltage.txt vxp vxn ixp ixn
let vxp = v(xp8)
let vxn = v(xn8)
let ixp = i(vinjp8)
let ixn = i(vinjn8)
wrdata flash_cm_voltage.txt vxp vxn ixp ixn
alter @vinjp3[acmag]=0
alter @vinjp3[acphase]=0
alter @iinjp3[acmag]=0.5
alter @iinjp3[acphase]=0
alter @vinjn3[acmag]=0
alter @vinjn3[acphase]=0
alter @iinjn3[acmag]=0.5
alter @iinjn3[acphase]=0
alter @vinjp8[acmag]=0
alter @vinjp8[acphase]=0
alter @iinjp8[acmag]=0.5
alter @iinjp8[acphase]=0
alter @vinjn8[acmag]=0
alter @vinjn8[acphase]=0
alter @iinjn8[acmag]=0.5
alter @iinjn8[acphase]=0
ac dec 20 10 10g
let vxp = v(xp3)
let vxn = v(xn3)
let ixp = i(vinjp3)
let ixn = i(vinjn3)
wrdata next_cm_current.txt vxp vxn ixp ixn
let vxp = v(xp8)
let vxn = v(xn8)
let ixp = i(vinjp8)
let ixn = i(vinjn8)
wrdata flash_cm_current.txt vxp vxn ixp ixn

* GAIN AGAINST OUTPUT DIFFERENCE
* the held output difference is stepped over +-0.3 V a side
alter @vinjp3[acmag]=0.5
alter @vinjp3[acphase]=0
alter @iinjp3[acmag]=0
alter @iinjp3[acphase]=0
alter @vinjn3[acmag]=0.5
alter @vinjn3[acphase]=180
alter @iinjn3[acmag]=0
alter @iinjn3[acphase]=180
alter @vinjp8[acmag]=0.5
alter @vinjp8[acphase]=0
alter @iinjp8[acmag]=0
alter @iinjp8[acphase]=0
alter @vinjn8[acmag]=0.5
alter @vinjn8[acphase]=180
alter @iinjn8[acmag]=0
alter @iinjn8[acphase]=180
echo "shift_v out_v in_v" > gain_sweep.txt
foreach shift -0.3 -0.27 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.27 0.3
  let opposite = -($shift)
  alter vshiftp3 dc = $&opposite
  alter vshiftn3 dc = $shift
  ac lin 1 10 10
  let out_v = mag(v(op3)-v(on3))
  let in_v = mag(v(inp3)-v(inn3))
  echo "$shift $&out_v $&in_v" >> gain_sweep.txt
end
.endc

.end
