.subckt adc_flash inp inn t2 t4 t6 stb fh fm fl dvdd dvss

* COMPARATORS
xhigh inp inn t6 t2 stb fh high_b ready_high dvdd dvss adc_latch    ; +Vref/2
xmid inp inn t4 t4 stb fm mid_b ready_mid dvdd dvss adc_latch       ; zero
xlow inp inn t2 t6 stb fl low_b ready_low dvdd dvss adc_latch       ; -Vref/2

.ends adc_flash
