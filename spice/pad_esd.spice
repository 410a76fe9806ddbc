.subckt pad_esd pad vdd vss
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=28 $ 4 x 10 um, about 39 ff at mid-swing
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=30 $ 5 x 10 um, about 30 ff at mid-swing
xcm pad vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ fills the pad to 200 ff
.ends pad_esd
