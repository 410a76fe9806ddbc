.subckt slice_sel pre main post sel0 sel1 sel2 selb0 selb1 selb2 y vdd vss n=1

* pre, inverted onto y
xpd0 p0 pre vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 m={n} mult={n} $ two high, three times the nmos for equal edges at ss
xpe0 y selb0 p0 vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 m={n} mult={n} $ static, next to y so an idle tap stays off it
xne0 y sel0 n0 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m={n} mult={n} $ static, next to y so an idle tap stays off it
xnd0 n0 pre vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m={n} mult={n} $ two high, wide enough that y falls about as fast as it rises at ss, where the stack is slowest

* main, inverted onto y
xpd1 p1 main vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 m={n} mult={n} $ same path for every tap
xpe1 y selb1 p1 vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 m={n} mult={n} $ same path for every tap
xne1 y sel1 n1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m={n} mult={n} $ same path for every tap
xnd1 n1 main vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m={n} mult={n} $ same path for every tap

* post, inverted onto y
xpd2 p2 post vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 m={n} mult={n} $ same path for every tap
xpe2 y selb2 p2 vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 m={n} mult={n} $ same path for every tap
xne2 y sel2 n2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m={n} mult={n} $ same path for every tap
xnd2 n2 post vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m={n} mult={n} $ same path for every tap
.ends slice_sel
