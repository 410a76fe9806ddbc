.subckt slice_drv y gm vdd vss n=1

xnm gm y vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 m={n} mult={n} $ drives about 40 fF a unit of main and trim switch gates, pad edges under 80 ps at ss
xpm gm y vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 m={n} mult={n} $ four times the nmos, equal edges
.ends slice_drv
