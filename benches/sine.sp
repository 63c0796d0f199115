sine: whole converter on a 64-sample coherent sine at 31/64 fs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_core.spice
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice
.include spice/adc_flash.spice

.param amplitude={0.6*pwr(10, -0.5/20)}
.param fin={31/64*5meg}
.param warm=2
.param period=200n
.param tfirst={100.5n + warm*period}
.param tlast={tfirst + 63*period}

.include benches/include/converter.inc

* SIMULATOR
* The charge tolerance stays at its default, because 0.1 pC let the latches
* decide on integration error (doc/notes, latch charge tolerance).
.model adc_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* INPUT
* -0.5 dBFS differential sine, 50 ohm a side, phase chosen off the sample grid
vinp inp_src 0 sin(0.9 {amplitude/2} {fin} 0 0 17)
vinn inn_src 0 sin(0.9 {-amplitude/2} {fin} 0 0 17)
rinp inp_src vinp 50
rinn inn_src vinn 50

.control
set num_threads=1

* The logic's XSPICE devices make ngspice cut the truncation tolerance from 7
* to 1 for the whole circuit. The analog blocks see none of their outputs, so
* the tolerance of every block bench is restored (doc/notes, whole-converter
* simulation time).
set xtrtol=7
save v(inp_src) v(inn_src) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
let tend = 105.5n + (2 + 63 + 5)*200n + 105n
tran 0.2n $&tend 0 5n
let code = (v(dout0) + 2*v(dout1) + 4*v(dout2) + 8*v(dout3) + 16*v(dout4) + 32*v(dout5) + 64*v(dout6) + 128*v(dout7) + 256*v(dout8) + 512*v(dout9)) / 1.8
let vin = v(inp_src) - v(inn_src)
let slope = deriv(vin)*1e-9

* SAMPLES
* sample n is taken as PHI1 falls in period n + 2 and reaches DOUT after
* the rising edge five periods later, so DOUT is read mid-period after that
echo "n vin_v code" > samples.txt
echo "n slope_v_per_ns" > slopes.txt
let n = 0
while n < 64
  let tsample = 100.5n + (2 + n)*200n
  let tread = 105.5n + (2 + n + 5)*200n + 100n
  meas tran vin_at find vin at=$&tsample
  meas tran code_at find code at=$&tread
  meas tran slope_at find slope at=$&tsample
  echo "$&n $&vin_at $&code_at" >> samples.txt
  echo "$&n $&slope_at" >> slopes.txt
  let n = n + 1
end

.endc
.end
