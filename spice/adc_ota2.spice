.subckt adc_ota2 inp inn outp outn cmc cmref ibias avdd avss

* INPUT PAIR
xm1 fold_n inp tail avss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.5 as=10.15 ad=10.15 ps=70.58 pd=70.58 ; same gate area as 17.5/1, so the feedback factor holds, and gm/ID 22 at tt
xm2 fold_p inn tail avss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.5 as=10.15 ad=10.15 ps=70.58 pd=70.58

* TAIL
* Every current of the OTA is a count of two units, an nfet 1/0.5 and a pfet
* 2/2, so that the ratios hold in one model bin at every corner. m repeats the
* unit and mult gives the units' mismatch.
xm_tail tail ibias avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=20 mult=20

* FOLDING SOURCES
* A pfet unit carries a third of an nfet unit, so 80 pfet units a side against
* 20 nfet units in the tail give 4/3 of the tail current a side. The cascode of
* the side that takes the whole tail still carries a third of it on a
* full-scale step.
xm_source_n fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=80 mult=80
xm_source_p fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=80 mult=80

* CASCODES
xm3 outn pcasc fold_n avdd sky130_fd_pr__pfet_01v8 w=120 l=0.75 as=34.8 ad=34.8 ps=240.58 pd=240.58 ; Vdsat 0.1 V at ss_hot, so it stays saturated with the top output at 1.2 V
xm4 outp pcasc fold_p avdd sky130_fd_pr__pfet_01v8 w=120 l=0.75 as=34.8 ad=34.8 ps=240.58 pd=240.58
xm5 outn ncasc sink_n avss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; 0.7 uA/um at the 34 uA of the output branch, low Vdsat for the bottom output at 0.6 V
xm6 outp ncasc sink_p avss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58

* COMMON-MODE CONTROLLED SINKS
xm_sink_n sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=10 mult=10
xm_sink_p sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=10 mult=10

* BIAS
* 2 uA a branch
xm7 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=5 mult=5 ; five units share the 10 uA of ib2
xm8 pbias ibias avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm9 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3
xm10 pcasc ibias avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm11 pcasc_drop pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; runs in triode and sets 0.2 to 0.32 V across the folding sources
xm12 pcasc pcasc pcasc_drop avdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.75 as=2.175 ad=2.175 ps=15.58 pd=15.58
xm13 ncasc pbias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3
xm14 ncasc ncasc ncasc_drop avss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm15 ncasc_drop ncasc avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; runs in triode and sets 0.24 to 0.37 V across the sinks

* COMMON-MODE REPLICA
* a tenth of one side: eight pfet units, one tail unit, one sink unit
xm16 replica_fold pbias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8
xm17 replica_fold ncasc replica_tail avss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm18 replica_tail ibias avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm19 cmref pcasc replica_fold avdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm20 cmref ncasc replica_sink avss sky130_fd_pr__nfet_01v8 w=4.8 l=1 as=1.392 ad=1.392 ps=10.18 pd=10.18
xm21 replica_sink cmref avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
