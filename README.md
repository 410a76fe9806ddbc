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
the rail.

```
 d[15:0] (ck156) ─► tree16: 16:8 ─► 8:4 ─► 4:2 ─► ffe: retimer ─► pre/main/post final_mux
                          ck156   ck312  ck625      clk, clkb (both edges)

 ck_in ─► ck_rx ─┬─► dcc_adj ─► ck_split ─► clk, clkb
                 └─► div2 ─► div2 ─► div2 ─► div2 ─► ck625, ck312, ck156, ck78

 pre/main/post ─► tap_split x3 ─► 7 slices a pad (22 8 4 2 2 1 1 units):
                  slice_sel (3:1) ─► slice_drv ─► slice_sst ─► txp, txn ─► twinax ─► pad_esd ─► 100 ohm
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from
the run named beside it. The specification's limits are in
signoff/lane.limits.toml, and what is not met or not built yet is in
signoff/pending. The lane runs on the DCC code set by hand at tt and on the
impedance codes nearest 2 kohm a unit at its corner, found by a trim sweep of
one unit slice, because the calibration logic is not built yet.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors at the far end | 0 | 0 | 0 | 0 |
| bits compared | 129 | 129 | 129 | at least 127 |
| eye height | 332.5 mV | 266.0 mV | 369.0 mV | at least 80 mV |
| eye width | 0.789 UI | 0.679 UI | 0.806 UI | at least 0.6 UI |
| energy | 18.42 pJ/bit | | | at most 28 pJ/bit at tt |
| lane CPU time | 339 s | 352 s | 551 s | the plan's 600 s at tt |

Every column comes from the lane bench in the sign-off run of a clean-clone
`.ci/run` (`signoff run signoff/lane.toml`), which ran the three corners side
by side with the driver bench on 8 cores. CPU times vary by up to 10% between
such runs, and the other figures repeat exactly. At tt the 70.2 ns transient took
4,749 time points and 26,811 Newton iterations, and at ff 5,700 and 46,341. Of
the 46 mW, the driver with its selects and predrivers draws 40.3 mW, the
tree and retimer 0.9, the clock buffers 0.9, the dividers 1.1 and dcc_adj
2.8. doc/plots/eye_tt.png shows the far-end eye of that run. The devices are
noiseless in these transients, and 129 compared bits prove no low error rate.

| Block | Kit transistors |
|---|---|
| tree16 | 728 |
| ffe (retimer and three final muxes) | 140 |
| clocks (receiver, dcc_adj, splitters, dividers) | 424 |
| driver (tap splitters, 14 slices) | 692 |
| lane | 1,984 |

### Block figures

These come from the block benches on the schematic, at the corner named.
Files in doc/runs hold the last output of each make target named.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| twinax | differential loss at 1.25 GHz | 14.02 dB | | | tests/test_channel.py |
| twinax | largest S21 error against the RLGC equations to 5 GHz | 0.27 dB | | | tests/test_channel.py |
| dcc_adj | duty at code 0 and 127 (50% clock) | 32.6 / 68.3% | 28.9 / 69.7% | 36.0 / 65.9% | `make trims` |
| dcc_adj | largest step | 0.32% | 0.435% | 0.27% | `make trims` |
| slice_sst | pull-down range, share of 2 kohm | 0.775 to 1.299 | 0.932 to 1.555 | 0.642 to 1.073 | `make trims` |
| slice_sst | largest step, pull-down and pull-up | 1.06, 1.06% | 1.10, 1.08% | 1.09, 1.06% | `make trims` |
| slice_sst | code nearest 2 kohm, pull-up and pull-down | 28, 28 | 48, 52 | 9, 7 | `make trims` |
| clocks | ckr rising to clk rising, code 68 | 831 ps | | | `make clocks` |
| clocks | duty at clk and clkb, code 68, 50% clock | 50.01, 49.52% | | | `make clocks` |
| tree16, ffe | errors over 180 PRBS7 bits | 0 | 0 | 0 | `make tree`, bench/tree_tb.py ss and ff (doc/runs) |
| tree16, ffe | smallest sampling margin, share of a bit | 0.284 | 0.256 | 0.216 | `make tree`, bench/tree_tb.py |
| tree16, ffe | smallest latch-over-select margin | 25.4 ps | 51.2 ps | 12.4 ps | `make tree`, bench/tree_tb.py |
| driver | pad impedance at the output levels, pull-up and pull-down | 49.0, 50.0 ohm | 49.7, 49.8 ohm | 49.5, 49.9 ohm | `make driver` |
| driver | differential return loss, worst to 1.25 GHz | 15.1 dB | 14.3 dB | 15.7 dB | `make driver` |
| driver | pad edges into 100 ohm, 20 to 80%, rise and fall | 56.4, 56.9 ps | 81.1, 77.9 ps | 48.1, 46.8 ps | `make driver` |
| driver | tap arrival spread at the main switch gates | 0.9 ps | 3.8 ps | 5.1 ps | `make driver` |
| driver | P/N skew, worst edge and mean | 11.5, 1.0 ps | 68.4, 3.5 ps | 9.5, 6.3 ps | `make driver` |
| driver | power on PRBS7, Npre 2 and Npost 6 | 40.7 mW | 37.5 mW | 44.5 mW | `make driver` |

The ff tree margins miss the plan's 25% and 20 ps, and the driver's P/N skew
misses its 5 ps bench target. Both are listed in signoff/pending and as
listed misses in the tests.

## Using it

The project needs these tools on the machine: `signoff` (the project's
sign-off; only SIGNOFF PASS, its last line, is signed off), ngspice 45,
Icarus Verilog, Magic, Netgen, Yosys, OpenROAD, the sky130A kit under
`$PDK_ROOT`, and Python 3.11 with the packages in requirements.txt.

On a fresh machine:

| Command | What it does |
|---|---|
| `make test` | runs the short tests, then `signoff run signoff/lane.toml` (this is what CI runs) |
| `make lane` | simulates the transistor lane at tt with PRBS7 through pads and channel, prints its figures and writes doc/plots/eye_tt.png |
| `make tree` | the tree and retimer PRBS bench at tt, output in doc/runs/tree.txt |
| `make clocks` | the clock-path code walk at ss with a 60% clock and the duty at tt, output in doc/runs/clocks.txt |
| `make driver` | the driver transient at tt, then the whole driver bench at ss and ff, output in doc/runs/driver.txt |
| `make trims` | prints the range and step of the dcc_adj and slice_sst trims at tt, ss and ff |
| `make channel` | writes spice/twinax.spice again from bench/channel.py |

Each installs the Python packages it needs first. The long block benches are
pytest cases marked `long`, which `make test` leaves out and the make targets
above run. A whole `.ci/run` on a clean clone with 8 cores took 10.1 and 10.7
minutes in two runs, of which the short tests took under one.

## Calibration and logic

The logic (rtl/, SystemVerilog on ck78, with the 32:16 stage on ck156) holds
the PRBS7 generator, the 32:16 stage, the calibration sequencer with one
tracking search module used three times, the FFE preset table and the register
block. After reset the sequencer runs the DCC loop, then the ZCAL pull-up and
pull-down steps, and then enables the driver. Each search starts at mid-scale
and moves one code a decision. It ends done when the decision flips, or times
out after 128 (DCC) or 64 (ZCAL) decisions, returns its code to mid-scale and
sets its status bit. The comparator outputs pass two flip-flops before use.

ZCAL weighs the zq pad, where a unit pull-up replica meets the 2.00 kohm bench
resistor to vss, against vdd/2 from ref_div. The pull-down step weighs an
internal node between a second pull-up replica at the found code and a
pull-down replica, selected by cal_sel. DCC averages clk and clkb at the final
mux clock pins in dcc_det and compares the two averages. Both loops use the
same StrongARM comparator (cmp) strobed by ck78.

The benches close these loops on the calibration model (model/zcal.py,
model/dcc.py), which turns block runs at the bench's own corner and sample
into the comparator's decision against code. The logic then runs in Icarus
around those curves (bench/logic_run.py), and the codes it finds go back into
the transistor benches. The lane, driver, zcal and dcc benches all take their
codes this way.

| Register | Address | Fields (bits) | Reset |
|---|---|---|---|
| CTRL | 0x0 | start (0, reads 0), driver enable (1), PRBS enable (2), preset index (7:4), override of dcc, zpu, zpd (10:8) | driver enable 1, others 0 |
| STATUS | 0x4 | busy (0), DCC done and time-out (1, 2), pull-up done and time-out (3, 4), pull-down done and time-out (5, 6), drv_en (7) | busy 1 |
| CODES | 0x8 | pull-up code (5:0), pull-down code (13:8), DCC code (22:16); reads give the codes in use, writes the forced codes | forced 32, 32, 64 |
| TIMING | 0xC | ZCAL interval (7:0), DCC interval (15:8), in ck78 cycles, at least 4 | 4, 16 |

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

Each bench runs ngspice in its own folder with one thread. Every run folder
gets the kit's ngspice init, because without its compatibility mode ngspice
copies every binned transistor model for each instance. Transient decks that
hold the driver use Gear integration, KLU, a 20 ps step limit, abstol of
1 uA and bypass (bench/kit.py, doc/failures.rst). The bench clock comes from
a 50 ohm source with 60 ps edges. The 16 tree inputs come from PWL PRBS7
sources through 100 ohm with 60 ps edges, changing near each ck156 rising
edge as the logic's output register would. The dividers' reset is released at
2 ns, and the far-end comparison starts at 17.2 ns, once the first word has
crossed the tree, the driver and the 5 ns channel. The channel in the lane is
a cascade of 100 sections of lossless coupled T lines with lumped skin and
dielectric loss, generated by bench/channel.py and checked against the
per-unit-length equations by tests/test_channel.py.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file; tree16, ffe, driver, clocks and lane are the levels above the leaves |
| bench/ | benches, the eye and PRBS measurement, the channel generator |
| tests/ | block tests run by `make test` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design failures, plots, and in doc/runs the recorded output of the long block benches |
