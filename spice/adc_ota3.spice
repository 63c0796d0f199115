.subckt adc_ota3 inp inn outp outn cmc cmref ibias avdd avss

* INPUT PAIR
xm1 fold_n inp tail avss sky130_fd_pr__nfet_01v8_lvt w=8.75 l=1 as=2.5375 ad=2.5375 ps=18.08 pd=18.08 ; OTA1 pair scaled by 2/8 at the same gm/ID
xm2 fold_p inn tail avss sky130_fd_pr__nfet_01v8_lvt w=8.75 l=1 as=2.5375 ad=2.5375 ps=18.08 pd=18.08

* TAIL
* Four units in one instance and one more in the replica, so that the replica
* current is exact. m repeats the unit and mult gives the four units' mismatch.
xm_tail tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58 m=4 mult=4

* FOLDING SOURCES
xm_source_n fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58 m=2 mult=2
xm_source_p fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58 m=2 mult=2

* CASCODES
xm3 outn pcasc fold_n avdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.75 as=7.975 ad=7.975 ps=55.58 pd=55.58
xm4 outp pcasc fold_p avdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.75 as=7.975 ad=7.975 ps=55.58 pd=55.58
xm5 outn ncasc sink_n avss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm6 outp ncasc sink_p avss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* COMMON-MODE CONTROLLED SINKS
xm_sink_n sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
xm_sink_p sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2

* BIAS
xm7 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm8 pbias ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm9 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 as=4.176 ad=4.176 ps=29.38 pd=29.38
xm10 pcasc ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm11 pcasc_drop pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; runs in triode and sets about 0.25 V across the folding sources
xm12 pcasc pcasc pcasc_drop avdd sky130_fd_pr__pfet_01v8 w=13.75 l=0.75 as=3.9875 ad=3.9875 ps=28.08 pd=28.08
xm13 ncasc pbias avdd avdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 as=4.176 ad=4.176 ps=29.38 pd=29.38
xm14 ncasc ncasc ncasc_drop avss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm15 ncasc_drop ncasc avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; runs in triode and sets about 0.3 V across the sinks

* COMMON-MODE REPLICA
xm16 replica_fold pbias avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58
xm17 replica_fold ncasc replica_tail avss sky130_fd_pr__nfet_01v8_lvt w=4.375 l=1 as=1.2687 ad=1.2687 ps=9.33 pd=9.33
xm18 replica_tail ibias avss avss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm19 cmref pcasc replica_fold avdd sky130_fd_pr__pfet_01v8 w=13.75 l=0.75 as=3.9875 ad=3.9875 ps=28.08 pd=28.08
xm20 cmref ncasc replica_sink avss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm21 replica_sink cmref avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
