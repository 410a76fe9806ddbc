.subckt tap_split in yt yc vdd vss

* complement path, three inverters
xn1c ac in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ light load on the final mux
xp1c ac in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=4.18 ps=4.18 $ light load on the final mux
xn2c bc ac vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ slowed so the complement crosses with the true output
xp2c bc ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slowed so the complement crosses with the true output
xn3c yc bc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 select inputs and wire
xp3c yc bc vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 40 select inputs and wire

* true path, the middle inverter replaced by an always-on pass gate
xn1t at in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the pass gate and the output stage
xp1t at in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ drives the pass gate and the output stage
xnpass bt vdd at vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ delay near one inverter's
xppass bt vss at vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ delay near one inverter's
xn3t yt bt vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 select inputs and wire
xp3t yt bt vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 40 select inputs and wire

* weak cross-coupled pair pulls the two crossings together
* kept at up to half of the stage it fights, over a keeper's quarter, because a pair cut
* to a quarter doubled the pads' P/N skew at ss
xnk1 bt bc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.41 of the pass path raising bt at tt, 0.52 at sf
xpk1 bt bc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.24 of the pass path lowering bt at tt, 0.30 at ss
xnk2 bc bt vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.32 of xp2c at tt, 0.41 at sf
xpk2 bc bt vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.16 of xn2c at tt, 0.19 at fs
.ends tap_split
