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
loads, no layout yet) made by `signoff sim signoff/adc.toml BENCH --corner ...`
on this revision. Nothing here comes from the model or an extracted layout yet.
Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; until then
the open items are listed in signoff/pending.

RESULTS_TABLE

## Use

The project needs the `signoff` command, ngspice 45 with d_cosim and the Icarus
shim, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with
NumPy, and pytest for the tests.

```
make          # builds the logic, runs the converter on the ramp at typical, prints its codes and figures
make check    # the measurement tests, then signoff run on signoff/adc.toml, then the open items
```

`make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. `SIGNOFF OPEN` means
that every miss is on signoff/pending, which CI prints. Other targets are
`make gmid` (the gm/ID tables in build/gmid) and `make test`.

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

After power-up the switched-capacitor CMFB needs about twenty periods before the
codes are valid (doc/notes, CMFB state at the start of a transient).

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file, each a subcircuit of the same name; adc_core wires them |
| rtl/ | adc_logic.sv, capture, alignment and correction |
| benches/ | ngspice decks, one a bench of signoff/adc.toml |
| adcmeas/ | the measurements that the benches' post scripts make (code error, ENOB, gain error, test-mode gap) |
| gmid/ | the gm/ID sweep and its table printer |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review cases, design notes, datasheet plots and their script |
| tests/ | tests of the measurement code, and the planted faults |
