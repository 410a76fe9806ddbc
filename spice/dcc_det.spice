.subckt dcc_det clk clkb avp avn vss

* clk side, two sections, 20 ns with the comparator's 1 pf on avp
xr1p clk midp vss sky130_fd_pr__res_high_po w=0.35 l=6.07 $ 7 kohm, 130 uA peak from the clock pin
xc1p midp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf, leaves about 190 mv p-p of clock ripple at midp
xr2p midp avp vss sky130_fd_pr__res_high_po w=0.35 l=7.08 $ 8 kohm, 10 ns with the 1.25 pf on avp, 2 mv p-p left
xc2p avp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf, the comparator's input capacitor does the rest

* clkb side, the same
xr1n clkb midn vss sky130_fd_pr__res_high_po w=0.35 l=6.07
xc1n midn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xr2n midn avn vss sky130_fd_pr__res_high_po w=0.35 l=7.08
xc2n avn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends dcc_det
