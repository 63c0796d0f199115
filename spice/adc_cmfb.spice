.subckt adc_cmfb outp outn cmc vcm cmref pr prb pt ptb rst rstb avdd avss

* SENSING CAPACITORS
* 100 fF a side keeps the added load small beside the 0.25 pF stages
xcs_p outp cmc sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_n outn cmc sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* REFRESH CAPACITORS
* Half the sensing size, so the common mode walks to its target within a few periods
xcr_p refresh_out_p refresh_cm_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_n refresh_out_n refresh_cm_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* REFRESH SWITCHES
* Minimum lvt gates give about 10 kohm at ss_cold, a 0.5 ns time constant on 50 fF
xmr1 refresh_out_p pr vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr2 refresh_out_p prb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr3 refresh_cm_p pr cmref avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr4 refresh_cm_p prb cmref avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr5 refresh_out_n pr vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr6 refresh_out_n prb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr7 refresh_cm_n pr cmref avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr8 refresh_cm_n prb cmref avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TRANSFER SWITCHES
xmt1 refresh_out_p pt outp avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt2 refresh_out_p ptb outp avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt3 refresh_cm_p pt cmc avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt4 refresh_cm_p ptb cmc avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt5 refresh_out_n pt outn avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt6 refresh_out_n ptb outn avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt7 refresh_cm_n pt cmc avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt8 refresh_cm_n ptb cmc avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58


* START ON RESET
* While rst is high the outputs sit at vcm and the control node at cmref, so the
* sensing capacitors hold their settled charge from the operating point on.
* The output clamps are transmission gates, because OTA1 drives its residue into
* them during reset, and a lone nfet gives way upwards and lifts the common mode.
xms1n outp rst vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms1p outp rstb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xms2n outn rst vcm avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms2p outn rstb vcm avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xms3 cmc rst cmref avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; standard threshold, so little leaks into cmc once rst falls

.ends
