.subckt slice_drv y gm vdd vss n=1

xnm gm y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={n} mult={n} $ about 40 fF a unit of main and trim switch gates
xpm gm y vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={n} mult={n} $ four times the nmos, equal edges
.ends slice_drv
