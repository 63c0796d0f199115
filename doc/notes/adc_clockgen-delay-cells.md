# Clock generator delay cells

The first cut of the bottom-plate delay used sky130_fd_sc_hd__dlygate4sd3_1. At the ss corner (1.7 V, -20 C) ngspice stopped before the transient with a fatal BSIM4 parameter check (negative Dsub and Pclm) on one of the cell's pfet_01v8_hvt devices, whose drawn size falls in a bin that the ss model set does not cover. The tt and ff runs were clean, so the fault only shows at the slow corners.

We replaced it with two sky130_fd_sc_hd__clkdlybuf4s50_1 in series for the bottom-plate phase and two more plus a clkdlybuf4s25_1 for the strobe. These cells simulate at tt, ss and ff. The run that showed the fault was a plain ngspice deck of single delay cells with `.lib ... ss`, `.temp -20` and a 1.7 V supply.
