.subckt adc_bias avdd avss ib1 ib2 ib3 ibt1 ibt2

* BETA MULTIPLIER CORE
* K = 4 as four separate units of the reference device
xn1 ngate ngate avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2a pgate ngate nsrc avss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2b pgate ngate nsrc avss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2c pgate ngate nsrc avss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2d pgate ngate nsrc avss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr1 nsrc avss avss sky130_fd_pr__res_high_po_0p35 l=7.8 ; sets 10 uA at tt

* CORE PMOS MIRROR
* Low-voltage cascode, so the diode is taken from below the right cascode and
* every main device sits at the same drain voltage as the outputs.
xp1 left_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp1c ngate pcasc left_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp2 right_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp2c pgate pcasc right_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* CASCODE BIAS
xnb pcasc ngate avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; quarter of the core current
xpb pcasc pcasc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; leaves about 0.28 V across the main devices

* START-UP
* The weak pull-up holds the kick device on only while ngate is low. Once the core
* runs, sense sits at a few tens of mV and the kick device is reverse biased.
* The sense device is of the core's own type and length, so it takes sense low only
* once the core carries a good part of its current. An lvt sense device let go with
* the core still near zero, which then crept up for several microseconds.
xsu_pull sense avss avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; about 1 uA
xsu_sense sense ngate avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsu_kick avdd sense ngate avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT MIRRORS
xp_ib1 ib1_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpc_ib1 ib1 pcasc ib1_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_ib2 ib2_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpc_ib2 ib2 pcasc ib2_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_ib3 ib3_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpc_ib3 ib3 pcasc ib3_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_ibt1 ibt1_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpc_ibt1 ibt1 pcasc ibt1_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_ibt2 ibt2_mid pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpc_ibt2 ibt2 pcasc ibt2_mid avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends adc_bias
