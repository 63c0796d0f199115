# The stock global route redefines CLK from its period alone, which drops the
# 95 ns high time. The constraints are read again before the routed SDC is
# written, so that routing and the final reports time the real falling edge.
read_sdc $::env(LOGIC_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
