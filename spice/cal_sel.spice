.subckt cal_sel a b s sb y vdd vss

* a, passed while s is low
* at ss, -40 C and 1.71 V a standard nmos is nearly off at vdd/2 (146 kohm with
* its pmos), so both paths pass through low-threshold nmos
xna a sb sw vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 1.2 kohm at vdd/2 even at ss cold, small against xr
xpa a s sw vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ passes the upper part of the range, where the nmos fades

* b, passed while s is high
xnb b s sw vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the a path, so kickback meets one impedance
xpb b sb sw vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the a path

* series resistor to the comparator
* cin must settle to 1% of a code step within 7 ck78 cycles, and its kickback must
* match that of ref, which sits behind the divider's poly. A poly resistor in series
* sets cin's impedance at three quarters of ref's at every corner, where a switch
* alone varies tenfold
xr sw y vss sky130_fd_pr__res_high_po w=1.41 l=46 $ 10.8 kohm at tt, 13.6 with the switch at ss, 1.2 pF settles in 17 ns
.ends cal_sel
