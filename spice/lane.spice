.subckt lane ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39
+ sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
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
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39
+ sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 txp txn vdrv vss driver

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
.ends lane
