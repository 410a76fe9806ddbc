.subckt zcal zq zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zsel zselb
+ strobe zcmp vdd vss

* pull-up replica on the pad
* every replica is eight unit slices in parallel, because one unit's mismatch spread the
* pull-down code by 2.8 codes, with only 6 codes to the end of the range at ff. The bench
* resistor is 2 kohm over eight to match
xrep_zq vss zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zq vdd vss slice_sst n=8 $ 250 ohm, 3.6 mA into the bench resistor

* pull-down replica under a second pull-up replica
* the bench resistor stays on zq, so the pull-down step weighs zint instead
xrep_pu vss zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zint vdd vss slice_sst n=8 $ as xrep_zq, since its mismatch adds to the pull-down code's
xrep_pd vdd zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zint vdd vss slice_sst n=8 $ as xrep_zq, 3.6 mA through the pair

* select, reference and comparator
xsel zq zint zsel zselb cin vdd vss cal_sel
xref ref vdd vss ref_div
xcmp cin ref strobe zcmp vdd vss cmp

* wire loads
cw_zq zq vss 25f $ pad to the replica and select, about 100 um of met3 and 25 um along the replica
cw_zint zint vss 10f $ across the two eight-unit replicas side by side, about 50 um
cw_cin cin vss 2f $ select next to the comparator
cw_ref ref vss 4f $ divider to the comparator, about 20 um
cw_zcmp zcmp vss 40f $ to the logic's synchroniser, about 200 um
.ends zcal
