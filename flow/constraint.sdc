current_design tx_logic

create_clock -name ck156 -period 6.4 [get_ports ck156]
create_clock -name ck78 -period 12.8 [get_ports ck78]

# ck78 is ck156 divided by the last div2 on rising edges, so it lags ck156 by
# that divider's clock-to-output delay over the corners
set_clock_latency -source -min 0.1 [get_clocks ck78]
set_clock_latency -source -max 0.5 [get_clocks ck78]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# user word, bus and reset release come from registers on the user's own ck78
# tree, and the static outputs go to the user's registers and the driver's selects,
# so both count from this block's mean ck78 arrival once the tree is built
source /opt/signoff/sdc.tcl
set ck78_inputs [get_ports {word[*] bus_addr[*] bus_wdata[*] bus_we rst_n}]
set ck78_outputs [get_ports {bus_rdata[*] zsel zselb zpub[*] zpd[*] dcc[*] sel[*] selb[*] drv_en busy}]
set user_clock [at_mean_arrival ck78]
set_input_delay {*}$user_clock -max 3.8 $ck78_inputs
set_input_delay {*}$user_clock -min 0.0 $ck78_inputs
set_output_delay {*}$user_clock -max 3.8 $ck78_outputs
set_output_delay {*}$user_clock -min 0.0 $ck78_outputs

# rst_n is asynchronous to both clocks: only the first flop of each reset
# synchroniser may take its release at any time
set reset_first [get_pins {reset78.first*/RESET_B reset156.first*/RESET_B}]
if {[llength $reset_first] != 2} {
    error "constraint.sdc: [llength $reset_first] reset pins on the first flops of the reset synchronisers, not 2"
}
set_false_path -from [get_ports rst_n] -to $reset_first

# the comparators decide on the rising edge of the lane's ck78 and reach the logic
# within 2 ns; a decision near balance can take longer and may then be caught an
# edge late, which the two flops in front of the searches absorb, so hold against
# the strobing edge is no check
set_input_delay -clock ck78 -max 2.0 [get_ports {cmp_zcal cmp_dcc}]
set_input_delay -clock ck78 -min 0.0 [get_ports {cmp_zcal cmp_dcc}]
set_false_path -hold -from [get_ports {cmp_zcal cmp_dcc}]

# d feeds tree16's 16:8 input latches, which take it while ck156 is high and close
# on its falling edge, so d is timed against that edge: latest for setup, earliest
# for hold, both against the rising edge of ck156 at its port
source $::env(D_WINDOW)
set ck156_high [expr {[get_property [get_clocks ck156] period] / 2}]
set_output_delay -clock ck156 -clock_fall -max [expr {$ck156_high - $d_latest_ns}] [get_ports {d[*]}]
set_output_delay -clock ck156 -clock_fall -min [expr {-$ck156_high - $d_earliest_ns}] [get_ports {d[*]}]
