# A dead bias still passes the OTA3 margin rows

When the shared bias network was first wired in ota3_loop, its reference diode was not on the node that the adc_bias leg drove. The operating point then had no tail current (the leg read 0 uA and each OTA 0.1 nA), and the loop gain never rose above 0 dB in a useful band. Still, pm_ota3 read 95.7 degrees and pm_cmfb3 85.9 degrees, both met, because the loop script found a crossing below 1 kHz.

The bench now prints tail_ua, fold_ua, branch_ua and fold_ratio. The own row ota3_fold_ratio holds the ratio between 1.2 and 1.5 at every corner, and the dead bias would read 38 there, so such a wiring fault now fails a row.
