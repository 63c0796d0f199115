.subckt adc_subadc inp inn tp tn stb pa test tdh tdl h l dp dpb dz dzb dn dnb dvdd dvss

* COMPARATORS
xhigh inp inn tp tn stb high high_b ready_high dvdd dvss adc_latch  ; +Vref/4
xlow inp inn tn tp stb low low_b ready_low dvdd dvss adc_latch     ; -Vref/4

* TEST FORCE
xforce_h high tdh test dvss dvss dvdd dvdd h sky130_fd_sc_hd__mux2_1
xforce_l low tdl test dvss dvss dvdd dvdd l sky130_fd_sc_hd__mux2_1

* DAC ENABLE
xready ready_high ready_low test dvss dvss dvdd dvdd ready sky130_fd_sc_hd__a21o_1
xenable pa ready dvss dvss dvdd dvdd enable sky130_fd_sc_hd__and2_1

* DECODE
* h wins over l, so h = 1, l = 0 selects +1 as the logic reads it
xh_n h dvss dvss dvdd dvdd h_n sky130_fd_sc_hd__inv_1
xl_n l dvss dvss dvdd dvdd l_n sky130_fd_sc_hd__inv_1
xplus enable h dvss dvss dvdd dvdd dpb sky130_fd_sc_hd__nand2_1
xzero enable h_n l dvss dvss dvdd dvdd dzb sky130_fd_sc_hd__nand3_1
xminus enable h_n l_n dvss dvss dvdd dvdd dnb sky130_fd_sc_hd__nand3_1

* SELECT DRIVERS
* The NAND outputs drive the PMOS gates directly. Each select carries about
* 50 fF of transmission gates, so single-stage cells are enough and keep the
* converter's device count down.
xdp dpb dvss dvss dvdd dvdd dp sky130_fd_sc_hd__inv_2
xdz dzb dvss dvss dvdd dvdd dz sky130_fd_sc_hd__inv_2
xdn dnb dvss dvss dvdd dvdd dn sky130_fd_sc_hd__inv_2

.ends adc_subadc
