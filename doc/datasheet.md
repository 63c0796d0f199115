# lilac-pipeline datasheet

lilac-pipeline is a 10-bit, 5 MS/s pipelined ADC in SKY130: a bootstrapped
input, eight 1.5-bit flip-around stages and a 2-bit flash, with digital
correction over one bit of redundancy and a stage-1 test mode. The README
describes the design and holds the table of results against the
specification.

Each figure on this page names the run that made it and its source. We use
three sources:
- **extracted**: transistor runs with the stage-1 MDAC simulated from its
  extracted layout and every other block from its schematic with estimated
  wire loads;
- **schematic**: transistor runs on schematics alone;
- **model**: the Python model (model/), whose parameters come from block runs
  at the same corner and mismatch draw inside the same bench. Its noise is
  kT/C of each stage plus OTA noise, and the OTA noise is an estimate from
  .noise, because ngspice's devices make no noise in a transient run.

Unless a line says otherwise, "the sign-off run" is `.ci/run` on a clean clone
of this revision (24 December 2026; `make check`, both configurations side by
side on 8 cores, both ending in SIGNOFF PASS), and the plots are drawn by
doc/plots.py from its sample files (as `make datasheet` does after `make
signoff`).

## Operating conditions

| Quantity | Value |
|---|---|
| Supply (AVDD = DVDD) | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| Full scale | 1.2 V peak-to-peak differential, each input 0.9 V +- 0.3 V |
| References | REFP 1.2 V, REFN 0.6 V, VCM 0.9 V, each from 10 ohm with 100 nF |
| LSB | 1.172 mV |
| Sample rate | 5 MS/s, PHI1 and PHI2 each high 95 ns with 5 ns gaps |
| Ladder current | at most 10 uA from REFP (8.64 uA at ff_hot, subadc bench) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | OTAs, bias, bootstrap, test buffers |
| DVDD, DVSS | supply | latches, clock generator, decision cells and logic |
| VINP, VINN | in | analog input |
| REFP, REFN, VCM | in | references and common mode from low-impedance sources |
| PHI1, PHI2 | in | non-overlapping phases |
| RST_N | in | logic reset, active low, asynchronous |
| TEST | in | high: the stage-1 decision comes from TDH and TDL |
| TDH, TDL | in | forced stage-1 decision: 00 is -1, 01 is 0, 1x is +1 |
| TBUF_EN | in | enables both test buffers; low powers them down with high-impedance outputs |
| TOUTP, TOUTN | out | buffered stage-1 residue, each into 10 pF and 1 Mohm |
| DOUT[9:0] | out | corrected code, offset binary |

## Timing and latency

Stage 1 samples as PHI1 falls. The code of that sample appears on DOUT after
the fifth rising edge of PHI1 that follows, so the latency is five periods
(ramp and sine benches, and the logic bench, which checks every record at that
latency). DOUT changes just after PHI1 rises and is read anywhere in the rest
of the period; the flow times it with 100 ns of output delay.

Inside the converter each phase drives its top-plate switches first and its
bottom-plate switches 1.1 to 2.0 ns later. The comparators of every stage and
of the flash are strobed from the loaded top-plate lines of their own phase,
0.27 to 0.62 ns after those switches are off, and decide before the
bottom-plate switches open (clockgen_timing in the sign-off run, extracted).
The stage-1 comparators therefore see the live input 0.40 ns (ff_hot) to
0.80 ns (ss_cold) after the sampling instant, which the model carries at each
corner. The logic captures odd stages and the flash on the rising edge of the
buffered PHI1 and even stages on its falling edge, at least 97 ns after their
decisions settle at ss_cold.

The logic's input edges, as the logic reads them in the core, are kept in one
file (rtl/adc_logic_timing.txt) with a column per corner. CLK is taken at its
bridge's 0.9 V threshold, and a decision changes where it leaves the bridge's
unknown band (0.54 to 1.26 V) on one side and settles where it leaves it on the
other. clockgen_timing measures the same edges on an input that changes sign
each period, and own rows hold each to its corner's column within 0.5 ns.

| Edge in the 200 ns period | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CLK rises | 5.81 ns | 5.96 ns | 5.93 ns | 5.72 ns |
| CLK falls | 100.89 ns | 101.05 ns | 100.98 ns | 100.80 ns |
| odd decisions change, first | 102.28 ns | 103.04 ns | 102.86 ns | 101.94 ns |
| odd decisions settle, last | 102.70 ns | 103.77 ns | 103.06 ns | 102.27 ns |
| even decisions change, first | 202.33 ns | 203.18 ns | 202.90 ns | 201.98 ns |
| even decisions settle, last | 202.77 ns | 203.82 ns | 203.45 ns | 202.33 ns |

The logic bench drives each decision as known only from the latest settle to
the earliest change over the four corners, and only within 2 ns either side of
the edge that must capture it, so a stage captured on the wrong CLK edge reads
unknown decisions and fails. The flow's input delays take the same envelope.
A decision still inside the unknown band when it is captured reaches the logic
as x and spoils all ten bits of its code; the ramp counts such bits.

## Power

The converter takes 1.68 mW at tt from its supplies while converting at
5 MS/s with the test buffers off (ramp bench in the sign-off run, extracted):

| Supply, corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| AVDD (OTAs, bias, bootstrap) | 1.570 mW | 1.073 mW | 1.455 mW | 2.417 mW |
| DVDD (latches, clock generator, decision cells) | 0.109 mW | 0.094 mW | 0.099 mW | 0.131 mW |
| Both | 1.679 mW | 1.168 mW | 1.554 mW | 2.549 mW |

The supply bench splits the AVDD current by block at tt. It runs the bias
generator, the shared bias network of stages 3 to 8 and stages 1 to 3 each on
its own supply, over four periods of a full-scale ramp after reset and warm-up
(`signoff sim signoff/adc.toml supply --corner tt` on the signed-off revision,
stage 1 extracted):

| Block | AVDD current | Power at 1.8 V |
|---|---|---|
| Stage-1 MDAC (OTA1 with its own bias networks, CMFB, bootstrap) | 240.7 uA | 0.433 mW |
| Stage-2 MDAC (OTA2 with its own bias networks, CMFB) | 117.1 uA | 0.211 mW |
| Stages 3 to 8, six MDACs of 73.9 uA | 443.4 uA | 0.798 mW |
| Shared bias network of stages 3 to 8 | 16.7 uA | 0.030 mW |
| Bias generator with the legs of OTA1, OTA2 and the shared network | 54.2 uA | 0.098 mW |
| Sum | 872.3 uA | 1.570 mW |

The sum equals the ramp's AVDD figure. On DVDD the bench reads 38.9 uA in the
clock generator with its line loads and 5.8 uA in the sub-ADCs of stages 1 to
3. Each OTA's folding sources carry more than its tail current in OTA2 (1.36
to 1.41 times) and OTA3 (1.28 to 1.30 times), so no cascode cuts off on a
full-scale residue step. OTA1 keeps its drawn sizes at 0.77 times (listed in
signoff/pending), since stage 1 settles a full-scale step to 0.021 mV at worst.

Three parts lie outside that figure:
- The correction logic runs as Verilog in the transistor runs (d_cosim draws no
  current). The OpenROAD flow estimates it at 0.036 mW at its fast Liberty
  corner (ff, -40 C, 1.95 V) at 5 MHz, with every decision input toggling with
  probability 0.5 in each period (flow bench in the sign-off run), so the
  converter with its logic takes about 1.72 mW at tt.
- The ladder draws at most 10 uA from REFP and REFN.
- The test buffers, when TBUF_EN is high, are not in any power figure of the
  sign-off; the plan estimates 0.7 mW for the pair.

## Power-up

With the supplies, references and clocks ramped from zero over 1 us, RST_N
released at the end of the ramp and no initial condition in the circuit, the
stage-1 residue settles within 0.6 mV of its final value 10 (ss_cold, ss_hot)
to 13 (ff_hot) periods after the ramp (powerup bench in the sign-off run,
extracted). While RST_N is low each CMFB holds its stage's outputs at VCM and
its control node at the replica's level, so the common-mode loop starts
settled. The time is then set by the references, which follow the ramp behind
10 ohm and 100 nF in the bench. The codes are valid 20 periods after the
supplies and references are up, which an own row holds at every corner.
RST_N clears the logic asynchronously. DOUT reads zero at every
edge while it is low (logic_reset_zero) and carries no unknown bit once it is
released (logic_reset). The first valid code follows five periods after the
first sample taken after the release; the logic bench checks the codes after a
first release and after a second reset in mid-operation against the model's
records (logic_reset_codes, 279 codes).

## Test mode

In test mode (TEST high) the stage-1 decision comes from TDH and TDL, and both
test buffers are enabled with TBUF_EN. The tester:
1. forces a decision of 0 (TDH low, TDL high) and applies an input step;
2. runs one PHI1 pulse, so that stage 1 samples;
3. raises PHI2 and holds it, so that stage 1 stays in amplify;
4. reads TOUTP - TOUTN 10 us after the amplify edge, into 10 pF and 1 Mohm a
   pin;
5. repeats with the second input, and takes the stage-1 gain from the two
   readings.

With the two steps of -150 and +150 mV (residues of -Vref/2 and +Vref/2), the
gain read at the test pins agrees with the gain at the stage-1 outputs to
-0.026 % (tt) to -0.060 % (ss_cold) (testmode bench in the sign-off run, extracted), against the
specification's 0.1 %.

## Performance

| Figure | tt | ss_cold | ss_hot | ff_hot | Source and run |
|---|---|---|---|---|---|
| ENOB at a 2.49 MHz sine, -0.5 dBFS, 4096 samples, worst of 4 draws | 9.71 bit | 9.75 bit | 9.69 bit | 9.63 bit | model, noise on, sign-off run (bench model) |
| SNDR, same record, worst draw | 60.2 dB | 60.4 dB | 60.1 dB | 59.8 dB | model, sign-off run |
| Largest DNL, code density of 2^18 samples, worst draw | 0.21 LSB | 0.19 LSB | 0.19 LSB | 0.22 LSB | model, sign-off run |
| Largest INL (end-point line), worst draw | 0.28 LSB | 0.44 LSB | 0.35 LSB | 0.32 LSB | model, sign-off run |
| ENOB of the 64-sample sine at 31/64 fs | 9.88 bit | | | | extracted, sign-off run (bench sine) |
| The same sine on the model, noise off | 9.72 bit (60.27 dB, 0.99 dB below the transistors) | | | | model, sign-off run (bench sine) |
| Worst code error of the 64-sample ramp, no mismatch sample | 1 LSB | 1 LSB | 1 LSB | 1 LSB | extracted, sign-off run (bench ramp) |
| Stage-1 gain error, worst of mean +- 3 sigma, 12 samples | -0.087 % | -0.085 % | -0.084 % | -0.096 % | extracted, `make datasheet` |
| Stage-2 gain error, no mismatch sample | -0.065 % | -0.074 % | -0.078 % | -0.080 % | schematic, sign-off run (bench mdac2_gain) |

The model's noise at tt is 65, 91 and 129 uV of kT/C at the inputs of stages
1, 2 and 3 and 232, 292 and 334 uV of OTA noise at their outputs (an estimate
from .noise, integrated from 10 kHz to 10 GHz), from its block runs in the
sign-off run. Stages 4 to 8 take the figures of stage 3.

The model's residue curve for each stage has nine points at decision 0, at
inputs of 0, +-0.15, +-0.25, +-0.29 and +-0.31 V, so a residue that creeps near
the ends of its range shows in the codes it feeds. Before the folding sources
were raised above the tail, one ss_cold draw read 0.74 LSB of DNL and 6.9 LSB
of INL there (doc/notes, model parameter runs).

Each MDAC bench also holds the residue's settling after a full-scale step (from
-Vref to +Vref and back) against the same step held for 2 us, to a quarter of an
LSB at the converter's input (sign-off run):

| Stage | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| 1 | 0.59 mV | 0.017 mV | 0.017 mV | 0.013 mV | 0.021 mV | extracted |
| 2 | 1.17 mV | 0.021 mV | 0.138 mV | 0.036 mV | 0.022 mV | schematic |
| 3 | 2.34 mV | 0.006 mV | 0.868 mV | 0.291 mV | 0.056 mV | schematic |

A whole-converter run on an input that alternates between +590 and -590 mV from
one sample to the next reads every code exactly at ss_cold and ff_hot
(alternate bench, extracted, sign-off run).

The figure of merit at tt is 402 fJ a conversion step with the model's ENOB
(9.71 bit, noise on) and 1.68 mW, or 355 fJ with the transistor sine's 9.88 bit.

## Curves

ENOB of the model at each corner, for each of the four fixed-seed mismatch
draws (model, sign-off run):

![model ENOB](model_enob.png)

DNL and INL of the model from its code-density run, at the worst draw of the
sign-off run:

![model DNL and INL](model_linearity.png)

Spectrum of the 64-sample coherent sine at 31/64 fs, -0.5 dBFS, at tt
(extracted, sign-off run):

![sine spectrum](sine_spectrum.png)

Code error of the 64-sample ramp at each corner (extracted, sign-off run):

![ramp code error](ramp_error.png)

Stage-1 gain error, mean and 3 sigma of 12 fixed-seed samples at each corner,
on the schematic and on the extracted layout (`make datasheet`: `signoff sim
signoff/mdac1.toml mdac1_gain` at the four corners, with and without
`--schematic`):

![stage-1 gain error](stage1_gain.png)

## Drawn blocks

Three MDACs are drawn, each by its own gdstk script in layout/ with the kit's primitives from layout/kit.py, and each has its own configuration (signoff/mdac1.toml, mdac2.toml and mdac3.toml) that runs DRC in Magic and KLayout, LVS and one gain row on Magic's extraction. In the `.ci/run` of 4b62c7b the stage-1 and stage-2 configurations ended in SIGNOFF PASS and the stage-3 one in SIGNOFF OPEN, because its gain row misses at ss_cold (listed in signoff/pending). The converter runs stages 1 and 2 from their extraction, with the parallel units of Magic's netlist entered once (tools/merge_units.py), and stages 3 to 8 from the schematic, because with the drawn stage 3 in all six places the clock, power and timing rows missed (doc/notes, stage-3 gain on the extracted layout).

The table is printed by doc/drawn_blocks.py. Size, transistors (one for each gate that Magic extracts), MIM units (dummies included) and wiring (every extracted capacitor) come from the GDS and Magic's netlist of 4b62c7b, and the simulated instances from the merged netlist. The gain error is the worst end of mean +- 3 sigma of the configuration's samples (12 for stage 1, 6 for stages 2 and 3): schematic from `signoff sim signoff/mdacN.toml mdacN_gain --schematic` at the four corners, extracted from the configurations' own runs in that `.ci/run`, with the same seeds.

| Block | Size (um) | Transistors | MIM units | Wiring (fF) | Simulated instances | tt schematic / extracted (%) | ss_cold schematic / extracted (%) | ss_hot schematic / extracted (%) | ff_hot schematic / extracted (%) |
|---|---|---|---|---|---|---|---|---|---|
| adc_mdac1 | 152 x 306 | 211 | 42 | 2964 | 136 | -0.095 / -0.087 | -0.078 / -0.085 | -0.089 / -0.084 | -0.099 / -0.096 |
| adc_mdac2 | 154 x 219 | 313 | 28 | 2039 | 105 | -0.109 / -0.100 | -0.163 / -0.204 | -0.122 / -0.162 | -0.111 / -0.110 |
| adc_mdac3 | 120 x 186 | 163 | 20 | 1184 | 82 | -0.145 / -0.139 | -0.535 / -1.087 | -0.255 / -0.485 | -0.147 / -0.120 |

![stage-2 MDAC layout](adc_mdac2_layout.png)

![stage-3 MDAC layout](adc_mdac3_layout.png)

## Stage-1 layout

The stage-1 MDAC is drawn by layout/adc_mdac1.py (picture from
build/gds/adc_mdac1.gds by layout/render.py). The capacitor array (4 x 4 units
of 0.25 pF in a common-centroid Latin square inside a ring of dummies) sits at
the top between the bootstrap switches, the DAC and flip switches beside it and
the top-plate reset, OTA1, the CMFB and the output short below. The summing
nodes run straight down from the array to OTA1's inputs between avss shields,
and the outputs come down the far sides. It measures 152 x 306 um.

![stage-1 MDAC layout](adc_mdac1_layout.png)

The gain budget of the plan with the layout's routing term:

| Term | Plan | Drawn |
|---|---|---|
| Capacitance from an output to its own summing node | at most 0.2 fF (0.02 %) | none in the extraction |
| Stray of the Cs and Cf units of a side to their summing node | equal by identical stubs | 44.57 fF each (plus), 44.24 fF each (minus), so 0.0000 % |
| Wiring on the summing nodes to ground and to each other | | sump 154.5 fF, sumn 145.8 fF in all, 12.3 fF between them |

Stage-1 gain error at the worst end of mean +- 3 sigma of 12 samples, from
the two runs of `make datasheet` on this revision (same deck, configuration
and seeds):

| Corner | Schematic | Extracted |
|---|---|---|
| tt | -0.089 % | -0.080 % |
| ss_cold | -0.088 % | -0.077 % |
| ss_hot | -0.089 % | -0.082 % |
| ff_hot | -0.092 % | -0.083 % |

The extracted netlist reads about 0.01 % closer to the ideal gain. Magic
gives each MIM unit 10.7 fF of perimeter stray in parallel with its model, which
raises Cs and Cf alike and so the feedback factor, and the OTA's drawn fingers
give it about 0.2 dB more gain than the schematic's single devices.
