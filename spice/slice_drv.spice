.subckt slice_drv y gm vdd vss n=1 wn=1.2 wp=4.8

xnm gm y vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} m={n} mult={n} $ 1.2 um as a gate driver, less than the keeper nmos so the keepers set the crossing
xpm gm y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={n} mult={n} $ 4.8 um as a gate driver, four times the nmos
.ends slice_drv
