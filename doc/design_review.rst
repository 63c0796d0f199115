Design review cases
===================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Cases 1 to 9 were derived from the plan and the
kit's model parameters, and no simulation was run for them. Cases 10 to 12 came
from a second reading of the plan against the first landed files, also without
simulation. Cases 13 and later came from runs of the landed converter (one bench
rerun at ss_cold with its waveforms saved, and the clean-clone sign-off) and
from a reading of the plans for the drawn stage 1 and the model. Every covering
bench or run was made afterwards on the schematic, and the status column gives
what it showed on the current design.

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
