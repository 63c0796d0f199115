.subckt adc_ota3_bias nbias pbias pcasc ncasc cmref avdd avss

* TAIL REFERENCE
* The leg from adc_bias enters at nbias. Eleven tail units on its 10 uA set
* the unit current t near 0.91 uA.
xm_reference nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=11 mult=11

* FOLDING-SOURCE BIAS
* One folding unit on five tail units carries exactly 5t. Its gate is taken
* below two cascode units, so its drain sits where the OTA's folding nodes do.
xm_pbias_sink pbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=5 mult=5
xm_pbias_casc pbias pcasc pbias_mid avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=2 mult=2
xm_pbias pbias_mid pbias avdd avdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 as=1.885 ad=1.885 ps=13.58 pd=13.58

* PMOS CASCODE BIAS
* One cascode unit as the diode at its balanced current of 3t. The triode
* device above it sets about 0.25 V across the folding sources.
xm_pcasc_sink pcasc nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=3 mult=3
xm_pcasc_drop pcasc_drop pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm_pcasc pcasc pcasc pcasc_drop avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* NMOS CASCODE BIAS
* one folding unit into two cascode units; the triode device sets about 0.3 V across the sinks
xm_ncasc_source ncasc pbias avdd avdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 as=1.885 ad=1.885 ps=13.58 pd=13.58
xm_ncasc ncasc ncasc ncasc_drop avss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=2 mult=2
xm_ncasc_drop ncasc_drop ncasc avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58

* COMMON-MODE REPLICA
* One eighth of an OTA half, one unit of each array, at the OTA's own current density
xm_replica_source replica_fold pbias avdd avdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 as=1.885 ad=1.885 ps=13.58 pd=13.58
xm_replica_input replica_fold ncasc replica_tail avss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
xm_replica_tail replica_tail nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
xm_replica_pcasc cmref pcasc replica_fold avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm_replica_ncasc cmref ncasc replica_sink avss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm_replica_sink replica_sink cmref avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* LINE DECOUPLING
* Six OTAs in alternate phases share these lines, so each carries about 1 pF
xc_nbias nbias avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_pbias avdd pbias sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_pcasc avdd pcasc sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_ncasc ncasc avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_cmref cmref avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends
