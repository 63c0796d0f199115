# Bootstrap pull-up overstress

The first stress run at ff, 1.9 V, 85 C gave a largest Vds of 2.02 V, on the PMOS that pulls the gate of the top switch (gp) to avdd in hold.

When tracking starts, the top plate feeds the switch gates and the bottom plate is held only weakly while phb falls, so the charge drawn from the capacitor pulls the bottom plate, and gp with it, about 0.12 V below avss for a fraction of a nanosecond. Making the top switch smaller did not remove the dip.

We put a pfet_01v8_lvt with its gate at avss in series with the pull-up. Its source cannot fall below about one threshold, so the pull-up keeps under 1.5 V. The same run then gave Vgs 1.92 V, Vgd 1.92 V and Vds 1.92 V at most.
