.subckt clock_ffe ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 even odd pre main post
+ ck625 ck625b ck312 ck312b ck156 ck156b ck78 dcc_cmp vtree vclk vdiv vdcc vss

* clock path
xclocks ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 rst clk clkb ckr ck625 ck625b ck312 ck312b
+ ck156 ck156b ck78 ck78b vclk vdcc vdiv vss clocks

* retimer and final muxes on both clock edges
xffe even odd clk clkb pre main post vtree vss ffe

* duty detector and its comparator at the final mux clock pins
xdet clk clkb avp avn vss dcc_det
xcmp_dcc avp avn ck78 dcc_cmp vdcc vss cmp

* wire loads
cw_even even vss 6f $ 4:2 mux to retimer, about 40 um
cw_odd odd vss 6f
cw_clk clk vss 15f $ ck_split to the final muxes and retimer, about 100 um
cw_clkb clkb vss 15f
cw_ck625 ck625 vss 8f $ divider to the tree, about 60 um each
cw_ck625b ck625b vss 8f
cw_ck312 ck312 vss 8f
cw_ck312b ck312b vss 8f
cw_ck156 ck156 vss 8f
cw_ck156b ck156b vss 8f
cw_dcc_cmp dcc_cmp vss 40f $ comparator to the logic's synchroniser, about 200 um
.ends clock_ffe
