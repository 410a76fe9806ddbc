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
pre-cursor, main and post-cursor streams to a segmented source-series
terminated driver of 40 segments a pad, each 2 kohm a branch with a 6-bit poly
trim and a static 2-bit tap select.

```
 d[15:0] (ck156) ─► tree16: 16:8 ─► 8:4 ─► 4:2 ─► ffe: retimer ─► pre/main/post final_mux
                          ck156   ck312  ck625      clk, clkb (both edges)

 ck_in ─► ck_rx ─┬─► dcc_adj ─► ck_split ─► clk, clkb
                 └─► div2 ─► div2 ─► div2 ─► div2 ─► ck625, ck312, ck156, ck78

 pre/main/post ─► tap_split x3 ─► seg_sel, predrv, sst_seg x40 per pad ─► txp, txn ─► twinax ─► pad_esd ─► 100 ohm
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from
the run named beside it. The specification's limits are in
signoff/lane.limits.toml; what is not met or not built yet is in
signoff/pending.

The transistor lane has not yet produced a figure. Its run at tt (81 ns of
simulated time, about 5,000 kit transistors, `signoff sim signoff/lane.toml
lane --corner tt`) was stopped by the bench's 3000 s limit on ngspice after
50 CPU minutes without finishing, so doc/plots/eye_tt.png does not exist yet.

| Row | Figure | Run |
|---|---|---|
| prbs_errors_tt, prbs_errors, prbs_bits | not measured | lane bench at tt, stopped after 3000 s of ngspice |
| eye_height, eye_width | not measured | lane bench at tt, stopped after 3000 s of ngspice |
| energy | not measured | lane bench at tt, stopped after 3000 s of ngspice |
| CPU time of one lane run | over 50 minutes at tt, not finished | lane bench at tt |

The driver carries 3,400 of the lane's transistors, and every kit transistor
is costly to evaluate, so the next step is a lighter select and predriver and
a shorter start-up. A whole `.ci/run` therefore takes about 85 minutes
(31 for the block tests, 50 for the lane runs, which time out), well over the
30 minutes aimed at.

### Block figures

These come from the block benches on the schematic, at the corner named.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| twinax | differential loss at 1.25 GHz | 14.00 dB | | | tests/test_channel.py |
| twinax | largest S21 error against the RLGC equations to 5 GHz | 0.022 dB | | | tests/test_channel.py |
| dcc_adj | duty at code 0 and 127 (50% clock) | 32.6 / 68.3% | 28.9 / 69.7% | 36.0 / 65.9% | `make trims` |
| dcc_adj | largest step | 0.32% | 0.435% | 0.27% | `make trims` |
| sst_seg | pull-down range, share of 2 kohm | 0.776 to 1.284 | 0.935 to 1.537 | 0.638 to 1.061 | `make trims` |
| sst_seg | largest step, pull-down and pull-up | 1.10, 1.18% | 1.09, 1.19% | 1.10, 1.15% | `make trims` |
| clocks | ckr rising to clk rising | 831 ps | 1053 ps | 658 ps | bench/clock_tb.py |
| tree16, ffe | errors over 180 PRBS7 bits | 0 | 0 | 0 | bench/tree_tb.py |
| tree16, ffe | smallest sampling margin, share of a bit | 0.283 | 0.256 | 0.217 | bench/tree_tb.py |
| tree16, ffe | smallest latch-over-select margin | 28 ps | 56 ps | 11.5 ps | bench/tree_tb.py |
| driver | pad impedance, pull-up and pull-down, codes 26 and 26 | 49.1, 49.9 ohm | | | bench/driver_tb.py |
| driver | pad edges, 20 to 80% | 168 ps | | | bench/driver_tb.py |

The ff tree margins miss the plan's 25% and 20 ps, and the driver's pad edges,
P/N skew and tap alignment miss their bench targets. These are listed in
signoff/pending and as listed misses in the tests.

## Using it

The project needs these tools on the machine: `signoff` (the project's
sign-off; only SIGNOFF PASS, its last line, is signed off), ngspice 45,
Icarus Verilog, Magic, Netgen, Yosys, OpenROAD, the sky130A kit under
`$PDK_ROOT`, and Python 3.11 with the packages in requirements.txt.

On a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | simulates the transistor lane at tt with PRBS7 through pads and channel, prints its figures and writes doc/plots/eye_tt.png |
| `make test` | runs the block tests, then `signoff run signoff/lane.toml` |
| `make trims` | prints the range and step of the dcc_adj and sst_seg trims at tt, ss and ff |
| `make channel` | writes spice/twinax.spice again from bench/channel.py |

Each installs the Python packages it needs first.

## Fixed settings

The calibration logic is not built yet, so the lane runs at codes set by hand
at tt.

| Setting | Value | Source |
|---|---|---|
| DCC code | 68 | 50.0% at clk for a 50% bench clock (bench/clock_tb.py, tt) |
| ZCAL pull-up code | 26, lines active low | trim code nearest 2 kohm (bench/trim_sst.py, tt) |
| ZCAL pull-down code | 26 | trim code nearest 2 kohm (bench/trim_sst.py, tt) |
| FFE preset | Npre = 2, Npost = 6 | segments 0 and 1 on pre, 2 to 7 on post, the rest on main |
| Tap select (sel1 sel0) | 00 main, 01 pre, 10 post, 11 idle (low) | spice/seg_sel.spice |

## Simulation

Each bench runs ngspice in its own folder with one thread. Every run folder
gets the kit's ngspice init, because without its compatibility mode ngspice
copies every binned transistor model for each instance and the lane does not
finish expanding. The lane deck uses KLU and Gear integration with a 20 ps
step limit (doc/failures.rst, Lane simulation). The bench clock comes from a
50 ohm source with 60 ps edges. The 16 tree inputs come from seeded PWL PRBS7
sources through 100 ohm into kit dfxtp flops clocked by the lane's own ck156,
which stand for the logic's output register.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file; tree16, ffe, driver, clocks and lane are the levels above the leaves |
| bench/ | benches, the eye and PRBS measurement, the channel generator |
| tests/ | block tests run by `make test` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design failures and plots |
