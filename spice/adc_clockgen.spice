.subckt adc_clockgen phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd dvss

* PHASE 1 INPUT
xin1 phi1 dvss dvss dvdd dvdd in1 sky130_fd_sc_hd__buf_4

* PHASE 1 TOP PLATE
* Each driver is the finger pair of the kit's inv cell of the same strength
* (0.65 and 1 um at L 0.15) as one instance of N units. This keeps the cell's
* drive and cuts the converter's transistor count by about 200.
* Eight units a line drive the 0.7 pF of gates and wire that a line carries in
* the core. Five inv_16 in parallel gave 0.45 ns into 1.5 pF but tripled the
* transistors of the whole converter.
xpre1_n pre1 in1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=4 mult=4
xpre1_p pre1 in1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xtop1a_n p1 pre1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xtop1a_p p1 pre1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xtop_b1a_n p1b in1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=12 mult=12 ; twelve units carry the drawn stage 1's wiring, since the strobe follows this edge
xtop_b1a_p p1b in1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=12 mult=12

* PHASE 1 BOTTOM PLATE
* Five delay cells hold the bottom plates closed until the strobed latches
* have decided, so the disturbance of the opening switches reaches no decision.
xdelay1a in1 dvss dvss dvdd dvdd delay1a sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1b delay1a dvss dvss dvdd dvdd delay1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1c delay1b dvss dvss dvdd dvdd delay1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1d delay1c dvss dvss dvdd dvdd delay1d sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1e delay1d dvss dvss dvdd dvdd late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate1 late1 dvss dvss dvdd dvdd bottom1 sky130_fd_sc_hd__buf_4
xpred1_n pred1 bottom1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=4 mult=4
xpred1_p pred1 bottom1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xbottom1a_n p1d pred1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xbottom1a_p p1d pred1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xbottom_b1a_n p1db bottom1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xbottom_b1a_p p1db bottom1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8

* PHASE 1 STROBE
* Sensed on the loaded top-plate lines themselves, so the latches fire only
* once both halves of every top-plate switch are off, at any load and corner.
xhold1 p1 p1b dvss dvss dvdd dvdd hold1 sky130_fd_sc_hd__or2b_4
xs1_n s1 hold1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=16 mult=16 ; four units gave 2 ns strobe edges at ss_cold and wrong decisions
xs1_p s1 hold1 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16

* PHASE 2 INPUT
xin2 phi2 dvss dvss dvdd dvdd in2 sky130_fd_sc_hd__buf_4

* PHASE 2 TOP PLATE
xpre2_n pre2 in2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=4 mult=4
xpre2_p pre2 in2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xtop2a_n p2 pre2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xtop2a_p p2 pre2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xtop_b2a_n p2b in2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xtop_b2a_p p2b in2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8

* PHASE 2 BOTTOM PLATE
xdelay2a in2 dvss dvss dvdd dvdd delay2a sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2b delay2a dvss dvss dvdd dvdd delay2b sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2c delay2b dvss dvss dvdd dvdd delay2c sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2d delay2c dvss dvss dvdd dvdd delay2d sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2e delay2d dvss dvss dvdd dvdd late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate2 late2 dvss dvss dvdd dvdd bottom2 sky130_fd_sc_hd__buf_4
xpred2_n pred2 bottom2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=4 mult=4
xpred2_p pred2 bottom2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xbottom2a_n p2d pred2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xbottom2a_p p2d pred2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xbottom_b2a_n p2db bottom2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=8 mult=8
xbottom_b2a_p p2db bottom2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8

* PHASE 2 STROBE
xhold2 p2 p2b dvss dvss dvdd dvdd hold2 sky130_fd_sc_hd__or2b_4
xs2_n s2 hold2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=16 mult=16
xs2_p s2 hold2 dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16

* LOGIC CLOCK
xclk phi1 dvss dvss dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

.ends adc_clockgen
