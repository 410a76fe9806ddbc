.subckt slice_sst gm zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss n=1

* main legs
xpm um gm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={n} mult={n} $ about 440 ohm, a sixth of the branch
xrum um pad vss sky130_fd_pr__res_high_po w=0.69 l=3.46 m={n} mult={n} $ 2.6 kohm with its switch, the branch at code 0, narrow for little poly on the pad
xnm dm gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={n} mult={n} $ about 200 ohm, small against the nmos spread
xrdm dm pad vss sky130_fd_pr__res_high_po w=0.69 l=3.97 m={n} mult={n} $ 2.6 kohm with its switch, the branch at code 0, narrow for little poly on the pad

* pull-up trim legs, binary, each with its own data switch at the rail and a
* static code switch next to its poly, together about 30% of a pull-up leg
* and 16% of a pull-down leg
* the node behind an off xhigh_po leg has no other path, and the operating point
* can settle with it at hundreds of volts, where the model's voltage coefficient
* turns the resistance negative; an off transistor of the other type adds a
* junction to the far rail and holds the node within a diode drop
* the legs of weight 8 and up sit 4.4% under binary, so each carry into their
* codes steps about 0.65 lsb at tt and leaves room for mismatch and for the
* poly types drifting apart at the cold crossings
* the code switches below weight 8 are long, so that every leg has the switch
* share of weight 32 and the binary ratios hold as the switches speed up or slow down
xpu5 su5 gm vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 m={n} mult={n} $ 1.4 times a lone switch, as a code switch is in series
xeu5 u5 zpub5 su5 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 m={n} mult={n}
xru5 u5 pad vss sky130_fd_pr__res_high_po w=0.7 l=11.02 m={n} mult={n} $ weight 30.6, 7.9 kohm a leg, twice the width against mismatch
xpu4 su4 gm vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 m={n} mult={n}
xeu4 u4 zpub4 su4 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 m={n} mult={n}
xru4 u4 pad vss sky130_fd_pr__res_high_po w=0.35 l=10.22 m={n} mult={n} $ weight 15.3
xpu3 su3 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xeu3 u3 zpub3 su3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xru3 u3 pad vss sky130_fd_pr__res_high_po w=0.35 l=20.87 m={n} mult={n} $ weight 7.65
xpu2 su2 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n}
xeu2 u2 zpub2 su2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.49 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={n} mult={n} $ a 30% switch share, as weight 32
xru2 u2 pad vss sky130_fd_pr__res_xhigh_po w=0.5 l=9.07 m={n} mult={n} $ xhigh_po from weight 4 down keeps the long legs small on the pad, wider against mismatch at code 4
xcu2 u2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ clamp, minimum
xpu1 su1 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ minimum
xeu1 u1 zpub1 su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ share of weight 32
xru1 u1 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=11.43 m={n} mult={n} $ shorter, as its switch takes more
xcu1 u1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xpu0 su0 gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xeu0 u0 zpub0 su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ share of weight 32
xru0 u0 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=22.86 m={n} mult={n} $ weight 1, about a 1.06% step at code 0
xcu0 u0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}

* pull-down trim legs
xnd5 sd5 gm vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m={n} mult={n}
xed5 d5 zpd5 sd5 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m={n} mult={n}
xrd5 d5 pad vss sky130_fd_pr__res_high_po w=0.7 l=13.3 m={n} mult={n} $ weight 30.6, twice the width against mismatch
xnd4 sd4 gm vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 m={n} mult={n}
xed4 d4 zpd4 sd4 vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 m={n} mult={n}
xrd4 d4 pad vss sky130_fd_pr__res_high_po w=0.35 l=12.37 m={n} mult={n} $ weight 15.3
xnd3 sd3 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ minimum
xed3 d3 zpd3 sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xrd3 d3 pad vss sky130_fd_pr__res_high_po w=0.35 l=25.88 m={n} mult={n} $ weight 7.65
xnd2 sd2 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xed2 d2 zpd2 sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ a 16% switch share, as weight 32
xrd2 d2 pad vss sky130_fd_pr__res_xhigh_po w=0.5 l=10.95 m={n} mult={n} $ wider against mismatch at code 4
xcd2 d2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ clamp, minimum
xnd1 sd1 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xed1 d1 zpd1 sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.61 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ share of weight 32
xrd1 d1 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.78 m={n} mult={n} $ shorter, as its switch takes more
xcd1 d1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xnd0 sd0 gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
xed0 d0 zpd0 sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n} $ share of weight 32
xrd0 d0 pad vss sky130_fd_pr__res_xhigh_po w=0.35 l=27.53 m={n} mult={n} $ weight 1, shorter, as its switch takes more
xcd0 d0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}
.ends slice_sst
