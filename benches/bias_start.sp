bias start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_bias.spice

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply avdd 1
csupply avdd 0 100n

* BIAS AND CONSUMER DIODES
xbias avdd 0 ib1 ib2 ib3 ibt1 ibt2 adc_bias
vsense ib1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xloadt1 ibt1 ibt1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xloadt2 ibt2 ibt2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* FORCED START
* Off in the first run. In the second run it pushes 5 uA into the core's NMOS gate
* during the ramp, so the core is running whatever its own start-up does.
ikick 0 xbias.ngate pulse(0 0 1u 100n 100n 5u 1)

.control
set num_threads=1
save i(vsense)

* START-UP RUN
tran 20n 20u
meas tran iref_start find i(vsense) at=20u

* FORCED RUN
alter @ikick[pulse] = [ 0 5u 1u 100n 100n 5u 1 ]
tran 20n 40u
meas tran iref_op find i(vsense) at=40u

let iref_start_ua = tran1.iref_start * 1e6
let iref_op_ua = iref_op * 1e6
let start_ratio = tran1.iref_start / iref_op
echo "iref_start_ua = $&iref_start_ua"
echo "iref_op_ua = $&iref_op_ua"
echo "start_ratio = $&start_ratio"
.endc
.end
