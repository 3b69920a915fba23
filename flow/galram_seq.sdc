# galram_seq: 40 MHz, outputs against the sequencer's clock-to-output budget

source /opt/signoff/sdc.tcl

set period 25.0
set t_seq 1.8
set t_hold 0.0

create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays count from the registers' mean clock arrival, which the host's
# registers share once the chip's clock tree is balanced. flow.py sources this
# file again after the tree is built.
set outside [at_mean_arrival clk]

# Host side
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Macro side
# Every output must settle within t_seq of the clock edge, so the output delay
# is the rest of the period. The minimum is held at the fast corner: no output
# moves before the edge.
set pulses [get_ports {pre_n wl_en}]
set_output_delay {*}$outside -max [expr {$period - $t_seq}] [all_outputs]
set_output_delay {*}$outside -min [expr {-$t_hold}] [all_outputs]

# pre_n and wl_en rise on the rising edge and fall on the falling edge, each
# with the same t_seq from its own edge.
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$period - $t_seq}] $pulses
set_output_delay {*}$outside -clock_fall -add_delay -min [expr {-$t_hold}] $pulses

# Setup across the two edges would ask for t_seq from the other edge, half a
# period away, so those two checks are false. Hold keeps both.
set_false_path -setup -rise_from [get_clocks clk] -through $pulses -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through $pulses -rise_to [get_clocks clk]

# Each pulse is the OR of (launch & armed) over two pairs of flops. A launch
# flop falls on a rising edge only while its armed flop is low, and an armed
# flop rises on a falling edge only while its launch flop is low, each held so
# for half a period, so neither transition can move a pulse. Setup through those
# two transitions is false. Hold keeps them.
set launch_q [get_pins {g_pulse*launch*/Q}]
set armed_q  [get_pins {g_pulse*armed*/Q}]
set_false_path -setup -rise_from [get_clocks clk] -fall_through $launch_q -to $pulses
set_false_path -setup -fall_from [get_clocks clk] -rise_through $armed_q -to $pulses
