# OTA1 layout: open cascode drains

The first drawing of OTA1 passed both DRC decks, but LVS found 24 nets in the layout against 22 in the schematic. The drains of the nfet cascodes (xm5, xm6) formed two nets of their own, and the ports outp and outn each lacked one nfet drain.

Each output joins its pfet cascode strap and its nfet cascode strap through one met3 column, with a via2 at every strap that the column crosses. The column had been started at the output pin, which lies in the gap above the nfet cascode row, so it never reached the nfet cascode straps below, and the via2 drawn on those straps were left as islands of met3.

We now start each output column at its nfet cascode strap. LVS then matched 69 devices and 9 ports (`signoff run` on a scratch configuration holding the OTA1 cell alone, `--only drc,lvs`).
