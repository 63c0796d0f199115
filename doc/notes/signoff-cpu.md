# CPU time of the whole sign-off

With the stage-1 MDAC drawn, `make signoff` runs signoff/adc.toml on six cores and signoff/mdac1.toml on two. On this machine the two took 137 CPU minutes together (20.7 minutes on 8 cores), against the 120 that the plan allows.

| Bench | Runs | CPU a run | Total |
|---|---|---|---|
| subadc | 48 | 49 to 75 s | 47.0 min |
| ramp | 4 | 527 to 599 s | 37.3 min |
| mdac1_gain (converter) | 48 | 15 to 26 s | 13.7 min |
| mdac1_gain (stage-1 MDAC) | 48 | 16 to 25 s | 15.4 min |
| sine | 1 | 553 s | 9.2 min |
| powerup | 4 | 101 to 113 s | 7.1 min |
| clockgen_timing, testmode | 8 | 42 to 55 s | 6.6 min |
| the six short benches | 28 | under 3 s | 0.7 min |

The times are those of each run folder (deck written to log closed), one thread a run. They vary with the load of the machine: the same two configurations took 158 CPU minutes in an earlier run of the layout, and 169 CPU minutes (25.9 minutes) under `.ci/run` on a clean clone, with the same figures.

We tried the following.

- mdac1_gain with one period of warm-up instead of two. At tt the low residue segment moved by 0.006 % (-0.041 to -0.035 %), because the CMFB had not settled from its initial condition, so both periods stay.
- The largest time step of mdac1_gain raised from 1 ns to 2 and 5 ns. The run took 10 and 17% less CPU, but the residue at -Vref/2 moved by up to 31 uV, 0.005 % of gain, which is too much of the margin to trade, so 1 ns stays.
- The largest time step of subadc raised from 1 ns to 5 ns, and removed (plain ngspice on the deck that `signoff sim` wrote at tt, no mismatch). With 5 ns the run took 54.6 s against 55.0 s, since the time goes to the events after each clock edge and not to the step limit, and it met a point of no convergence. With no limit it took 241 s and the high threshold moved by 4.5 mV. So 1 ns stays.

Two bench changes remain that we have not made. The subadc bench could search both thresholds at once with two stage-1 and stage-2 chains on one clock generator, bias and ladder. From the device counts (clock generator 186, bias and ladder 56, the other even stages' latches 192, one chain about 470 with the extracted stage 1), that would save about 13% of that bench. The MDAC configuration's own row holds the extracted gain at all four corners because the locked row names no corners, and costs 36 runs (11.5 CPU minutes); the converter's own stage1_gain_error row runs the same deck on the same extracted netlist at every corner. Neither change nor both together bring the sign-off under 120 CPU minutes.
