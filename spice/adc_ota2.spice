.subckt adc_ota2 inp inn outp outn cmc cmref ibias avdd avss

* INPUT PAIR
xm1 fold_n inp tail avss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=1 as=5.075 ad=5.075 ps=35.58 pd=35.58 ; OTA1 pair scaled by 4/8 at the same gm/ID
xm2 fold_p inn tail avss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=1 as=5.075 ad=5.075 ps=35.58 pd=35.58

* TAIL
* Eight units in one instance and one more in the replica, so that the replica
* current is exact. m repeats the unit and mult gives the eight units' mismatch.
xm_tail tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58 m=8 mult=8

* FOLDING SOURCES
xm_source_n fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58 m=4 mult=4
xm_source_p fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58 m=4 mult=4

* CASCODES
xm3 outn pcasc fold_n avdd sky130_fd_pr__pfet_01v8 w=55 l=0.75 as=15.95 ad=15.95 ps=110.58 pd=110.58
xm4 outp pcasc fold_p avdd sky130_fd_pr__pfet_01v8 w=55 l=0.75 as=15.95 ad=15.95 ps=110.58 pd=110.58
xm5 outn ncasc sink_n avss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm6 outp ncasc sink_p avss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* COMMON-MODE CONTROLLED SINKS
xm_sink_n sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
xm_sink_p sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4

* BIAS
xm7 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm8 pbias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm9 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=28.8 l=2 as=8.352 ad=8.352 ps=58.18 pd=58.18
xm10 pcasc ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm11 pcasc_drop pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 as=0.754 ad=0.754 ps=5.78 pd=5.78 ; runs in triode and sets about 0.25 V across the folding sources
xm12 pcasc pcasc pcasc_drop avdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.75 as=7.975 ad=7.975 ps=55.58 pd=55.58
xm13 ncasc pbias avdd avdd sky130_fd_pr__pfet_01v8 w=28.8 l=2 as=8.352 ad=8.352 ps=58.18 pd=58.18
xm14 ncasc ncasc ncasc_drop avss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm15 ncasc_drop ncasc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; runs in triode and sets about 0.3 V across the sinks

* COMMON-MODE REPLICA
xm16 replica_fold pbias avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58
xm17 replica_fold ncasc replica_tail avss sky130_fd_pr__nfet_01v8_lvt w=4.375 l=1 as=1.2687 ad=1.2687 ps=9.33 pd=9.33
xm18 replica_tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm19 cmref pcasc replica_fold avdd sky130_fd_pr__pfet_01v8 w=13.75 l=0.75 as=3.9875 ad=3.9875 ps=28.08 pd=28.08
xm20 cmref ncasc replica_sink avss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm21 replica_sink cmref avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
