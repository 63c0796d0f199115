# lilac-pipeline datasheet

The converter is described in the README, which also holds the table of
results. This page adds the operating conditions, the timing and the main
curves. Every curve below is drawn by doc/plots.py from the sample file of a
schematic run at tt, the ramp and sine benches of `signoff run signoff/adc.toml`
on this revision; none comes from the model or from an extracted layout.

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
After power-up about twenty periods must pass before the codes are valid, while
the CMFB of each stage settles. RST_N clears the logic asynchronously.

In test mode (TEST high) the stage-1 decision is taken from TDH and TDL. The
tester samples once with PHI1, then holds PHI2 high, and reads TOUTP - TOUTN,
which settles within 10 us into 10 pF and 1 Mohm a pin.

## Curves

Code error of the 64-sample ramp at tt:

![ramp code error](ramp_error.png)

Spectrum of the 64-sample coherent sine at 31/64 fs, -0.5 dBFS, at tt:

![sine spectrum](sine_spectrum.png)
