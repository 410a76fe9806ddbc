.subckt lane ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2
+ sel4_0 sel4_1 sel4_2 sel5_0 sel5_1 sel5_2 sel6_0 sel6_1 sel6_2 selb0_0 selb0_1 selb0_2
+ selb1_0 selb1_1 selb1_2 selb2_0 selb2_1 selb2_2 selb3_0 selb3_1 selb3_2 selb4_0 selb4_1 selb4_2
+ selb5_0 selb5_1 selb5_2 selb6_0 selb6_1 selb6_2 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
+ txp txn ck156 ck78 dcc_cmp vdrv vtree vclk vdiv vdcc vss

* clock path, retimer, final muxes and duty detector
xcore ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 even odd pre main post
+ ck625 ck625b ck312 ck312b ck156 ck156b ck78 dcc_cmp vtree vclk vdiv vdcc vss clock_ffe

* serialiser tree
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck156 ck156b ck312 ck312b ck625 ck625b
+ even odd vtree vss tree16

* driver
xdriver pre main post
+ sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2
+ sel4_0 sel4_1 sel4_2 sel5_0 sel5_1 sel5_2 sel6_0 sel6_1 sel6_2 selb0_0 selb0_1 selb0_2
+ selb1_0 selb1_1 selb1_2 selb2_0 selb2_1 selb2_2 selb3_0 selb3_1 selb3_2 selb4_0 selb4_1 selb4_2
+ selb5_0 selb5_1 selb5_2 selb6_0 selb6_1 selb6_2 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
+ txp txn vdrv vss driver
.ends lane
