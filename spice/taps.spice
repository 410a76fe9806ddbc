.subckt taps pre_a pre_b main_a main_b post_a post_b clk clkb pre main post vdd vss

* three equal final muxes
xpre pre_a pre_b clk clkb pre vdd vss final_mux
xmain main_a main_b clk clkb main vdd vss final_mux
xpost post_a post_b clk clkb post vdd vss final_mux

* retimer to the muxes, about 20 um each
cw_pre_a pre_a vss 3f
cw_pre_b pre_b vss 3f
cw_main_a main_a vss 3f
cw_main_b main_b vss 3f
cw_post_a post_a vss 3f
cw_post_b post_b vss 3f

* muxes to the driver's tap buffers, about 100 um each
cw_pre pre vss 15f
cw_main main vss 15f
cw_post post vss 15f
.ends taps
