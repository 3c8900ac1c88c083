# Sequencer constraints, 200 MHz on clk_g
current_design agas_sequencer

# clk_g is clk inverted by the bias block's NOR gate and two buffers. Its rise lags the falling clk
# edge more than its fall lags the rising one, so it is high for less than half a period. The
# figure is the shortest of the phases bench over its five corners, at ss_cold.
set period 5.0
set clk_g_high 2.476
create_clock -name clk_g -period $period -waveform [list 0 $clk_g_high] [get_ports clk_g]

# The sequencer and the phase driver's latches share the clk_g net of the bias block's buffer, but
# the blocks are not placed yet, so 0.05 ns of setup is kept for the skew between their clock pins.
# Hold has its allowance in the latches' hold below.
set_clock_uncertainty -setup 0.05 [get_clocks clk_g]

# clk_g comes from the bias block's clock buffer, rst_n from its rail-good NOR. clk_g's 20 to 80 %
# edge at the phase driver is 0.05 ns falling and 0.08 ns rising (latch_timing bench, ss_cold, schematic).
set_input_transition 0.08 [get_ports clk_g]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports rst_n]

# each output drives one latch of the phase driver and about 40 um of wire
set_load 0.012 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Latch timing of the phase driver from `signoff sim records/latch_timing.toml latch_timing --corner
# ss_cold` (schematic). Set-up is the lead of D over the opening clk_g edge at which clk_g to Q grows
# by 10 %, 0.07 ns for a rising D and -0.16 ns for a falling one (0.04 and -0.06 ns at ff_cold). The
# latch is shut against a falling D 0.00 ns after the closing edge, because its NMOS pass device is
# driven through the local clk_gb inverter, and against a rising D 0.15 ns before it (0.00 and
# -0.07 ns at ff_cold). We ask 0.05 ns for hold to cover clk_g skew between the two blocks.
set latch_setup 0.07
set latch_hold 0.05

# The phase driver's latches open at the falling edge of clk_g, half a period after the flops
# load, so every output must have settled by then less the latch's set-up.
set_output_delay $latch_setup -max -clock clk_g -clock_fall [all_outputs]

# The same latches close on the rising edge that loads the flops, so the outputs must not move
# before the latch's hold time has passed.
set_output_delay [expr {-$latch_hold}] -min -clock clk_g -add_delay [all_outputs]

# rst_n is asynchronous and only reaches the two-flop synchroniser, so it keeps a one-period bound
# and no hold check.
set_input_delay 0 -clock clk_g [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
