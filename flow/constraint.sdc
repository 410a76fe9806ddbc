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
# tree, so they count from this block's mean ck78 arrival once the tree is built
source /opt/signoff/sdc.tcl
set ck78_inputs [get_ports {word[*] bus_addr[*] bus_wdata[*] bus_we rst_n}]
set user_clock [at_mean_arrival ck78]
set_input_delay {*}$user_clock -max 3.8 $ck78_inputs
set_input_delay {*}$user_clock -min 0.0 $ck78_inputs

# comparator outputs change with the analog strobe and pass two flops first
set_false_path -from [get_ports {cmp_zcal cmp_dcc}]

# d feeds the 16:8 latches of the tree, the rest feed static selects and the bus
set_output_delay -clock ck156 -max 1.9 [get_ports {d[*]}]
set_output_delay -clock ck156 -min 0.0 [get_ports {d[*]}]
set ck78_outputs [get_ports {bus_rdata[*] zsel zselb zpub[*] zpd[*] dcc[*] sel[*] selb[*] drv_en busy}]
set_output_delay -clock ck78 -max 3.8 $ck78_outputs
set_output_delay -clock ck78 -min 0.0 $ck78_outputs
