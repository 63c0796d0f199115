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

The converter takes 1.71 mW at tt from its supplies while converting at
5 MS/s with the test buffers off (ramp bench in the sign-off run, extracted):

| Supply, corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| AVDD (OTAs, bias, bootstrap) | 1.597 mW | 1.068 mW | 1.477 mW | 2.514 mW |
| DVDD (latches, clock generator, decision cells) | 0.109 mW | 0.095 mW | 0.099 mW | 0.131 mW |
| Both | 1.706 mW | 1.163 mW | 1.576 mW | 2.645 mW |

The transistor runs split power by supply only. The plan's budget by block
(stage-1 OTA and CMFB 0.54 mW, stage-2 OTA 0.29 mW, six OTAs of stages 3 to 8
0.86 mW, bias 0.11 mW, latches and decode 0.05 mW, clock generator and drivers
0.35 mW, bootstrap 0.05 mW) was not measured block by block.

Three parts lie outside that figure:
- The correction logic runs as Verilog in the transistor runs (d_cosim draws no
  current). The OpenROAD flow estimates it at 0.036 mW at its fast Liberty
  corner (ff, -40 C, 1.95 V) at 5 MHz, with every decision input toggling with
  probability 0.5 in each period (flow bench in the sign-off run), so the
  converter with its logic takes about 1.74 mW at tt.
- The ladder draws at most 10 uA from REFP and REFN.
- The test buffers, when TBUF_EN is high, are not in any power figure of the
  sign-off; the plan estimates 0.7 mW for the pair.

## Power-up

With the supplies, references and clocks ramped from zero over 1 us and no
initial condition in the circuit, the stage-1 residue settles within 0.6 mV of
its final value 10 (tt, ss_hot) to 13 (ff_hot) periods after the ramp (powerup bench in the sign-off run, extracted). The
codes are valid 20 periods after the supplies are up, which an own row holds at
every corner. RST_N clears the logic asynchronously. DOUT reads zero at every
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
| ENOB at a 2.49 MHz sine, -0.5 dBFS, 4096 samples, worst of 4 draws | 9.75 bit | 9.75 bit | 9.73 bit | 9.67 bit | model, noise on, sign-off run (bench model) |
| SNDR, same record, worst draw | 60.4 dB | 60.5 dB | 60.4 dB | 60.0 dB | model, sign-off run |
| Largest DNL, code density of 2^18 samples, worst draw | 0.19 LSB | 0.74 LSB | 0.19 LSB | 0.19 LSB | model, sign-off run |
| Largest INL (end-point line), worst draw | 0.23 LSB | 6.9 LSB | 0.22 LSB | 0.26 LSB | model, sign-off run |
| ENOB of the 64-sample sine at 31/64 fs | 9.86 bit | | | | extracted, sign-off run (bench sine) |
| The same sine on the model, noise off | 9.79 bit (60.69 dB, 0.45 dB below the transistors) | | | | model, sign-off run (bench sine) |
| Worst code error of the 64-sample ramp | 1 LSB | 1 LSB | 1 LSB | 1 LSB | extracted, sign-off run (bench ramp) |
| Stage-1 gain error, worst of mean +- 3 sigma, 12 samples | -0.080 % | -0.077 % | -0.082 % | -0.083 % | extracted, `make datasheet` |
| Stage-2 gain error, no mismatch sample | -0.045 % | -0.038 % | -0.051 % | -0.060 % | schematic, sign-off run (bench mdac2_gain) |

The model's noise at tt is 65, 91 and 129 uV of kT/C at the inputs of stages
1, 2 and 3 and 245, 262 and 268 uV of OTA noise at their outputs (an estimate
from .noise, integrated from 10 kHz to 10 GHz), from its block runs in the
sign-off run. Stages 4 to 8 take the figures of stage 3.

The ss_cold DNL and INL come from one draw (sample 4), whose stage-3 residue at
an input of -0.31 V still creeps at the end of amplify (samples 1 and 2 show the
same effect, smaller, with 2.9 and 0.8 LSB of INL). The model interpolates
its five-point residue curve linearly, so the lowest 30 codes come out about
7 LSB wide in all, and the end-point line carries that over the whole range.
The ramp at ss_cold reads 1 LSB at -593 mV, so the transistors do not show
it; the other three draws at ss_cold read 0.16 to 0.31 LSB of DNL. We have
not yet added curve points near full scale (doc/notes, model parameter runs).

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
