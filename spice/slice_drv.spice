.subckt slice_drv y gm vdd vss n=1

xnm gm y vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={n} mult={n} $ about 40 fF a unit of main and trim switch gates, and below the keeper's 3 um so the keepers set the crossing
xpm gm y vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={n} mult={n} $ four times the nmos, equal edges
.ends slice_drv
