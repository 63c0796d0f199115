# Logic timing at the crossings

`make crossings` runs clockgen_timing at four crossings of process, supply, temperature and passives, whose names extend a sign-off corner (ss_cold_1v7_rc_typical, for instance). Its post, `python3 -m adcmeas.logic_timing`, compared the logic's input edges with the column of the run's own corner in rtl/adc_logic_timing.txt. That file has columns for tt, ss_cold, ss_hot and ff_hot alone, so the post failed at two crossings (the other two ran while the fix below was already in the working tree), and every row of the bench went unmeasured there: clock_gap and the strobe rows as well as the six logic offsets.

Cause: the post knew no reference for a corner outside the file. Fix: at a crossing each edge is held to its span over the file's four columns, the range that the logic bench and the flow's input delays were checked with, and the offset is how far the edge lies outside that span (0 inside it). A corner of the file still uses its own column, and a name that is neither fails. The crossings report also printed "missing" for figures that `signoff sim` leaves off its figure line beyond its first items; it now reads them from the row's own line.

After the fix `make crossings` ran its 44 runs with none failed and no row missed (doc/crossings.md).
