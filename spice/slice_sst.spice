.subckt slice_sst gm zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss n=1

* main legs
xpm um gm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={n} mult={n} $ about 440 ohm, a sixth of the branch
xrum um pad vss sky130_fd_pr__res_high_po w=1.41 l=8.16 m={n} mult={n} $ 2.6 kohm with its switch, the branch at code 0
xnm dm gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={n} mult={n} $ about 200 ohm, small against the nmos spread
xrdm dm pad vss sky130_fd_pr__res_high_po w=1.41 l=9.22 m={n} mult={n} $ 2.6 kohm with its switch, the branch at code 0

* pull-up trim legs, binary, each with its own data switch at the rail and a
* static code switch next to its poly, together at most a quarter of the leg
* the node behind an off xhigh_po leg has no other path, and the operating point
* can settle with it at hundreds of volts, where the model's voltage coefficient
* turns the resistance negative; an off transistor of the other type adds a
* junction to the far rail and holds the node within a diode drop
xpu5 su5 gm vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 m={n} mult={n} $ 1.4 times a lone switch, as a code switch is in series
xeu5 u5 zpub5 su5 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 m={n} mult={n}
xru5 u5 pad vss sky130_fd_pr__res_high_po w=0.35 l=4.33 m={n} mult={n} $ weight 32, 7.7 kohm a leg
xpu4 su4 gm vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 m={n} mult={n}
xeu4 u4 zpub4 su4 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 m={n} mult={n}
xru4 u4 pad vss sky130_fd_pr__res_high_po w=0.35 l=9.48 m={n} mult={n}
xpu3 su3 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xeu3 u3 zpub3 su3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xru3 u3 pad vss sky130_fd_pr__res_high_po w=0.35 l=19.38 m={n} mult={n}
xpu2 su2 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xeu2 u2 zpub2 su2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xru2 u2 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.98 m={n} mult={n} $ xhigh_po from weight 4 down keeps the long legs small on the pad
xcu2 u2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ clamp, minimum
xpu1 su1 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ minimum
xeu1 u1 zpub1 su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xru1 u1 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.82 m={n} mult={n}
xcu1 u1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xpu0 su0 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xeu0 u0 zpub0 su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xru0 u0 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=30.29 m={n} mult={n} $ weight 1, 246 kohm, a 1.06% step at code 0
xcu0 u0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}

* pull-down trim legs
xnd5 sd5 gm vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m={n} mult={n}
xed5 d5 zpd5 sd5 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m={n} mult={n}
xrd5 d5 pad vss sky130_fd_pr__res_high_po w=0.35 l=5.41 m={n} mult={n}
xnd4 sd4 gm vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 m={n} mult={n}
xed4 d4 zpd4 sd4 vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 m={n} mult={n}
xrd4 d4 pad vss sky130_fd_pr__res_high_po w=0.35 l=11.66 m={n} mult={n}
xnd3 sd3 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ minimum
xed3 d3 zpd3 sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xrd3 d3 pad vss sky130_fd_pr__res_high_po w=0.35 l=24.45 m={n} mult={n}
xnd2 sd2 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xed2 d2 zpd2 sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xrd2 d2 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.59 m={n} mult={n}
xcd2 d2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ clamp, minimum
xnd1 sd1 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xed1 d1 zpd1 sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xrd1 d1 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.8 m={n} mult={n}
xcd1 d1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xnd0 sd0 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xed0 d0 zpd0 sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xrd0 d0 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=32.2 m={n} mult={n}
xcd0 d0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
.ends slice_sst
