# 2.5 Gb/s NRZ transmitter lane on SKY130

A transmitter slice for short twinax links between accelerator cards, on
SKY130 at 1.8 V. A 32-bit word at 78.125 MHz enters, and a differential
2.5 Gb/s NRZ signal leaves the txp and txn pads.

The serialiser is a half-rate binary tree of static CMOS latches and muxes.
The 32:16 stage is RTL at 156.25 MHz, and from 16:1 the tree is transistors
clocked by a divider chain from the 1.25 GHz bench clock. The final 2:1 stage
uses both edges of that clock, so a duty-cycle corrector (dcc_adj) sits ahead
of it. The divider chain runs from the clock receiver on rising edges, ahead of
the corrector, so no corrector code can stop the word clock. An FFE retimer
gives three half-rate pairs one UI apart, and three final muxes send the
pre-cursor, main and post-cursor streams to a source-series terminated driver.
Each pad has seven slices of 22, 8, 4, 2, 2, 1 and 1 units, a unit being
1/40 of the pad's conductance. Every slice is the same three leaves scaled by
its weight: a static 3:1 tap select, the main gate inverter, and the SST
branches with a 6-bit poly trim whose legs each have their own data switch at
the rail. The p and n pads run the same cells on opposite edges, so a stage's
rise and fall difference shows as common mode and cancels at the
differential crossing, where the driver is judged. The FFE is set from a
preset table or trained from the far end through an update register in the
logic (FFE training below).

```
 d[15:0] (ck156) ─► tree16: 16:8 ─► 8:4 ─► 4:2 ─► ffe: retimer ─► pre/main/post final_mux
                          ck156   ck312  ck625      clk, clkb (both edges)

 ck_in ─► ck_rx ─┬─► dcc_adj ─► ck_split ─► clk, clkb
                 └─► div2 ─► div2 ─► div2 ─► div2 ─► ck625, ck312, ck156, ck78

 pre/main/post ─► tap_split x3 ─► 7 slices a pad (22 8 4 2 2 1 1 units):
                  slice_sel (3:1) ─► slice_drv ─► slice_sst ─► txp, txn ─► twinax ─► pad_esd ─► 100 ohm
```

## Results

The Results table comes from the sign-off run (`signoff run
signoff/lane.toml`) of the clean-clone `.ci/run` of 795f5a4 (empty HOME,
8 cores), which ended SIGNOFF PASS for both configurations. The lane, model
and dcc benches simulate final_mux's extracted layout and every other block
on the schematic, and the zcal and driver benches hold no drawn block. The
specification's limits are in signoff/lane.limits.toml, and what is not met
or not built yet is in signoff/pending. Every bench takes its codes from the
logic, run in Icarus on the calibration model of its own corner and sample.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors at the far end, transistors | 0 | 0 | 0 | 0 |
| bits compared | 129 | 129 | 129 | at least 127 |
| eye height, transistors and model | 372.8, 362.4 mV | 327.7, 323.3 mV | 397.5, 396.1 mV | at least 80 mV |
| eye width, transistors and model | 0.847, 0.829 UI | 0.814, 0.788 UI | 0.825, 0.860 UI | at least 0.6 UI |
| model error against the transistors, height and width | 2.8, 2.1% | 1.3, 3.3% | 0.3, 4.3% | at most 20% |
| model BER estimate (decades below 1, capped at 20), height and width at 1e-12 | 20, 234.7 mV, 0.585 UI | 20, 193.5 mV, 0.525 UI | 20, 268.4 mV, 0.620 UI | stretch: at least 12 decades |
| far-end crossing skew, rising less falling, transistors | -6.0 ps | -0.5 ps | -13.0 ps | |
| common mode at the lane's pads, peak to peak, transistors | 169.4 mV | 66.6 mV | 185.4 mV | |
| energy, transistors | 19.08 pJ/bit | 17.83 pJ/bit | 20.85 pJ/bit | at most 28 pJ/bit at tt |
| duty at the final mux clock pins in the lane, clk and clkb | 49.71, 49.90% | 50.27, 49.92% | 49.48, 49.39% | 47 to 53% (the one further from 50%) |
| codes found (DCC, pull-up, pull-down) | 65, 28, 27 | 71, 51, 55 | 60, 9, 6 | |
| d's change after the lane's own ck156 rising edge, window edge and measured worst | 2.5, 2.512 ns | 2.5, 2.510 ns | 0.3, 0.311 ns | |
| even slot at the tap lines, tap skew, delay of a changed mux input (model block runs) | 0.995 UI, 2.6 ps, 10.9 ps | 0.995 UI, 4.2 ps, 17.3 ps | 1.001 UI, 1.6 ps, 7.4 ps | |
| lane CPU time, transient and model block runs | 457 s, 395 s | 403 s, 514 s | 684 s, 441 s | the plan's 600 s at tt |
| lane transient: time points, rejected ones, Newton iterations | 6,052, 313, 29,654 | 5,775, 23, 25,266 | 7,016, 895, 43,793 | |
| lane step cuts: count, share in the busiest 100 ps of the UI, its start and the pads' crossing after a clk edge | 453, 94%, 205 and 165 ps | 446, 94%, 325 and 0 ps | 482, 87%, 10 and 15 ps | |
| output impedance after calibration, pull-up and pull-down | 49.34, 50.72 ohm | 49.40, 49.19 ohm | 50.47, 50.57 ohm | 45 to 55 ohm |
| the same over five mismatch samples | 48.68 to 50.34, 49.77 to 50.69 ohm | | | 45 to 55 ohm |
| differential return loss, worst to 1.25 GHz, lane's preset, either steady bit | 14.39 dB | 13.51 dB | 15.30 dB | at least 12 dB |
| pad capacitance at 1.25 GHz, the larger pad | 1.011 pF | 1.131 pF | 0.912 pF | the plan's 1.15 pF at ss |
| de-emphasis at Npost 13, at Npost 0, largest step | 9.10, 0.00, 1.16 dB | 9.07, 0.00, 1.16 dB | 9.10, 0.00, 1.16 dB | at least 8, at most 0.2, at most 1.5 dB |
| differential pad edges 20 to 80% into 100 ohm, rise and fall | 64.0, 64.5 ps | 79.2, 79.6 ps | 51.7, 49.1 ps | the plan's 80 ps |
| differential crossing skew at the pads, rising less falling, lane's preset | 0.0 ps | 6.5 ps | -4.4 ps | |
| common mode at the pads, peak to peak, lane's preset | 231.5 mV | 58.5 mV | 228.3 mV | |
| P/N skew, worst edge (listed miss) | -39.0 ps | -10.6 ps | 32.6 ps | the bench's 5 ps |
| duty after correction, clk or clkb further from 50%, 40, 50 and 60% bench clock | 50.08, 49.99, 50.03% | 50.19, 50.39, 50.18% | 49.54, 49.63, 49.49% | 47 to 53% |
| the same over five mismatch samples, 40 and 60% | 49.75 to 50.14, 49.63 to 50.32% | | | 47 to 53% |
| logic bench failures, cases, unknown outputs after reset | 0, 28, 0 | | | 0, at least 4, 0 |
| logic through OpenROAD: worst setup and hold slack, routing violations | 0.39, 0.09 ns, 0 | | | at least 0, at least 0 ns, 0 |
| FFE training on the model at 0.5, 1 and 1.5 times the channel's length: requests, trained (Npre, Npost), height lost against the best | 12, 19, 22; (0, 7), (0, 14), (0, 17); 0, 0, 1.79% | | | project rows: at most 40 requests, at most 5% |

Transistor figures are the transistor lane's and model figures the link
model's, both from the lane bench at each corner. The driver rows come from
the driver bench at the calibrated codes. The pad capacitance is Im(1/Z)/(2
pi f) of each pad at 1.25 GHz with an ac current between the pads, in both
steady data states, and the pad edges, crossing skew and common mode come
from a PRBS7 transient of the driver alone into 100 ohm. The lane's word
lines change at the edge of d's window (2.5 ns at tt and ss, 0.3 ns at ff,
and the latest edge at the kit's sf and fs) after the lane's own ck156
rising edge, which a short run of its clock path measures at the corner, and
the lane reads the delay back in its own transient. The lane's deck carries
a node tolerance of 10 uV against ngspice's 1 uV (R45 in the design review).
Against the clean-clone run of c8f660d, on the same netlists without it, the
eye moved by at most 1 mV and 0.004 UI, the lane's duty by at most 0.04
points and the ff common mode at the pads from 177.6 to 191.6 mV. The lane's
step cuts (an accepted step under 0.3 of the one before, as after a rejected
point) gather in the 100 ps of each UI where the pads cross, whether or not
the data changes. Of the 47.7 mW at tt in the same run, the driver with its
selects and predrivers draws 41.1 mW, the tree and retimer 1.7, the clock
buffers 1.1, the dividers 1.0 and dcc_adj with the duty detector's
comparator 2.9.

The devices are noiseless in these transients, and 129 compared bits prove
no low error rate. The BER figures are the model's estimate with 2 ps rms
random jitter, 5 mV rms noise and 10 mV sensitivity, Gaussian tails taken
far beyond anything a run could count.

`make lane` runs the lane bench alone at tt and draws three plots:
doc/plots/eye_tt.png (the far-end eye of the transistor lane),
bathtub_tt.png (the link model's bathtub) and calibration_tt.png (the
calibration codes that the logic finds on the calibration model). The three
in the tree are those that the lane bench at tt drew in the sign-off run of
the clean-clone `.ci/run` of 2e733dc, byte for byte, on the netlists of
795f5a4.

The model agrees with the transistor lane within 4.3% in height and width at
every corner, since its block runs include the lane's own levels and its
waveform starts as the lane's does: every tap line at 0, then the lane's
bits from the slot and clock edge where the timing run shows its data
beginning. The model sits 10.4 mV below the lane at tt and 4.4 mV at ss.
At ff the lane's operating point holds tap lines at 1 until the retimer is
first clocked (the far end starts at -5 mV against -325 mV), which the
model's start does not follow (R57 in the design review, open).

The planted fault tests/faults/driver_select_order.patch changes the select
map of the driver's generator (bench/gen_driver.py) so that every slice's
select lines run in the order post, main, pre on both pads, and its build
writes spice/driver.spice again from the patched generator. At the lane's
preset the pre-cursor then holds 12 units and the post-cursor 1. The model's
block runs carry the driver level, and in the fault check of the
clean-clone `.ci/run` of 795f5a4 the model bench on the patched copy read a closed eye (width
0.000 UI, height -34.5, -45.7 and -26.8 mV, with 4, 5 and 2 errors at tt, ss
and ff), which fails model_eye_width at every corner.

The four planted faults are patches applied to a copy of the project, each
with its first lines saying that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/zcal_ref_segment.patch | one segment of ref_div drawn 80 um long against 130 um, so the pull-up calibrates about 24% high | zcal bench, row zout_pu |
| tests/faults/driver_select_order.patch | every slice's select lines wired in the order post, main, pre by the driver's generator | model bench, row model_eye_width |
| tests/faults/logic_timeout.patch | the search's step past a range end returns to mid-scale without its time-out bit | logic bench, row logic_failures |
| tests/faults/final_mux_labels.patch | the a and b labels painted on each other's gate links | signoff/final_mux.toml, LVS |

The fault check of the clean-clone `.ci/run` of 795f5a4 caught every one of them.
The logic fault was then a search that counted steps instead of decisions.
It moved to the step past a range end when the search's end rule changed
(Design failures, section Calibration).

The dcc bench's duty is whichever of clk and clkb lies further from 50%, and
the two differ by up to 0.6 points in the same runs, since the loop balances
the averages of clk and clkb rather than setting either alone to 50%. The
dcc bench and the DCC model drive the lane's clock_ffe level with the real
loads on ckr, clk and clkb and the real comparator strobed by ck78, so the
lane's own clk and clkb stay within 0.6 points of 50% at every corner. At
the found code the averagers' difference on transistors agrees with the
model within 1.1 mV. The final run holds the averagers' sections at the
model's levels until the clock path runs, the second ones 10 mV apart, so
that the fit follows a known decay (R45). One dcc run took 181 to 252 s of
CPU at a 5 ps step limit in the clean-clone `.ci/run` of 795f5a4, for a deck
of 633 transistors.

The transistor counts below are those that tests/test_netlist.py holds for
the netlists of this release.

| Block | Kit transistors |
|---|---|
| tree16 (with 16 ck_rx cells as stage clock buffers) | 624 |
| ffe (retimer and three final muxes) | 120 |
| clocks (receiver, dcc_adj, splitters, dividers) | 440 |
| driver (tap splitters, 14 slices) | 692 |
| clock_ffe (clocks, ffe, duty detector and its comparator) | 585 |
| lane (clock_ffe, tree16 and driver) | 1,901 |
| zcal (three replicas of eight unit slices as m and mult, select, reference, comparator) | 125 |

### Block figures

These come from the block benches on the schematic, at the corner named.
Each record in doc/runs holds the output of one make target or bench run,
and its first line names the command. The records of trims-dcc and trims-sst
were written on 985fdb5, that of tree on 866b4ce and that of cmp on 23f8a68.
Those of driver, clocks (at the lane's tt code 65 in place of 68), settle,
zcal-mismatch, crossings_driver_zcal, crossings_skewed and conditions were
written for this release. From 985fdb5 to 344a066 spice/ did not change, and
this release changes devices only in spice/zcal.spice (eight-unit replicas
on a 250 ohm bench resistor), which none of the older records holds. cmp and
ref_div are unchanged since 23f8a68. The twinax figures are printed by
tests/test_channel.py (pytest -s) and kept in no record. The channel netlist
is that of 0e37cb4.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| twinax | differential loss at 1.25 GHz | 14.02 dB | | | tests/test_channel.py, not recorded |
| twinax | largest S21 error against the RLGC equations to 5 GHz | 0.21 dB | | | tests/test_channel.py, not recorded |
| dcc_adj | duty at code 0 and 127 (50% clock) | 30.7 / 68.4% | 24.5 / 71.2% | 34.8 / 66.0% | doc/runs/trims-dcc.txt |
| dcc_adj | largest step (50% clock) | 0.313% | 0.447% | 0.266% | doc/runs/trims-dcc.txt |
| dcc_adj | balance code at 40, 50 and 60% bench duty | 100, 65, 31 | 100, 70, 40 | 103, 61, 21 | doc/runs/trims-dcc.txt |
| dcc_adj | ckr rising to clk rising, code 64, 50% clock, modulo 800 ps | 30.6 ps | 281.6 ps | 643.9 ps | doc/runs/trims-dcc.txt |
| cmp | input offset, nominal and worst of five mismatch samples | 0.00, -3.35 mV | 0.00, -3.45 mV | 0.00, -3.35 mV | doc/runs/cmp.txt |
| ref_div | worst error of vdd/2 over five mismatch samples | 0.12% | 0.12% | 0.12% | doc/runs/cmp.txt |
| slice_sst | pull-down range, share of 2 kohm | 0.786 to 1.296 | 0.944 to 1.535 | 0.653 to 1.083 | doc/runs/trims-sst.txt |
| slice_sst | largest and least step, pull-down and pull-up | 1.06, 0.44; 1.06, 0.44% | 1.02, 0.46; 1.11, 0.40% | 1.09, 0.33; 1.11, 0.28% | doc/runs/trims-sst.txt |
| slice_sst | code nearest 2 kohm, pull-up and pull-down | 29, 29 | 50, 54 | 10, 8 | doc/runs/trims-sst.txt |
| zcal, eight-unit replicas | pull-down code over 30 mismatch samples: least to most, sigma, sigmas to the nearer range end | | 53 to 57, 1.05, 7.70 | 5 to 9, 1.13, 6.13 | doc/runs/zcal-mismatch.txt |
| zcal, eight-unit replicas | zout_pu and zout_pd over the same samples, least step of either replica | | 48.50 to 50.53 ohm, 0.284% | 49.12 to 51.26 ohm, 0.176% | doc/runs/zcal-mismatch.txt |
| clocks | ckr rising to clk rising, code 65 | 832 ps | | | doc/runs/clocks.txt |
| clocks | duty at clk and clkb, code 65 (the lane's tt code), 50% clock, the lane's loads | 49.80, 50.30% | | | doc/runs/clocks.txt |
| tree16, ffe | errors over 180 PRBS7 bits, d at 2.5 ns (tt, ss) or 0.3 ns (ff) after ck156 | 0 | 0 | 0 | doc/runs/tree.txt, tree_ss.txt, tree_ff.txt |
| tree16, ffe | smallest sampling margin at the tree's own boundaries, share of a bit | 0.354 | 0.368 | 0.261 | doc/runs/tree.txt, tree_ss.txt, tree_ff.txt |
| tree16, ffe | d's margin to the 16:8 latches' closing edge, share of a word | 0.122 | 0.126 | 0.463 | doc/runs/tree.txt, tree_ss.txt, tree_ff.txt |
| tree16, ffe | smallest latch-over-select margin | 49.8 ps | 73.5 ps | 32.1 ps | doc/runs/tree.txt, tree_ss.txt, tree_ff.txt |
| tree16 | 16:8 latch at ss: ck_rx delay, setup, latest d it takes after ck156 rises | | 147.8 ps, 96.4 ps, 2.96 ns | | doc/runs/tree.txt (capture test) |
| driver | pad impedance at the output levels, pull-up and pull-down, nearest codes | | 49.7, 49.5 ohm | 50.0, 49.8 ohm | doc/runs/driver.txt |
| driver | differential return loss, worst to 1.25 GHz, nearest codes | | 13.4 dB | 15.2 dB | doc/runs/driver.txt |
| driver | pad edges into 100 ohm, 20 to 80%, rise and fall | 64.1, 64.6 ps | 79.0, 79.5 ps | 51.7, 48.5 ps | doc/runs/driver.txt |
| driver | tap arrival spread at the main switch gates | 1.30 ps | 3.61 ps | 4.58 ps | doc/runs/driver.txt |
| driver | P/N skew, worst edge (mean at ss and ff) | -39.5 ps | -10.6, -4.2 ps | 34.4, 3.8 ps | doc/runs/driver.txt |
| driver | power on PRBS7 at the lane's preset (Npre 1, Npost 12) | 43.5 mW | 40.4 mW | 46.8 mW | doc/runs/driver.txt |

The driver bench's transient runs the lane's preset. Its P/N skew misses
the bench's 5 ps at every corner and stands in signoff/pending
(driver_pn_skew). It is common mode, and the differential crossing's skew
at the pads is in the Results table. `make driver` runs the ss and ff
benches at the codes nearest 2 kohm in doc/runs/trims-sst.txt rather than
at calibrated codes. The tt impedance and return loss at the
calibrated codes are the sign-off run's rows in the Results table. The tree,
clock and trim
benches run the lane's own clock_ffe level (and the tree bench tree16) from a
50 ohm bench clock, with the driver's tap buffers as the tap lines' load, so
the retimer and final muxes see the clk phase and loads of the lane. The
dcc_adj step at ss with a 50% clock is at most 0.447% (into code 125), within
the plan's 0.45%, since each delay node carries a fixed load unit (Design
failures, section Duty-cycle loop). One walk of `make trims-dcc` took 3,030
to 3,351 CPU s (50 to 56 minutes) in its record.

## Drawn final mux

final_mux is the one block drawn in this release. layout/final_mux.tcl is a
short Magic script that places the kit's nfet_01v8 and pfet_01v8 generators
(one finger each, no guard ring) in a pmos row over an nmos row and wires
them by hand. The columns hold the two local clock inverters, the a stack,
the b stack mirrored about the mux node, and the output inverter. The select
lines and the mux node run on three metal2 tracks between the rows, and tap
strips lie under the vdd and vss rails. Every port is labelled on metal1 in
the top cell. `make layout` writes build/layout/final_mux.gds, which is not
committed, and `make layout-plot` draws doc/plots/final_mux.png from it with
the kit's KLayout colours.

| Figure | Value |
|---|---|
| cell size (final_mux.area_um2) | 11.40 by 10.36 um, 118.1 um² |
| extracted wiring capacitance (final_mux.wiring_fF) | 23.3 fF |
| DRC, the kit's KLayout deck and Magic's full rules, antenna rules aside | no error |
| LVS, Magic extraction against the schematic in Netgen | match, 14 devices and 7 ports |

The figures come from `signoff run signoff/final_mux.toml` in the
clean-clone `.ci/run` of 795f5a4. signoff's DRC leaves antenna rules out,
and it checks the density rules only on a cell marked as a finished tile,
which final_mux is not, so neither antenna nor density rules were checked on
this layout.

signoff/final_mux.toml holds the row bit_balance, the even bit's share of
the clock period at y, on the extracted netlist at tt, ss and ff. Its bench,
bench/final_mux_tb.py, drives clk and clkb through inverters of ck_split's
output size, each source's duty corrected until both pins sit at 50.00%
within 0.05 points, and a and b through inverters of the retimer's output
size with the lane's wires. y carries 15 fF of wire and a tap splitter with
100 fF on each output. The output alternates, and a and b swap once
mid-run, so the even bit is measured both high and low, and both values
are judged.

| even bit share, high then low | tt | ss | ff |
|---|---|---|---|
| extracted | 51.30, 48.54% | 52.38, 47.54% | 50.48, 49.18% |
| schematic | 51.31, 48.44% | 52.13, 47.72% | 50.67, 48.90% |

Both lines were printed by `signoff sim signoff/final_mux.toml final_mux
--corner X` (with `--schematic` for the second) on 628217e. final_mux's
devices and layout script have not changed since, and the row's bench has
changed only in its crossing finder (570cd12). The extracted line is the
bit_balance row of the final_mux sign-off run in the datasheet. The difference between the two
polarities is the mux's own pulse-width distortion: y falls 7 to 18 ps
later after its clock edge than it rises, because the mux node rises
through two series pmos. It is left in on purpose, since the tap splitters
and the driver add a skew of their own that it offsets, most of all at ss.
A mux balanced by a wider output nmos read 49.5 to 50.1% on the block, but
cost the lane 0.02 UI of eye width at tt and 0.11 UI at ss (Design
failures, section Link model). At the four crossings of the supply and
temperature ranges the schematic reads 47.7 to 52.1%
(doc/runs/crossings.txt, of 39909f4).

The planted layout fault tests/faults/final_mux_labels.patch paints the a
and b labels on each other's gate links. signoff's LVS of the patched copy
fails, and the fault is caught there.

### The lane on the extracted final mux

In signoff/lane.toml final_mux has its layout key, so the lane, model and
dcc benches simulate its extraction for all three instances. The schematic
carried no wire estimate inside the cell, so none was dropped, and every
cw_* outside it stays. When the extraction first replaced the schematic, on
the netlists before this release's channel, driver and trim changes, the
lane lost at most 0.028 UI of eye width (0.836 to 0.808 UI at ss, 11 ps)
from the 23 fF of wiring inside each mux, and eye height moved by at most
9.5 mV, both figures from clean-clone sign-off runs of the two netlists.

## Logic through OpenROAD

The logic is placed and routed by the stock OpenROAD flow scripts
(`$FLOW_HOME`, platform sky130hd) from flow/config.mk, with rtl/*.sv read by
Yosys' slang frontend and tx_logic as the top. The flow times and repairs at
two corners of the cell library at once, ss at 1.60 V and 100 C and ff at
1.95 V and -40 C. The kit has no slow library at 105 C, and the slow one is
taken at the next supply below the lane's ss corner (1.71 V, 105 C), so it
is 5 C cooler but slower in supply. flow/constraint.sdc sets ck156 at 6.4 ns
and ck78 at 12.8 ns from the same origin, with ck78 0.1 to 0.5 ns late, since
it leaves the last div2 after ck156. Timing derates are 5% early and late. The
user word, the bus and the reset release are given 3.8 ns of ck78 and count
from this block's mean ck78 arrival once the clock tree is built, because
they come from registers on the user's own ck78 tree (flow/post_cts.tcl reads
the constraints again after the tree, then repairs timing), and so do the
outputs on ck78. d is timed against the falling edge of ck156, on which
tree16's 16:8 latches close, from the window in flow/d_window.tcl: it changes
between 0.3 and 2.5 ns after the rising edge of ck156 at its pin. The lane,
the model's timing run and the tree bench change their word lines at the same
window edge after the lane's own ck156 edge, measured at their corner by a
short run of the clock path (bench/clock_tb.py --edge), and the lane reads the delay
back in its transient. rst_n passes a two-flop synchroniser on each clock,
and only the first flops take its release untimed. The comparator outputs
reach their two-flop synchronisers within 2 ns of the ck78 edge that strobes
them.

bench/flow_tb.py runs the flow in an emptied work folder, with two threads
unless told (`make flow`) and with four in the sign-off, where its rows
follow the lane's and the model's so that it starts beside them. It reads
its own reports: the worst setup slack from report_worst_slack and
the worst hold or removal slack from the min-delay paths of the finish
report, and the violations left by the last detailed-routing iteration, which
must equal the entries of its DRC report. flow/report.tcl, run in the flow's
own final report session, writes the worst setup and hold paths at each
corner with their endpoints, d's latest arrival at slow and earliest at fast,
the unconstrained endpoints and the interface timing of the datasheet. The
bench fails when a report, a section or a corner's Liberty is missing, when
the two reports disagree, or on an unconstrained endpoint. It is the `flow`
bench of signoff/lane.toml and `make flow` runs it alone.

| Figure | Value |
|---|---|
| worst setup slack, both corners (slow, split.d[7] to the output d[7]) | 0.39 ns |
| worst hold slack, both corners (fast, the input word[4] into split.held[4]) | 0.09 ns |
| d's latest arrival at slow and earliest at fast, after the ck156 pin | 1.91, 0.52 ns |
| unconstrained endpoints | 0 |
| detailed-routing violations | 0 |
| standard cells without fill and taps (of them registers, timing repair buffers) | 1,965 (247, 344) |
| design area, utilisation | 19,710 um², 52% |
| flow bench's time in that run (four threads, beside the lane and model benches) | 16.2 minutes |

The figures come from the flow bench of the clean-clone `.ci/run` of 795f5a4,
and the cell counts from the same run's report_cell_usage. The update
register and the table of tap selects for every formable setting added 746
cells and 5,758 um² to the first release's 1,219 cells in 13,952 um². The datasheet
lists the interface timing that the bench prints. The
flow's `make lvs` target fails as installed, so no LVS of the routed logic is
run. Its routed GDS is checked only by the router's own DRC count above.

## Using it

The project needs these tools on the machine: `signoff` (the project's
sign-off, of which only SIGNOFF PASS, its last line, is signed off), ngspice 45,
Icarus Verilog, Magic, Netgen, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME` (the flow bench and `.ci/run` stop without them), the sky130A
kit under `$PDK_ROOT`, and the system's own Python 3 (/usr/bin/python3) with
its venv module. The system's Python refuses a plain pip install as an
externally managed environment, so `make setup` builds a virtual
environment in build/venv with the pinned packages of requirements.txt,
and builds it anew whenever the pins change. Every make target puts
build/venv/bin and then /usr/local/bin (DESIGN_TOOLS) at the head of PATH,
so the benches that signoff starts as python3 run in the virtual
environment. `make layout-plot` also needs KLayout's Python module, in the
Python that `$PYTHON_EXE` names.

On a fresh machine, from the project's root:

```
make test
make lane
```

`make test` builds the virtual environment, draws the final mux, and runs
the short tests beside `signoff run signoff/final_mux.toml` and `signoff run
signoff/lane.toml`, whose output (kept in build/signoff.log) follows the
tests' and ends with the sign-off's verdict. Either one failing fails the
target. It is what CI runs (.ci/run). `make lane` runs the
lane bench alone at tt, prints its figures and redraws the eye, training and
bathtub plots. The other targets run one block or a longer sweep:

| Command | What it does |
|---|---|
| `make layout` | runs layout/final_mux.tcl in Magic and writes build/layout/final_mux.gds |
| `make layout-plot` | draws doc/plots/final_mux.png from that GDS with KLayout ($PYTHON_EXE) |
| `make flow` | runs the logic through the stock OpenROAD flow on sky130hd (bench/flow_tb.py), work and reports in build/flow, and prints its slacks and routing violations |
| `make sim BENCH=NAME CORNER=CORNER` | runs one bench of signoff/lane.toml (`signoff sim`), at one corner or at all three |
| `make lane` | runs the lane bench at tt (block runs, calibration and link model, then the transistor lane with PRBS7 through pads and channel), prints its figures and writes doc/plots/eye_tt.png, calibration_tt.png and bathtub_tt.png |
| `make tree` | the tree and retimer PRBS bench at tt and the capture of d by the 16:8 latch at ss, output in doc/runs/tree.txt |
| `make clocks` | the clock-path code walk at ss with a 60% clock and the duty at tt, output in doc/runs/clocks.txt |
| `make driver` | the driver transient at tt, then the whole driver bench at ss and ff, output in doc/runs/driver.txt |
| `make trims` | runs `make trims-dcc` and `make trims-sst`, both even when the first fails |
| `make trims-dcc` | walks every dcc_adj code at tt, ss and ff with 40, 50 and 60% bench clocks, three walks at once (TRIM_JOBS=3, 50 to 56 CPU minutes a walk in its record), output in doc/runs/trims-dcc.txt |
| `make trims-sst` | sweeps the slice_sst trim codes of a unit slice at tt, ss and ff, output in doc/runs/trims-sst.txt |
| `make cmp` | the comparator's offset and the reference's error at tt, ss and ff, nominal and five mismatch samples, output in doc/runs/cmp.txt |
| `make settle` | the zcal level's comparator input after a code step, strobed by ck78, at ss, ss_cold, tt and ff, output in doc/runs/settle.txt |
| `make zcal-mismatch` | the zcal bench over 30 fixed-seed mismatch samples at ss and ff, with each code's margin to its range ends in standard deviations, ZCAL_JOBS runs at once (3 unless given), output in doc/runs/zcal-mismatch.txt |
| `make cases` | writes the logic bench's cases in tests/cases/logic from block runs at tt (`python3 -m model.cases`) |
| `make channel` | writes spice/twinax.spice again from bench/channel.py |
| `make crossings` | each block's shortest bench at every crossing of bench/kit.py (the four of the supply and temperature ranges that the locked corners do not reach, ff at 1.89 V and 105 C, and the kit's sf and fs), CROSSING_JOBS ngspice runs at once (2 unless given), about 14,000 CPU s, record in doc/runs/crossings.txt |
| `make crossings-skewed` | every block's shortest bench at the kit's skewed corners sf and fs, record in doc/runs/crossings_skewed.txt |
| `make conditions` | the lane bench at ff, 1.89 V and 105 C and at the kit's sf corner, two benches side by side with one ngspice run each, judged against the specification's rows, record in doc/runs/conditions.txt |
| `make training` | the training bench at tt (TRAINING_JOBS ngspice runs at once, 3 unless given), then the transistor lane at tt with the taps trained at 1x, both judged, record in doc/runs/training.txt and plot in doc/plots/training.png |

Each builds the virtual environment first where it is missing or stale. The
long block benches are pytest cases marked `long`, which `make test` leaves
out and the make targets above run.

CI's aim is 30 minutes. The clean-clone `.ci/run` of 795f5a4 (8 cores, empty
HOME) passed in 42.8 minutes (2,566 s), so the aim is not met. The split is
below. The short tests run beside the sign-off, so their time lies inside
the sign-off's. The set-up line and the drawn final mux's line are read from
the times of their output files, and the sign-off lines from the seconds
that signoff prints. The machine's used memory was sampled every 10 s during
the run, and the benches used at most 17.8 GB of the machine's 23.5 GB.

| Part of the clean-clone run of 795f5a4 | Minutes |
|---|---|
| set-up (virtual environment) and `make layout` | 0.5 |
| drawn final mux (`signoff run signoff/final_mux.toml`) | 0.2 |
| lane configuration, sign-off benches | 33.2 |
| lane configuration, three planted faults | 8.9 |
| short tests beside the sign-off | 7.8 |
| whole run | 42.8 |

The training bench's rows follow the specification's, and signoff started
the bench 21.8 minutes into the sign-off benches, once the lane and model
benches had ended (the last, the ff lane, at 21.2 minutes), so it ran
almost alone for its 11.4 minutes with two ngspice runs at once. The
clean-clone `.ci/run` of 2792486, whose only change to the benches gives
the training bench four ngspice runs in place of two, passed in 41.3
minutes (2,479 s: sign-off benches 33.0, faults 7.6, short tests 8.8 beside
them, at most 17.8 GB), with the same figures. Its training bench took 7.0
minutes, but signoff started it 26.0 minutes into the sign-off benches,
after the last lane at 22.5, so the benches took as long as before. The
clean-clone `.ci/run` of 0836219 passed in 39.8 minutes (2,388 s: sign-off
benches 30.8, faults 8.2, short tests 8.6 beside them, at most 17.8 GB),
again with the same figures. The
flow ran beside the lane and model benches on four threads and ended 16.2
minutes in. The design review (R45, R48 and R56) holds the profile, the
earlier runs and what was and was not changed.

The crossings of the supply and temperature ranges that the locked corners do
not reach (slow and cold, fast and hot at 1.71 V, and the passives at the
opposite corner from the transistors) are run outside CI by `make crossings`,
which now also runs ff at 1.89 V and 105 C and the kit's sf and fs. Its
record, doc/runs/crossings.txt, holds the first four only. It was written on
39909f4 by `python3 bench/crossings.py --jobs 6`, when `--jobs` counted
benches rather than ngspice runs, on the schematic, and lists no misses or
crashes. Every block's shortest
bench ran at the four crossings, the final mux and the clock path's lines
with them. The tree ran without errors, with a sampling margin of 26.1% of
a bit or more at the 8:4 and 4:2 stages and the retimer, 12.4% or more at
the 16:8 latches, whose d is judged against the latch (R39), and a
latch-over-select margin of 32.3 ps or more. The dcc bench held the duty at
49.5 to 50.5% with a largest step of 0.42%, and its final runs agreed with
the model's averagers within 1.1 mV. The comparator and reference stayed
within their budgets. With the one-unit replicas of that commit zout read
49.05 to 50.19 ohm and the replica's largest trim step was 1.00 to 1.14%
and its least 0.15 to 0.64%. The pad read 0.94 to 1.10 pF and the return
loss 13.8 dB or more. The final mux's even bit read
47.7 to 52.1%, and the clock path's dividers ran at every crossing. At
ss_cold the driver's pad edges take 84.1 and 88.0 ps, over the plan's
80 ps, with a P/N skew of 77.5 ps. doc/runs/crossings_final_mux.txt
(628217e) holds the final mux's first run at the crossings and reads the
same figures. The driver and zcal benches ran again for this release, with
the eight-unit replicas, at the same crossings and at ff, 1.89 V and 105 C
(doc/runs/crossings_driver_zcal.txt). They list no misses, and zout, the
replica's steps and the driver's figures read as in crossings.txt, since
eight equal units on an eighth of the resistance form the same divider
without mismatch. At ff, 1.89 V and 105 C zout read 49.88 and 50.23 ohm,
the return loss 14.9 dB and the pad edges 56.9 and 56.0 ps.

`make crossings-skewed` ran every block's shortest bench at the kit's sf and
fs corners (1.8 V, 25 C, nominal passives) on this release's netlists
(doc/runs/crossings_skewed.txt, written by `python3 bench/crossings.py
--crossing sf fs --jobs 2`), with no miss or crash. The driver's P/N skew at
sf is -59.7 ps, with 365 mV of common mode at the pads, the largest of any
record, while the differential crossing skew stays at -4.2 ps. At fs with a
40% bench clock the DCC loop balances at code 114 of 127, where the range
ends at 53.4%, so about 10% of the range is left against the plan's 20%.
The final mux's even bit reads 47.86% at fs on one polarity, 0.86 points
inside the row. The two corners took 1,975 and 1,977 CPU s.

`make conditions` ran the whole lane bench, block runs, calibration, model
and transistor lane, at ff, 1.89 V and 105 C and at the kit's sf corner,
every block on the schematic (doc/runs/conditions.txt). Both met every row
of the specification. At ff, 1.89 V and 105 C the lane read 0 errors in 129
bits, 402.3 mV and 0.869 UI, 22.06 pJ/bit and a duty of 50.80%, with the
model within 0.6%. At sf it read 0 errors, 365.7 mV and 0.855 UI,
19.03 pJ/bit and 49.62%, with the model within 0.4%. The two benches took
2,151 CPU s.

## Link model

The model (model/link.py) forms the far-end waveform from transistor block runs
at the bench's own corner, made in the same bench run (bench/link_tb.py). The
block runs include the lane's own levels, so every wire estimate and load
that the lane carries reaches the model too. Each tap line in turn steps from
0 to 1 through the taps level (the three final muxes and their wires), with
the driver at the codes and preset that the logic found, through the pads,
the channel and the 100 ohm receiver. The far end's response is kept from
the tap line's crossing of vdd/2 over a 55 ns run. Its tail, from 25 ns
after the crossing to 0.1 ns before the run's end, is fitted by the settled
value and one or two exponentials, with time constants from 0.25 to 25 ns
and a pair at least a factor of 2 apart. The fit is refused when its worst
residual exceeds 1% of the step's largest excursion, or when it puts the
settled value more than 1% of that excursion beyond the run's last value.
The same fit carries the step on past the run. The benches print each
tap's remainder beyond the run and the fit's worst residual
(tail_TAP_remainder_mv, tail_TAP_residual_mv and tail_TAP_residual_pct). A
falling line is taken as the mirror of its rise, since both
pads carry the same slices with opposite data. A second run times the tap
lines: PRBS7 words through the clock_ffe level (clock path at the found DCC
code, retimer, final muxes and duty detector) and the tree, with the driver's
tap buffers as the tap lines' load. It gives
each line's edge time after clk rising by slot parity, edge direction and
history, which carries the duty error and tap skew of the clock path and tree.
Its PRBS7 starts from the state 0x4F, from which each of the eight classes of
edge shows at least twice on every tap line inside the window from 10 ns by
23.5 ns at tt and ss and by 25.7 ns at ff, so the run stops at 26 ns. From
the lane's own start the last class showed twice only after 41 ns. These
times are noted in bench/link_tb.py, and no bench prints them. In the
clean-clone `.ci/run` of 795f5a4 an edge came 10.9 ps later at tt and
17.3 ps at ss when the mux input that it passes had changed since the mux
last passed it, two slots before.

Every edge of every tap line then adds that tap's step at its own time. The
lane bench sends a zero word first, as the logic does until drv_en rises,
so every tap line starts at 0. The timing run reads in which slot and on
which clock edge its word 1 starts on the main line, and the model forms its
waveform from all zeros with the lane's bits from that slot on, so that its
PRBS7 eye, read by the lane's own eye measurement (bench/measure.py) over
the lane's own window, sees the same history as the lane's.

The statistical eye (model/statistical.py) takes every edge within four
slots before the sampled bit and two after at the time that its slot, edge
and history give, over all 2,048 patterns of the 11 bits that set those
edges. Edges farther out take their parity's mean time, so their bits add
as independent signs into an ISI distribution. A one below +5 mV or a zero
above -5 mV (10 mV sensitivity) counts as an error under 5 mV rms Gaussian
noise, and random jitter of 2 ps rms spreads the sampling phase, its
Gaussian carried to eight sigma. The lowest rate over the phases gives
model.ber_decades, printed up to 20 decades, since beyond that it reads the
noise's Gaussian past 9 sigma. The span below 1e-12 gives width_1e12_ui, and
the vertical opening at 1e-12 at the best phase, less the sensitivity,
gives height_1e12_mv. These are estimates under those assumptions. The
transistor runs are noiseless and 129 compared bits prove no low error rate.

The step runs start from the all-zero operating point, found once without
bypass. A still run of the same deck, every line held at 0 from that point
under the step runs' own options, is subtracted from each step, so the
start's own drift leaves the steps, and the bench prints that drift
(start_drift_mv). The end of each step run is read 0.1 ns before ngspice's
last time point, which can land a few tenths of a mV off the waveform. At
25 ns the main step is still about 2% short of its settled value, and the
near end's echoes reach the far end about 15 and 25 ns after the crossing,
so the fit starts after them. Beyond about 36 ns the tail is one
exponential of 9.7 to 9.9 ns, the slowest skin section of the channel
model, in runs of the step decks to 81 ns at ff, 1.89 V and 105 C and at
sf (Design failures, section Link model).

The model bench stops there. Its runs go side by side where they share
nothing: the edge run beside the calibration, the impedance blocks beside
the duty blocks, the timing run beside the step runs, and the still run and
the three steps beside each other once their operating point is found. The
lane bench runs the transistor lane beside the model's block runs, since the
lane needs only the codes. It then prints the model's eye height and width
error against the lane's own eye, in percent of the lane's figure.

## FFE training

Beside the preset table the logic holds an update register (UPDATE, with
train in CTRL), through which a receiver at the far end can move Npre and
Npost one unit a write. Its request and status fields follow the coefficient
update and status report fields of IEEE Std 802.3, Clause 72. A step that
would leave the 180 settings that the slices form is refused with a maximum
or minimum status and never wraps, and every write is refused while
calibration runs. The datasheet's section FFE training gives the rules.

The training bench (bench/training.py, a command bench of signoff/lane.toml
at tt) measures each tap's step at the lane's preset through the channel at
0.5, 1 and 1.5 times its length, divides it by the tap's units, and so has
the far-end response of any setting. At each length the far end reads the
statistical eye height at 1e-12 after every request and searches from preset
0: it follows a direction while the eye grows and takes back a request that
closes it. Every request goes through the update register in Icarus
(bench/logic_run.py). The bench prints, once a length, the trained setting
(train_npre, train_npost), the requests taken (train_steps) and the height
lost against the best of the 180 settings (train_loss_pct). The project's
own rows training_steps (at most 40) and training_loss (at most 5%) judge
every length. `make training` runs the bench at tt, then the transistor lane
at tt with the taps trained at 1x, and writes doc/runs/training.txt and
doc/plots/training.png.

## Calibration and logic

The logic (rtl/, SystemVerilog on ck78, with the 32:16 stage on ck156) holds
the PRBS7 generator, the 32:16 stage, the calibration sequencer with one
tracking search module used three times, the FFE preset table, the FFE
update register and the register block. After reset the sequencer runs the DCC loop, then the ZCAL
pull-up and pull-down steps, and then enables the driver. Each search starts
at mid-scale and moves one code a decision. It ends done when the decision
flips and keeps that code. A decision that would step past a range end ends
the search at once with its time-out bit set and the code back at mid-scale,
since no balance in the range means a fault (an open or shorted zq resistor,
a stuck comparator), and mid-scale is clear of the DCC codes that stop clk
at ss. A flip on an end code is a true balance, so the search keeps the end
code and sets the time-out bit beside done, to tell software that no margin
is left. The longest search is 65 DCC decisions or 33 ZCAL decisions. The
comparator outputs pass two flip-flops before use, so a decision at ck78
edge k uses the strobe at edge k-3. The ZCAL interval of 10 cycles therefore
leaves seven cycles (89.6 ns), about five time constants of the comparator
input at ss, between a code change and the strobe that decides.

A start written to CTRL drops drv_en on the same edge and holds the codes for
two more cycles while the last word leaves the 32:16 stage and the tree, so
no word leaves on mid-scale codes. The datasheet's section Calibration says
when a start is written again. An override bit set during its loop's
search ends that search with neither done nor time-out, and the loop takes
its code from CODES. A comparator that reverses on every decision ends its
loop one code from mid-scale with the done bit set, which the logic cannot
tell from a true balance.

ZCAL weighs the zq pad, where a pull-up replica meets the 250 ohm bench
resistor to vss, against vdd/2 from ref_div. Each replica is eight unit
slices in parallel (slice_sst with n=8, so m and mult are 8 on every kit
device line), and 250 ohm is a unit's 2.00 kohm over eight. One unit's
mismatch spread the pull-down code by about 2.8 codes, with only 6 codes
between the ff code and the end of the range (Design failures, section
Calibration). The pull-down step weighs an internal node between a second
pull-up replica at the found code and a pull-down replica, selected by
cal_sel, whose lvt switches and series poly keep the comparator input's time
constant between 8.6 and 16.5 ns from ff to ss and at ss_cold
(doc/runs/settle.txt, `make settle`). DCC averages clk and clkb at the final
mux clock pins in dcc_det and compares the two averages. Each loop has its
own StrongARM comparator (cmp), strobed by ck78.

The benches close these loops on the calibration model (model/zcal.py,
model/dcc.py), which turns block runs at the bench's own corner and sample
into the comparator's decision against code. Its replica deck leaves the
pad's diodes off zq, because their tiny series resistance lets rounding move
the node by about 20 mV (Design failures, section Calibration). The logic
then runs in Icarus around those curves (bench/logic_run.py), and the codes
it finds go back into the transistor benches. The lane, driver, zcal and dcc
benches all take their codes this way. The logic bench closes the three
loops around the curves of the cases in tests/cases/logic, written by `make
cases` from block runs at tt: nominal, balances two codes from each range
end, balances between each end code and its neighbour, an open and a shorted
zq resistor, both comparators stuck low and stuck high, preset writes after
calibration, a recalibration, an override written during each loop's search,
rst_n released at eight phases a quarter ck156 period apart, and each loop's
search held over its launch edge, and three training cases: every update at
every limit, updates during calibration, and a reset in the middle of
training. The clean-clone `.ci/run` of 795f5a4 ran all 28 (`python3
bench/logic_tb.py`). It checks each outcome against the curve,
then checks every output for unknown values after reset.

| Register | Address | Fields (bits) | Reset |
|---|---|---|---|
| CTRL | 0x0 | start (0, reads 0), driver enable (1), PRBS enable (2), train (3), preset index (7:4), override of dcc, zpu, zpd (10:8) | driver enable 1, others 0 |
| STATUS | 0x4 | busy (0), DCC done and time-out (1, 2), pull-up done and time-out (3, 4), pull-down done and time-out (5, 6), drv_en (7) | busy 1 |
| CODES | 0x8 | pull-up code (5:0), pull-down code (13:8), DCC code (22:16); reads give the codes in use, writes the forced codes | forced 32, 32, 64 |
| TIMING | 0xC | ZCAL interval (7:0), DCC interval (15:8), in ck78 cycles, at least 4 | 10, 16 (rtl/calibration.svh) |
| UPDATE | 0x10 | write: c(-1), c(0), c(+1) requests (1:0, 3:2, 5:4), preset load (13); read: their status (1:0, 3:2, 5:4), Npre (12:8), Npost (20:16), Nmain (29:24) | status 0, Npre 0, Npost 0, Nmain 40 |

The bus is synchronous on ck78, and read data is registered. A loop whose
override bit is set is skipped and takes its code from CODES. The preset
table (rtl/presets.svh, generated by bench/gen_presets.py) has 16 entries:
index 0 to 13 give Npre 0 with Npost 0 to 13, index 14 Npre 1 and Npost 12,
and index 15 Npre 2 and Npost 10. Each is expanded to the slice selects
sel{slice}_{bit} and selb{slice}_{bit}, with bit 0 pre, 1 main and 2 post.
Slices are numbered 0 to 6 in the order of their weights, 22, 8, 4, 2, 2, 1
and 1, and both pads share one map. A preset puts the first slice on main and
gives the side taps the first assignment of the other six that adds up to
Npre and Npost (bench/driver_tb.py, slice_map). The lane runs preset 14,
the widest eye of the offered presets through the channel with an ideal
driver, which puts slice 6 on pre and slices 1, 3 and 4 on post.

## Simulation

Each ngspice run has its own folder and one thread. The lane and model
benches run up to six of their block runs at once, side by side where they
share nothing, unless `--jobs` holds them to fewer. Every run folder
gets the kit's ngspice init, because without its compatibility mode ngspice
copies every binned transistor model for each instance. Transient decks that
hold the driver use Gear integration, KLU, a 20 ps step limit, abstol of
1 uA and bypass (bench/kit.py, Design failures). The bench clock comes from
a 50 ohm source with 60 ps edges. The 16 tree inputs come from PWL PRBS7
sources through 100 ohm with 60 ps edges, changing near each ck156 rising
edge as the logic's output register would. The dividers' reset is released at
2 ns. The first word is zero, as the logic sends until drv_en rises, and
the far-end comparison starts at 33.6 ns, about 28 UI after the first data
word has crossed the tree, the driver and the 5 ns channel, so that the
channel's slow tail has mostly settled. The channel in the lane is
a cascade of 80 lossless coupled T lines of 60.3 ps each, with the skin
loss lumped between them and the dielectric loss at their ends, generated by
bench/channel.py and checked against the per-unit-length equations by
tests/test_channel.py. ngspice interpolates each line's delayed wave between
past time points, so each line's delay is three of the lane's 20 ps step
limits. Under Gear at that step the channel's pulse is then 1.5% off in peak
and in waveform against an FFT of its S21, where the first cascade of 100
sections with two lines of 24.1 ps each was 2.3 and 3.2% off.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file; clocks, taps, ffe, clock_ffe, tree16, tap_buffers, driver, zcal and lane are the levels above the leaves, and every wire estimate between blocks sits in one of them |
| rtl/ | the SystemVerilog logic; rtl/tb holds its Icarus testbenches |
| model/ | the calibration model, the link model and the logic bench's case generator |
| bench/ | benches, the eye and PRBS measurement, the Icarus runner, the channel and preset generators |
| tests/ | block tests run by `make test`; tests/cases holds the logic bench's cases and a small sign-off report, and tests/faults the planted faults |
| flow/ | the OpenROAD flow's design configuration and constraints for the logic |
| layout/ | the Magic script of the drawn final mux and the script that plots it |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet (doc/datasheet.rst), the design review table, design failures, plots, doc/release_table.py, which prints the datasheet's table of locked rows from a sign-off report, and in doc/runs the recorded output of the long block benches |
