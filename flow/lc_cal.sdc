current_design lc_cal

create_clock -name clk -period 1000 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# D changes on the falling edge after calibration and on the rising edge in reset. The
# comparator decides within nanoseconds of the strobe's rising edge and is read on the falling
# edge, so 250 ns is left to its latch. Reset is released 0.2 us after a falling edge, which is
# given against that edge, because the registers that read the comparator run on it.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay -clock clk -max 500 [get_ports {d[*]}]
set_input_delay -clock clk -max 250 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports {d[*] comp}]
set_input_delay -clock clk -clock_fall -max 200 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# outputs
# Every output drives a standard-cell buffer beside its block. The codes must reach the switch
# drivers 100 ns before their falling edge, which also bounds D's path to bits in reset.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# The switch drivers close on the rising edge, so bits, cal and rnd must hold their old value
# for a while after the clock's rising edge at the input of the buffer that clocks the drivers.
# The driver bench prints this hold time as hold_ns, 0.30 ns at tt, 0.42 ns at ss and 0.20 ns
# at ff in its signoff sim runs on the tree of the commit that added it (schematic drivers,
# extracted array, 40 ps steps). The worst is used. The top deck's bridges add a delay that the silicon does not have, so the margin is
# checked here.
set_output_delay -clock clk -min -0.42 [get_ports {bits[*] cal rnd}]

# Reset acts on the outputs at once, out of step with the clock, and its release is timed to the
# registers by their recovery and removal checks, so its paths to the outputs are left out.
set_false_path -from [get_ports rst_n] -to [all_outputs]
