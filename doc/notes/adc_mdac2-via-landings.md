# Via landings in the stage-2 top cell

The first top cell of adc_mdac2 matched in LVS at once, but both DRC decks found via2 cuts that overlapped or stood too close (via2.1a, via2.1a_a, via2.2, and Magic's via2 width rule) at three kinds of place.

- The avss stubs into the switch cells' rails ended on a via2 of their own inside the rails' tap via stacks. The avss stubs now run at 8.2 and 46.6 um, between a row's outer bus and the next row's gate lines, clear of the stacks. The avdd stubs stay at 4.35 and 45.5 um.
- The plus side's Cs line runs at the height of the array's first csp track (20.45 um), which is also where the rdp row's cs bus takes its via on to the spine. The via of the line crowded that via.
- The plus side's Cf line runs at the height of the sampling row's cf bus (42.65 um), which falls on the second cfp track of the array, where the collector has its own via2 array.

We first dropped the via at the spine on both sides. LVS then found csn open, because the minus side's Cs line runs at the csn track's height (23.15 um) and meets no cs bus. Each line now takes its via only when it is at least 0.45 um (Cs) or 0.75 um (Cf) from a bus or track of its own net. Closer than that, the two met2 shapes overlap and join without a via. Both decks are now clean, and netgen matches 89 devices and 24 ports.

The floorplan that put the flip row at the foot of the switch cell (Stage-2 gain error on the extracted layout at ss_cold) moved these places. The avss stubs now run at 7.0 and 32.3 um and the avdd stubs at 4.35 and 30.9 um, clear of the rows' gate lines, outer buses and tap via stacks. Each Cs line meets the array at its upper Cs track, and each Cf line at 27.1 um (plus side) or at the lower cfn track (minus side). The same rule decides when a line takes a via, and the Cf line now takes its via on the spine as the Cs line does.
