.subckt clocks ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 rst clk clkb ckr ck625 ck625b ck312 ck312b
+ ck156 ck156b ck78 ck78b vclk vdcc vdiv vss

* receiver and duty path
xrx ck_in ckr vclk vss ck_rx
xdcc ckr dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 cko vdcc vss dcc_adj
xsplit cko clk clkb vclk vss ck_split

* divider reset, released on a ckr falling edge
* lat needs both clock phases, so a second ck_split makes ckr's complement for the two latches
xsplit_rst ckr ckr_t ckr_b vdiv vss ck_split
xrst_m rst ckr_t ckr_b rst_m vdiv vss lat
xrst_s rst_m ckr_b ckr_t rst_div vdiv vss lat

* divider chain on ckr rising edges
xdiv625 ckr rst_div ck625 ck625b vdiv vss div2
xdiv312 ck625 rst_div ck312 ck312b vdiv vss div2
xdiv156 ck312 rst_div ck156 ck156b vdiv vss div2
xdiv78 ck156 rst_div ck78 ck78b vdiv vss div2

* wire loads
cw_ckr ckr vss 8f $ receiver to dcc_adj, first div2 and reset split, about 50 um
cw_cko cko vss 3f $ dcc_adj to ck_split, about 20 um
cw_ckr_t ckr_t vss 2f $ reset split to the two latches, about 15 um
cw_ckr_b ckr_b vss 2f
cw_rst_m rst_m vss 1f $ latch to latch, about 5 um
cw_rst_div rst_div vss 12f $ reset latch to four dividers, about 80 um
cw_div625 ck625 vss 2f $ divider to divider, about 15 um each
cw_div312 ck312 vss 2f
cw_div156 ck156 vss 2f
.ends clocks
