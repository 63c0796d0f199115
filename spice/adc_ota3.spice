.subckt adc_ota3 inp inn outp outn cmc nbias pbias pcasc ncasc avdd avss

* INPUT PAIR
* L 0.5 gives gm/ID near 20 at 8.8 um2 of gate a side. The pair's own output
* resistance matters little in a folded cascode that needs only 60 dB.
xm1 fold_n inp tail avss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98 m=8 mult=8
xm2 fold_p inn tail avss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98 m=8 mult=8

* TAIL
* 32 units of about 0.9 uA each, mirrored from the shared reference
xm_tail tail nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32

* FOLDING SOURCES
* Each unit carries five tail units' current, so a side of eight carries 1.25
* times the whole tail and no cascode cuts off on a full-scale step. L 1 keeps
* the load on the shared pbias line near 1 pF an OTA.
xm_source_n fold_n pbias avdd avdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 as=1.885 ad=1.885 ps=13.58 pd=13.58 m=8 mult=8
xm_source_p fold_p pbias avdd avdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 as=1.885 ad=1.885 ps=13.58 pd=13.58 m=8 mult=8

* CASCODES
xm3 outn pcasc fold_n avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=8 mult=8
xm4 outp pcasc fold_p avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=8 mult=8
xm5 outn ncasc sink_n avss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=8 mult=8
xm6 outp ncasc sink_p avss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=8 mult=8

* COMMON-MODE CONTROLLED SINKS
xm_sink_n sink_n cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8
xm_sink_p sink_p cmc avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8

.ends
