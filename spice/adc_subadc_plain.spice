.subckt adc_subadc_plain inp inn tp tn stb pa h l dp dpb dz dzb dn dnb dvdd dvss

* COMPARATORS
xhigh inp inn tp tn stb h high_b ready_high dvdd dvss adc_latch    ; +Vref/4
xlow inp inn tn tp stb l low_b ready_low dvdd dvss adc_latch       ; -Vref/4

* DAC ENABLE
xenable pa ready_high ready_low dvss dvss dvdd dvdd enable sky130_fd_sc_hd__and3_1

* DECODE
* h wins over l, so h = 1, l = 0 selects +1 as the logic reads it
xh_n h dvss dvss dvdd dvdd h_n sky130_fd_sc_hd__inv_1
xl_n l dvss dvss dvdd dvdd l_n sky130_fd_sc_hd__inv_1
xplus enable h dvss dvss dvdd dvdd dpb sky130_fd_sc_hd__nand2_1
xzero enable h_n l dvss dvss dvdd dvdd dzb sky130_fd_sc_hd__nand3_1
xminus enable h_n l_n dvss dvss dvdd dvdd dnb sky130_fd_sc_hd__nand3_1

* SELECT DRIVERS
* the two fingers of an inv_2, each pair drawn as one device of two units
xdp_n dp dpb dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2 mult=2
xdp_p dp dpb dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
xdz_n dz dzb dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2 mult=2
xdz_p dz dzb dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
xdn_n dn dnb dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2 mult=2
xdn_p dn dnb dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2

.ends adc_subadc_plain
