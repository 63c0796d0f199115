model skew: stage-1 latch strobe after the stage-1 top plates open, clock generator at core load
* Each line carries the gate area that the converter hangs on it (from its
* schematics, stage 1 extracted) as one lvt device of each type at L 0.35 with
* its channel on VCM, and the core's wire load with the drawn stage 1's own
* wiring as a capacitor.

.param period=200n
.csparam supply={vdd}

vdvdd dvdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 100n

* CLOCKS
vphi1 phi1_src 0 pulse(0 {vdd} 5n 1n 1n 94n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 105n 1n 1n 94n {period})
rphi2 phi2_src phi2 50
xclk phi1 phi2 p1 p1b p1d p1db s1 p2 p2b p2d p2db s2 clk dvdd 0 adc_clockgen
cwclk clk 0 50f

* LINE LOADS
xload_p1_n vcm p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=71.0 l=0.35 as=20.59 ad=20.59 ps=142.58 pd=142.58
xload_p1_p vcm p1 vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=0.35 as=0.331 ad=0.331 ps=2.86 pd=2.86
cload_p1 p1 0 346f
xload_p1b_p vcm p1b vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=108.17 l=0.35 as=31.369 ad=31.369 ps=216.92 pd=216.92
cload_p1b p1b 0 350f
xload_p1d_n vcm p1d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=36.86 l=0.35 as=10.689 ad=10.689 ps=74.3 pd=74.3
xload_p1d_p vcm p1d vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=78.0 l=0.35 as=22.62 ad=22.62 ps=156.58 pd=156.58
cload_p1d p1d 0 348f
xload_p1db_n vcm p1db vcm 0 sky130_fd_pr__nfet_01v8_lvt w=43.14 l=0.35 as=12.511 ad=12.511 ps=86.86 pd=86.86
xload_p1db_p vcm p1db vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=72.0 l=0.35 as=20.88 ad=20.88 ps=144.58 pd=144.58
cload_p1db p1db 0 352f
xload_s1_n vcm s1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=18.86 l=0.35 as=5.469 ad=5.469 ps=38.3 pd=38.3
xload_s1_p vcm s1 vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=23.57 l=0.35 as=6.835 ad=6.835 ps=47.72 pd=47.72
cload_s1 s1 0 200f
xload_p2_n vcm p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=62.0 l=0.35 as=17.98 ad=17.98 ps=124.58 pd=124.58
xload_p2_p vcm p2 vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=0.35 as=0.331 ad=0.331 ps=2.86 pd=2.86
cload_p2 p2 0 308f
xload_p2b_p vcm p2b vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=90.17 l=0.35 as=26.149 ad=26.149 ps=180.92 pd=180.92
cload_p2b p2b 0 309f
xload_p2d_n vcm p2d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=60.0 l=0.35 as=17.4 ad=17.4 ps=120.58 pd=120.58
xload_p2d_p vcm p2d vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=60.0 l=0.35 as=17.4 ad=17.4 ps=120.58 pd=120.58
cload_p2d p2d 0 300f
xload_p2db_n vcm p2db vcm 0 sky130_fd_pr__nfet_01v8_lvt w=30.0 l=0.35 as=8.7 ad=8.7 ps=60.58 pd=60.58
xload_p2db_p vcm p2db vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=120.0 l=0.35 as=34.8 ad=34.8 ps=240.58 pd=240.58
cload_p2db p2db 0 300f
xload_s2_n vcm s2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=13.71 l=0.35 as=3.976 ad=3.976 ps=28.0 pd=28.0
xload_s2_p vcm s2 vcm dvdd sky130_fd_pr__pfet_01v8_lvt w=17.14 l=0.35 as=4.971 ad=4.971 ps=34.86 pd=34.86
cload_s2 s2 0 200f

.control
set num_threads=1
save p1 p1b s1
tran 0.05n 310n 0 0.5n
let mid = supply/2

* PHASE 1 FALLING, SECOND PERIOD
* a top-plate switch is off once both of its gates have crossed mid-supply
meas tran top_n when v(p1)=$&mid fall=2
meas tran top_p when v(p1b)=$&mid rise=2
meas tran strobe_mid when v(s1)=$&mid rise=2
let top = (top_n + top_p + abs(top_n - top_p))/2
let stage1_skew_ns = (strobe_mid - top)*1e9
echo "stage1_skew_ns = $&stage1_skew_ns"
.endc
.end
