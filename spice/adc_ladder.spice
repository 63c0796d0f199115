.subckt adc_ladder refp refn t2 t3 t4 t5 t6 avss

* SEGMENTS
* two 4.9 kohm units a segment keep the string near 78 kohm, under 10 uA at ff_hot
xr1a refn seg1 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr1b seg1 t1 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr2a t1 seg2 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr2b seg2 t2 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr3a t2 seg3 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr3b seg3 t3 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr4a t3 seg4 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr4b seg4 t4 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr5a t4 seg5 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr5b seg5 t5 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr6a t5 seg6 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr6b seg6 t6 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr7a t6 seg7 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr7b seg7 t7 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr8a t7 seg8 avss sky130_fd_pr__res_high_po w=1.41 l=20
xr8b seg8 refp avss sky130_fd_pr__res_high_po w=1.41 l=20

* TAP DECOUPLING
* 2 pF a tap keeps the differential kick of eight latches firing together near 7 mV, back under 0.1 mV before the other phase fires
xc2 t2 avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc3 t3 avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc4 t4 avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc5 t5 avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc6 t6 avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends adc_ladder
