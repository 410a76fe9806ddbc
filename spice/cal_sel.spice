.subckt cal_sel a b s sb y vdd vss

* a, passed while s is low
xna a sb y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 kohm with its pmos at vdd/2 (15 at ss), settles a comparator gate in a ns
xpa a s y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos, as both halves conduct only weakly near vdd/2

* b, passed while s is high
xnb b s y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the a path, so kickback meets one impedance
xpb b sb y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the a path
.ends cal_sel
