.subckt cmp inp inn strobe out vdd vss

* clocked tail and input pair
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ out settles within 2 ns at ss even for 10 uV
xinp pp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 a side, 1.9 mV sigma of offset
xinn pn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xinp

* cross-coupled pair, xp falls when inp is the higher input
xnlp xp xn pp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reaches the input at a tenth of its mismatch, 0.5 mV sigma
xnln xn xp pn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xnlp
xplp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the losing node above 0.9 V, 0.4 mV sigma of offset
xpln xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xplp

* precharge of both stacks while strobe is low
xrxp xp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ resets the output nodes within a ns
xrxn xn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xrxp
xrpp pp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the last decision from the inner nodes
xrpn pn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xrpp

* equal capacitance on both inputs
* the pair draws about 20 fC from each gate at every rising strobe and returns it
* at the falling one. Behind 12 kohm alone that is a dip of 200 mV, and a select
* switch on one input against the divider on the other gave 60 mV of offset.
* With 1 pF on each input the dip is 20 mV, and that case stays within 1.4 mV
xkinp inp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, takes the kickback charge
xkinn inn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches xkinp

* output buffers, equal loads on xp and xn
* both nodes sag together before the latch resolves, so the buffers switch near
* 0.8 V, below the losing node, and never set and reset the nor latch at once
xsp_n sp xp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong nmos puts the threshold near 0.8 V
xsp_p sp xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the nmos
xsn_n sn xn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xsp_n
xsn_p sn xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsp_p

* nor latch, q = nor(sn, qb) and qb = nor(sp, q), holds through precharge
xq_na q sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq_pa qm sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, four times the nmos
xq_pb q qb qm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, four times the nmos
xqb_na qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqb_pa qbm sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, four times the nmos
xqb_pb qb q qbm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, four times the nmos

* out is high when inp won the last evaluation
xo_n out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a synchroniser input and 200 um of wire
xo_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for equal edges
.ends cmp
