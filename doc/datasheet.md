# lilac-pipeline datasheet

The converter is described in the README, which also holds the table of
results. This page adds the operating conditions, the timing and the main
curves. Every curve below is drawn by doc/plots.py from the sample file of a
schematic run at tt, the ramp and sine benches of `signoff run signoff/adc.toml`
on this revision (the run that the README's table of results comes from), with
the stage-1 MDAC simulated from its extracted layout and the other blocks from
their schematics. None comes from the model.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply (AVDD = DVDD) | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| Full scale | 1.2 V peak-to-peak differential, each input 0.9 V +- 0.3 V |
| References | REFP 1.2 V, REFN 0.6 V, VCM 0.9 V, each from 10 ohm with 100 nF |
| LSB | 1.172 mV |
| Sample rate | 5 MS/s, PHI1 and PHI2 each high 95 ns with 5 ns gaps |
| Ladder current | at most 10 uA from REFP (8.65 uA at ff_hot, subadc bench) |

## Timing

Stage 1 samples as PHI1 falls. The code of that sample appears on DOUT after
the fifth rising edge of PHI1 that follows, so the latency is five periods.
RST_N clears the logic asynchronously.

Inside the converter each phase drives its top-plate switches first and its
bottom-plate switches about 1.1 to 2.0 ns later. The comparators of every stage
and of the flash are strobed from the loaded top-plate lines of their own phase,
0.27 to 0.62 ns after those switches are off, and they decide before the
bottom-plate switches open (clockgen_timing, extracted stage 1, at the four
corners). The stage-1 comparators therefore see the live input 0.40 ns (ff_hot)
to 0.80 ns (ss_cold) after the sampling instant.

## Power-up

With the supplies, references and clocks ramped from zero over 1 us and no
initial condition in the circuit, the stage-1 residue settles within 0.6 mV of
its final value 10 (tt, ss_hot) to 13 (ff_hot) periods after the ramp (powerup
bench, extracted stage 1; the schematic took 4 to 11). The codes are valid 20 periods after the supplies are up,
which an own row of the sign-off holds at every corner.

In test mode (TEST high) the stage-1 decision is taken from TDH and TDL. The
tester samples once with PHI1, then holds PHI2 high, and reads TOUTP - TOUTN,
which settles within 10 us into 10 pF and 1 Mohm a pin.

## Stage-1 layout

The stage-1 MDAC is drawn by layout/adc_mdac1.py (picture from
build/gds/adc_mdac1.gds by layout/render.py). The capacitor array (4 x 4 units
of 0.25 pF in a common-centroid Latin square inside a ring of dummies) sits at
the top between the bootstrap switches, the DAC and flip switches beside it and
the top-plate reset, OTA1, the CMFB and the output short below. The summing
nodes run straight down from the array to OTA1's inputs between avss shields,
and the outputs come down the far sides.

![stage-1 MDAC layout](adc_mdac1_layout.png)

The gain budget of the plan with the layout's routing term, and the gain error
with and without the layout. Both gain-error rows are `signoff sim
signoff/mdac1.toml mdac1_gain` with the same 12 fixed-seed mismatch samples at
each corner, once on the schematic (`--schematic`) and once on the extracted
netlist, on this revision.

| Term | Plan | Drawn |
|---|---|---|
| Capacitance from an output to its own summing node | at most 0.2 fF (0.02 %) | none in the extraction |
| Stray of the Cs and Cf units of a side to their summing node | equal by identical stubs | 44.57 fF each (plus), 44.24 fF each (minus), so 0.0000 % |
| Wiring on the summing nodes to ground and to each other | | sump 154.5 fF, sumn 145.8 fF in all, 12.3 fF between them |

| Corner | Schematic, mean - 3 sigma | Extracted, mean - 3 sigma |
|---|---|---|
| tt | -0.089 % | -0.080 % |
| ss_cold | -0.088 % | -0.077 % |
| ss_hot | -0.089 % | -0.082 % |
| ff_hot | -0.092 % | -0.083 % |

The extracted netlist reads about 0.01 % closer to the ideal gain. Magic
gives each MIM unit 10.7 fF of perimeter stray in parallel with its model, which
raises Cs and Cf alike and so the feedback factor, and the OTA's drawn fingers
give it about 0.2 dB more gain than the schematic's single devices.

## Curves

Code error of the 64-sample ramp at tt:

![ramp code error](ramp_error.png)

Spectrum of the 64-sample coherent sine at 31/64 fs, -0.5 dBFS, at tt:

![sine spectrum](sine_spectrum.png)
