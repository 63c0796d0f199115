current_design adc_logic

# CLOCK
# CLK is PHI1 buffered, high for 95 ns of the 200 ns period.
create_clock -name clk -period 200 -waveform {0 95} [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISIONS
# Times after CLK falls, from the converter at ss_cold. The odd stages and the
# flash are strobed 1.25 ns after CLK falls and the even stages 101.32 ns
# after, and a decision settles within 3 ns of its strobe. The earliest change
# is the strobe itself.
set odd_decisions [get_ports {h[0] h[2] h[4] h[6] l[0] l[2] l[4] l[6] flash[*]}]
set even_decisions [get_ports {h[1] h[3] h[5] h[7] l[1] l[3] l[5] l[7]}]
set_input_delay -clock clk -clock_fall -max 4.25 $odd_decisions
set_input_delay -clock clk -clock_fall -min 1.25 $odd_decisions
set_input_delay -clock clk -clock_fall -max 104.32 $even_decisions
set_input_delay -clock clk -clock_fall -min 101.32 $even_decisions
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 [concat $odd_decisions $even_decisions]

# asynchronous, released in phase 2 away from both CLK edges
set_false_path -from [get_ports rst_n]

# OUTPUT
# DOUT must be valid 100 ns after CLK rises, when the tester reads it.
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [all_outputs]
