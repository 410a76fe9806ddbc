.subckt dcc_adj ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 cko vdd vss

* clock complement
xpin ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the master's two write stacks
xnin ckn ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the master's two write stacks

* code buffers
* second stages grow with the switch gates they drive, because the line swing couples into
* the en nodes and a bit with a weaker buffer loses weight (63 to 64 was two thirds of an
* lsb with the bit 6 buffer held at 8 um)
xpc0a en0b dcc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc0a en0b dcc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc0b en0 en0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum, drives 4 switch gates
xnc0b en0 en0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum, drives 4 switch gates
xpc1a en1b dcc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc1a en1b dcc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc1b en1 en1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 8 switch gates
xnc1b en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives 8 switch gates
xpc2a en2b dcc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc2a en2b dcc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc2b en2 en2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static, drives 16 switch gates
xnc2b en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives 16 switch gates
xpc3a en3b dcc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc3a en3b dcc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc3b en3 en3b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ static, drives 32 switch gates
xnc3b en3 en3b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static, drives 32 switch gates
xpc4a en4b dcc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the code line
xnc4a en4b dcc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the code line
xpc4b en4 en4b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ static, drives 64 switch gates
xnc4b en4 en4b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ static, drives 64 switch gates
xpc5a en5b dcc5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one gate on the code line, fanout 8
xnc5a en5b dcc5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate on the code line, fanout 8
xpc5b en5 en5b vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ static, drives 128 switch gates
xnc5b en5 en5b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ static, drives 128 switch gates
xpc6a en6b dcc6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ one gate on the code line, fanout 8
xnc6a en6b dcc6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one gate on the code line, fanout 8
xpc6b en6 en6b vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=54.34 ps=54.34 $ static, drives 256 switch gates
xnc6b en6 en6b vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ static, drives 256 switch gates

* divide by two
* the master is written while ck is low and the slave while ck is high, so fall and fallb
* change on ck falling edges and rise and riseb on rising edges, and each line below gets
* a whole period per edge whatever the bench duty
xpmy fallb fall vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loses to the write stack
xnmy fallb fall vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ wider than its twin, so the divider cannot rest at a metastable operating point
xpmyb fall fallb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loses to the write stack
xnmyb fall fallb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the low side
xnmwc fall ckn mw vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xnmwd mw riseb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xnmwbc fallb ckn mwb vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xnmwbd mwb rise vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xpsy rise riseb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loses to the write stack
xnsy rise riseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the low side
xpsyb riseb rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loses to the write stack
xnsyb riseb rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the low side
xnswc riseb ck sw vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xnswd sw fallb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xnswbc rise ck swb vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos
xnswbd swb fall vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ write stack, beats the pmos

* trimmed lines, one for each phase of fall
* a line times only the edge that starts from the written, falling side of the latch, which
* falls at t1 and rises at t2, and the stronger device of each stage returns the node
* before the next timed edge
xpt0 t0 fall vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5 into the first loaded stage
xnt0 t0 fall vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5 into the first loaded stage
xpt1 t1 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ returns the node fast, so each timed edge starts from the rail
xnt1 t1 t0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the step with the unit load
xst1b6 t1 en6 t1b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ unit switch, off load kept small
xkt1b6 vss t1b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ unit load, one lsb with its twin on the next node
xst1b5 t1 en5 t1b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xkt1b5 vss t1b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xst1b4 t1 en4 t1b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xkt1b4 vss t1b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xst1b3 t1 en3 t1b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xkt1b3 vss t1b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xst1b2 t1 en2 t1b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xkt1b2 vss t1b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xst1b1 t1 en1 t1b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xkt1b1 vss t1b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xst1b0 t1 en0 t1b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt1b0 vss t1b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xst1fx t1 vdd t1fx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ always on, keeps code 0's pulses clear of ck_split's shrink at ss
xkt1fx vss t1fx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ fixed load, four units
xpt2 t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the step with the unit load
xnt2 t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ returns the node fast, so each timed edge starts from the rail
xst2b6 t2 en6 t2b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same unit
xkt2b6 vss t2b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same unit
xst2b5 t2 en5 t2b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xkt2b5 vss t2b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xst2b4 t2 en4 t2b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xkt2b4 vss t2b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xst2b3 t2 en3 t2b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xkt2b3 vss t2b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xst2b2 t2 en2 t2b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xkt2b2 vss t2b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xst2b1 t2 en1 t2b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xkt2b1 vss t2b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xst2b0 t2 en0 t2b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xkt2b0 vss t2b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xst2fx t2 vdd t2fx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same fixed load
xkt2fx vss t2fx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same fixed load
xpt3 t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the slow loaded edge
xnt3 t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow loaded edge
xptb0 tb0 fallb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5 into the first loaded stage
xntb0 tb0 fallb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5 into the first loaded stage
xptb1 tb1 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ returns the node fast, so each timed edge starts from the rail
xntb1 tb1 tb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the step with the unit load
xstb1b6 tb1 en6 tb1b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ unit switch, off load kept small
xktb1b6 vss tb1b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ unit load, one lsb with its twin on the next node
xstb1b5 tb1 en5 tb1b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xktb1b5 vss tb1b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xstb1b4 tb1 en4 tb1b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xktb1b4 vss tb1b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xstb1b3 tb1 en3 tb1b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xktb1b3 vss tb1b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xstb1b2 tb1 en2 tb1b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xktb1b2 vss tb1b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xstb1b1 tb1 en1 tb1b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xktb1b1 vss tb1b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xstb1b0 tb1 en0 tb1b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xktb1b0 vss tb1b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xstb1fx tb1 vdd tb1fx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same fixed load
xktb1fx vss tb1fx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same fixed load
xptb2 tb2 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the step with the unit load
xntb2 tb2 tb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ returns the node fast, so each timed edge starts from the rail
xstb2b6 tb2 en6 tb2b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same unit
xktb2b6 vss tb2b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same unit
xstb2b5 tb2 en5 tb2b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xktb2b5 vss tb2b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same unit
xstb2b4 tb2 en4 tb2b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xktb2b4 vss tb2b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same unit
xstb2b3 tb2 en3 tb2b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xktb2b3 vss tb2b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same unit
xstb2b2 tb2 en2 tb2b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xktb2b2 vss tb2b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same unit
xstb2b1 tb2 en1 tb2b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xktb2b1 vss tb2b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same unit
xstb2b0 tb2 en0 tb2b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xktb2b0 vss tb2b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit
xstb2fx tb2 vdd tb2fx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same fixed load
xktb2fx vss tb2fx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same fixed load
xptb3 tb3 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the slow loaded edge
xntb3 tb3 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow loaded edge

* replica lines at code 75, one for each phase of rise
* one inversion more than the trimmed lines, so the gate below also takes the written edge
xpr0 r0 rise vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5 into the first loaded stage
xnr0 r0 rise vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5 into the first loaded stage
xpr1 r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ returns the node fast, so each timed edge starts from the rail
xnr1 r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the step with the unit load
xsr1on r1 vdd r1on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ on units, the replica code
xkr1on vss r1on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ matches the trimmed lines
xsr1off r1 vss r1off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ off units
xkr1off vss r1off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ matches the trimmed lines
xpr2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the step with the unit load
xnr2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ returns the node fast, so each timed edge starts from the rail
xsr2on r2 vdd r2on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ on units, the replica code
xkr2on vss r2on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ matches the trimmed lines
xsr2off r2 vss r2off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ off units
xkr2off vss r2off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ matches the trimmed lines
xpr3 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the slow loaded edge
xnr3 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow loaded edge
xpr4 r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one more inversion than the trimmed lines
xnr4 r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one more inversion than the trimmed lines
xprb0 rb0 riseb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5 into the first loaded stage
xnrb0 rb0 riseb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5 into the first loaded stage
xprb1 rb1 rb0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ returns the node fast, so each timed edge starts from the rail
xnrb1 rb1 rb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the step with the unit load
xsrb1on rb1 vdd rb1on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ on units, the replica code
xkrb1on vss rb1on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ matches the trimmed lines
xsrb1off rb1 vss rb1off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ off units
xkrb1off vss rb1off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ matches the trimmed lines
xprb2 rb2 rb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the step with the unit load
xnrb2 rb2 rb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ returns the node fast, so each timed edge starts from the rail
xsrb2on rb2 vdd rb2on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ on units, the replica code
xkrb2on vss rb2on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=75 mult=75 $ matches the trimmed lines
xsrb2off rb2 vss rb2off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ off units
xkrb2off vss rb2off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52 mult=52 $ matches the trimmed lines
xprb3 rb3 rb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the slow loaded edge
xnrb3 rb3 rb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow loaded edge
xprb4 rb4 rb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one more inversion than the trimmed lines
xnrb4 rb4 rb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one more inversion than the trimmed lines

* exclusive nor
* x falls on a change of rise and rises on a change of fall, so the code never reaches the
* rising edge of cko
xpx1 x r4 xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter pmos
xpx2 xa tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter pmos
xpx3 x rb4 xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter pmos
xpx4 xb t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter pmos
xnx1 x tb3 xc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nmos
xnx2 xc rb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nmos
xnx3 x t3 xd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nmos
xnx4 xd r4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nmos

* output buffer, inverting
xpo1 q1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the gate above
xno1 q1 x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the gate above
xpo2 q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3
xno2 q2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xpo3 cko q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives ck_split and wire
xno3 cko q2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ck_split and wire
.ends dcc_adj
