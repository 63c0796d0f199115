.subckt adc_mdac3 vinp vinn outp outn phs phsb phd phdb pha phab dp dpb dz dzb dn dnb refp refn vcm rst rstb nbias pbias pcasc ncasc cmref avdd avss

* SAMPLING SWITCHES
* lvt gates sized at ss_cold: about 2 kohm on 0.25 pF
xmispn vinp phd csp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmispp vinp phdb csp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmifpn vinp phd cfp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmifpp vinp phdb cfp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmisnn vinn phd csn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmisnp vinn phdb csn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmifnn vinn phd cfn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmifnp vinn phdb cfn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58

* SAMPLING CAPACITORS
* one 0.25 pF unit for each of Cs and Cf
xcsp1 sump csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp1 sump cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 sumn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn1 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* TOP-PLATE RESET
xmtpn sump phs vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtpp sump phsb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtnn sumn phs vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtnp sumn phsb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT SHORT IN SAMPLING
xmosn outp phs outn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmosp outp phsb outn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* CF FLIP
* Closed from the end of sampling until sampling starts again, so the residue
* holds through the phase gap while the next stage's comparators decide.
xmfpn cfp phdb outp avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmfpp cfp phd outp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmfnn cfn phdb outn avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmfnp cfn phd outn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58

* REFERENCE DAC
xmdppn csp dp refp avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdppp csp dpb refp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdzpn csp dz vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdzpp csp dzb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdnpn csp dn refn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdnpp csp dnb refn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdpnn csn dp refn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdpnp csn dpb refn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdznn csn dz vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdznp csn dzb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdnnn csn dn refp avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdnnp csn dnb refp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* AMPLIFIER
* The plus-side summing node drives the inverting input. The bias lines and
* cmref come from adc_ota3_bias, shared by stages 3 to 8.
xota sumn sump outp outn cmc nbias pbias pcasc ncasc avdd avss adc_ota3
xcmfb outp outn cmc vcm cmref phs phsb pha phab rst rstb avdd avss adc_cmfb
.ends
