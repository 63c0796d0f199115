# Residue lost before the next stage decides

The first ramp at ss_cold missed by 4 LSB and the one at ss_hot by 17 LSB, while tt and ff_hot read within 1 LSB. A run that saved every stage's output showed the sub-ADCs of stages 2 to 8 reading 0 for inputs near +-300 mV, so the following stage got residues beyond full scale.

The Cf flip switch opened with the amplify phase, so each residue lost its feedback at the start of the 5 ns gap between the phases. The next stage's comparators fire after that stage's own bottom-plate switches open, about 3 to 4 ns into the gap at the slow corners, and by then the open-loop OTA had run away on the charge injected by the opening switch. At tt and ff the latches were early enough to see the residue before it moved.

The Cf flip now closes when the delayed sampling phase falls and opens when it rises again, so the residue stays in feedback through the gap. Opening it together with the input switch is harmless to the sampled charge, because the top plates have already been opened. The ramps at ss_cold, ss_hot, tt and ff_hot were run again after the change (see the README for the figures).
