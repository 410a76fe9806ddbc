.subckt tree16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vdd vss

* stage clocks
* the latches take their clock one ck_rx behind their mux select, so a latch opens
* only after its mux has switched to the other input
xk156_l ck156 ck156_latch vdd vss ck_rx
xk156b_l ck156b ck156b_latch vdd vss ck_rx

* four buffers ahead of the 8:4 selects, since at ff the 8:4 data would otherwise
* change within a quarter bit of the 4:2 latches closing
xk312_1 ck312 ck312_d1 vdd vss ck_rx
xk312b_1 ck312b ck312b_d1 vdd vss ck_rx
xk312_2 ck312_d1 ck312_d2 vdd vss ck_rx
xk312b_2 ck312b_d1 ck312b_d2 vdd vss ck_rx
xk312_3 ck312_d2 ck312_d3 vdd vss ck_rx
xk312b_3 ck312b_d2 ck312b_d3 vdd vss ck_rx
xk312_4 ck312_d3 ck312_sel vdd vss ck_rx
xk312b_4 ck312b_d3 ck312b_sel vdd vss ck_rx
xk312_l ck312_sel ck312_latch vdd vss ck_rx
xk312b_l ck312b_sel ck312b_latch vdd vss ck_rx

* one buffer ahead of the 4:2 selects moves even and odd toward the middle of the
* retimer's bit at ss
xk625_1 ck625 ck625_sel vdd vss ck_rx
xk625b_1 ck625b ck625b_sel vdd vss ck_rx
xk625_l ck625_sel ck625_latch vdd vss ck_rx
xk625b_l ck625b_sel ck625b_latch vdd vss ck_rx

* 16:8 at ck156, inputs bit-reversed so the serial order is word order
* input latches close on the falling edge
xa0_la d0 ck156_latch ck156b_latch a0_a vdd vss lat
xa0_lb d8 ck156_latch ck156b_latch a0_b1 vdd vss lat
xa0_lc a0_b1 ck156b_latch ck156_latch a0_b vdd vss lat
xa0_m a0_a a0_b ck156b ck156 ya0 vdd vss mux2
xa1_la d4 ck156_latch ck156b_latch a1_a vdd vss lat
xa1_lb d12 ck156_latch ck156b_latch a1_b1 vdd vss lat
xa1_lc a1_b1 ck156b_latch ck156_latch a1_b vdd vss lat
xa1_m a1_a a1_b ck156b ck156 ya1 vdd vss mux2
xa2_la d2 ck156_latch ck156b_latch a2_a vdd vss lat
xa2_lb d10 ck156_latch ck156b_latch a2_b1 vdd vss lat
xa2_lc a2_b1 ck156b_latch ck156_latch a2_b vdd vss lat
xa2_m a2_a a2_b ck156b ck156 ya2 vdd vss mux2
xa3_la d6 ck156_latch ck156b_latch a3_a vdd vss lat
xa3_lb d14 ck156_latch ck156b_latch a3_b1 vdd vss lat
xa3_lc a3_b1 ck156b_latch ck156_latch a3_b vdd vss lat
xa3_m a3_a a3_b ck156b ck156 ya3 vdd vss mux2
xa4_la d1 ck156_latch ck156b_latch a4_a vdd vss lat
xa4_lb d9 ck156_latch ck156b_latch a4_b1 vdd vss lat
xa4_lc a4_b1 ck156b_latch ck156_latch a4_b vdd vss lat
xa4_m a4_a a4_b ck156b ck156 ya4 vdd vss mux2
xa5_la d5 ck156_latch ck156b_latch a5_a vdd vss lat
xa5_lb d13 ck156_latch ck156b_latch a5_b1 vdd vss lat
xa5_lc a5_b1 ck156b_latch ck156_latch a5_b vdd vss lat
xa5_m a5_a a5_b ck156b ck156 ya5 vdd vss mux2
xa6_la d3 ck156_latch ck156b_latch a6_a vdd vss lat
xa6_lb d11 ck156_latch ck156b_latch a6_b1 vdd vss lat
xa6_lc a6_b1 ck156b_latch ck156_latch a6_b vdd vss lat
xa6_m a6_a a6_b ck156b ck156 ya6 vdd vss mux2
xa7_la d7 ck156_latch ck156b_latch a7_a vdd vss lat
xa7_lb d15 ck156_latch ck156b_latch a7_b1 vdd vss lat
xa7_lc a7_b1 ck156b_latch ck156_latch a7_b vdd vss lat
xa7_m a7_a a7_b ck156b ck156 ya7 vdd vss mux2

* 8:4 at ck312, input latches close on the falling edge
xb0_la ya0 ck312_latch ck312b_latch b0_a vdd vss lat
xb0_lb ya1 ck312_latch ck312b_latch b0_b1 vdd vss lat
xb0_lc b0_b1 ck312b_latch ck312_latch b0_b vdd vss lat
xb0_m b0_a b0_b ck312b_sel ck312_sel yb0 vdd vss mux2
xb1_la ya2 ck312_latch ck312b_latch b1_a vdd vss lat
xb1_lb ya3 ck312_latch ck312b_latch b1_b1 vdd vss lat
xb1_lc b1_b1 ck312b_latch ck312_latch b1_b vdd vss lat
xb1_m b1_a b1_b ck312b_sel ck312_sel yb1 vdd vss mux2
xb2_la ya4 ck312_latch ck312b_latch b2_a vdd vss lat
xb2_lb ya5 ck312_latch ck312b_latch b2_b1 vdd vss lat
xb2_lc b2_b1 ck312b_latch ck312_latch b2_b vdd vss lat
xb2_m b2_a b2_b ck312b_sel ck312_sel yb2 vdd vss mux2
xb3_la ya6 ck312_latch ck312b_latch b3_a vdd vss lat
xb3_lb ya7 ck312_latch ck312b_latch b3_b1 vdd vss lat
xb3_lc b3_b1 ck312b_latch ck312_latch b3_b vdd vss lat
xb3_m b3_a b3_b ck312b_sel ck312_sel yb3 vdd vss mux2

* 4:2 at ck625, input latches close on the rising edge
xc0_la yb0 ck625b_latch ck625_latch c0_a vdd vss lat
xc0_lb yb1 ck625b_latch ck625_latch c0_b1 vdd vss lat
xc0_lc c0_b1 ck625_latch ck625b_latch c0_b vdd vss lat
xc0_m c0_a c0_b ck625_sel ck625b_sel even vdd vss mux2
xc1_la yb2 ck625b_latch ck625_latch c1_a vdd vss lat
xc1_lb yb3 ck625b_latch ck625_latch c1_b1 vdd vss lat
xc1_lc c1_b1 ck625_latch ck625b_latch c1_b vdd vss lat
xc1_m c1_a c1_b ck625_sel ck625b_sel odd vdd vss mux2

* wire loads, cells on a 20 um pitch at about 0.15 fF/um
cw_ck156 ck156 vss 12f $ eight cells, about 80 um
cw_ck156b ck156b vss 12f
cw_ck156_latch ck156_latch vss 12f
cw_ck156b_latch ck156b_latch vss 12f
cw_ck312_sel ck312_sel vss 6f $ four cells, about 40 um
cw_ck312b_sel ck312b_sel vss 6f
cw_ck312_latch ck312_latch vss 6f
cw_ck312b_latch ck312b_latch vss 6f
cw_ck625_sel ck625_sel vss 3f $ two cells, about 20 um
cw_ck625b_sel ck625b_sel vss 3f
cw_ck625_latch ck625_latch vss 3f
cw_ck625b_latch ck625b_latch vss 3f
cw_ck312_d1 ck312_d1 vss 1f $ buffer to buffer, about 5 um
cw_ck312b_d1 ck312b_d1 vss 1f
cw_ck312_d2 ck312_d2 vss 1f
cw_ck312b_d2 ck312b_d2 vss 1f
cw_ck312_d3 ck312_d3 vss 1f
cw_ck312b_d3 ck312b_d3 vss 1f
cw_ya0 ya0 vss 3f $ 16:8 to 8:4, about 20 um
cw_ya1 ya1 vss 3f
cw_ya2 ya2 vss 3f
cw_ya3 ya3 vss 3f
cw_ya4 ya4 vss 3f
cw_ya5 ya5 vss 3f
cw_ya6 ya6 vss 3f
cw_ya7 ya7 vss 3f
cw_yb0 yb0 vss 3f $ 8:4 to 4:2, about 20 um
cw_yb1 yb1 vss 3f
cw_yb2 yb2 vss 3f
cw_yb3 yb3 vss 3f
.ends tree16
