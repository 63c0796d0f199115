mdac1_settle: stage-1 full-scale residue step at the end of amplify against the same step held for 2 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice

* LEAF BLOCKS
.include spice/adc_bias.spice
.include spice/adc_ladder.spice
.include spice/adc_clockgen.spice
.include spice/adc_latch.spice
.include spice/adc_bootstrap.spice
.include spice/adc_ota1.spice
.include spice/adc_ota2.spice
.include spice/adc_cmfb.spice

.param period=200n

.include benches/include/stage1.inc

* CLOCKS
* Periods 0 to 4 as in the converter. The amplify phases of periods 5 and 6
* are held for 2 us, so their residues give the settled value of the same
* steps that periods 3 and 4 take in 95 ns.
vphi1 phi1_src 0 pwl(0 0 5n 0 6n {vdd} 100n {vdd} 101n 0 205n 0 206n {vdd} 300n {vdd} 301n 0 405n 0 406n {vdd} 500n {vdd} 501n 0
+ 605n 0 606n {vdd} 700n {vdd} 701n 0 805n 0 806n {vdd} 900n {vdd} 901n 0 1005n 0 1006n {vdd} 1100n {vdd} 1101n 0
+ 3110n 0 3111n {vdd} 3205n {vdd} 3206n 0)
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pwl(0 0 105n 0 106n {vdd} 200n {vdd} 201n 0 305n 0 306n {vdd} 400n {vdd} 401n 0 505n 0 506n {vdd} 600n {vdd} 601n 0
+ 705n 0 706n {vdd} 800n {vdd} 801n 0 905n 0 906n {vdd} 1000n {vdd} 1001n 0
+ 1105n 0 1106n {vdd} 3105n {vdd} 3106n 0 3210n 0 3211n {vdd} 5210n {vdd} 5211n 0)
rphi2 phi2_src phi2 50

* FORCED DECISION
* d = 0 in every period, so the residue is twice the input
vtest test 0 {vdd}
vtdh tdh 0 0
vtdl tdl 0 {vdd}

* INPUT
* +-0.3 V, alternating each period from -0.3 V in period 0, so every residue
* is -Vref or +Vref and follows its opposite
vinp inp_src 0 pwl(0 0.75 102n 0.75 103n 1.05 302n 1.05 303n 0.75 502n 0.75 503n 1.05 702n 1.05 703n 0.75
+ 902n 0.75 903n 1.05 1102n 1.05 1103n 0.75)
vinn inn_src 0 pwl(0 1.05 102n 1.05 103n 0.75 302n 0.75 303n 1.05 502n 1.05 503n 0.75 702n 0.75 703n 1.05
+ 902n 1.05 903n 0.75 1102n 0.75 1103n 1.05)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1
save v(out1p) v(out1n)
tran 0.1n 5210n 0 1n
let vout = v(out1p) - v(out1n)

* STEPS
* 2 ns before each amplify phase ends
meas tran normal_pos find vout at=798n
meas tran normal_neg find vout at=998n
meas tran held_pos find vout at=3103n
meas tran held_neg find vout at=5208n
echo "sign normal_v held_v" > steps.txt
echo "1 $&normal_pos $&held_pos" >> steps.txt
echo "-1 $&normal_neg $&held_neg" >> steps.txt
.endc
.end
