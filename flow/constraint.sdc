# dilvox_ctrl timing, 10 kHz chopper clock
current_design dilvox_ctrl

create_clock -name clk -period 100000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_input_transition 1.0 [get_ports {rst range}]
set_load 0.1 [get_ports {ph1 ph1b ph2 ph2b}]
set_load 0.05 [get_ports {rsti rstib rng rngb sph1 sph1b sph2 sph2b}]
set_max_transition 1.5 [current_design]

# The phase pairs are cross-coupled NOR gates, each fed back through its delay
# chain. Cut each loop at the gate input that closes it, so the clock keeps its
# timed paths through both gates to the phase outputs.
set_disable_timing -from B -to Y [get_cells {u_main_phases.u_nor1 u_servo_phases.u_nor1}]

# Outputs drive chopper switches and the amplifier's reset and range switches,
# which sample nothing, so they only need to settle well within the phase.
set_output_delay -max 1000 -clock clk [get_ports {ph1 ph1b ph2 ph2b rsti rstib sph1 sph1b sph2 sph2b}]
set_output_delay -min 0 -clock clk [get_ports {ph1 ph1b ph2 ph2b rsti rstib sph1 sph1b sph2 sph2b}]

# rst is asynchronous and the synchroniser times its release, so it keeps a
# bound but no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# range is a static select passed straight through to the range switches
set_max_delay 10 -from [get_ports range] -to [get_ports {rng rngb}]
