# Bottom-plate tracks of the stage-1 capacitor array

The first extraction of the capacitor array (`signoff extract` on the array drawn as a cell of its own) gave 0.20 fF more from csp to sump than from cfp to sump. That difference adds to Cs alone, so it moves the stage gain by up to 0.02 %, the whole routing share of the gain budget. The minus side showed the same pattern in its cross terms (cfp to sumn 0.22 fF above csp to sumn).

Each met2 track then ran from its own unit to its side's collector only. The Cs and Cf units of a side sit in different columns in each row, and each track runs close to the channel above or below its row (csp near the lower channel, cfp near the upper one). The csp tracks passed 7 channel crossings next to a sump segment and 3 next to a sumn segment, while the cfp tracks passed 3 and 7.

Every track now spans the whole array, so in each row every net passes every channel. The next extraction gave csp and cfp to sump 1.808 fF each beyond the four units' own 42.77 fF, and csn and cfn to sumn 1.459 and 1.420 fF. The cross terms are equal in pairs (1.158 fF to sump, 1.486 fF to sumn).

That run still left csn 0.04 fF above cfn on sumn. The sumn spine started at the second channel, so it ran beside the lower three core rows only, and the unit of the top row in the column next to it (a Cf unit of the minus side) did not face it. Both spines now start at the top channel. The extraction then gave 1.4775 and 1.4779 fF from csn and cfn to sumn, with csp and cfp to sump still 1.8084 fF each, so the array's own stray moves the gain by less than 0.0001 %.
