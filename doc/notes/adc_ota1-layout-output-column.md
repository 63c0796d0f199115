# OTA1 layout: met3 columns that miss their straps

The first drawing of OTA1 passed both DRC decks, but LVS found 24 nets in the layout against 22 in the schematic. The drains of the nfet cascodes (xm5, xm6) formed two nets of their own, and the ports outp and outn each lacked one nfet drain.

Each output joins its pfet cascode strap and its nfet cascode strap through one met3 column, with a via2 at every strap that the column crosses. The column had been started at the output pin, which lies in the gap above the nfet cascode row, so it never reached the nfet cascode straps below, and the via2 drawn on those straps were left as islands of met3.

The same kind of open came back when the cascode sinks were reordered from ABAB to ABBA. The sink_p units then sat in the middle of the row, their strap ended short of the sink_p column, and LVS reported sink_n and sink_p unmatched. Such an island breaks no DRC rule, so only LVS finds it.

We now start each output column at its nfet cascode strap, and every strap that a column lands on is stretched to that column. LVS then matched 69 devices and 9 ports (`signoff run` on a scratch configuration holding the OTA1 cell alone, `--only drc,lvs`).
