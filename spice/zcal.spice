.subckt zcal zq zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zsel zselb
+ strobe zcmp vdd vss

* pull-up replica on the pad
xrep_zq vss zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zq vdd vss slice_sst n=1

* pull-down replica under a second pull-up replica
* the bench resistor stays on zq, so the pull-down step weighs zint instead
xrep_pu vss zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zint vdd vss slice_sst n=1
xrep_pd vdd zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zint vdd vss slice_sst n=1

* select, reference and comparator
xsel zq zint zsel zselb cin vdd vss cal_sel
xref ref vdd vss ref_div
xcmp cin ref strobe zcmp vdd vss cmp

* wire loads
cw_zq zq vss 20f $ pad to the replica and select, about 100 um of met3
cw_zint zint vss 3f $ the two replicas side by side, about 15 um
cw_cin cin vss 2f $ select next to the comparator
cw_ref ref vss 4f $ divider to the comparator, about 20 um
cw_zcmp zcmp vss 40f $ to the logic's synchroniser, about 200 um
.ends zcal
