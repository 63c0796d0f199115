# Port order of the logic in the transistor runs

The first run of the logic under ngspice's d_cosim gave codes with their bits in the wrong places. The Icarus shim takes the module's ports in declaration order, and every vector most significant bit first, on the inputs and on the outputs alike.

The netlist of adc_core therefore lists h as stage 8 down to stage 1, then l the same way, then the flash as fh, fm, fl, and reads DOUT back as dout9 down to dout0. A deck that drove one input at a time showed the order.
