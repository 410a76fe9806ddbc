.subckt lane ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2
+ sel4_0 sel4_1 sel4_2 sel5_0 sel5_1 sel5_2 sel6_0 sel6_1 sel6_2 selb0_0 selb0_1 selb0_2
+ selb1_0 selb1_1 selb1_2 selb2_0 selb2_1 selb2_2 selb3_0 selb3_1 selb3_2 selb4_0 selb4_1 selb4_2
+ selb5_0 selb5_1 selb5_2 selb6_0 selb6_1 selb6_2 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
+ txp txn ck156 ck78 vdrv vtree vclk vdiv vdcc vss

* clock path
xclocks ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 rst clk clkb ckr ck625 ck625b ck312 ck312b
+ ck156 ck156b ck78 ck78b vclk vdcc vdiv vss clocks

* serialiser
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck156 ck156b ck312 ck312b ck625 ck625b
+ even odd vtree vss tree16
xffe even odd clk clkb pre main post vtree vss ffe

* driver
xdriver pre main post
+ sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2
+ sel4_0 sel4_1 sel4_2 sel5_0 sel5_1 sel5_2 sel6_0 sel6_1 sel6_2 selb0_0 selb0_1 selb0_2
+ selb1_0 selb1_1 selb1_2 selb2_0 selb2_1 selb2_2 selb3_0 selb3_1 selb3_2 selb4_0 selb4_1 selb4_2
+ selb5_0 selb5_1 selb5_2 selb6_0 selb6_1 selb6_2 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
+ txp txn vdrv vss driver

* duty detector and its comparator at the final mux clock pins
xdet clk clkb avp avn vss dcc_det
xcmp_dcc avp avn ck78 dcc_cmp vdcc vss cmp

* wire loads between levels
cw_even even vss 6f $ 4:2 mux to retimer, about 40 um
cw_odd odd vss 6f
cw_pre pre vss 15f $ final mux to the driver's tap buffers, about 100 um
cw_main main vss 15f
cw_post post vss 15f
cw_clk clk vss 15f $ ck_split to the final muxes and retimer, about 100 um
cw_clkb clkb vss 15f
cw_ck625 ck625 vss 8f $ divider to the tree, about 60 um each
cw_ck625b ck625b vss 8f
cw_ck312 ck312 vss 8f
cw_ck312b ck312b vss 8f
cw_ck156 ck156 vss 8f
cw_ck156b ck156b vss 8f
cw_dcc_cmp dcc_cmp vss 40f $ comparator to the logic's synchroniser, about 200 um
.ends lane
