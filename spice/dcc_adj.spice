.subckt dcc_adj ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 cko vdd vss

* input
xpin ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both delay lines
xnin ckn ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both delay lines

* code buffers
xpc0a en0b dcc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc0a en0b dcc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc0b en0 en0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 2 switch gates
xnc0b en0 en0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives 2 switch gates
xpc1a en1b dcc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc1a en1b dcc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc1b en1 en1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 4 switch gates
xnc1b en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives 4 switch gates
xpc2a en2b dcc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc2a en2b dcc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc2b en2 en2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 8 switch gates
xnc2b en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives 8 switch gates
xpc3a en3b dcc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc3a en3b dcc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc3b en3 en3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 16 switch gates
xnc3b en3 en3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives 16 switch gates
xpc4a en4b dcc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc4a en4b dcc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc4b en4 en4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 32 switch gates
xnc4b en4 en4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives 32 switch gates
xpc5a en5b dcc5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc5a en5b dcc5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc5b en5 en5b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives 64 switch gates
xnc5b en5 en5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives 64 switch gates
xpc6a en6b dcc6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc6a en6b dcc6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc6b en6 en6b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static, drives 128 switch gates
xnc6b en6 en6b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives 128 switch gates

* trimmed line, sets the falling edge
* every bit is spread evenly over the four nodes, two rising and two falling, because
* a load on an early node delays more than the same load on a late one (1.4% step at 63 to 64)
xpt1 t1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the step with the unit load
xnt1 t1 ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the step with the unit load
xst1b6 t1 en6 t1b6_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ unit switch, off load kept small
xkt1b6 vss t1b6_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ unit load, one lsb with its twin on t2
xst1b5 t1 en5 t1b5_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xkt1b5 vss t1b5_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xst1b4 t1 en4 t1b4_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xkt1b4 vss t1b4_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xst1b3 t1 en3 t1b3_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xkt1b3 vss t1b3_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xst1b2 t1 en2 t1b2_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xkt1b2 vss t1b2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xst1b1 t1 en1 t1b1_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt1b1 vss t1b1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xst1b0 t1 en0 t1b0_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt1b0 vss t1b0_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xpt2 t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as t1
xnt2 t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as t1
xst2b6 t2 en6 t2b6_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ same unit
xkt2b6 vss t2b6_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ same unit
xst2b5 t2 en5 t2b5_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xkt2b5 vss t2b5_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xst2b4 t2 en4 t2b4_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xkt2b4 vss t2b4_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xst2b3 t2 en3 t2b3_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xkt2b3 vss t2b3_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xst2b2 t2 en2 t2b2_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xkt2b2 vss t2b2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xst2b1 t2 en1 t2b1_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt2b1 vss t2b1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xst2b0 t2 en0 t2b0_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt2b0 vss t2b0_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xpt3 t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as t1
xnt3 t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as t1
xst3b6 t3 en6 t3b6_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ same unit
xkt3b6 vss t3b6_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ same unit
xst3b5 t3 en5 t3b5_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xkt3b5 vss t3b5_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xst3b4 t3 en4 t3b4_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xkt3b4 vss t3b4_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xst3b3 t3 en3 t3b3_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xkt3b3 vss t3b3_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xst3b2 t3 en2 t3b2_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xkt3b2 vss t3b2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xst3b1 t3 en1 t3b1_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt3b1 vss t3b1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xst3bd t3 vss t3bd_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, keeps 64 units a node
xkt3bd vss t3bd_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy
xpt4 t4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as t1
xnt4 t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as t1
xst4b6 t4 en6 t4b6_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ same unit
xkt4b6 vss t4b6_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ same unit
xst4b5 t4 en5 t4b5_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xkt4b5 vss t4b5_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ same unit
xst4b4 t4 en4 t4b4_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xkt4b4 vss t4b4_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ same unit
xst4b3 t4 en3 t4b3_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xkt4b3 vss t4b3_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same unit
xst4b2 t4 en2 t4b2_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xkt4b2 vss t4b2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ same unit
xst4b1 t4 en1 t4b1_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt4b1 vss t4b1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xst4bd t4 vss t4bd_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, keeps 64 units a node
xkt4bd vss t4bd_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy

* replica line at code 79, sets the rising edge
xpr1 r1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the trimmed line
xnr1 r1 ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the trimmed line
xsr1a r1 vdd r1a_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 $ on units, replica code
xkr1a vss r1a_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 $ matches the trimmed line
xsr1b r1 vss r1b_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 $ off units
xkr1b vss r1b_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 $ matches the trimmed line
xpr2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the trimmed line
xnr2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the trimmed line
xsr2a r2 vdd r2a_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 $ on units, replica code
xkr2a vss r2a_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 $ matches the trimmed line
xsr2b r2 vss r2b_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 $ off units
xkr2b vss r2b_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 $ matches the trimmed line
xpr3 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the trimmed line
xnr3 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the trimmed line
xsr3a r3 vdd r3a_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=39 $ on units, replica code
xkr3a vss r3a_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=39 $ matches the trimmed line
xsr3b r3 vss r3b_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25 $ off units
xkr3b vss r3b_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25 $ matches the trimmed line
xpr4 r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the trimmed line
xnr4 r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the trimmed line
xsr4a r4 vdd r4a_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=39 $ on units, replica code
xkr4a vss r4a_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=39 $ matches the trimmed line
xsr4b r4 vss r4b_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25 $ off units
xkr4b vss r4b_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25 $ matches the trimmed line

* reset pulse on the ck falling edge
xprd1 rd1 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse width
xnrd1 rd1 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse width
xprd2 rd2 rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse width
xnrd2 rd2 rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse width
xprd3 rd3 rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse width
xnrd3 rd3 rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse width
xprna resetb t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input
xprnb resetb rd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input
xnrna resetb t4 rn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input
xnrnb rn_s rd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input

* set pulse on the ck rising edge
xps0 s0 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the load of t4
xns0 s0 r4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the load of t4
xpsd1 sd1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse width
xnsd1 sd1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse width
xpsd2 sd2 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse width
xnsd2 sd2 sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse width
xpsd3 sd3 sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse width
xnsd3 sd3 sd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse width
xpsna setb s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input
xpsnb setb sd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input
xnsna setb s0 sn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input
xnsnb sn_s sd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input

* set-reset latch
xplqa q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, flips within the pulse
xplqb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, flips within the pulse
xnlqa q setb lq_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, flips within the pulse
xnlqb lq_s qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, flips within the pulse
xplqba qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches lq
xplqbb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches lq
xnlqba qb resetb lqb_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches lq
xnlqbb lqb_s q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches lq

* output buffer
xpo1 qo q vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ keeps the latch load light
xno1 qo q vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeps the latch load light
xpo2 cko qo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives ck_split and wire
xno2 cko qo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ck_split and wire
.ends dcc_adj
