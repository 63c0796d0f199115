# Each decision toggles with a probability of one half per period, as for
# random input codes. RST_N is held.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0
