.subckt gate_keep a b vdd vss n=1

* two inverters cross-coupled between the p and n pads' switch gates of one slice
xna a b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={n} mult={n} $ 2.5 times the gate driver's nmos, so the keepers and not the drivers set the crossing
xpa a b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={n} mult={n} $ as wide as the nmos, so the gates cross low, where each pad's two legs match
xnb b a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={n} mult={n}
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={n} mult={n}
.ends gate_keep
