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

## Second round: each bench against its own figure

The whole sign-off took 214 to 221 CPU minutes in the last runs. We tried the cuts below on subadc, model and testmode, and ran each old and new deck at the same corner with no mismatch sample, on at most two cores (an old and a new run side by side where the table gives both times) while two other sets of ngspice runs used the machine (load average 2 to 4.5 on 8 cores). CPU times on this loaded machine are about twice those of the sign-off runs. A time is the user and system time of one `signoff sim ... -j 1` run (GNU time over the whole process tree), of a plain `ngspice -b` run of the deck that signoff wrote, or the per-deck figure of `python3 -m model.block_runs`. None of the cuts held its figure, so no bench has changed.

| Trial | Corner | Figures, old and new | CPU, old and new |
|---|---|---|---|
| subadc on stage 3, driven by the stage-2 MDAC, one warm-up period, search from ±48 mV | tt | high -5.28 and +24.69 mV, low +5.31 and -14.19 mV | 204 and 147 s |
| the same | ss_cold | high -12.78 and +24.70 mV, low -8.20 and -21.70 mV | 194 and 145 s |
| the same, three warm-up periods | tt | high +15.70 mV, low -14.19 mV | 123 s |
| subadc on stage 2 as now, one warm-up period, search from ±48 mV | tt | high -5.28 and -6.79 mV, low +5.31 and +5.32 mV | 171 s |
| the same | ss_cold | high -12.78 and -24.75 mV, low -8.20 and -8.20 mV | 169 s |
| subadc on stage 2, two warm-up periods, search from ±48 mV | tt | unchanged | 165 s |
| the same | ss_cold | high -12.78 and -15.78 mV, low -8.20 and -8.18 mV | 192 s |
| model: the three stage decks as one deck on one clock generator | tt | residues within 30 uV, time constants within 0.1 ns | 186 and 243 s |
| testmode with a 10 ns largest step | tt | gain_gap_pct -0.0587 and -0.0574 (0.5 ns step: -0.0576) | 191 and 78 s |
| the same | ss_cold | -0.0602 and -0.0675 (0.5 ns step: -0.0605) | 157 and 65 s |
| testmode with a 20 ns largest step and a grid of 2 ns breakpoints in the periods with edges | tt | -0.0587 and -0.0596 | 191 and 70 s |

- The stage-3 search measures another comparator. With enough warm-up the stage-3 comparators trip about 15 mV outside ±Vref/4 at tt, where those of stage 2, driven by stage 1, trip about 5 mV inside. The deck also holds about as many transistors as before, because the stage-3 MDAC and the flash replace the extracted stage 1, so only the fewer periods saved time.
- One warm-up period is too few at ss_cold. A run with a fixed sequence of levels (ss_cold, no mismatch) read 126.0 mV below the stage-2 high threshold in every period from the third on, after 102, 150, 198, 54 and 126 mV. The search with one warm-up period read the same level above in its second period, and its threshold came out 12 mV low.
- With two warm-up periods the narrower start saves 2 of 16 periods. At ss_cold the level of 135.0 mV was read below in the old search's seventh period and above in the new search's sixth, with the same two levels before it, so the decision near the threshold still moves by 1.5 to 3 mV from period to period there. A search on another path lands two steps away. Note that the present figure carries the same uncertainty of about 3 mV at ss_cold, against the 1.5 mV of its last step.
- One deck for the three stages costs more than the three alone. Each time point of the merged deck evaluates every device, and it takes the time points of all three chains.
- A longer step in testmode moves the figure. At ss_cold the direct reading of the first step moved by 35 uV with a 10 ns step, and the figure by 0.007 %. The grid of breakpoints kept the direct readings within 5 uV of the 2 ns run at tt, but the test-pin difference moved by 2 uV and the figure lay 0.0020 % from the 0.5 ns run, against 0.0011 % for the present step. With the same grid and a 3 or 5 ns step the four readings came out exactly as with 20 ns, so the change comes from the short steps that ngspice takes after each breakpoint, not from the holds.
- powerup reads 40 periods. The reader takes a result as settled once the residue has stayed in its band as long as it took to get there, so a result of 20 periods needs 39 reads. Cutting one read of 45 periods was not worth a change.

The decks, scripts and logs of these runs were kept outside the project and are not committed. The sign-off stays at 214 to 221 CPU minutes, about 107 to 111 minutes on 2 cores. subadc costs 16 periods of about 900 transistors for each of its 48 runs, and mdac1_gain runs the same deck on the same extracted netlist for the locked rows of both configurations (96 runs, 36 to 44 minutes). We found no cut in our benches that holds every figure.

## The clean-clone runs of 23 and 24 December 2026

With the logic's timing file, the decision bridges and the reset test in, `.ci/run` on a clean clone took 207 CPU minutes (GNU time over the whole run) and 32.7 minutes on 8 cores, and both configurations ended in SIGNOFF PASS. From the time of each run folder: subadc 58.2 minutes, ramp 50.6, model 24.2, mdac1_gain 18.1 and 20.2, sine 13.8, powerup 7.9, testmode 4.8, clockgen_timing 4.0, flow 1.2, mdac2_gain 1.0 and the seven short benches 0.6. That is about 104 minutes on 2 cores, inside CI's 120-minute time-out with little to spare, and 57 CPU minutes over the 150 that the plan allows before more blocks are drawn. It stays listed in signoff/pending as signoff_cpu.

An hour later the same run on the next revision (the crossings' reading of the logic's edges and the tests changed, nothing that a sign-off bench runs) gave the same figures in 163 CPU minutes and 25.7 minutes on 8 cores: subadc 44.9, ramp 36.6, model 22.3, mdac1_gain 13.8 and 15.5, sine 9.7, powerup 7.4, testmode 4.3, clockgen_timing 3.4, flow 1.2, mdac2_gain 0.9 and the short benches 0.6. Nothing else of ours ran on the machine during either run, so we take the 27 % between them to come from the host. On 2 cores the two runs would take about 81 and 104 minutes. Even the faster run is 13 CPU minutes over the 150, so signoff_cpu stays open.

## Third round: deck loading and the drawn blocks' units

We first measured what each run pays before its transient starts. Each deck that signoff wrote in the clean-clone run of 621a475 was run again in plain ngspice with its .control block cut down to `rusage all` and `quit`, one deck at a time, with the start-up file that signoff gives ngspice (`set ngbehavior=hsa` and `set ng_nomodcheck` among others).

| Bench | Runs | Deck loading, a run | Over the sign-off |
|---|---|---|---|
| subadc | 48 | 1.8 s | 1.4 min |
| mdac1_gain, converter and stage-1 configurations | 96 | 1.6 s | 2.6 min |
| ramp | 4 | 4.0 s | 0.3 min |
| clockgen_timing, alternate | 6 | 4.7 to 5.0 s | 0.5 min |
| powerup, testmode, mdac2_gain, the settling benches | 24 | 1.2 to 2.3 s | 0.6 min |

Loading costs about 6 of the 201 to 240 CPU minutes, so no cut is left there. Without that start-up file ngspice copies the model cards of every size bin into each kit transistor and the time grows faster than the number of instances (9.3 s for the subadc deck, 53 s for the ramp's, and 26.6 s against 1.5 s for 1,600 against 400 lone nfet_01v8_lvt). A run folder's deck run by hand must be given the start-up file, or its figures and times are not those of the sign-off.

Most of a drawn block's gates are the schematic's units, which Magic extracts one by one: 211 transistors in stage 1 against 94 instances in its schematics, 313 in the first drawn stage 2 against 77. Every unit is a BSIM4 instance in every run that holds the block. tools/merge_units.py writes Magic's netlist again with the units of one model, W and L on the same four nets entered once with m and mult, as the schematics enter them, and every capacitor and MIM unit left as Magic gave it. signoff/adc.toml runs each drawn block from that netlist (its `extracted` key), and signoff checks it against the schematic and Magic's capacitance. Each block's own configuration keeps Magic's netlist, so its row judges every unit's own mismatch.

| Deck, tt, no mismatch | Magic's netlist | Units merged | CPU, Magic's and merged |
|---|---|---|---|
| mdac2_gain of signoff/mdac2.toml (first drawn stage 2) | levels -0.599645, -0.299842, 0.299832, 0.599653 V | the same to 1 uV | 37.4 and 21.0 s |
| mdac1_gain of signoff/mdac1.toml, without the start-up file | levels -0.599753, -0.299890, 0.299904 V | -0.599747, -0.299874, 0.299897 V | 22.5 and 21.5 s |
| subadc at tt, sample 1, without the start-up file | | | 81.5 and 80.0 s |

The merge holds the stage-2 figures exactly and nearly halves that deck's CPU. For stage 1 it saves little, because stage 1 is a small part of those decks' work. Its run without the start-up file moved the residues by up to 16 uV (0.005 % of gain), which we take to come from the junction areas, which Magic gives unequal at the ends of a row of fingers and the merge averages. With mismatch the merged units draw their spread as one instance each, so a sample's figures change with the merge, while the spread they are drawn from does not.

The two merges of decks left from the earlier rounds, the subadc search on two chains and the model's three stage decks as one, stay untried after the second round's result for the model. The sign-off stays over the 150 CPU minutes, and signoff_cpu stays open after three recorded rounds.
