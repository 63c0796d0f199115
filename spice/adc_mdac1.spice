.subckt adc_mdac1 vinp vinn outp outn phs phsb phd phdb pha phab dp dpb dz dzb dn dnb refp refn vcm rst rstb ibias avdd avss

* BOOTSTRAPPED SAMPLING
* one boosted gate a side, one switch each for Cs and Cf
xbsp vinp csp cfp phd phdb avdd avss adc_bootstrap
xbsn vinn csn cfn phd phdb avdd avss adc_bootstrap

* SAMPLING CAPACITORS
* 4 x 0.25 pF units for each of Cs and Cf, top plate on the summing node
xcsp1 sump csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 sump csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 sump csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 sump csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp1 sump cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp2 sump cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp3 sump cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp4 sump cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 sumn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 sumn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 sumn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 sumn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn1 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn2 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn3 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn4 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* TOP-PLATE RESET
* lvt gate sized at ss_cold: about 0.4 kohm on 2 pF at 0.9 V
xmtpn sump phs vcm avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmtpp sump phsb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmtnn sumn phs vcm avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmtnp sumn phsb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* OUTPUT SHORT IN SAMPLING
* keeps the OTA out of saturation while its inputs are reset
xmosn outp phs outn avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmosp outp phsb outn avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* CF FLIP
* Closed from the end of sampling until sampling starts again, so the residue
* holds through the phase gap while the next stage's comparators decide.
* inside the feedback loop, so kept near 0.3 kohm at ss_cold
xmfpn cfp phdb outp avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmfpp cfp phd outp avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmfnn cfn phdb outn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmfnp cfn phd outn avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* REFERENCE DAC
* dp: Cs to REFP on the plus side, dz: both to VCM, dn: Cs to REFN on the plus side
xmdppn csp dp refp avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdppp csp dpb refp avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmdzpn csp dz vcm avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdzpp csp dzb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmdnpn csp dn refn avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdnpp csp dnb refn avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmdpnn csn dp refn avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdpnp csn dpb refn avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmdznn csn dz vcm avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdznp csn dzb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmdnnn csn dn refp avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmdnnp csn dnb refp avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58

* AMPLIFIER
* the plus-side summing node drives the inverting input
xota sumn sump outp outn cmc cmref ibias avdd avss adc_ota1
xcmfb outp outn cmc vcm cmref phs phsb pha phab rst rstb avdd avss adc_cmfb
.ends
