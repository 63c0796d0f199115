# Supply shorts in the stage-1 top cell

The first top cell of adc_mdac1 passed both DRC decks but not LVS: netgen found avdd, avss, phsb and dnb on one net. A connectivity trace of the metal layers in KLayout, rebuilt with a shrinking set of the top cell's own shapes, named the shape that closed each short.

- The avdd and avss trunks beside the switches are 1.5 um wide, but they were placed on the 1.0 um pitch of the 0.5 um control trunks, so the two overlapped. Trunks are now placed by their own widths, 0.5 um apart.
- The supply stubs of each DAC and flip cell, and of each bootstrap, ran on met2 at the same height for avss and avdd, so the avss stub crossed the avdd trunk on met2. Each supply has its own height now.
- The stubs into the bootstrap's rails first ended on a via2 of their own, which landed 0.1 um from the rails' existing via stacks (via2.2 in both decks). They now end on those via stacks.
- The CMFB output pins are met3 with met2 tracks of other nets beneath them, so a via2 dropped inside the pin joined a CMFB output to those tracks. Each output is taken off on met3 past the cell's edge and dropped there.

The same trace also merged cmc with both outputs. That was the trace's own fault: it let via3 on a MIM's top plate reach the met3 bottom plate under it. Magic's extraction keeps the plates apart, and netgen then matched 153 devices and 22 ports.
