.subckt adc_core avdd avss dvdd dvss vinp vinn refp refn vcm phi1 phi2 rst_n test tdh tdl tbuf_en toutp toutn
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* BIAS AND REFERENCES
xbias avdd avss ib1 ib2 ib3 ibt1 ibt2 adc_bias
* stages 3 to 8 share one network on ib3
xbias3 ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_ota3_bias
xladder refp refn t2 t3 t4 t5 t6 avss adc_ladder

* CMFB START
* rst holds every stage's outputs at vcm and its CMFB control node at cmref
xrst rst_n dvss dvss dvdd dvdd rst sky130_fd_sc_hd__inv_1
xrstb rst dvss dvss dvdd dvdd rstb sky130_fd_sc_hd__inv_1

* CLOCKS
xclk phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd dvss adc_clockgen

* PIPELINE
* odd stages sample in phase 1, even stages in phase 2
xsub1 vinp vinn t5 t3 s1 p2 test tdh tdl h1 l1 dp1 dpb1 dz1 dzb1 dn1 dnb1 dvdd dvss adc_subadc
xmdac1 vinp vinn out1p out1n p1 p1b p1d p1db p2 p2b dp1 dpb1 dz1 dzb1 dn1 dnb1 refp refn vcm rst rstb ib1 avdd avss adc_mdac1
xsub2 out1p out1n t5 t3 s2 p1 h2 l2 dp2 dpb2 dz2 dzb2 dn2 dnb2 dvdd dvss adc_subadc_plain
xmdac2 out1p out1n out2p out2n p2 p2b p2d p2db p1 p1b dp2 dpb2 dz2 dzb2 dn2 dnb2 refp refn vcm rst rstb ib2 avdd avss adc_mdac2
xsub3 out2p out2n t5 t3 s1 p2 h3 l3 dp3 dpb3 dz3 dzb3 dn3 dnb3 dvdd dvss adc_subadc_plain
xmdac3 out2p out2n out3p out3n p1 p1b p1d p1db p2 p2b dp3 dpb3 dz3 dzb3 dn3 dnb3 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_mdac3
xsub4 out3p out3n t5 t3 s2 p1 h4 l4 dp4 dpb4 dz4 dzb4 dn4 dnb4 dvdd dvss adc_subadc_plain
xmdac4 out3p out3n out4p out4n p2 p2b p2d p2db p1 p1b dp4 dpb4 dz4 dzb4 dn4 dnb4 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_mdac3
xsub5 out4p out4n t5 t3 s1 p2 h5 l5 dp5 dpb5 dz5 dzb5 dn5 dnb5 dvdd dvss adc_subadc_plain
xmdac5 out4p out4n out5p out5n p1 p1b p1d p1db p2 p2b dp5 dpb5 dz5 dzb5 dn5 dnb5 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_mdac3
xsub6 out5p out5n t5 t3 s2 p1 h6 l6 dp6 dpb6 dz6 dzb6 dn6 dnb6 dvdd dvss adc_subadc_plain
xmdac6 out5p out5n out6p out6n p2 p2b p2d p2db p1 p1b dp6 dpb6 dz6 dzb6 dn6 dnb6 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_mdac3
xsub7 out6p out6n t5 t3 s1 p2 h7 l7 dp7 dpb7 dz7 dzb7 dn7 dnb7 dvdd dvss adc_subadc_plain
xmdac7 out6p out6n out7p out7n p1 p1b p1d p1db p2 p2b dp7 dpb7 dz7 dzb7 dn7 dnb7 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_mdac3
xsub8 out7p out7n t5 t3 s2 p1 h8 l8 dp8 dpb8 dz8 dzb8 dn8 dnb8 dvdd dvss adc_subadc_plain
xmdac8 out7p out7n out8p out8n p2 p2b p2d p2db p1 p1b dp8 dpb8 dz8 dzb8 dn8 dnb8 refp refn vcm rst rstb ib3 pbias3 pcasc3 ncasc3 cmref3 avdd avss adc_mdac3
xflash out8p out8n t2 t4 t6 s1 fh fm fl dvdd dvss adc_flash

* TEST BUFFERS
xtbp out1p toutp tbuf_en ibt1 avdd avss adc_tbuf
xtbn out1n toutn tbuf_en ibt2 avdd avss adc_tbuf

* LOGIC
* the caller supplies the model adc_logic_cosim, a d_cosim of the compiled adc_logic
abclk [clk rst_n] [dclk drst] adc_logic_in
abdec [h8 h7 h6 h5 h4 h3 h2 h1 l8 l7 l6 l5 l4 l3 l2 l1 fh fm fl] [dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dfh dfm dfl] adc_decision_in
alogic [dclk drst dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dfh dfm dfl] [dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] adc_logic_cosim
about [dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] adc_logic_out
* A decision between 0.54 and 1.26 V (0.3 and 0.7 of 1.8 V) reaches the logic
* as x and spoils its code, and an unknown DOUT bit sits at 0.9 V. CLK and
* RST_N keep one threshold, because an x there would be taken as an edge.
.model adc_logic_in adc_bridge in_low=0.9 in_high=0.9
.model adc_decision_in adc_bridge in_low=0.54 in_high=1.26
.model adc_logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9

* WIRE LOADS
* estimates until the blocks are drawn
cwvinp vinp avss 60f
cwvinn vinn avss 60f
cwout1p out1p avss 80f
cwout1n out1n avss 80f
cwout2p out2p avss 40f
cwout2n out2n avss 40f
cwout3p out3p avss 40f
cwout3n out3n avss 40f
cwout4p out4p avss 40f
cwout4n out4n avss 40f
cwout5p out5p avss 40f
cwout5n out5n avss 40f
cwout6p out6p avss 40f
cwout6n out6n avss 40f
cwout7p out7p avss 40f
cwout7n out7n avss 40f
cwout8p out8p avss 40f
cwout8n out8n avss 40f
cwp1 p1 dvss 300f
cwp1b p1b dvss 300f
cwp1d p1d dvss 300f
cwp1db p1db dvss 300f
cwp2 p2 dvss 300f
cwp2b p2b dvss 300f
cwp2d p2d dvss 300f
cwp2db p2db dvss 300f
cws1 s1 dvss 200f
cws2 s2 dvss 200f
cwclk clk dvss 50f
cwrst rst dvss 300f
cwrstb rstb dvss 300f
cwt2 t2 avss 150f
cwt3 t3 avss 150f
cwt4 t4 avss 150f
cwt5 t5 avss 150f
cwt6 t6 avss 150f
cwib1 ib1 avss 50f
cwdp1 dp1 dvss 10f
cwdpb1 dpb1 dvss 10f
cwdz1 dz1 dvss 10f
cwdzb1 dzb1 dvss 10f
cwdn1 dn1 dvss 10f
cwdnb1 dnb1 dvss 10f
cwh1 h1 dvss 20f
cwl1 l1 dvss 20f
cwib2 ib2 avss 50f
cwdp2 dp2 dvss 10f
cwdpb2 dpb2 dvss 10f
cwdz2 dz2 dvss 10f
cwdzb2 dzb2 dvss 10f
cwdn2 dn2 dvss 10f
cwdnb2 dnb2 dvss 10f
cwh2 h2 dvss 20f
cwl2 l2 dvss 20f
cwib3 ib3 avss 150f
cwpbias3 pbias3 avss 150f
cwpcasc3 pcasc3 avss 150f
cwncasc3 ncasc3 avss 150f
cwcmref3 cmref3 avss 150f
cwdp3 dp3 dvss 10f
cwdpb3 dpb3 dvss 10f
cwdz3 dz3 dvss 10f
cwdzb3 dzb3 dvss 10f
cwdn3 dn3 dvss 10f
cwdnb3 dnb3 dvss 10f
cwh3 h3 dvss 20f
cwl3 l3 dvss 20f
cwdp4 dp4 dvss 10f
cwdpb4 dpb4 dvss 10f
cwdz4 dz4 dvss 10f
cwdzb4 dzb4 dvss 10f
cwdn4 dn4 dvss 10f
cwdnb4 dnb4 dvss 10f
cwh4 h4 dvss 20f
cwl4 l4 dvss 20f
cwdp5 dp5 dvss 10f
cwdpb5 dpb5 dvss 10f
cwdz5 dz5 dvss 10f
cwdzb5 dzb5 dvss 10f
cwdn5 dn5 dvss 10f
cwdnb5 dnb5 dvss 10f
cwh5 h5 dvss 20f
cwl5 l5 dvss 20f
cwdp6 dp6 dvss 10f
cwdpb6 dpb6 dvss 10f
cwdz6 dz6 dvss 10f
cwdzb6 dzb6 dvss 10f
cwdn6 dn6 dvss 10f
cwdnb6 dnb6 dvss 10f
cwh6 h6 dvss 20f
cwl6 l6 dvss 20f
cwdp7 dp7 dvss 10f
cwdpb7 dpb7 dvss 10f
cwdz7 dz7 dvss 10f
cwdzb7 dzb7 dvss 10f
cwdn7 dn7 dvss 10f
cwdnb7 dnb7 dvss 10f
cwh7 h7 dvss 20f
cwl7 l7 dvss 20f
cwdp8 dp8 dvss 10f
cwdpb8 dpb8 dvss 10f
cwdz8 dz8 dvss 10f
cwdzb8 dzb8 dvss 10f
cwdn8 dn8 dvss 10f
cwdnb8 dnb8 dvss 10f
cwh8 h8 dvss 20f
cwl8 l8 dvss 20f
cwfh fh dvss 20f
cwfm fm dvss 20f
cwfl fl dvss 20f
cwibt1 ibt1 avss 100f
cwibt2 ibt2 avss 100f
cwrefp refp avss 300f
cwrefn refn avss 300f
cwvcm vcm avss 300f
.ends
