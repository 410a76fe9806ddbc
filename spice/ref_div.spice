.subckt ref_div ref vdd vss

* upper half
xtop_a vdd top vss sky130_fd_pr__res_high_po w=2.85 l=130 $ 15 kohm, 30 uA through four at tt, 370 um2 for 0.5 mV sigma at ref
xtop_b top ref vss sky130_fd_pr__res_high_po w=2.85 l=130 $ same segment, so the ratio holds at every corner

* lower half
xbot_a ref bot vss sky130_fd_pr__res_high_po w=2.85 l=130 $ same segment
xbot_b bot vss vss sky130_fd_pr__res_high_po w=2.85 l=130 $ same segment

* ref needs no capacitor of its own, since the comparator holds 1 pF on each input
.ends ref_div
