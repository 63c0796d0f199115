.subckt adc_ota1 inp inn outp outn cmc cmref ibias avdd avss

* INPUT PAIR
xm1 fold_n inp tail avss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 as=10.15 ad=10.15 ps=70.58 pd=70.58 ; lvt at L=1, gm/ID 15 (1.65 uA/um, fT 0.8 GHz), gate load about 0.2 pF
xm2 fold_p inn tail avss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 as=10.15 ad=10.15 ps=70.58 pd=70.58

* TAIL
* 16 units, and one more in the replica, so that the replica current is exact
xm_tail0 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; 2.1 uA/um, gm/ID 16, leaves headroom under the pair at ss_cold
xm_tail1 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail2 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail3 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail4 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail5 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail6 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail7 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail8 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail9 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail10 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail11 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail12 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail13 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail14 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm_tail15 tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58

* FOLDING SOURCES
xm_source_n0 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58 ; L=3 at gm/ID 12 (0.23 uA/um), the fold's resistance sets the gain with the top output at 1.2 V
xm_source_n1 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_n2 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_n3 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_n4 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_n5 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_n6 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_n7 fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p0 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p1 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p2 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p3 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p4 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p5 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p6 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm_source_p7 fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58

* CASCODES
xm3 outn pcasc fold_n avdd sky130_fd_pr__pfet_01v8 w=110 l=0.75 as=31.9 ad=31.9 ps=220.58 pd=220.58 ; gm/ID 15, L between the 0.5 and 1 um entries (gm/gds 140 and 450)
xm4 outp pcasc fold_p avdd sky130_fd_pr__pfet_01v8 w=110 l=0.75 as=31.9 ad=31.9 ps=220.58 pd=220.58
xm5 outn ncasc sink_n avss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; about 1 uA/um at L=1, low Vdsat for the bottom output at 0.6 V
xm6 outp ncasc sink_p avss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58

* COMMON-MODE CONTROLLED SINKS
xm_sink_n0 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 2 uA/um at L=1, one unit matches the replica sink
xm_sink_n1 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_n2 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_n3 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_n4 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_n5 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_n6 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_n7 sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p0 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p1 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p2 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p3 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p4 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p5 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p6 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm_sink_p7 sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* BIAS
xm7 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm8 pbias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm9 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=43.2 l=3 as=12.528 ad=12.528 ps=87.58 pd=87.58
xm10 pcasc ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm11 pcasc_drop pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 as=0.754 ad=0.754 ps=5.78 pd=5.78 ; runs in triode and sets about 0.25 V across the folding sources
xm12 pcasc pcasc pcasc_drop avdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.75 as=7.975 ad=7.975 ps=55.58 pd=55.58
xm13 ncasc pbias avdd avdd sky130_fd_pr__pfet_01v8 w=43.2 l=3 as=12.528 ad=12.528 ps=87.58 pd=87.58
xm14 ncasc ncasc ncasc_drop avss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm15 ncasc_drop ncasc avss avss sky130_fd_pr__nfet_01v8 w=1.25 l=2 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 ; runs in triode and sets 0.25 to 0.4 V across the sinks

* COMMON-MODE REPLICA
xm16 replica_fold pbias avdd avdd sky130_fd_pr__pfet_01v8 w=54 l=3 as=15.66 ad=15.66 ps=108.58 pd=108.58
xm17 replica_fold ncasc replica_tail avss sky130_fd_pr__nfet_01v8_lvt w=4.375 l=1 as=1.2687 ad=1.2687 ps=9.33 pd=9.33
xm18 replica_tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm19 cmref pcasc replica_fold avdd sky130_fd_pr__pfet_01v8 w=13.75 l=0.75 as=3.9875 ad=3.9875 ps=28.08 pd=28.08
xm20 cmref ncasc replica_sink avss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm21 replica_sink cmref avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
