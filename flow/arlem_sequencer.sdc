current_design arlem_sequencer

set slot_period 97.65625
set output_budget 5.0

# clock
# The waveform sits at 45 % duty, the shortest high phase allowed. The low phase shrinks to the
# same 43.9 ns at 55 % duty, so falling-to-rising paths lose the difference as uncertainty.
create_clock -name clk_slot -period $slot_period \
    -waveform [list 0 [expr {0.45 * $slot_period}]] [get_ports clk_slot]
set_clock_uncertainty -setup 0.2 [get_clocks clk_slot]
set_clock_uncertainty -hold 0.05 [get_clocks clk_slot]
set_clock_uncertainty -setup [expr {0.1 * $slot_period + 0.2}] \
    -fall_from [get_clocks clk_slot] -rise_to [get_clocks clk_slot]

# drivers, loads and limits
# Every input comes from a minimum inverter, and every output drives the gate of a minimum
# inverter (the comparator's clock inverter for STROBE) across the core.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.010 [get_ports {charge[*] dump_p[*] dump_n[*] dout}]
set_load 0.020 [get_ports strobe]
set_max_transition 1.0 [current_design]
set_max_transition 0.5 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_slot]

# frame clock, sampled as data on falling edges
# CLK_FS moves up to 35 ns either side of the rising edge of CLK_SLOT.
set_input_delay {*}$outside -max 35.0 [get_ports clk_fs]
set_input_delay {*}$outside -min -35.0 [get_ports clk_fs]

# comparator bit, valid 30 ns after STROBE, which itself may take the output budget
set_input_delay {*}$outside -max [expr {30.0 + $output_budget}] [get_ports bit_in]
set_input_delay {*}$outside -min 0.0 [get_ports bit_in]

# reset and mode strap
# Both change at any time. RST_N is released through a two-stage synchroniser and SINGLE is
# loaded on every slot clock while RST_N is low, so they keep a bound and lose the hold check.
set_input_delay {*}$outside 0.0 [get_ports {rst_n single}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n single}]
set_false_path -hold -from [get_ports {rst_n single}]

# outputs, settled within the budget after their own edge
set_output_delay {*}$outside -max [expr {$slot_period - $output_budget}] [get_ports {strobe charge[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {strobe charge[*]}]
set_output_delay {*}$outside -clock_fall -max [expr {$slot_period - $output_budget}] \
    [get_ports {dump_p[*] dump_n[*] dout}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {dump_p[*] dump_n[*] dout}]

# The dumps of the slot-0 caps leave rising-edge flops and their charges falling-edge ones, so
# both outputs are budgeted from either edge, each against the edge that launched it.
set_output_delay {*}$outside -add_delay -max [expr {$slot_period - $output_budget}] \
    [get_ports {dump_p[*] dump_n[*]}]
set_output_delay {*}$outside -add_delay -min 0.0 [get_ports {dump_p[*] dump_n[*]}]
set_output_delay {*}$outside -add_delay -clock_fall -max [expr {$slot_period - $output_budget}] \
    [get_ports {charge[*]}]
set_output_delay {*}$outside -add_delay -clock_fall -min 0.0 [get_ports {charge[*]}]
set_false_path -rise_from [get_clocks clk_slot] -through [get_ports {charge[*] dump_p[*] dump_n[*]}] \
    -fall_to [get_clocks clk_slot]
set_false_path -fall_from [get_clocks clk_slot] -through [get_ports {charge[*] dump_p[*] dump_n[*]}] \
    -rise_to [get_clocks clk_slot]
