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
Icarus Verilog. A Python model of the pipeline takes its parameters from short
block runs at each corner and mismatch draw, and carries the records too long
for a transistor run (a 4096-sample spectrum and a code-density run).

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

Every figure below comes from one run, unless its line names another:
`.ci/run` on a clean clone of revision 4b62c7b on 24 December 2026, with an
empty HOME. It calls `make check`, which runs `signoff run` on signoff/adc.toml
(6 cores) beside the configurations of the three drawn blocks, one after
another (2 cores): signoff/mdac1.toml, mdac2.toml and mdac3.toml. It took 33.1
minutes on 8 cores and 231 CPU minutes. signoff/adc.toml, mdac1.toml and
mdac2.toml ended in SIGNOFF PASS. signoff/mdac3.toml ended in SIGNOFF OPEN:
the stage-3 MDAC's gain on its extracted layout misses at ss_cold (-1.087 %
against +-0.6 %), and that item is on signoff/pending. signoff/pending also
holds items that signoff does not judge: the test buffer's DC gain, OTA1's
folding-source ratio, the ramp's and the sign-off's CPU time, and the drawn
stage 3, which the converter does not use yet. Three MDACs are drawn (see the
datasheet's table of drawn blocks). Every bench that holds stage 1 or stage 2
simulates its extracted netlist, with parallel units entered once
(tools/merge_units.py), and stages 3 to 8 and the other blocks as schematics
with their estimated wire loads. The rows marked "extracted" below are those
runs; where a figure was not renewed in this run, its line says from which
run it comes. The model rows say "model": the model's parameters come from
block runs made inside the same bench (stages 1 and 2 extracted, stage 3 on
its schematic), and its OTA noise is an estimate from .noise. The rest come
from schematics alone, and the logic rows from Icarus and OpenROAD. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off.

Figures of that run that changed: model_agreement +0.31 dB (the model now
holds stage 1's input at its measured sampling instant), sine_enob 9.88 bit,
power_budget 1.685 mW at tt, stage1_gain_error -0.103 % at ff_hot,
threshold_high -30.0 mV and threshold_low +38.5 mV at ss_cold (new mismatch
draws after the merge), stage2_gain_error -0.106 % and stage2_settle 0.374 mV
at ss_cold on the drawn stage 2, top_lead_2 1.092 ns and strobe_lead_2
0.724 ns at ff_hot, logic_odd_settle_offset 0.362 ns at ff_hot. The table
below still gives the figures of the earlier run on 3c012b1 where they differ.

| Row | Limit | Figure, worst corner | Corners run | Bench | Source |
|---|---|---|---|---|---|
| ramp_codes | at most 2 LSB | 1 LSB at every corner | tt, ss_cold, ss_hot, ff_hot | ramp | extracted stage 1 |
| power | at most 4 mW at tt | 1.68 mW (test buffers off) | tt | ramp | extracted stage 1 |
| sine_enob | at least 9.0 bit at tt | 9.88 bit | tt | sine | extracted stage 1 |
| stage1_gain_error | within +-0.15 %, mean and 3 sigma of 12 samples | -0.097 % at ss_cold (worst of the three residue segments) | all four | mdac1_gain | extracted stage 1 |
| stage1_gain_error_extracted (mdac1) | within +-0.15 %, mean and 3 sigma of 12 samples | -0.096 % at ff_hot | all four | mdac1_gain | extracted stage 1 |
| threshold_high | within +-75 mV, 3 sigma of 12 | +62.4 mV at ss_cold (mean +10.3 mV; within +-40.4 mV at the other corners) | all four | subadc (driven by the stage-1 MDAC) | extracted stage 1 |
| threshold_low | within +-75 mV, 3 sigma of 12 | -44.3 mV at ss_cold | all four | subadc (driven by the stage-1 MDAC) | extracted stage 1 |
| pm_ota1, pm_cmfb1 | at least 60 degrees | 80.8 and 88.6 degrees at ff_hot | all four | ota1_loop | schematic |
| pm_ota2, pm_cmfb2 | at least 60 degrees | 85.3 and 87.0 degrees at ff_hot | all four | ota2_loop | schematic |
| pm_ota3, pm_cmfb3 | at least 60 degrees, next-stage and flash loads | 87.0 and 85.3 degrees at ff_hot | all four | ota3_loop | schematic |
| pm_tbuf | at least 60 degrees | 72.3 degrees at ff_hot | all four | tbuf_loop | schematic |
| bias_start | 0.97 to 1.03 at -20 and 85 C | 1.000 at every corner and temperature | all four, both temperatures | bias_start | schematic |
| testmode_gain | within +-0.1 % | -0.057 % at tt and ss_cold | all four | testmode | extracted stage 1 |
| enob | at least 9.0 bit, worst of 4 draws | 9.63 bit at ff_hot (9.69 to 9.75 at the other corners) | all four, 4 samples each | model | model |
| enob_stretch (stretch) | at least 9.3 bit | 9.63 bit at ff_hot, met | all four, 4 samples each | model | model |
| dnl_stretch (stretch) | at most 0.5 LSB | 0.22 LSB at ff_hot, met (0.19 to 0.21 LSB at the other corners) | all four, 4 samples each | model | model |
| model_agreement | within +-1 dB | -0.99 dB (model 60.27 dB, noise off, against 61.27 dB) | tt | sine | model against extracted stage 1 |
| logic_bench | no failure | 0 failures over the model's 289 decision records, each decision known only within 2 ns of its capturing edge | tt | logic | Icarus, RTL |
| logic_reset | no unknown output | 0 | tt | logic | Icarus, RTL |
| flow_routed | no routing violation | 0 | tt | flow | OpenROAD flow on sky130hd |
| slack_slow | at least 0 ns | 0.666 ns (hold; setup 94.21 ns) at ss, 100 C, 1.60 V with 5% derate | tt | flow | OpenROAD flow on sky130hd |
| slack_fast | at least 0 ns | 0.201 ns (hold; setup 97.18 ns) at ff, -40 C, 1.95 V with 5% derate | tt | flow | OpenROAD flow on sky130hd |

The layout of the stage-1 MDAC passes the kit's KLayout deck and Magic's full
rules with nothing found, and netgen matches it to the schematic (158 devices
and 24 ports). The planted layout fault (one Cf unit's bottom plate on the Cs
net) is caught by LVS, the planted bias fault by bias_start, the stage-2 fault
(one plus-side Cf unit left out of adc_mdac2) by the own row stage2_gain_error,
and both logic faults by logic_bench: the odd stages' h and l exchanged in the
decode (243 failures) and the even stages captured on CLK's rising edge (289
failures).

| Layout figure | Value |
|---|---|
| Area of adc_mdac1 (bounding box) | 46,490 um2 (152 x 306 um) |
| Wiring capacitance of the extraction (adc_mdac1.wiring_fF) | 2,964 fF, much of it the MIM capacitors' own perimeter stray (10.7 fF for each 11 x 11 um unit) |
| Output to its own summing node | none extracted |
| Bottom plates to their summing node beyond the units' own stray | 1.81 fF for each of Cs and Cf on the plus side, 1.48 fF on the minus side |

Own rows, held by signoff/adc.toml in the same run, at every corner but the
logic's two, which run once:

| Row | Limit | Figure, worst corner | Bench | Source |
|---|---|---|---|---|
| ramp_unknown_bits | no unknown DOUT bit over the ramp's reads | 0 at every corner | ramp | extracted stage 1 |
| ota1_gain_015 | at least 72 dB over +-0.15 V a side | 75.61 dB at ff_hot | ota1_loop | schematic |
| ota1_gain_027 | at least 60 dB over +-0.27 V a side | 73.98 dB at ss_hot | ota1_loop | schematic |
| logic_reset_zero | DOUT zero at every edge while RST_N is low | 0 bits set | logic | Icarus, RTL |
| logic_reset_codes | codes after each of two releases equal to the model's records, five periods later | 0 mismatches over 279 codes | logic | Icarus, RTL |
| logic_clk_rise_offset, logic_clk_fall_offset | within +-0.5 ns of rtl/adc_logic_timing.txt | 0.00 ns at every corner | clockgen_timing | extracted stage 1 |
| logic_odd_change_offset, logic_odd_settle_offset, logic_even_change_offset, logic_even_settle_offset | within +-0.5 ns of rtl/adc_logic_timing.txt | 0.00 ns at every corner | clockgen_timing | extracted stage 1 |
| bootstrap_vgs, bootstrap_vgd, bootstrap_vds | at most 1.95 V | 1.917, 1.921 and 1.920 V at ff_hot | bootstrap_stress | schematic |
| stage2_gain_error | within +-0.3 % (twice the stage-1 budget) | -0.080 % at ff_hot | mdac2_gain | schematic |
| stage1_settle | at most 0.59 mV after a full-scale residue step, against the step held 2 us | 0.021 mV at ff_hot | mdac1_settle | extracted stage 1 |
| stage2_settle | at most 1.17 mV, as stage1_settle | 0.138 mV at ss_cold | mdac2_settle | schematic |
| stage3_settle | at most 2.34 mV, as stage1_settle | 0.868 mV at ss_cold | mdac3_settle | schematic |
| alternate_error | at most 1 LSB on an input alternating between +-590 mV, ss_cold and ff_hot | 0 LSB at both | alternate | extracted stage 1 |
| alternate_unknown_bits | no unknown DOUT bit over the alternation bench's reads | 0 at both | alternate | extracted stage 1 |
| ota3_fold_ratio | 1.2 to 1.5 | 1.284 at ss_cold, 1.298 at ff_hot | ota3_loop | schematic |
| ota3_gain_027 | at least 60 dB over +-0.27 V a side | 66.6 dB at ss_hot | ota3_loop | schematic |
| power_budget | at most 1.71 mW at tt | 1.68 mW | ramp | extracted stage 1 |
| powerup_periods | at most 20 periods after a 1 us supply ramp | 13 periods at ff_hot (10 to 11 at the other corners) | powerup | extracted stage 1 |
| clock_gap | at least 1 ns | 1.99 ns at ss_cold | clockgen_timing | extracted stage 1 |
| top_lead_1, top_lead_2 | at least 1 ns | 1.20 and 1.14 ns at ff_hot | clockgen_timing | extracted stage 1 |
| strobe_after_top_1, strobe_after_top_2 | at least 0.1 ns | 0.28 and 0.27 ns at ff_hot | clockgen_timing | extracted stage 1 |
| strobe_lead_1, strobe_lead_2 | at least 0.7 ns | 0.81 and 0.77 ns at ff_hot | clockgen_timing | extracted stage 1 |

Own figures that gate no row:

| Figure | Value | Run |
|---|---|---|
| OTA1 DC gain over +-0.3 V a side | 73.0 dB at ss_hot, 73.6 dB at ff_hot | ota1_loop in the sign-off run, schematic |
| The flow's final constraints, read back from 6_final_constraints.sdc | clock of 200 ns with edges at 0 and 95 ns, derates 0.95 and 1.05 | flow in the sign-off run |
| Test buffer DC gain over inputs of 0.7 to 1.1 V | 71.0 dB at ff_hot (74 dB planned) | tbuf_loop in the sign-off run, schematic |
| Residue error at the stage-2 strobe instant | within 2.7 mV over every sample | subadc in the sign-off run, extracted stage 1 |
| Stage-1 latch skew after the sampling edge | 0.40 ns (ff_hot) to 0.80 ns (ss_cold) | clockgen_timing in the sign-off run, extracted stage 1 |
| Bootstrap switch on-resistance | 95 to 132 ohm | bootstrap_stress in the sign-off run, schematic |
| Ladder current from REFP | 8.64 to 8.66 uA at ff_hot over the 12 samples | subadc in the sign-off run, extracted stage 1 |
| Crossings of process, supply, temperature and passives | every row met at the four crossings, among them ota1_gain_015 and ota1_gain_027 (lowest 74.50 and 71.63 dB at ff, 85 C, 1.7 V with the passives low), ota3_gain_027 (64.5 dB there), stage3_settle (at most 0.31 mV), powerup_periods (at most 13) and the six logic offsets (at most 0.12 ns outside the span of the sign-off corners); OTA2 reads 67.9 dB over +-0.27 V a side and 65.7 dB over +-0.3 V at ff, 85 C, 1.7 V with the passives low; the test buffer's gain reads 67.5 dB at ss, -20 C, 1.7 V with the passives low, as listed in signoff/pending | `make crossings` on revision 5644134, before the logic timing file was renewed (52 runs, none failed, 26.8 CPU minutes), doc/crossings.md |
| CPU time of the ramp at tt | 491 and 574 s with stage 1 extracted, in two runs an hour apart; the landed converter took 767 s just before the second (ratio 0.75), and before the layout 1,078 s against 599 s (ratio 0.56) | `signoff sim signoff/adc.toml ramp --corner tt`, one run at a time on this machine, doc/notes (whole-converter simulation time) |
| CPU time of the whole sign-off | 201 CPU minutes (GNU time over the whole `.ci/run`), 32.0 minutes on 8 cores, about 100 minutes on 2 cores; 240 CPU minutes and 38.3 minutes in the same run an hour later, with the same figures (about 120 minutes on 2 cores). By bench, from the time of each run folder: subadc 50.1 (48 runs of 53 to 76 s), ramp 41.7 (4 runs of 601 to 678 s), model 30.0 (16 runs of 103 to 123 s), mdac1_gain 15.7 and 17.5 in the two configurations (96 runs of 16 to 29 s), sine 12.1 (one run of 724 s, the whole converter and the model's block runs), powerup 8.4, alternate 6.1 (2 runs of 180 to 187 s), testmode 4.2, clockgen_timing 3.5, mdac1_settle 3.0, mdac2_settle 2.2, mdac3_settle 2.1, flow 1.3, mdac2_gain 0.9, the seven short benches 0.8 together | the sign-off run |
| Power by supply at tt | AVDD 1.570 mW, DVDD 0.109 mW | ramp in the sign-off run, extracted stage 1 |
| Power of the logic at 5 MS/s | 0.036 mW at the fast Liberty corner, decision inputs toggling with probability 0.5 a period; the converter with its logic takes about 1.72 mW at tt | flow in the sign-off run |
| Figure of merit at tt | 402 fJ a conversion step (P / (2^ENOB fs) with the model's worst-draw ENOB of 9.71 bit, noise on) and 355 fJ with the transistor sine's 9.88 bit (no noise); Schreier figure 151.9 dB with the model's SNDR of 60.19 dB | power_mw of the ramp, model and sine in the sign-off run |

The ramp, power and sine figures come from single runs at each corner without
mismatch, so the ramp's code error leaves out the input offset, which is not
trimmed. The mdac1_gain and subadc rows come from 12 fixed-seed mismatch
samples at each corner. No bench sets an initial condition inside the
converter. Each starts from its reset: while RST_N is low every CMFB holds its
stage's outputs at VCM and its control node at the replica's level, so the
sensing capacitors hold their settled charge from the operating point on. The
powerup bench starts from zero supplies and releases RST_N at the end of the
ramp.
The estimated wire loads of the core all stand for wires between blocks, so
none was dropped when stage 1 was drawn; the extracted netlist adds the MDAC's
own wiring to them.

The datasheet (doc/datasheet.md) gives the operating conditions, timing,
power, power-up, the test-mode procedure and the main curves.

## Use

The project needs the `signoff` command, ngspice 45 with d_cosim and the Icarus
shim, Icarus Verilog, Magic and netgen (which signoff runs for DRC, LVS and
extraction), the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with its
venv module, the stock OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD,
OpenSTA, Yosys and KLayout (for the logic's flow), and the klayout module of
`$PYTHON_EXE` for the layout picture. Both commands below first make a virtual
environment in build/venv and install pytest, NumPy and gdstk into it
(matplotlib too for `make datasheet`), so they work where python3 is a
distribution's own, externally managed Python. `.ci/run` also installs make,
patch and the venv module from Debian's packages where they are missing.

```
make          # builds the logic and the stage-1 layout, runs the converter on the ramp at typical, prints its codes and figures
make check    # the measurement tests, then signoff run on signoff/adc.toml and signoff/mdac1.toml side by side, then the open items
```

`make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` from either
configuration. `SIGNOFF OPEN` means that every miss is on signoff/pending,
which CI prints. Other targets are `make gds` (build/gds/adc_mdac1.gds from
layout/adc_mdac1.py), `make picture` (doc/adc_mdac1_layout.png from that GDS),
`make gmid` (the gm/ID tables in build/gmid), `make test`, and
`make datasheet`, which runs the stage-1 gain at the four corners with and
without the layout and redraws the datasheet's plots from those runs and the
last `make signoff`, and `make crossings`, which runs each block's shortest bench at the crossings of
the ranges outside CI and rewrites doc/crossings.md.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | OTAs, bias, bootstrap, test buffers |
| DVDD, DVSS | supply | latches, clock generator, decision logic (same value as AVDD) |
| VINP, VINN | in | analog input, 0.9 V +- 0.3 V each |
| REFP, REFN, VCM | in | 1.2 V, 0.6 V and 0.9 V from low-impedance sources (10 ohm with 100 nF in the benches) |
| PHI1, PHI2 | in | non-overlapping phases, 95 ns high with 5 ns gaps at 5 MHz |
| RST_N | in | reset, active low: clears the logic and holds every CMFB at its start level |
| TEST | in | high: the stage-1 decision comes from TDH and TDL |
| TDH, TDL | in | forced stage-1 decision: 00 is -1, 01 is 0, 1x is +1 |
| TBUF_EN | in | enables both test buffers; low powers them down with high-impedance outputs |
| TOUTP, TOUTN | out | buffered stage-1 residue, each into 10 pF and 1 Mohm |
| DOUT[9:0] | out | corrected code, offset binary, five periods after the sample (read in the period after the rising PHI1 edge) |

After a 1 us supply ramp, with RST_N released at its end, the stage-1 residue
settles within 0.6 mV in 10 to 13 periods, 13 at ff_hot (powerup bench, held
to 20 periods by an own row). The bench's references follow the same ramp behind
10 ohm and 100 nF, and their settling sets that time, so the codes are valid 20
periods after the supplies and references are up.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file, each a subcircuit of the same name; adc_core wires them |
| rtl/ | adc_logic.sv, capture, alignment and correction |
| benches/ | ngspice decks, one a bench of signoff/adc.toml; benches/model holds the model's block-run decks, benches/logic the Icarus benches |
| adcmeas/ | the measurements that the benches' post scripts make (code error, ENOB, gain error, test-mode gap, loop gain, power-up time, the logic's input edges), and the readers of the logic bench and the flow |
| model/ | the pipeline model, its block runs, and the model and sine command benches |
| flow/ | the OpenROAD flow's configuration, constraints and run script for the logic |
| gmid/ | the gm/ID sweep and its table printer |
| layout/ | the gdstk script of the stage-1 MDAC and the script of its picture |
| signoff/ | the converter's and the stage-1 MDAC's configurations, their locked limits and the open items |
| doc/ | design review cases, design notes, datasheet plots and their script |
| tools/ | the crossings runner behind `make crossings` |
| tests/ | tests of the measurement code, and the planted faults |
