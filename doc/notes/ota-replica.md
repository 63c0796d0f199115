# OTA common-mode replica

The first replica was a one-tenth copy of one half of the OTA, with each device scaled down in width. Its cmref came out 58 mV above the cmc voltage that the OTA itself needed at tt, which would have moved the output common mode by the same amount.

The cause was the subtraction in the replica. The sink current is the folding-source current less the input-device current, so small ratio errors in those two grow by more than two. The narrow replica tail (2.4 um against 48 um in the OTA) carried 16% less than its share, and the 0.8 um replica sink had its own threshold.

We now build the folding sources, the tail and the common-mode sinks from equal units, and the replica holds exactly one unit of each. The replica error fell to about 5 mV at every corner (output_cm_v of the ota1_loop, ota2_loop and ota3_loop benches).

A second trap was in the loop benches. A 1 Tohm resistor holding the cmc node at its settled level was as large as the junction gmin of the refresh switches, and the output common mode sat at 0.45 V. The hold resistor on cmc is now 1 Gohm.
