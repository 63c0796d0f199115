model noise: OTA noise of stages 1 to 3 in amplify, as the next stage samples it
* Each OTA closes its loop through Cf, with Cs on VCM and the next stage's
* sampling capacitors and the latch, buffer and wire loads on its outputs, as
* in its loop-gain bench. The held-charge resistors are made silent, because
* the charge that they stand in for is counted as kT/C.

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
xota1 inp1 inn1 xp1 xn1 cmc1 cmref1 ibias1 avdd1 0 adc_ota1
xcmfb1 xp1 xn1 cmc1 vcm cmref1 pr prb pt ptb 0 avdd1 avdd1 0 adc_cmfb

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

* STAGE 2
vsupply2 avdd2 0 {vdd}
xbias2 avdd2 0 ibias2 ibx2_2 ibx2_3 ibx2_9 ibx2_10 adc_bias
xota2 inp2 inn2 xp2 xn2 cmc2 cmref2 ibias2 avdd2 0 adc_ota2
xcmfb2 xp2 xn2 cmc2 vcm cmref2 pr prb pt ptb 0 avdd2 avdd2 0 adc_cmfb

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

* STAGE 3, NEXT STAGE LOAD
vsupply3 avdd3 0 {vdd}
xbias3 avdd3 0 ibx3_1 ibx3_2 ibias3 ibx3_9 ibx3_10 adc_bias
xotabias3 ibias3 pbias3 pcasc3 ncasc3 cmref3 avdd3 0 adc_ota3_bias
xota3 inp3 inn3 xp3 xn3 cmc3 ibias3 pbias3 pcasc3 ncasc3 avdd3 0 adc_ota3
xcmfb3 xp3 xn3 cmc3 vcm cmref3 pr prb pt ptb 0 avdd3 avdd3 0 adc_cmfb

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
rholdp1 xp1 shiftp1 1e12 noisy=0
vshiftp1 shiftp1 inn1 0
rholdn1 xn1 shiftn1 1e12 noisy=0
vshiftn1 shiftn1 inp1 0
ehold1 cmhold1 0 vol='(v(xp1)+v(xn1))/2+v(cmref1)-v(vcm)'
rhold1 cmc1 cmhold1 1e9 noisy=0
rholdp2 xp2 shiftp2 1e12 noisy=0
vshiftp2 shiftp2 inn2 0
rholdn2 xn2 shiftn2 1e12 noisy=0
vshiftn2 shiftn2 inp2 0
ehold2 cmhold2 0 vol='(v(xp2)+v(xn2))/2+v(cmref2)-v(vcm)'
rhold2 cmc2 cmhold2 1e9 noisy=0
rholdp3 xp3 shiftp3 1e12 noisy=0
vshiftp3 shiftp3 inn3 0
rholdn3 xn3 shiftn3 1e12 noisy=0
vshiftn3 shiftn3 inp3 0
ehold3 cmhold3 0 vol='(v(xp3)+v(xn3))/2+v(cmref3)-v(vcm)'
rhold3 cmc3 cmhold3 1e9 noisy=0

* NOISE INPUT
* .noise needs an input source; only the output noise is read
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

* CAPACITOR UNIT
* one MIM unit as the MDACs draw it, for kT/C
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse

ac lin 1 1meg 1meg
let unit_capacitance_f = abs(imag(i(vunit)))/(2*pi*1meg)
echo "unit_capacitance_f = $&unit_capacitance_f"

* OUTPUT NOISE
* integrated from 10 kHz, well below the 5 MHz sampling rate, to 10 GHz
foreach stage 1 2 3
  noise v(xp$stage,xn$stage) vnoise_in dec 20 10k 10g
  let ota_noise_v = onoise_total
  echo "ota_noise_v_$stage = $&ota_noise_v"
end
.endc
.end
