.subckt adc_latch inp inn refp refn clk q qb rdy dvdd dvss

* TAIL
xtail tail clk dvss dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* INPUT PAIRS
* 2 um2 each keeps the Vth mismatch of the four inputs near 3 mV sigma each
xin_p drain_p inp tail dvss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin_n drain_n inn tail dvss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xref_n drain_p refn tail dvss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xref_p drain_n refp tail dvss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* REGENERATION
* longer than minimum so that their own mismatch stays small against the input pairs
xcross_np out_p out_n drain_p dvss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcross_nn out_n out_p drain_n dvss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcross_pp out_p out_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcross_pn out_n out_p dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* RESET
xreset_op out_p clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset_on out_n clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset_dp drain_p clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset_dn drain_n clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xequal out_p clk out_n dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* READY AND HOLD
* one inverter on each side keeps the regeneration loads equal
xsense_p out_p dvss dvss dvdd dvdd set sky130_fd_sc_hd__inv_1
xsense_n out_n dvss dvss dvdd dvdd clear sky130_fd_sc_hd__inv_1
xready set clear dvss dvss dvdd dvdd rdy sky130_fd_sc_hd__or2_1
xhold_q clear qb dvss dvss dvdd dvdd q sky130_fd_sc_hd__nor2_1
xhold_qb set q dvss dvss dvdd dvdd qb sky130_fd_sc_hd__nor2_1

.ends adc_latch
