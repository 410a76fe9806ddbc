.subckt ffe even odd clk clkb pre main post vdd vss
xretimer even odd clk clkb pre_a pre_b main_a main_b post_a post_b vdd vss ffe_retimer
xtaps pre_a pre_b main_a main_b post_a post_b clk clkb pre main post vdd vss taps
.ends ffe
