Design review cases
===================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Cases 1 to 9 were derived from the plan and the
kit's model parameters, and no simulation was run for them. Cases 10 to 12 came
from a second reading of the plan against the first landed files, also without
simulation. Cases 13 and later came from runs of the landed converter (one bench
rerun at ss_cold with its waveforms saved, and the clean-clone sign-off) and
from a reading of the plans for the drawn stage 1 and the model. Cases 27 to
36 came from a reading of the whole converter once the specification was built,
with a logic bench run on a copy whose even stages are captured on the rising
edge and the clean-clone sign-off. Cases 37 and 38 came from ``make
crossings`` on the revision that closed them and from a reading of the tests.
Cases 39 and 40 came from a third reading of the whole converter, with
operating points of the OTAs printed by device and a converter run on a
full-scale alternating input, and case 41 from the first sign-off run of the
drawn reset start.
Every covering bench or run was made
afterwards, on the schematic for cases 1 to 21 and with the extracted stage-1
layout from case 22 on. The status column gives what
that run showed when the case was closed, and the README's table gives the
figures of the current sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 18 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - At ss_cold (1.7 V, -20 C) a plain switch passing about 0.9 V barely
       conducts, so a stage-2 sampling switch of about 30 kohm on 1 pF leaves
       the sample 5% short and the ramp fails. One boosted device a side would
       also leave Cf tracking through an unboosted switch.
     - serious
     - Every mid-rail switch (VCM leg, top-plate reset, CMFB refresh, Cf flip,
       sampling of stages 2 to 8) is an lvt transmission gate sized at ss_cold.
       Stage 1 has one boosted switch for Cs and one for Cf on a shared boosted
       gate.
     - ramp_codes and stage1_gain_error at ss_cold
     - stage1_gain_error met at every corner (-0.096 % at ff_hot); ramp_codes
       1 LSB at ss_cold after two fixes (doc/notes)
   * - 2
     - A plain folded cascode at 1.7 V may miss the stage-1 gain. With the input
       pair's gate load the feedback factor falls to about 0.4, and 66 dB alone
       costs 0.1% of gain.
     - serious
     - At least 72 dB over the residue range, the input pair's gate load under
       0.3 pF, gain boosting only if the plain stage misses.
     - ota1_loop at every corner (dc_gain_db, gain_015_db and gain_030_db),
       stage1_gain_error
     - plain folded cascode reaches 75.3 dB over +-0.15 V and 72.2 dB over
       +-0.3 V a side at its worst corner (ss_hot)
   * - 3
     - CI time was underestimated. A whole-converter run may take 25 minutes or
       more, which passes CI's limit on a small machine.
     - serious
     - The whole-converter run was timed as soon as the core existed and the
       design was cut down to fit (doc/notes, whole-converter simulation time).
       Each whole-converter run is held under 30 minutes of CPU.
     - the CPU time of every bench, recorded with each landing
     - a 400 ns piece of the ramp took 73 s before the cut; after it a whole
       ramp takes 12.8 to 15.0 minutes of CPU and the sine 14.6
   * - 4
     - The test buffer's own gain error does not cancel between the two steps,
       and an ordinary input pair at ss_cold reads only from about 0.75 V.
     - serious
     - lvt input pair and load, at least 74 dB into 1 Mohm over 0.7 to 1.1 V,
       and the same residues of -Vref/2 and +Vref/2 in the test mode and the
       direct bench.
     - testmode_gain, tbuf_loop (gain_min_db)
     - 71.0 dB at ff_hot against 74 dB, listed in signoff/pending
   * - 5
     - At 1.9 V a 5:1 boost drives the switch gate to 2.78 V, and after a -1
       decision the bottom plate starts from 0.6 V, giving Vgd of 2.18 V.
     - moderate
     - Vgs, Vgd and Vds at or below 1.95 V at every instant, a series device in
       the gate discharge path and a series PMOS on the pull-up.
     - bootstrap_stress at ff, 1.9 V, 85 C with alternating full-scale inputs
     - 1.92 V at most
   * - 6
     - A beta multiplier's currents rise 1.3 to 1.5 times at ff and 85 C, so a
       stack sized at typical leaves saturation at 1.7 V, which the ff_hot
       corner at 1.9 V hides.
     - moderate
     - OTA stacks sized at ss_cold and at ff, 85 C, 1.7 V.
     - crossing run at ff, 85 C, 1.7 V
     - OTA1 74.8 dB over +-0.15 V a side there (scratch run, not yet a make
       target)
   * - 7
     - 15 uA of ladder current through 50 ohm reference sources shrinks Vref by
       1.25 LSB at full scale.
     - moderate
     - 10 ohm with 100 nF at each reference pin, at most 10 uA in the ladder.
     - ramp_codes at ff_hot; subadc prints the ladder current
     - 8.65 uA at ff_hot
   * - 8
     - The DAC decoded h = 1, l = 0 as +1 while the logic added h + l, so a
       forced pattern or a latch after power-up gave a code 256 LSB off.
     - minor
     - One decode everywhere: +1 when h is set, 0 when only l is set, -1
       otherwise.
     - the logic bench (a case with h = 1, l = 0)
     - decode built in adc_subadc and adc_logic; the logic bench is listed in
       signoff/pending
   * - 9
     - At ss_cold the stage-1 latch fires up to 4 ns after sampling, costing
       38 mV at a near-Nyquist full-scale input, and minimum-size latch inputs
       would give about 120 mV at 3 sigma.
     - minor
     - The model carries each corner's skew; latch inputs of at least 2 um2.
     - threshold_high, threshold_low, enob on the model
     - thresholds within about 30 mV at 3 sigma at tt; the model is listed in
       signoff/pending
   * - 10
     - Full-scale inputs drive the stage-1 residue to +-Vref (+-0.3 V a side),
       not only +-Vref/2. A gain of 60 dB there gives 0.25% of error, and a gain
       bench that reads only between +-Vref/2 would pass.
     - serious
     - OTA1 gain of 72 dB required over +-0.3 V a side. mdac1_gain reads four levels
       with residues of -Vref, -Vref/2, +Vref/2 and +Vref and reports the worst
       of the three segments as gain_error_pct.
     - mdac1_gain (gain_error_low_pct, gain_error_inner_pct,
       gain_error_high_pct), ota1_loop (gain_030_db)
     - stage1_gain_error -0.096 % at worst (ff_hot, 3 sigma of 12); OTA1 has
       71.0 dB over +-0.3 V a side at ff_hot and is listed in signoff/pending,
       as is the model's gain against output voltage
   * - 11
     - No planned run holds the extracted stage-1 layout to the 0.15% gain
       limit, and routing capacitance across Cf is in no budget.
     - serious
     - A configuration of kind analog for the drawn adc_mdac1 that runs
       mdac1_gain on the extracted netlist at every corner with 12 samples,
       and a routing-capacitance term in the gain budget.
     - the stage-1 layout's own configuration
     - not built yet, listed in signoff/pending
   * - 12
     - Stages 3 to 8 share one OTA bench, but stage 8 drives only the flash,
       about 0.3 pF, so its loop is faster and its margin lower than that of
       stages 3 to 7.
     - moderate
     - ota3_loop runs both loads and prints the lower margin of each loop.
     - ota3_loop (diff_pm_next_deg, diff_pm_flash_deg and the CM pair)
     - the flash load gives the lower margin, 76.4 degrees at worst
   * - 13
     - Stage-2 comparators decided on a disturbed residue. In mdac1_gain at
       ss_cold the stage-1 residue held -599.8 mV at the end of amplify, dipped
       to -639 mV about 1.5 ns after PHI2 fell as the stage-2 sampling switches
       opened, then swung to -573 mV. The strobe, timed from the delayed phase,
       rose inside that disturbance. The subadc bench drove its sub-ADC through
       2 kohm and 1 pF, so the threshold rows left the disturbance out.
     - serious
     - Each strobe is sensed on its own loaded top-plate lines, and the
       bottom-plate delay grew from two to five delay cells so that the latches
       decide before any bottom-plate switch opens. The subadc bench drives the
       stage-2 sub-ADC from the stage-1 MDAC in the converter's own timing, with
       stage 2's switches opening as in the core, and bisects to 1.5 mV.
     - threshold_high and threshold_low (MDAC-driven, 12 samples),
       subadc strobe_residue_error_mv, clockgen_timing strobe_lead_1 and
       strobe_lead_2
     - see the README for the thresholds; the residue at the strobe is within
       2.2 mV of its settled level in every sample (5.5 mV with the old strobe)
   * - 14
     - Every bench started each CMFB from initial conditions, and the twenty
       periods of power-up in the datasheet were an estimate.
     - moderate
     - The powerup bench ramps the supplies of stage 1 and its stage-2 load
       from zero with no initial condition and counts the periods until the
       stage-1 residue stays within 0.6 mV of its settled value.
     - own row powerup_periods (at most 20) at every corner
     - 4 to 11 periods over the corners (11 at ss_cold); the run found the
       slow bias start of case 20
   * - 15
     - A whole-converter run took 14 CPU-minutes on one machine and 35 on
       another of the same kind, and the layout and the model add runs, so the
       sign-off would pass 120 CPU-minutes.
     - serious
     - Unit devices that match nothing are one instance of N units, stages 2 to
       8 have a sub-ADC without the test force, the clock drivers are merged
       finger pairs, and the whole-converter decks restore the truncation
       tolerance that the logic's XSPICE devices had cut from 7 to 1.
     - the ramp at tt timed before and after, one run after the other
     - see the README and doc/notes (whole-converter simulation time)
   * - 16
     - The strobe line of stages 3, 5 and 7 also serves stage 1 and the flash.
       A strobe built from its own delay chain can lead the top-plate edge as
       loaded in the core, and kickback before the top plate opens is stored on
       Cs and Cf, which redundancy does not remove. The model also needs stage
       1's latch skew from a run.
     - serious
     - Each strobe is derived from its phase's loaded top-plate lines (p low
       and pb high), so it follows that edge by construction at any load and
       corner. Stage 1 and the flash share s1.
     - clockgen_timing on adc_core's own nets at every corner (own rows
       clock_gap, top_lead_1, top_lead_2, strobe_after_top_1,
       strobe_after_top_2), with stage1_skew_ns printed for the model
     - strobes start 0.27 to 0.63 ns after their top-plate edge; the stage-1
       skew is 0.38 to 0.81 ns (2.1 ns with the old strobe at ss_cold)
   * - 17
     - The bootstrap stress run and the clock-generator timing run were plain
       ngspice decks with a machine path, outside the sign-off.
     - moderate
     - Both are benches of the sign-off with own rows at every corner.
     - own rows bootstrap_vgs, bootstrap_vgd and bootstrap_vds (at most 1.95 V)
       and the clock rows of case 16
     - largest bootstrap voltage 1.92 V at ff_hot
   * - 18
     - The three OTA loop decks repeated the loop-gain arithmetic, the two
       injections of Tian's method and the crossing search in ngspice control
       code that no test checked. The stage 3 to 8 deck printed the unity-gain
       frequency of one load beside the margin of the other.
     - moderate
     - The decks write their AC data, and adcmeas.loop computes the loop gain,
       the margins and the gain against output voltage once, with tests on a
       two-pole loop whose margin is known in closed form, the two injections
       exchanged, the lower of two loads in both orders, and missing or
       garbled files.
     - pm_ota1 to pm_cmfb3, tests/test_loop.py
     - every figure equal to the earlier deck's at tt, but the unity-gain
       frequency that now belongs to the lower margin
   * - 19
     - This table said that its cases were worked by hand, which does not say
       what was done.
     - minor
     - The introduction says how each group of cases was found and what was run.
     - this document
     - done
   * - 20
     - The bias start-up device released its kick while the core still carried
       a few nA, so after a fast supply ramp the bias took 5 us (tt) to 15 us
       (ss_cold) to reach its current. bias_start reads the current 15 us after
       a 5 us ramp and did not see it.
     - moderate
     - The start-up sense device is of the core device's own type and length,
       so it releases the kick only once the core carries about twice the
       pull-up current.
     - powerup_periods, bias_start, the planted fault bias_no_startup
     - the bias reaches 99% of its current 0.2 to 1.0 us after the ramp
       (scratch run); bias_start reads 1 at every corner and temperature
   * - 21
     - The whole-converter decks ran with a charge tolerance of 0.1 pC. In the
       MDAC-driven subadc bench that tolerance left the high comparator low up
       to +244 mV, 94 mV past its threshold, because the latch decision
       followed the integration error. Redundancy hides errors of that size
       in the ramp and sine codes.
     - moderate
     - Every bench runs with the default charge tolerance.
     - subadc at every corner, ramp and sine
     - thresholds within 7 mV of ideal without mismatch at ss_cold with the
       default tolerance
   * - 22
     - In a configuration of kind analog a row whose bench holds a listed cell
       with no layout fails, and a deck that relies on the converter's cell
       list meets unknown subcircuits there. Under a layout fault only nets
       labelled in the top cell can be probed or set, and the benches set the
       CMFB control node of stage 1.
     - serious
     - signoff/mdac1.toml lists adc_mdac1 alone, with the bootstrap, OTA1 and
       CMFB files among its schematics for LVS. The mdac1_gain deck includes
       every other leaf block itself. The layout labels cmc in its top cell
       beside the 22 ports. The locked row names no corners, so signoff holds
       it with its samples at tt, and an own row of the same configuration
       holds the figure at all four corners.
     - stage1_gain_error_extracted (tt, 12 samples) and the own row
       stage1_gain_error_extracted_corners (four corners, 12 samples), in the
       sign-off run of signoff/mdac1.toml
     - see the README; both rows met, DRC clean in both decks, LVS 153
       devices and 22 ports matched, and the planted layout fault caught by LVS
   * - 23
     - Capacitance from a stage-1 output to its own summing node adds to Cf and
       lowers the gain by Cx/Cf. The schematic row read -0.096 % at ff_hot, so
       0.54 fF of such coupling takes the whole margin.
     - serious
     - The routing share is 0.2 fF (0.02 %). The summing nodes leave the array
       on met4 between avss shields and run straight down to OTA1, the outputs
       run down the far sides of the layout, every Cs and Cf unit has the same
       stub, every bottom-plate track spans the whole array, and the array was
       extracted on its own before the rest was drawn.
     - the extracted netlist of `signoff extract signoff/mdac1.toml adc_mdac1`
       (outputs to summing nodes, bottom plates to summing nodes), and
       stage1_gain_error_extracted
     - no capacitance from either output to either summing node in the
       extracted netlist; Cs and Cf units of a side carry equal stray to their
       summing node (44.57 fF plus and 44.24 fF minus, four units each), so
       the routing term is below 0.0001 %
   * - 24
     - The layout, the model and the faults add runs, and the plan's estimate
       brings the sign-off to 230 to 290 CPU-minutes.
     - moderate
     - The threshold search bisects to 1.5 mV only, the layout fault is caught
       by LVS in seconds, and the two configurations run side by side.
     - the CPU time of each bench in each closing note
     - see signoff/pending (signoff_cpu); the sign-off with the extracted stage
       1 and both configurations is over the 120 CPU-minutes of the plan. With
       the model (16 runs, 28 CPU-minutes), the sine as a command bench, the
       logic and the flow (1.5) and the stage-2 fault aimed at mdac2_gain
       (4 runs of about 20 s, against 16 model runs had it been aimed at
       enob), the sign-off took 221 CPU-minutes and 34 minutes on 8 cores
   * - 25
     - The strobe line of stages 3, 5 and 7 also serves stage 1 and the
       flash. A strobe moved to the top-plate edge can lead that edge as
       loaded in the core, and charge kicked back before the top plate opens
       is stored on Cs and Cf, which redundancy does not remove. The model
       also needs stage 1's skew from a run.
     - serious
     - Each strobe follows its own phase's top-plate edge in the core. The
       model's block runs include a clock-generator deck with lumped loads
       equal to the core's gate area and wiring, from which stage 1's skew is
       read at the corner of each model run.
     - clockgen_timing at every corner (strobe_after_top and strobe_lead
       rows); the skew deck inside the model bench, compared once with
       clockgen_timing at the four corners (doc/notes, model parameter runs)
     - strobes 0.27 to 0.62 ns after their top-plate switches are off at
       every corner; the skew deck reads 0.37 to 0.74 ns, 0.03 to 0.06 ns
       short of clockgen_timing's 0.40 to 0.80 ns
   * - 26
     - An even stage captured on CLK's rising edge instead of its falling
       edge gives the same codes in a zero-delay bench, because its decision
       settles before CLK rises and holds a period.
     - serious
     - The logic bench drives every decision unknown from its strobe for
       3 ns, the slowest settling seen in the converter at ss_cold, and the
       planted logic fault is one that the bench catches (the odd stages' h
       and l exchanged).
     - logic_bench, the fault logic_odd_decode_swapped, and a scratch copy of
       the logic with the even stages on the rising edge (doc/notes, even
       stages captured on the wrong CLK edge)
     - the bench passes the logic and fails the planted fault on 243 of the
       model's 289 records; the rising-edge copy still passes, because at
       ss_cold the even decisions settle 2.4 ns before CLK rises and the bench
       would need an unknown window over 3.6 ns to see it. The flow shows it
       as a setup slack of 0.40 ns at the slow corner, against 92.68 ns for
       the logic as designed. It stays a timing hazard that no run turns into
       a wrong code.
   * - 27
     - An even stage captured on CLK's rising edge passed logic_bench with 0
       failures, and the flow showed it as 0.40 ns of setup slack. The bench
       made each decision known from 3 ns after its strobe until a period
       later, so the wrong edge 0.6 ns after that window still read a valid
       decision. An odd stage captured on the falling edge passed the same
       way.
     - serious
     - The logic bench makes each decision known only from its latest settle
       to its earliest change over the corners, and only within 2 ns either
       side of the edge that must capture it. The planted fault
       logic_even_capture_rising is exactly this slip.
     - logic_bench, the faults logic_even_capture_rising and
       logic_odd_decode_swapped, and a scratch copy with stage 3 on the
       falling edge
     - the bench passes the logic and fails both faults (289 and 243 of the
       289 records) and the scratch copy (289)
   * - 28
     - The logic bench's edge times and the flow's input delays were
       typed-in copies of one clock-generator run at ss_cold, held against
       nothing.
     - moderate
     - One file holds the logic's input edges with a column per corner. The
       logic benches read it through adcmeas.logic, the SDC reads it in Tcl,
       and both take the envelope over the corners. clockgen_timing measures
       the same edges in the core, and six own rows hold each to its own
       corner's column within 0.5 ns.
     - clockgen_timing at every corner (logic_clk_rise_offset to
       logic_even_settle_offset); tests of both readers on the same files
     - met at every corner; a single value per edge could not serve, because
       the decision edges spread 1.1 to 1.5 ns between ff_hot and ss_cold
       (doc/notes, spread of the logic's input edges)
   * - 29
     - The reset test never checked that DOUT is zero under reset, nor the
       codes after the release, nor a reset in mid-operation, and its inputs
       were known for 100 ns before the release.
     - moderate
     - The reset test drives the model's records with the logic bench's
       timing, checks DOUT at every CLK edge while RST_N is low, compares
       every code after each release at the latency of five periods, and
       asserts a second reset at period 100, released while the odd
       decisions change.
     - logic_reset, and the own rows logic_reset_zero and logic_reset_codes
     - met (0 unknown outputs, 0 non-zero reads under reset, 0 of 279 codes
       wrong); a scratch copy with DOUT left out of reset reads 12 non-zero
       and 80 unknown
   * - 30
     - The flow's 5 % derate and its clock waveform were set in the SDC and
       never read back from the final timing, and a stock step had once
       dropped the waveform.
     - moderate
     - The final-report hook writes the constraints as OpenSTA holds them
       after routing, and the flow's reader fails unless CLK is 200 ns with
       edges at 0 and 95 ns and the derates are 0.95 early and 1.05 late.
     - the flow bench; tests with a correct report, a wrong waveform, a wrong
       or missing derate and a garbled or missing report
     - read back as set in the flow run; every damaged case fails
   * - 31
     - The bridges from the latches into the logic had one threshold at
       0.9 V, so a latch still at mid-level at capture read as a clean bit.
     - moderate
     - The decision lines have a bridge with an unknown band from 0.54 to
       1.26 V, and an unknown DOUT bit shows at 0.9 V. CLK and RST_N keep one
       threshold, because Verilog takes a change to x as an edge. The ramp
       prints the DOUT bits at neither rail over its reads, and a read with
       such bits counts at its worst in the code error.
     - the own row ramp_unknown_bits at every corner; a bridge test that runs
       the core's bridge models on a small deck
     - see the README
   * - 32
     - The sign-off took 214 to 221 CPU minutes, about 110 minutes on 2
       cores against CI's 120-minute time-out.
     - serious
     - The review's levers were tried, each against its own figure at the
       same corner: subadc on the stage-2 MDAC into stage 3 with one warm-up
       period and a narrower search, the three model stage decks in one deck,
       a longer step in testmode, and a shorter powerup. Each moved its
       figure or saved nothing, so none was kept (doc/notes, CPU time of the
       whole sign-off).
     - the CPU time of each bench in each closing note
     - open, listed as signoff_cpu: 163 and 207 CPU minutes in two runs of
       .ci/run on clean clones an hour apart, with the same figures (25.7 and
       32.7 minutes on 8 cores, about 81 and 104 on 2);
       the stage-3 comparators were seen to trip about 15 mV outside Vref/4
       at tt, where those of stage 2 trip about 5 mV inside, and the
       threshold rows cover stage 2 alone
   * - 33
     - The README and the datasheet gave powerup_periods as 13 at ff_hot,
       while the row's reason and another README line said that the slowest
       corner reads 11. The README gave both SIGNOFF OPEN and SIGNOFF PASS as
       the converter's verdict.
     - minor
     - The texts give the figures of one named run, and the row's reason
       gives 13 at ff_hot with about 1.5 times in hand.
     - the README, the datasheet and signoff/adc.toml
     - done
   * - 34
     - The open item on OTA1's gain held 72 dB out to 0.3 V a side, while the
       gain budget asks for 72 dB over 0.15 V a side and 60 dB out to 0.27 V.
       At the worst crossing gain_015_db reads 74.5 dB.
     - minor
     - The OTA benches sweep the output out to 0.27 V as well, and two own
       rows hold the budget's two ranges at every corner (ota1_gain_015 and
       ota1_gain_027).
     - ota1_loop at every corner in the sign-off, and at the four crossings
       (``make crossings``, doc/crossings.md)
     - met; lowest 75.61 dB over 0.15 V (ff_hot) and 73.98 dB out to 0.27 V
       (ss_hot) at the corners, 74.50 and 71.67 dB at the crossing of ff,
       85 C and 1.7 V; the open item is closed
   * - 35
     - The locked stage-1 row of the drawn MDAC's configuration named no
       corners, so it was held at tt alone, and an own row repeated it at the
       four corners.
     - minor
     - The locked row names its four corners, and the own row is gone.
     - stage1_gain_error_extracted in signoff/mdac1.toml
     - met, -0.083 % at ff_hot
   * - 36
     - The CI script installed Python packages with pip into whatever python3
       came first on PATH. Where that is a distribution's externally managed
       Python, the install stopped before any test.
     - moderate
     - The Makefile puts pytest, NumPy and gdstk into a virtual environment in
       build/venv and puts its bin first on PATH, so the benches' python3 is
       that environment's. The CI script installs Debian's venv module where
       it is missing.
     - ``make venv`` with only the distribution's Python 3.13 on PATH, and
       .ci/run on a clean clone
     - done
   * - 37
     - ``make crossings`` failed clockgen_timing at two of the four crossings:
       its post read the logic's edges at the run's own corner, and the
       timing file has columns for the four sign-off corners alone, so every
       row of that bench went unmeasured there.
     - moderate
     - At a crossing, named after a corner of the file, each edge is held to
       its span over the file's columns, which the logic bench and the flow
       were checked with: the offset is how far the edge lies outside that
       span. A name that is neither a corner nor a crossing still fails.
       The crossings report also takes a figure that ``signoff sim`` left off
       its figure line from the row's own line, where it printed "missing".
     - clockgen_timing at the four crossings, tests of the span
     - see doc/crossings.md
   * - 38
     - Four groups of tests were skipped where ngspice, Icarus or tclsh was
       missing, so a machine without them passed the tests that need them.
     - minor
     - Those tests carry a marker that fails them when a tool is missing, and
       the CI script installs Debian's tcl where tclsh is missing.
     - ``make test`` with none of the tools on PATH: 39 tests fail
     - done
   * - 39
     - Each OTA's folding source carried less than the tail current (0.77 of it
       in OTA1 and OTA2, 0.66 in OTA3 at tt). On a full-scale residue step one
       input device takes the whole tail and its cascode cuts off, so the
       stage-3 residue still crept at the end of amplify at ss_cold, the model
       gave 0.74 LSB of DNL on one ss_cold draw, and a converter run on an
       input alternating between the ends of full scale read 2 LSB off.
     - serious
     - OTA2 and OTA3 are rebuilt from unit devices with folding sources at 4/3
       and 5/4 of the tail and shorter input pairs at the same gate area.
       Stages 3 to 8 share one bias network with an exact replica. OTA1 keeps
       its drawn sizes, because stage 1 settles a full-scale step to 0.004 mV
       at ss_cold.
     - own rows stage1_settle, stage2_settle, stage3_settle,
       alternate_error, ota3_fold_ratio, power_budget; dnl_stretch on the model
     - see the README's table
   * - 40
     - The CMFB control node started at 0 V and was reached only through the
       refresh once a period, so power-up took 13 periods at ff_hot with stage
       1 extracted, and every other bench preset it with .ic.
     - moderate
     - While rst is high, each CMFB holds its outputs at vcm and its control
       node at cmref, so the sensing capacitors hold their settled charge from
       the operating point on. No bench sets an initial condition inside the
       converter.
     - powerup_periods and every bench, each starting from its reset
     - see the README's table
   * - 41
     - The first reset start clamped each output to vcm with one nfet. During
       reset OTA1 drives its residue into the clamps, and a lone nfet gives way
       upwards, so the output common mode rose to 1.3 V and the first level
       after the release missed the stage-1 gain row at ss_hot (-0.32 %
       extracted) and ss_cold.
     - serious
     - The output clamps are lvt transmission gates on rst and its complement
       rstb.
     - stage1_gain_error and stage1_gain_error_extracted at every corner
     - -0.087 % at ss_hot on the schematic (12 samples); see the README's
       table for the extracted figures
   * - 42
     - The first drawn stage-2 MDAC ran its outputs about 300 um from the flip
       row at the top of the switch cells down to OTA2, the CMFB and the
       output short. With about 95 fF of wiring on each output, the -Vref
       residue was still settling at the end of amplify at ss_cold, and its
       own row read -0.3001 % (mean - 3 sigma of 6 samples, ``signoff run
       signoff/mdac2.toml``) against -0.163 % on the schematic.
     - moderate
     - The flip row sits at the foot of the switch cells, the output short is
       a column of the CMFB's switch rows, and OTA2's output columns run on to
       the CMFB. Each output route is about 150 um and carries about 80 fF.
     - stage2_gain_error_extracted in signoff/mdac2.toml; stage2_gain_error
       and stage2_settle in signoff/adc.toml on the drawn stage 2
     - -0.204 % at ss_cold; see the README's table
   * - 43
     - The drawn stage-3 MDAC adds about 0.2 % of gain error at ss_cold
       through wiring that it must have (outputs 56 to 63 fF, summing nodes
       46 to 47 fF): its own row reads -1.087 % against +-0.6 %, and with all
       six copies drawn the converter's stage3_settle reads 2.481 mV against
       2.34 mV (0.868 mV on the schematic). OTA3 slews the -Vref step on its
       tail and had little settling margin at ss_cold on the schematic.
     - serious
     - Not fixed. Two floorplan changes gained 0.08 %. 11.5 to 12 uA into the
       shared bias meet the row but cost 0.12 to 0.16 mW over the 1.71 mW
       cap, and stage 1 cannot give that current (its row missed at ib1 of
       7.5 uA). OTA3 needs a larger share of its current in the tail, with its
       arrays redrawn.
     - stage3_gain_error_extracted in signoff/mdac3.toml, listed in
       signoff/pending; the converter keeps stage 3 on its schematic, because
       with all six copies drawn it also missed power_budget, top_lead_2,
       strobe_lead_2 and logic_odd_settle_offset (run of 471cb56), listed as
       converter_stage3_drawn
     - open
   * - 44
     - The model held the converter's input as PHI1 fell at the source, but
       stage 1 holds it about 0.8 ns earlier (bootstrap and Cs track with a
       lag). On the near-Nyquist sine that is up to 6 LSB, so 60 of the 64
       model codes differed from the converter's and model_agreement read
       -0.99 dB against +-1 dB, a figure that a 64-sample record moves by
       0.6 dB for a tenth of an LSB.
     - moderate
     - The stage-1 block deck samples a ramp in one more period, and the model
       moves what stage 1 holds by the delay read from it (stage1_delay_ns).
       On the same converter samples 55 of the 64 codes then agree and the
       other nine differ by one code.
     - model_agreement; tests of the delay in the model and its block runs
     - see the README's table
