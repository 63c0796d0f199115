# lilac-pipeline datasheet

The converter is described in the README, which also holds the table of
results. This page adds the operating conditions, the timing and the main
curves. Every curve below is drawn by doc/plots.py from the sample file of a
schematic run at tt, the ramp and sine benches of `signoff run signoff/adc.toml`
on this revision (the run that the README's table of results comes from); none
comes from the model or from an extracted layout.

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
bottom-plate switches about 1.1 to 1.9 ns later. The comparators of every stage
and of the flash are strobed from the loaded top-plate lines of their own phase,
0.27 to 0.63 ns after those switches are off, and they decide before the
bottom-plate switches open (clockgen_timing, schematic, at the four corners).
The stage-1 comparators therefore see the live input 0.38 ns (ff_hot) to
0.81 ns (ss_cold) after the sampling instant.

## Power-up

With the supplies, references and clocks ramped from zero over 1 us and no
initial condition in the circuit, the stage-1 residue settles within 0.6 mV of
its final value 4 (ff_hot) to 11 (ss_cold) periods after the ramp (powerup
bench, schematic). The codes are valid 20 periods after the supplies are up,
which an own row of the sign-off holds at every corner.

In test mode (TEST high) the stage-1 decision is taken from TDH and TDL. The
tester samples once with PHI1, then holds PHI2 high, and reads TOUTP - TOUTN,
which settles within 10 us into 10 pF and 1 Mohm a pin.

## Curves

Code error of the 64-sample ramp at tt:

![ramp code error](ramp_error.png)

Spectrum of the 64-sample coherent sine at 31/64 fs, -0.5 dBFS, at tt:

![sine spectrum](sine_spectrum.png)
