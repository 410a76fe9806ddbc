.subckt predrv y pu_g pd_g vdd vss

* pull-up switch gate
xnu pu_g y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the 8 um pfet on
xpu pu_g y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ turns the 8 um pfet off

* pull-down switch gate
xnd pd_g y vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ turns the 4 um nfet off
xpd pd_g y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ turns the 4 um nfet on
.ends predrv
