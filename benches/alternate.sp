alternate: whole converter on an input that alternates between the ends of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/adc_core.spice
.include spice/adc_mdac1.spice
.include spice/adc_mdac2.spice
.include spice/adc_mdac3.spice
.include spice/adc_subadc.spice
.include spice/adc_subadc_plain.spice
.include spice/adc_flash.spice

.param vswing=0.59
.param warm=2
.param period=200n
.param tfirst={100.5n + warm*period}

.include benches/include/converter.inc

* SIMULATOR
* The charge tolerance stays at its default, because 0.1 pC let the latches
* decide on integration error (doc/notes, latch charge tolerance).
.model adc_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* INPUT
* +-590 mV, 50 ohm a side, changed just after each sample is taken, so every
* residue in the pipeline follows one of the opposite sign
vinp inp_src 0 pulse({0.9 + vswing/2} {0.9 - vswing/2} 103n 1n 1n 199n {2*period})
vinn inn_src 0 pulse({0.9 - vswing/2} {0.9 + vswing/2} 103n 1n 1n 199n {2*period})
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
let tend = 105.5n + (2 + 11 + 5)*200n + 105n
tran 0.2n $&tend 0 5n
let code = (v(dout0) + 2*v(dout1) + 4*v(dout2) + 8*v(dout3) + 16*v(dout4) + 32*v(dout5) + 64*v(dout6) + 128*v(dout7) + 256*v(dout8) + 512*v(dout9)) / 1.8
let vin = v(inp_src) - v(inn_src)

* SAMPLES
* sample n is taken as PHI1 falls in period n + 2 and reaches DOUT after
* the rising edge five periods later, so DOUT is read mid-period after that
* A measure that fails keeps its old value, so each one is preset to -99,
* which the reader takes for no value. Every DOUT level is written as well,
* because an unknown bit (0.9 V) would otherwise hide in the code.
echo "n vin_v code" > samples.txt
echo "n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0" > bits.txt
let n = 0
while n < 12
  let tsample = 100.5n + (2 + n)*200n
  let tread = 105.5n + (2 + n + 5)*200n + 100n
  let vin_at = -99
  let code_at = -99
  meas tran vin_at find vin at=$&tsample
  meas tran code_at find code at=$&tread
  echo "$&n $&vin_at $&code_at" >> samples.txt
  let level9 = -99
  let level8 = -99
  let level7 = -99
  let level6 = -99
  let level5 = -99
  let level4 = -99
  let level3 = -99
  let level2 = -99
  let level1 = -99
  let level0 = -99
  meas tran level9 find v(dout9) at=$&tread
  meas tran level8 find v(dout8) at=$&tread
  meas tran level7 find v(dout7) at=$&tread
  meas tran level6 find v(dout6) at=$&tread
  meas tran level5 find v(dout5) at=$&tread
  meas tran level4 find v(dout4) at=$&tread
  meas tran level3 find v(dout3) at=$&tread
  meas tran level2 find v(dout2) at=$&tread
  meas tran level1 find v(dout1) at=$&tread
  meas tran level0 find v(dout0) at=$&tread
  echo "$&n $&level9 $&level8 $&level7 $&level6 $&level5 $&level4 $&level3 $&level2 $&level1 $&level0" >> bits.txt
  let n = n + 1
end

.endc
.end
