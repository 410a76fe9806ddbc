.subckt sst_seg pu_g pd_g zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss

* data switches at the rails
xnsw npd pd_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 220 ohm, small share of the nmos spread
xpsw npu pu_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 480 ohm, pfet spread near the poly's

* pull-down poly
xrdm npd pad vss sky130_fd_pr__res_high_po w=1.41 l=9.09 $ main leg 2375 ohm, carries code 0

* pull-down trim
xtd0 td0 zpd0 npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 1% of its leg
xrd0 td0 pad vss sky130_fd_pr__res_high_po w=0.35 l=193.72 $ 194 kohm, weight 1
xtd1 td1 zpd1 npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xrd1 td1 pad vss sky130_fd_pr__res_high_po w=0.35 l=96.38 $ 97 kohm, weight 2
xtd2 td2 zpd2 npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xrd2 td2 pad vss sky130_fd_pr__res_high_po w=0.35 l=47.70 $ 48.5 kohm, weight 4
xtd3 td3 zpd3 npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xrd3 td3 pad vss sky130_fd_pr__res_high_po w=0.35 l=23.37 $ 24.25 kohm, weight 8
xtd4 td4 zpd4 npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xrd4 td4 pad vss sky130_fd_pr__res_high_po w=0.35 l=11.20 $ 12.12 kohm, weight 16
xtd5 td5 zpd5 npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xrd5 td5 pad vss sky130_fd_pr__res_high_po w=0.35 l=5.12 $ 6.062 kohm, weight 32

* pull-up poly
xrum npu pad vss sky130_fd_pr__res_high_po w=1.41 l=8.01 $ main leg 2125 ohm, carries code 0

* pull-up trim, code active low
xtu0 tu0 zpu0 npu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 4% of its leg
xru0 tu0 pad vss sky130_fd_pr__res_high_po w=0.35 l=133.51 $ 134 kohm, weight 1
xtu1 tu1 zpu1 npu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xru1 tu1 pad vss sky130_fd_pr__res_high_po w=0.35 l=66.27 $ 67 kohm, weight 2
xtu2 tu2 zpu2 npu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xru2 tu2 pad vss sky130_fd_pr__res_high_po w=0.35 l=32.65 $ 33.5 kohm, weight 4
xtu3 tu3 zpu3 npu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xru3 tu3 pad vss sky130_fd_pr__res_high_po w=0.35 l=15.84 $ 16.75 kohm, weight 8
xtu4 tu4 zpu4 npu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xru4 tu4 pad vss sky130_fd_pr__res_high_po w=0.35 l=7.44 $ 8.375 kohm, weight 16
xtu5 tu5 zpu5 npu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its leg
xru5 tu5 pad vss sky130_fd_pr__res_high_po w=0.35 l=3.24 $ 4.188 kohm, weight 32
.ends sst_seg
