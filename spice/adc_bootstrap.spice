.subckt adc_bootstrap vin outs outf ph phb avdd avss

* SAMPLING SWITCHES
xsw_s vin gate outs avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw_f vin gate outf avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* BOOST CAPACITOR
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; about 0.5 pF, eight times the gate load
xchg avdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; own well at top
xbot bot phb avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* TRACK: CAPACITOR ACROSS GATE AND SOURCE
xin vin gate bot avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtop gate gp top top sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; own well at top
xgp_kick gp ph bot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgp_hold gp gate bot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgp_up gp_up ph avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* gp follows the bottom plate below avss for a moment as tracking starts, and this
* device keeps that dip off the pull-up's drain
xgp_series gp avss gp_up avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* GATE DISCHARGE
* The gate is returned to the capacitor's bottom plate, not to avss, and the series
* device with its gate at avdd takes the boost voltage, so no device sees vin plus avdd.
xdis_series gate avdd dis_mid avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdis dis_mid phb bot avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends adc_bootstrap
