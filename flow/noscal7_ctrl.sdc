# noscal7_ctrl constraints, in ps and fF (asap7)

source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# fcnt runs at 187 to 275 MHz and is timed at 350 MHz for margin. The fall counter takes its falling edge.
create_clock -name fcnt -period 2857 [get_ports fcnt]

# fdiv runs at 250 MHz in lock and clocks the modulator, timed at 350 MHz like fcnt. Unlocked it reaches 450 MHz,
# but the modulator is then held clear and its flops load constants.
create_clock -name fdiv -period 2857 [get_ports fdiv]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set driven_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $driven_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {clk_ref fcnt fdiv}]
set_load 5 [all_outputs]

# register port
# The read path is combinational from reg_addr to reg_rdata, so each side takes a quarter of the period and the
# decode has the half between.
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 1000 $register_inputs
set_input_delay {*}$outside -min 0 $register_inputs
set_output_delay {*}$outside -max 1000 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min 0 [get_ports {reg_rdata[*]}]

# rst_n is asserted at any time and released in step with clk_ref. It clears the reset synchroniser, whose release
# is timed as recovery and removal against clk_ref with the register port's budget. The rest of the logic takes the
# synchronised reset, and its release into the fcnt counters is one of the crossings below.
set_input_delay {*}$outside -max 1000 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# analog controls, all register outputs
set analog_outputs [get_ports {band[*] pump_code[*] hold ovr_en ovr_up ck_en azs azh frac_mode locked lol cal_fail}]
set_output_delay {*}$outside -max 1000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# n_div comes from the modulator's output flop in the fdiv domain, and the divider reads it correctly for any change
# from 30 to 400 ps after fdiv rises. The window counts from the fdiv port, so the clock tree is inside it.
set_output_delay -clock fdiv -max [expr {2857 - 400}] [get_ports {n_div[*]}]
set_output_delay -clock fdiv -min -30 [get_ports {n_div[*]}]

# crossings
# Into fcnt cross the window enable and the snapshot request, each into a two-flop synchroniser, and the
# synchronised reset, which is released while every counter input equals its reset value. One fcnt period bounds
# the skew between them.
set_max_delay 2857 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fcnt]
# neither the synchronisers nor the idle counters need a hold check against an unrelated clock
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fcnt]

# Back into clk_ref cross the enable and snapshot acknowledgements, into two-flop synchronisers, and the count and
# snapshot buses, which are held still by the handshake while clk_ref reads them. One clk_ref period bounds both.
set_max_delay 4000 -ignore_clock_latency -from [get_clocks fcnt] -to [get_clocks clk_ref]
# the buses are read only after the handshake, and the synchronisers need no hold
set_false_path -hold -from [get_clocks fcnt] -to [get_clocks clk_ref]

# Into fdiv cross the modulator's run request, into a two-flop synchroniser, N and the fraction, which the
# handshake holds still from the release until the fdiv side has seen the request fall, and the synchronised reset,
# which is released while fdiv is stopped. One fdiv period bounds the skew between them, as for fcnt.
set_max_delay 2857 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fdiv]
# the synchroniser and the held settings need no hold check against an unrelated clock
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]

# Back into clk_ref crosses the run acknowledgement, into a two-flop synchroniser. One clk_ref period bounds it.
set_max_delay 4000 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk_ref]
# the acknowledgement is synchronised
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]
