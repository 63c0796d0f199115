.subckt adc_tbuf inp out en ibias avdd avss

* ENABLE
* Low en opens the bias input, grounds the mirror gates and pulls the output gate to
* avdd, so both output devices are off and the output floats.
xen_p enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xen_n enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xen_pass ibias en nbias avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xen_bias nbias enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xen_stage2 first en avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIAS
xdiode nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58 ; long L for the gain into 1 Mohm
xtail tail nbias avss avss sky130_fd_pr__nfet_01v8 w=160 l=4 as=46.4 ad=46.4 ps=320.58 pd=320.58

* INPUT PAIR
* The inverting input is the output. The gate area is kept small because the input
* hangs on a stage-1 OTA output (about 30 fF at 1 MHz).
xin_p first inp tail avss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.8 as=6.96 ad=6.96 ps=48.58 pd=48.58
xin_n mirror out tail avss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.8 as=6.96 ad=6.96 ps=48.58 pd=48.58

* LOAD
xld_d mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; wide, so the mirror node leaves the pair room at 1.1 V
xld_o first mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58

* OUTPUT STAGE
xout out first avdd avdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 as=69.6 ad=69.6 ps=480.58 pd=480.58 ; low saturation voltage for a 1.1 V output at 1.7 V
xsink out nbias avss avss sky130_fd_pr__nfet_01v8 w=960 l=4 as=278.4 ad=278.4 ps=1920.58 pd=1920.58 ; 12 times the bias, 120 uA

* COMPENSATION
xcc first zero sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 9.8 pF, unity gain near 4 MHz into 10 pF
xrz zero out avss sky130_fd_pr__res_high_po_0p35 l=1
.ends adc_tbuf
