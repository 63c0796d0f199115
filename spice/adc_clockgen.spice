.subckt adc_clockgen phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd dvss

* PHASE 1 INPUT
xin1 phi1 dvss dvss dvdd dvdd in1 sky130_fd_sc_hd__buf_4

* PHASE 1 TOP PLATE
* One inv_8 a line drives the 0.7 pF of gates and wire that a line carries in
* the core. Five inv_16 in parallel gave 0.45 ns into 1.5 pF but tripled the
* transistors of the whole converter.
xpre1 in1 dvss dvss dvdd dvdd pre1 sky130_fd_sc_hd__inv_4
xtop1a pre1 dvss dvss dvdd dvdd p1 sky130_fd_sc_hd__inv_8
xtop_b1a in1 dvss dvss dvdd dvdd p1b sky130_fd_sc_hd__inv_8

* PHASE 1 BOTTOM PLATE
* Five delay cells hold the bottom plates closed until the strobed latches
* have decided, so the disturbance of the opening switches reaches no decision.
xdelay1a in1 dvss dvss dvdd dvdd delay1a sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1b delay1a dvss dvss dvdd dvdd delay1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1c delay1b dvss dvss dvdd dvdd delay1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1d delay1c dvss dvss dvdd dvdd delay1d sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay1e delay1d dvss dvss dvdd dvdd late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate1 late1 dvss dvss dvdd dvdd bottom1 sky130_fd_sc_hd__buf_4
xpred1 bottom1 dvss dvss dvdd dvdd pred1 sky130_fd_sc_hd__inv_4
xbottom1a pred1 dvss dvss dvdd dvdd p1d sky130_fd_sc_hd__inv_8
xbottom_b1a bottom1 dvss dvss dvdd dvdd p1db sky130_fd_sc_hd__inv_8

* PHASE 1 STROBE
* Sensed on the loaded top-plate lines themselves, so the latches fire only
* once both halves of every top-plate switch are off, at any load and corner.
xhold1 p1 p1b dvss dvss dvdd dvdd hold1 sky130_fd_sc_hd__or2b_4
xs1 hold1 dvss dvss dvdd dvdd s1 sky130_fd_sc_hd__inv_16 ; an inv_4 gave 2 ns strobe edges at ss_cold and wrong decisions

* PHASE 2 INPUT
xin2 phi2 dvss dvss dvdd dvdd in2 sky130_fd_sc_hd__buf_4

* PHASE 2 TOP PLATE
* One inv_8 a line drives the 0.7 pF of gates and wire that a line carries in
* the core. Five inv_16 in parallel gave 0.45 ns into 1.5 pF but tripled the
* transistors of the whole converter.
xpre2 in2 dvss dvss dvdd dvdd pre2 sky130_fd_sc_hd__inv_4
xtop2a pre2 dvss dvss dvdd dvdd p2 sky130_fd_sc_hd__inv_8
xtop_b2a in2 dvss dvss dvdd dvdd p2b sky130_fd_sc_hd__inv_8

* PHASE 2 BOTTOM PLATE
xdelay2a in2 dvss dvss dvdd dvdd delay2a sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2b delay2a dvss dvss dvdd dvdd delay2b sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2c delay2b dvss dvss dvdd dvdd delay2c sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2d delay2c dvss dvss dvdd dvdd delay2d sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2e delay2d dvss dvss dvdd dvdd late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate2 late2 dvss dvss dvdd dvdd bottom2 sky130_fd_sc_hd__buf_4
xpred2 bottom2 dvss dvss dvdd dvdd pred2 sky130_fd_sc_hd__inv_4
xbottom2a pred2 dvss dvss dvdd dvdd p2d sky130_fd_sc_hd__inv_8
xbottom_b2a bottom2 dvss dvss dvdd dvdd p2db sky130_fd_sc_hd__inv_8

* PHASE 2 STROBE
xhold2 p2 p2b dvss dvss dvdd dvdd hold2 sky130_fd_sc_hd__or2b_4
xs2 hold2 dvss dvss dvdd dvdd s2 sky130_fd_sc_hd__inv_16

* LOGIC CLOCK
xclk phi1 dvss dvss dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

.ends adc_clockgen
