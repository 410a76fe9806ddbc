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
differential crossing, where the driver is judged.

```
 d[15:0] (ck156) ─► tree16: 16:8 ─► 8:4 ─► 4:2 ─► ffe: retimer ─► pre/main/post final_mux
                          ck156   ck312  ck625      clk, clkb (both edges)

 ck_in ─► ck_rx ─┬─► dcc_adj ─► ck_split ─► clk, clkb
                 └─► div2 ─► div2 ─► div2 ─► div2 ─► ck625, ck312, ck156, ck78

 pre/main/post ─► tap_split x3 ─► 7 slices a pad (22 8 4 2 2 1 1 units):
                  slice_sel (3:1) ─► slice_drv ─► slice_sst ─► txp, txn ─► twinax ─► pad_esd ─► 100 ohm
```

## Results

Every figure below comes from the schematic, except that the lane, model
and dcc benches simulate final_mux's extracted layout, from the run named
beside it. The specification's limits are in
signoff/lane.limits.toml, and what is not met or not built yet is in
signoff/pending. Every bench takes its codes from the logic, run in Icarus
on the calibration model of its own corner and sample.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors at the far end, transistors | 0 | 0 | 0 | 0 |
| bits compared | 129 | 129 | 129 | at least 127 |
| eye height, transistors and model | 370.9, 368.5 mV | 326.3, 326.6 mV | 394.8, 395.2 mV | at least 80 mV |
| eye width, transistors and model | 0.845, 0.844 UI | 0.814, 0.780 UI | 0.818, 0.853 UI | at least 0.6 UI |
| model error against the transistors, height and width | 0.7, 0.1% | 0.1, 4.2% | 0.1, 4.3% | at most 20% |
| model BER estimate (decades below 1) and width at 1e-12 | 169.8, 0.620 UI | 142.4, 0.615 UI | 209.6, 0.645 UI | stretch: at least 12 decades |
| far-end crossing skew, rising less falling, transistors | -5.7 ps | 1.0 ps | -14.0 ps | |
| common mode at the lane's pads, peak to peak, transistors | 168.9 mV | 66.8 mV | 191.6 mV | |
| energy, transistors | 19.15 pJ/bit | 17.92 pJ/bit | 20.74 pJ/bit | at most 28 pJ/bit at tt |
| duty at the final mux clock pins in the lane, clk and clkb | 49.70, 49.91% | 50.22, 49.97% | 49.43, 49.44% | 47 to 53% (the one further from 50%) |
| codes found (DCC, pull-up, pull-down) | 65, 28, 27 | 71, 51, 55 | 60, 9, 6 | |
| d's change after the lane's own ck156 rising edge, window edge and measured worst | 2.5, 2.511 ns | 2.5, 2.510 ns | 0.3, 0.310 ns | |
| even slot at the tap lines, tap skew, delay of a changed mux input (model block runs) | 0.995 UI, 2.6 ps, 10.9 ps | 0.995 UI, 4.2 ps, 17.3 ps | 1.001 UI, 1.6 ps, 7.4 ps | |
| lane CPU time, transient and model block runs | 462 s, 351 s | 400 s, 427 s | 644 s, 365 s | the plan's 600 s at tt |
| lane transient: time points, rejected ones, Newton iterations | 5,464, 292, 26,773 | 5,218, 18, 22,696 | 6,443, 880, 40,315 | |
| lane step cuts: count, share in the busiest 100 ps of the UI, its start and the pads' crossing after a clk edge | 407, 94%, 205 and 165 ps | 405, 94%, 325 and 0 ps | 437, 87%, 10 and 15 ps | |
| output impedance after calibration, pull-up and pull-down | 49.34, 50.72 ohm | 49.40, 49.19 ohm | 50.47, 50.57 ohm | 45 to 55 ohm |
| the same over five mismatch samples | 48.68 to 49.96, 48.32 to 51.56 ohm | | | 45 to 55 ohm |
| differential return loss, worst to 1.25 GHz, lane's preset, either steady bit | 14.39 dB | 13.51 dB | 15.30 dB | at least 12 dB |
| pad capacitance at 1.25 GHz, the larger pad | 1.011 pF | 1.131 pF | 0.912 pF | the plan's 1.15 pF at ss |
| de-emphasis at Npost 13, at Npost 0, largest step | 9.10, 0.00, 1.16 dB | 9.07, 0.00, 1.16 dB | 9.10, 0.00, 1.16 dB | at least 8, at most 0.2, at most 1.5 dB |
| differential pad edges 20 to 80% into 100 ohm, rise and fall | 64.0, 64.5 ps | 79.2, 79.6 ps | 51.7, 49.1 ps | the plan's 80 ps |
| differential crossing skew at the pads, rising less falling, lane's preset | 0.0 ps | 6.5 ps | -4.4 ps | |
| common mode at the pads, peak to peak, lane's preset | 231.5 mV | 58.5 mV | 228.3 mV | |
| P/N skew, worst edge (listed miss) | -39.0 ps | -10.6 ps | 32.6 ps | the bench's 5 ps |
| duty after correction, clk or clkb further from 50%, 40, 50 and 60% bench clock | 50.08, 49.99, 50.03% | 50.19, 50.39, 50.18% | 49.54, 49.63, 49.49% | 47 to 53% |
| the same over five mismatch samples, 40 and 60% | 49.75 to 50.14, 49.63 to 50.32% | | | 47 to 53% |
| logic bench failures, cases, unknown outputs after reset | 0, 23, 0 | | | 0, at least 4, 0 |
| logic through OpenROAD: worst setup and hold slack, routing violations | 0.29, 0.09 ns, 0 | | | at least 0, at least 0 ns, 0 |

Every figure comes from the sign-off run (`signoff run signoff/lane.toml`)
of the clean-clone `.ci/run` of 0e4765e (empty HOME, 8 cores), which ran
the lane, model, zcal, driver, dcc, logic and flow benches side by side and
ended SIGNOFF PASS for both configurations. The clean-clone runs of 39909f4
and 9f48b46, on the same netlists, printed the same figures but for CPU
times. Transistor figures are the
transistor lane's and model figures the link model's, both from the lane
bench at each corner. The driver rows come from the driver bench, which
runs at the calibrated codes: the pad capacitance is Im(1/Z)/(2 pi f) of each
pad at 1.25 GHz with an ac current between the pads, in both steady data
states, and the pad edges, crossing skew and common mode come from a PRBS7
transient of the driver alone into 100 ohm. The lane's word lines change at
the edge of d's window (2.5 ns at tt and ss, 0.3 ns at ff) after the lane's
own ck156 rising edge, which a short run of its clock path measures at the
corner, and the lane reads the delay back in its own transient. The lane's deck
carries a node tolerance of 10 uV against ngspice's 1 uV (R45 in
doc/design_review.rst): on the same netlists it moved the eye by at most
1 mV and 0.004 UI, the lane's duty by at most 0.04 points and the ff
common mode at the pads from 177.6 to 191.6 mV, against the run of c8f660d.
The lane's step cuts (an accepted step under 0.3 of the one before, as after
a rejected point) gather in the 100 ps of each UI where the pads cross,
whether or not the data changes. Of the 47.9 mW at tt,
the driver with its selects and predrivers draws 41.2 mW, the tree and
retimer 1.7, the clock buffers 1.1, the dividers 1.0 and dcc_adj with the
duty detector's comparator 2.9. doc/plots/eye_tt.png (the far-end eye at
tt), training_tt.png (the calibration codes on the model) and bathtub_tt.png
(the model's bathtub) were drawn by `make lane` on d3dda65, whose netlists are
those of 0e4765e, and which printed the same tt figures as the
clean-clone run. The devices are noiseless in
these transients, and 129 compared bits prove no low error rate. The BER
figures are the model's estimate with 2 ps rms random jitter, 5 mV rms noise
and 10 mV sensitivity, Gaussian tails taken far beyond anything a run could
count.

The model agrees with the transistor lane within 4.3% in height and width at
every corner, since its block runs include the lane's own levels. Part of what
remains is the lane's start: the far end stands at the all-zero level until
the first data, and the channel's slow tail still pulls the first tens of UI
of the window about 20 mV low, where the model's PRBS7 has run for three
periods. The planted
fault tests/faults/driver_select_order.patch changes the select map of the
driver's generator (bench/gen_driver.py) so that every slice's select lines
run in the order post, main, pre on both pads, and its build writes
spice/driver.spice again from the patched generator. At the lane's preset the
pre-cursor then holds 12 units and the post-cursor 1. The model's block runs
carry the driver level, and in the same clean-clone run the model bench on
the patched copy read a closed eye (width 0.000 UI, height -29.3, -39.8 and
-28.5 mV, with 2, 3 and 1 errors at tt, ss and ff), which fails
model_eye_width at every corner.

The dcc bench's duty is whichever of clk and clkb lies further from 50%, and
the two differ by up to 0.6 points in the same runs, since the loop balances
the averages of clk and clkb rather than setting either alone to 50%. The dcc bench and the DCC model drive the lane's
clock_ffe level with the real loads on ckr, clk and clkb and the real
comparator strobed by ck78, so the lane's own clk and clkb stay within 0.6
points of 50% at every corner. At the found code the averagers' difference on
transistors agrees with the model within 1.1 mV. The final run holds the
averagers' sections at the model's levels until the clock path runs, the
second ones 10 mV apart, so that the fit follows a known decay (R45). One dcc
run took 173 to 208 s of CPU at a 5 ps step limit in the same clean-clone
run, for a deck of 633 transistors.

| Block | Kit transistors |
|---|---|
| tree16 (with 16 ck_rx cells as stage clock buffers) | 624 |
| ffe (retimer and three final muxes) | 120 |
| clocks (receiver, dcc_adj, splitters, dividers) | 440 |
| driver (tap splitters, 14 slices) | 692 |
| clock_ffe (clocks, ffe, duty detector and its comparator) | 585 |
| lane (clock_ffe, tree16 and driver) | 1,901 |
| zcal (three unit replicas, select, reference, comparator) | 125 |

### Block figures

These come from the block benches on the schematic, at the corner named.
Files in doc/runs hold the last output of each make target named.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| twinax | differential loss at 1.25 GHz | 14.02 dB | | | tests/test_channel.py |
| twinax | largest S21 error against the RLGC equations to 5 GHz | 0.21 dB | | | tests/test_channel.py |
| dcc_adj | duty at code 0 and 127 (50% clock) | 30.7 / 68.4% | 24.5 / 71.2% | 34.8 / 66.0% | `make trims-dcc` |
| dcc_adj | largest step (50% clock) | 0.313% | 0.447% | 0.266% | `make trims-dcc` |
| dcc_adj | balance code at 40, 50 and 60% bench duty | 100, 65, 31 | 100, 70, 40 | 103, 61, 21 | `make trims-dcc` |
| dcc_adj | ckr rising to clk rising, code 64, 50% clock, modulo 800 ps | 30.6 ps | 281.6 ps | 643.9 ps | `make trims-dcc` |
| cmp | input offset, nominal and worst of five mismatch samples | 0.00, -3.35 mV | 0.00, -3.45 mV | 0.00, -3.35 mV | `make cmp` |
| ref_div | worst error of vdd/2 over five mismatch samples | 0.12% | 0.12% | 0.12% | `make cmp` |
| slice_sst | pull-down range, share of 2 kohm | 0.786 to 1.297 | 0.944 to 1.535 | 0.653 to 1.083 | `make trims-sst` |
| slice_sst | largest and least step, pull-down and pull-up | 1.06, 0.44; 1.06, 0.44% | 1.02, 0.46; 1.11, 0.40% | 1.09, 0.33; 1.11, 0.28% | `make trims-sst` |
| slice_sst | code nearest 2 kohm, pull-up and pull-down | 29, 29 | 50, 54 | 10, 8 | `make trims-sst` |
| clocks | ckr rising to clk rising, code 68 | 832 ps | | | `make clocks` |
| clocks | duty at clk and clkb, code 68, 50% clock, the lane's loads | 50.68, 49.41% | | | `make clocks` |
| tree16, ffe | errors over 180 PRBS7 bits, d at 2.5 ns (tt, ss) or 0.3 ns (ff) after ck156 | 0 | 0 | 0 | `make tree`, bench/tree_tb.py ss and ff (doc/runs) |
| tree16, ffe | smallest sampling margin at the tree's own boundaries, share of a bit | 0.354 | 0.368 | 0.261 | `make tree`, bench/tree_tb.py |
| tree16, ffe | d's margin to the 16:8 latches' closing edge, share of a word | 0.122 | 0.126 | 0.463 | `make tree`, bench/tree_tb.py |
| tree16, ffe | smallest latch-over-select margin | 49.8 ps | 73.5 ps | 32.1 ps | `make tree`, bench/tree_tb.py |
| tree16 | 16:8 latch at ss: ck_rx delay, setup, latest d it takes after ck156 rises | | 147.8 ps, 96.4 ps, 2.96 ns | | `make tree` (capture test) |
| driver | pad impedance at the output levels, pull-up and pull-down, nearest codes | | 49.7, 49.5 ohm | 50.0, 49.8 ohm | `make driver` (ss, ff) |
| driver | differential return loss, worst to 1.25 GHz, nearest codes | | 13.4 dB | 15.2 dB | `make driver` (ss, ff) |
| driver | pad edges into 100 ohm, 20 to 80%, rise and fall | 64.1, 64.6 ps | 79.0, 79.5 ps | 51.7, 48.5 ps | `make driver` |
| driver | tap arrival spread at the main switch gates | 1.30 ps | 3.61 ps | 4.58 ps | `make driver` |
| driver | P/N skew, worst edge (mean at ss and ff) | -39.5 ps | -10.6, -4.2 ps | 34.4, 3.8 ps | `make driver` |
| driver | power on PRBS7 at the lane's preset (Npre 1, Npost 12) | 43.5 mW | 40.4 mW | 46.8 mW | `make driver` |

The driver bench's transient runs the lane's preset. Its P/N skew misses
the bench's 5 ps at every corner and stands in signoff/pending
(driver_pn_skew); it is common mode, and the differential crossing's skew at
the pads is in the Results table. The
tt impedance and return loss at the calibrated codes are the sign-off
run's rows in the Results table. The tree, clock and trim
benches run the lane's own clock_ffe level (and the tree bench tree16) from a
50 ohm bench clock, with the driver's tap buffers as the tap lines' load, so
the retimer and final muxes see the clk phase and loads of the lane. The
dcc_adj step at ss with a 50% clock is at most 0.447% (into code 125), within
the plan's 0.45%, since each delay node carries a fixed load unit
(doc/failures.rst, Duty-cycle loop).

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

| Figure | Value | Run |
|---|---|---|
| cell size | 11.40 by 10.36 um, 118.1 um² | `signoff run signoff/final_mux.toml` (area_um2) |
| extracted wiring capacitance | 23.3 fF | the same run (wiring_fF) |
| DRC (KLayout deck and Magic full rules), LVS (Netgen) | clean, 14 devices and 7 ports match | the same run |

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

Both lines come from `signoff sim signoff/final_mux.toml final_mux --corner
X` (with `--schematic` for the second). The difference between the two
polarities is the mux's own pulse-width distortion: y falls 7 to 18 ps
later after its clock edge than it rises, because the mux node rises
through two series pmos. It is left in on purpose, since the tap splitters
and the driver add a skew of their own that it offsets, most of all at ss.
A mux balanced by a wider output nmos read 49.5 to 50.1% on the block, but
cost the lane 0.02 UI of eye width at tt and 0.11 UI at ss
(doc/failures.rst). At the four crossings of the
supply and temperature ranges the schematic reads 47.7 to 52.1%
(doc/runs/crossings_final_mux.txt).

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
unless told (`make flow`) and with eight in the sign-off, where it starts
last as the other benches end, and reads its own reports: the worst setup slack from report_worst_slack and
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
| worst setup slack, both corners (slow, d[14] against the latches' closing edge) | 0.29 ns |
| worst hold slack, both corners (fast, bus_wdata[11] into TIMING) | 0.09 ns |
| d's latest arrival at slow and earliest at fast, after the ck156 pin | 2.01, 0.53 ns |
| unconstrained endpoints | 0 |
| detailed-routing violations | 0 |
| standard cells without fill and taps (of them registers, timing repair buffers) | 1,352 (231, 289) |
| design area, utilisation | 15,385 um², 53% |
| flow steps' time with eight threads, as the sign-off's last bench | 5.6 minutes |

The figures come from the flow bench of the clean-clone `.ci/run` of 0e4765e,
and the cell counts from the same run's report_cell_usage. The run of c8f660d
on two threads routed the same result in 9.0 minutes. The datasheet
lists the interface timing that the bench prints. The
flow's `make lvs` target fails as installed, so no LVS of the routed logic is
run. Its routed GDS is checked only by the router's own DRC count above.

## Using it

The project needs these tools on the machine: `signoff` (the project's
sign-off; only SIGNOFF PASS, its last line, is signed off), ngspice 45,
Icarus Verilog, Magic, Netgen, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME` (the flow bench and `.ci/run` stop without them), the sky130A
kit under `$PDK_ROOT`, and Python 3.11 with the packages in requirements.txt.
`make layout-plot` also needs KLayout's Python module, in the Python that
`$PYTHON_EXE` names.

On a fresh machine, from the project's root:

```
make test
make lane
```

`make test` installs the Python packages, draws the final mux, and runs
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
| `make lane` | runs the lane bench at tt (block runs, calibration and link model, then the transistor lane with PRBS7 through pads and channel), prints its figures and writes doc/plots/eye_tt.png, training_tt.png and bathtub_tt.png |
| `make tree` | the tree and retimer PRBS bench at tt and the capture of d by the 16:8 latch at ss, output in doc/runs/tree.txt |
| `make clocks` | the clock-path code walk at ss with a 60% clock and the duty at tt, output in doc/runs/clocks.txt |
| `make driver` | the driver transient at tt, then the whole driver bench at ss and ff, output in doc/runs/driver.txt |
| `make trims` | runs `make trims-dcc` and `make trims-sst`, both even when the first fails |
| `make trims-dcc` | walks every dcc_adj code at tt, ss and ff with 40, 50 and 60% bench clocks, three walks at once (TRIM_JOBS=3, about 35 CPU minutes a walk on an idle machine), output in doc/runs/trims-dcc.txt |
| `make trims-sst` | sweeps the slice_sst trim codes of a unit slice at tt, ss and ff, output in doc/runs/trims-sst.txt |
| `make cmp` | the comparator's offset and the reference's error at tt, ss and ff, nominal and five mismatch samples, output in doc/runs/cmp.txt |
| `make settle` | the zcal level's comparator input after a code step, strobed by ck78, at ss, ss_cold, tt and ff, output in doc/runs/settle.txt |
| `make cases` | writes the logic bench's cases in tests/cases/logic from block runs at tt (`python3 -m model.cases`) |
| `make channel` | writes spice/twinax.spice again from bench/channel.py |
| `make crossings` | each block's shortest bench at the four crossings of the supply and temperature ranges that the locked corners do not reach, CROSSING_JOBS benches at once (2 unless given), record in doc/runs/crossings.txt |

Each installs the Python packages it needs first. The long block benches are
pytest cases marked `long`, which `make test` leaves out and the make targets
above run. The clean-clone `.ci/run` of 0e4765e (8 cores, empty HOME, an
otherwise idle machine) passed in 35.9 minutes (2,154 s), over the aim of
30: set-up, the drawn final mux and its configuration 0.4 minutes, the lane
configuration's sign-off benches 26.0 and its three faults 9.6, with the
short tests (8.3 minutes beside the sign-off, 3.0 alone) inside that time.
The same work took 35.1 minutes in the run of 39909f4 and 39.3 in that of
9f48b46, in which every run took 10 to 14% more CPU; the run of c8f660d took
48.9 minutes (tests 3.4, benches 31.7, faults 13.5). In the run of 0e4765e
the sign-off benches used about 10,400 CPU s, 21.7 minutes of the 8 cores if
they were always busy: the 19 dcc runs 3,580 s, the three lane runs 3,290
(transients 1,510, and the model's block runs, calibration and edge runs that
the lane bench repeats, since benches share no results), the three model runs
1,790, the driver 630, zcal 330 and the flow about 810 on eight threads. The
flow's rows come last, so it starts 20 minutes into the benches and runs
alone for their last 4. The fault run gives the model bench two workers (8
cores over three faults), so its three corners take two model-bench runs of
4 to 5 minutes each. doc/design_review.rst (R45) holds the profile and what
was and was not changed.

The crossings of the supply and temperature ranges that the locked corners do
not reach (slow and cold, fast and hot at 1.71 V, and the passives at the
opposite corner from the transistors) are run outside CI by `make crossings`,
and doc/runs/crossings.txt holds its record. The final mux bench ran at the
same crossings on its schematic (record in doc/runs/crossings_final_mux.txt,
from `python3 bench/crossings.py --block final_mux --jobs 1 --record
doc/runs/crossings_final_mux.txt`), so `make crossings` now runs it too. After
the driver's keepers were removed and its main legs narrowed, the driver and
zcal benches ran again at the four crossings (doc/runs/crossings_driver_zcal.txt,
from `python3 bench/crossings.py --jobs 1 --block zcal driver --record
doc/runs/crossings_driver_zcal.txt`). Every row held there. The replica's
largest trim step is 1.00 to 1.14% and its least 0.15 to 0.64%, zout 49.05
to 50.19 ohm, and the pad 0.94 to 1.10 pF. At ss_cold the driver's pad edges
take 84.1 and 88.0 ps, over the plan's 80 ps, with a P/N skew of 77.5 ps.
The whole sweep then ran again on these netlists, the clock path's lines
with it (doc/runs/crossings.txt, written by `python3 bench/crossings.py --jobs
6`, which `make crossings CROSSING_JOBS=6` runs), and lists no misses or
crashes. The tree ran without errors, with a sampling margin of 26.1% of a
bit or more at the 8:4 and 4:2 stages and the retimer, 12.4% or more at the
16:8 latches, whose d is judged against the latch (R39), and a
latch-over-select margin of 32.3 ps or more. The dcc bench held the duty at
49.5 to 50.5% with a largest step of 0.42%, and its final runs agreed with the
model's averagers within 1.1 mV. The comparator and reference stayed within
their budgets, zout read 49.05 to 50.19 ohm with a least replica step of 0.15
to 0.64%, the pad 0.94 to 1.10 pF and the return loss 13.8 dB or more, and
the final mux's even bit read 47.7 to 52.1%. The clock path's dividers ran at
every crossing. The driver's pad edges at ss_cold are again 84.1 and 88.0 ps,
over the plan's 80 ps.

## Link model

The model (model/link.py) forms the far-end waveform from transistor block runs
at the bench's own corner, made in the same bench run (bench/link_tb.py). The
block runs include the lane's own levels, so every wire estimate and load
that the lane carries reaches the model too. Each tap line in turn steps from
0 to 1 through the taps level (the three final muxes and their wires), with
the driver
at the codes and preset that the logic found, through the pads, the channel
and the 100 ohm receiver. The far end's response is kept from the tap line's
crossing of vdd/2, and its settled value is extrapolated from the last 8 ns of
the 25 ns run. A falling line is taken as the mirror of its rise, since both
pads carry the same slices with opposite data. A second run times the tap
lines: PRBS7 words through the clock_ffe level (clock path at the found DCC
code, retimer, final muxes and duty detector) and the tree, with the driver's
tap buffers as the tap lines' load. It gives
each line's edge time after clk rising by slot parity, edge direction and
history, which carries the duty error and tap skew of the clock path and tree.
Its PRBS7 starts from the state 0x4F, from which each of the eight classes of
edge shows at least twice on every tap line inside the window from 10 ns by
23.5 ns at tt and ss and by 25.7 ns at ff (clean-clone run of 0e4765e), so
the run stops at 26 ns; from the lane's own start the last class showed twice
only after 41 ns.
An edge comes about 11 ps later at tt, 17 ps at ss, when the mux input that
it passes has changed since the mux last passed it, two slots before.

Every edge of every tap line then adds that tap's step at its own time. The
PRBS7 eye of this waveform is measured by the lane's own eye measurement
(bench/measure.py) over 131 UI after three periods of the sequence. The
statistical eye takes the response to a lone one in an even and in an odd
slot, sums every other bit's half-response as equally likely and independent
signs into an ISI distribution, and counts a one below +5 mV or a zero above
-5 mV (10 mV sensitivity) under 5 mV rms Gaussian noise. Random jitter of 2 ps
rms spreads the sampling phase, its Gaussian carried to eight sigma. The lowest rate over the phases gives
model.ber_decades, and the span below 1e-12 gives width_1e12_ui. These are
estimates under those assumptions. The transistor runs are noiseless and 129
compared bits prove no low error rate. doc/plots/bathtub_tt.png is the tt
bathtub.

The step runs start from the all-zero operating point, found once without
bypass. A still run of the same deck, every line held at 0 from that point
under the step runs' own options, is subtracted from each step, so the
start's own drift leaves the steps, and the bench prints that drift
(start_drift_mv). The end of each step run is read 0.1 ns before ngspice's
last time point, which can land a few tenths of a mV off the waveform. The
steps stay 25 ns long: cut to 19 ns, their extrapolated settled values fell
2.4% and the model's eye at ss widened by 0.027 UI, since the channel's tail
is no single exponential.

The model bench stops there. Its runs go side by side where they share
nothing: the edge run beside the calibration, the impedance blocks beside
the duty blocks, the timing run beside the step runs, and the still run and
the three steps beside each other once their operating point is found. The
lane bench runs the transistor lane beside the model's block runs, since the
lane needs only the codes. It then prints the model's eye height and width
error against the lane's own eye, in percent of the lane's figure.

## Calibration and logic

The logic (rtl/, SystemVerilog on ck78, with the 32:16 stage on ck156) holds
the PRBS7 generator, the 32:16 stage, the calibration sequencer with one
tracking search module used three times, the FFE preset table and the register
block. After reset the sequencer runs the DCC loop, then the ZCAL pull-up and
pull-down steps, and then enables the driver. Each search starts at mid-scale
and moves one code a decision. It ends done when the decision flips, or times
out after 128 (DCC) or 64 (ZCAL) decisions, returns its code to mid-scale and
sets its status bit. The comparator outputs pass two flip-flops before use, so
a decision at ck78 edge k uses the strobe at edge k-3. The ZCAL interval of 10
cycles therefore leaves seven cycles (89.6 ns), about five time constants of the
comparator input at ss, between a code change and the strobe that decides.

A start written to CTRL drops drv_en on the same edge and holds the codes for
two more cycles while the last word leaves the 32:16 stage and the tree, so
no word leaves on mid-scale codes. An override bit set during its loop's
search ends that search with neither done nor time-out, and the loop takes
its code from CODES. A comparator that reverses on every decision ends its
loop one code from mid-scale with the done bit set, which the logic cannot
tell from a true balance.

ZCAL weighs the zq pad, where a unit pull-up replica meets the 2.00 kohm bench
resistor to vss, against vdd/2 from ref_div. The pull-down step weighs an
internal node between a second pull-up replica at the found code and a
pull-down replica, selected by cal_sel, whose lvt switches and series poly
keep the comparator input's time constant between 9 and 18 ns from ff to ss
and at ss_cold (`make settle`). DCC averages clk and clkb at the final
mux clock pins in dcc_det and compares the two averages. Each loop has its
own StrongARM comparator (cmp), strobed by ck78.

The benches close these loops on the calibration model (model/zcal.py,
model/dcc.py), which turns block runs at the bench's own corner and sample
into the comparator's decision against code. Its replica deck leaves the
pad's diodes off zq, because their tiny series resistance lets rounding move
the node by about 20 mV (doc/failures.rst). The logic then runs in Icarus
around those curves (bench/logic_run.py), and the codes it finds go back into
the transistor benches. The lane, driver, zcal and dcc benches all take their
codes this way. The logic bench closes the three loops around the curves of
twelve cases in tests/cases/logic, written by `make cases` from block runs at
tt: nominal, balances two codes from each range end, an open and a shorted zq
resistor, both comparators stuck low and stuck high, preset writes after
calibration, a recalibration, and an override written during each loop's
search. It checks each outcome against the curve, then checks every
output for unknown values after reset.

| Register | Address | Fields (bits) | Reset |
|---|---|---|---|
| CTRL | 0x0 | start (0, reads 0), driver enable (1), PRBS enable (2), preset index (7:4), override of dcc, zpu, zpd (10:8) | driver enable 1, others 0 |
| STATUS | 0x4 | busy (0), DCC done and time-out (1, 2), pull-up done and time-out (3, 4), pull-down done and time-out (5, 6), drv_en (7) | busy 1 |
| CODES | 0x8 | pull-up code (5:0), pull-down code (13:8), DCC code (22:16); reads give the codes in use, writes the forced codes | forced 32, 32, 64 |
| TIMING | 0xC | ZCAL interval (7:0), DCC interval (15:8), in ck78 cycles, at least 4 | 10, 16 (rtl/calibration.svh) |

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

Each ngspice run has its own folder and one thread, and the lane and model
benches keep two runs going at once. Every run folder
gets the kit's ngspice init, because without its compatibility mode ngspice
copies every binned transistor model for each instance. Transient decks that
hold the driver use Gear integration, KLU, a 20 ps step limit, abstol of
1 uA and bypass (bench/kit.py, doc/failures.rst). The bench clock comes from
a 50 ohm source with 60 ps edges. The 16 tree inputs come from PWL PRBS7
sources through 100 ohm with 60 ps edges, changing near each ck156 rising
edge as the logic's output register would. The dividers' reset is released at
2 ns, and the far-end comparison starts at 25.2 ns, about 28 UI after the
first word has crossed the tree, the driver and the 5 ns channel, so that the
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
| tests/ | block tests run by `make test`; tests/cases holds the logic bench's cases and tests/faults the planted faults |
| flow/ | the OpenROAD flow's design configuration and constraints for the logic |
| layout/ | the Magic script of the drawn final mux and the script that plots it |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet (doc/datasheet.rst), the design review table, design failures, plots, and in doc/runs the recorded output of the long block benches |
