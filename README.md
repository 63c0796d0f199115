# lilac-pipeline

lilac-pipeline is a 10-bit, 5 MS/s pipelined ADC for SKY130, built as hard IP
for the readout chip of a scientific imager. It converts a correlated-double-
sampled column output of 1.2 V peak-to-peak differential with a 0.6 V reference
from a 1.7 to 1.9 V supply, over -20 to 85 C. Eight 1.5-bit stages with
flip-around MDACs and a 2-bit flash are corrected digitally with one bit of
redundancy, so comparator offsets up to Vref/4 cost no codes. A test mode forces
the stage-1 decisions and brings the stage-1 residue out on two buffered pins,
so production test can tell a bad stage from a bad front end.

The circuits are hand-written SPICE on the kit's transistors, sized from gm/ID
tables that the project sweeps itself. The correction logic is SystemVerilog and
runs inside every whole-converter transistor run through ngspice's d_cosim with
Icarus Verilog.

## Block diagram

```
 VINP/VINN --[bootstrap]--+--> MDAC1 --> MDAC2 --> MDAC3 ... MDAC8 --> FLASH
                          |      |  \--> TBUF x2 --> TOUTP/TOUTN        |
                          +--> SUBADC1   SUBADC2   SUBADC3 ... SUBADC8  |
                                 |          |         |          |      |
 PHI1/PHI2 --> CLOCKGEN       h1,l1      h2,l2     h3,l3      h8,l8  fh,fm,fl
 REFP/REFN --> LADDER (taps)     |          |         |          |      |
 BIAS ------> OTAs, TBUFs        +----------+---- adc_logic (align, correct) --> DOUT[9:0]
```

## Results

Every figure below comes from a schematic run (transistors with estimated wire
loads, no layout yet) of `signoff run signoff/adc.toml`, the run that
`make check` makes, on this revision's circuits (the run of 23 December 2026,
SIGNOFF OPEN with every miss on signoff/pending). Nothing here comes from the
model or an extracted layout yet. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off; the run ends in `SIGNOFF OPEN` while the open
items in signoff/pending stand.

| Row | Limit | Figure, worst corner | Corners run | Bench | Source |
|---|---|---|---|---|---|
| ramp_codes | at most 2 LSB | 1 LSB at every corner | tt, ss_cold, ss_hot, ff_hot | ramp | schematic |
| power | at most 4 mW at tt | 1.70 mW (test buffers off) | tt | ramp | schematic |
| sine_enob | at least 9.0 bit at tt | 9.75 bit | tt | sine | schematic |
| stage1_gain_error | within +-0.15 %, mean and 3 sigma of 12 samples | -0.095 % at ff_hot (worst of the three residue segments) | all four | mdac1_gain | schematic |
| threshold_high | within +-75 mV, 3 sigma of 12 | -19.3 mV at ff_hot | all four | subadc (driven by the stage-1 MDAC) | schematic |
| threshold_low | within +-75 mV, 3 sigma of 12 | -31.1 mV at ss_cold | all four | subadc (driven by the stage-1 MDAC) | schematic |
| pm_ota1, pm_cmfb1 | at least 60 degrees | 80.8 and 88.6 degrees at ff_hot | all four | ota1_loop | schematic |
| pm_ota2, pm_cmfb2 | at least 60 degrees | 84.0 and 89.1 degrees at ff_hot | all four | ota2_loop | schematic |
| pm_ota3, pm_cmfb3 | at least 60 degrees, next-stage and flash loads | 77.6 degrees at ss_cold and 86.5 degrees at ff_hot (flash load) | all four | ota3_loop | schematic |
| pm_tbuf | at least 60 degrees | 72.3 degrees at ff_hot | all four | tbuf_loop | schematic |
| bias_start | 0.97 to 1.03 at -20 and 85 C | 1.000 at every corner and temperature | all four, both temperatures | bias_start | schematic |
| testmode_gain | within +-0.1 % | -0.058 % at tt | all four | testmode | schematic |
| enob, model_agreement, enob_stretch, dnl_stretch | | not measured, the model is not built yet | | | |
| logic_bench, logic_reset, flow_routed, slack_slow, slack_fast | | not measured, not built yet | | | |

Own rows, held at every corner by signoff/adc.toml in the same run:

| Row | Limit | Figure, worst corner | Bench |
|---|---|---|---|
| bootstrap_vgs, bootstrap_vgd, bootstrap_vds | at most 1.95 V | 1.917, 1.921 and 1.920 V at ff_hot | bootstrap_stress |
| powerup_periods | at most 20 periods after a 1 us supply ramp | 11 periods at ss_cold (4 at ff_hot) | powerup |
| clock_gap | at least 1 ns | 2.09 ns at ss_cold | clockgen_timing |
| top_lead_1, top_lead_2 | at least 1 ns | 1.12 and 1.15 ns at ff_hot | clockgen_timing |
| strobe_after_top_1, strobe_after_top_2 | at least 0.1 ns | 0.27 ns at ff_hot | clockgen_timing |
| strobe_lead_1, strobe_lead_2 | at least 0.7 ns | 0.73 and 0.77 ns at ff_hot | clockgen_timing |

Own figures that gate no row:

| Figure | Value | Run |
|---|---|---|
| OTA1 DC gain over +-0.15 V and +-0.3 V a side | 75.6 and 73.0 dB at ss_hot, 75.6 and 73.6 dB at ff_hot | ota1_loop in the sign-off run |
| Test buffer DC gain over inputs of 0.7 to 1.1 V | 71.0 dB at ff_hot (74 dB planned) | tbuf_loop in the sign-off run |
| Residue error at the stage-2 strobe instant | within 2.4 mV over every sample | subadc in the sign-off run |
| Stage-1 latch skew after the sampling edge | 0.38 ns (ff_hot) to 0.81 ns (ss_cold) | clockgen_timing in the sign-off run |
| Bootstrap switch on-resistance | 95 to 132 ohm | bootstrap_stress in the sign-off run |
| Ladder current from REFP | 8.65 uA at ff_hot | subadc |
| Crossings of process, supply, temperature and passives | every row met, OTA1 and test-buffer gains as listed in signoff/pending | `make crossings`, doc/crossings.md |
| CPU time of the ramp at tt | 1,078 s before and 599 s after the speed-up (ratio 0.56); an earlier run of the landed converter took 865 s (ratio 0.69) | `signoff sim`, before and after one run after the other on one machine, doc/notes (whole-converter simulation time) |
| CPU time of the whole sign-off | 163 CPU minutes, 20.9 minutes on 8 cores (ramp 49, subadc 64, mdac1_gain 16, sine 12, powerup 10, the rest 12) | `signoff run -j 8` on this machine |

The ramp, power and sine figures come from single runs at each corner with
fixed seeds. The mdac1_gain and subadc rows come from 12 fixed-seed mismatch
samples at each corner. Every bench but powerup starts each switched-capacitor
CMFB from set initial conditions; the powerup bench starts from zero supplies.

## Use

The project needs the `signoff` command, ngspice 45 with d_cosim and the Icarus
shim, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with
NumPy, and pytest for the tests (matplotlib for the datasheet plots).

```
make          # builds the logic, runs the converter on the ramp at typical, prints its codes and figures
make check    # the measurement tests, then signoff run on signoff/adc.toml, then the open items
```

`make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. `SIGNOFF OPEN` means
that every miss is on signoff/pending, which CI prints. Other targets are
`make gmid` (the gm/ID tables in build/gmid), `make test`, and
`make crossings`, which runs each block's shortest bench at the crossings of
the ranges outside CI and rewrites doc/crossings.md.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | OTAs, bias, bootstrap, test buffers |
| DVDD, DVSS | supply | latches, clock generator, decision logic (same value as AVDD) |
| VINP, VINN | in | analog input, 0.9 V +- 0.3 V each |
| REFP, REFN, VCM | in | 1.2 V, 0.6 V and 0.9 V from low-impedance sources (10 ohm with 100 nF in the benches) |
| PHI1, PHI2 | in | non-overlapping phases, 95 ns high with 5 ns gaps at 5 MHz |
| RST_N | in | logic reset, active low |
| TEST | in | high: the stage-1 decision comes from TDH and TDL |
| TDH, TDL | in | forced stage-1 decision: 00 is -1, 01 is 0, 1x is +1 |
| TBUF_EN | in | enables both test buffers; low powers them down with high-impedance outputs |
| TOUTP, TOUTN | out | buffered stage-1 residue, each into 10 pF and 1 Mohm |
| DOUT[9:0] | out | corrected code, offset binary, five periods after the sample (read in the period after the rising PHI1 edge) |

After a 1 us supply ramp the stage-1 residue settles within 0.6 mV in at most
11 periods at the four corners (powerup bench, held to 20 periods by an own
row), so the codes are valid 20 periods after the supplies are up.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file, each a subcircuit of the same name; adc_core wires them |
| rtl/ | adc_logic.sv, capture, alignment and correction |
| benches/ | ngspice decks, one a bench of signoff/adc.toml |
| adcmeas/ | the measurements that the benches' post scripts make (code error, ENOB, gain error, test-mode gap, loop gain, power-up time) |
| gmid/ | the gm/ID sweep and its table printer |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review cases, design notes, datasheet plots and their script |
| tools/ | the crossings runner behind `make crossings` |
| tests/ | tests of the measurement code, and the planted faults |
