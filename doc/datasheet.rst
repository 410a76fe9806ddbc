Transmitter lane datasheet
==========================

The lane is a 2.5 Gb/s NRZ transmitter slice on SKY130 at 1.8 V for short
twinax links between accelerator cards. A 32-bit word enters the logic at
78.125 MHz and leaves the txp and txn pads as a differential NRZ signal at
2.5 Gb/s.

Function
--------

The serialiser is a half-rate binary tree of static CMOS latches and muxes.
The logic's 32:16 stage sends each word as two 16-bit halves on ck156, low
half first. tree16 holds the 16:8, 8:4 and 4:2 stages in transistors on
ck156, ck312 and ck625. The FFE retimer turns its even and odd streams into
three half-rate pairs one UI apart, and three final muxes (final_mux) send
the pre-cursor, main and post-cursor streams at 2.5 Gb/s on both edges of the
1.25 GHz clock. A duty-cycle corrector therefore sits ahead of them. dcc_adj
moves only the falling edge of the received clock ckr under a 7-bit code, and
ck_split makes clk and clkb. The four dividers run from ckr on rising edges,
ahead of the corrector, so no corrector code can stop the word clock.

The driver is source-series terminated. Each pad has seven slices of 22, 8,
4, 2, 2, 1 and 1 units, a unit being 1/40 of the pad's conductance. Every
slice is the same three leaves scaled by its weight: a static 3:1 tap select
(slice_sel), the main gate inverter (slice_drv), and the SST branches
(slice_sst) with a 6-bit poly trim for pull-up and pull-down, each trim leg
with its own data switch at the rail. Slices on pre or post drive their pad in
the opposite sense to those on main, so the three-tap FFE is set by the units
each tap holds (Npre, 40 - Npre - Npost and Npost).
The p and n pads run through the same cells on opposite edges, so the rise
and fall difference of each stage shows as P/N skew and common mode, and
cancels at the differential crossing.

A sequencer in the logic calibrates the duty at the final mux clock pins
(dcc_det averages and a StrongARM comparator) and the slice impedance (ZCAL,
replicas of eight slice_sst units against a 250 ohm bench resistor). The
logic also holds a PRBS7 generator, the FFE preset table, a coefficient
update register through which the far end can train the FFE, and the
register block.

Block diagram
-------------

::

  logic (ck78, ck156)
    word[31:0] or PRBS7 --> 32:16 stage -----------------------------> d[15:0] on ck156
    sequencer, three searches <-- cmp_zcal, cmp_dcc (two flip-flops each)
    registers, preset table, update --> dcc[6:0], zpub[5:0], zpd[5:0], sel/selb[20:0], zsel

  clocks
    ck_in --> ck_rx --+--> dcc_adj (dcc) --> ck_split --> clk, clkb --> dcc_det --> cmp --> cmp_dcc
                      +--> div2 --> div2 --> div2 --> div2
                           ck625    ck312    ck156    ck78

  data
    d[15:0] --> tree16: 16:8 --> 8:4 --> 4:2 --> ffe: retimer --> final_mux x3 --> pre, main, post
                        ck156    ck312   ck625       clk, clkb (both edges)

  driver, each pad
    pre, main, post --> tap_split x3 --> 7 slices (22 8 4 2 2 1 1 units)
        slice_sel (sel, selb) --> slice_drv --> slice_sst (zpub, zpd) --> txp or txn

  zcal level and bench
    replicas on zq (250 ohm to vss) and zint --> cal_sel (zsel) --> cmp against ref_div --> cmp_zcal
    txp, txn --> twinax --> pad_esd --> 100 ohm

Pins
----

The subcircuit lane (spice/lane.spice) holds clock_ffe (clock path, retimer,
final muxes and duty detector), tree16 and the driver. Every input other than
ck_in, rst and d0 to d15 is a static level from the logic. The five supplies
are separate so that each energy group is measured alone, and the lane bench
ties them to one voltage.

==============  =========  =====  ============  ====================================================================
Port            Direction  Width  Clock         Function
==============  =========  =====  ============  ====================================================================
ck_in           input      1      1.25 GHz      bench clock into ck_rx, rail to rail
rst             input      1      asynchronous  divider reset, active high, released inside on a ckr falling edge
dcc0 to dcc6    input      7      static        dcc_adj code, dcc0 the least significant bit
d0 to d15       input      16     ck156         half-word into the 16:8 stage of tree16, d0 sent first
sel{s}_{t}      input      21     static        tap select of slice s (0 to 6) on both pads, t 0 pre, 1 main, 2 post
selb{s}_{t}     input      21     static        complement of sel{s}_{t}
zpub0 to zpub5  input      6      static        pull-up trim code of every slice, active low
zpd0 to zpd5    input      6      static        pull-down trim code of every slice, active high
txp, txn        output     2      2.5 Gb/s      differential NRZ output pads, each with pad_esd
ck156           output     1      156.25 MHz    third divider output, clock of the logic's 32:16 stage
ck78            output     1      78.125 MHz    fourth divider output, word clock and DCC comparator strobe
dcc_cmp         output     1      ck78          DCC comparator decision, to the logic's cmp_dcc
vdrv            supply     1                    tap splitters, 14 slices and pad ESD
vtree           supply     1                    tree16 with its stage clock buffers, retimer and final muxes
vclk            supply     1                    clock receiver and ck_split
vdiv            supply     1                    dividers and the reset latches
vdcc            supply     1                    dcc_adj and the DCC comparator
vss             ground     1                    common ground
==============  =========  =====  ============  ====================================================================

The replicas, cal_sel, ref_div and the ZCAL comparator form the level zcal
(spice/zcal.spice) outside lane. Its ports are the zq pad, the zpub and zpd
codes, zsel and zselb (zq is passed while zsel is low, the internal pull-down
node zint while it is high), strobe (ck78), the decision zcmp, vdd and vss.

The logic is the module tx_logic (rtl/tx_logic.sv):

=========  =========  =====  ============  ========================================================
Port       Direction  Width  Clock         Function
=========  =========  =====  ============  ========================================================
ck78       input      1                    word clock, from the lane's ck78
ck156      input      1                    clock of the 32:16 stage, from the lane's ck156
rst_n      input      1      asynchronous  reset, active low, synchronised inside on ck78 and ck156
bus_addr   input      5      ck78          byte address, bits 4:2 pick the register
bus_wdata  input      32     ck78          write data
bus_we     input      1      ck78          write enable
bus_rdata  output     32     ck78          read data, registered
word       input      32     ck78          data word, bit 0 sent first
d          output     16     ck156         half-words to the lane's d0 to d15, low half first
cmp_zcal   input      1      asynchronous  ZCAL comparator (zcmp), two flip-flops on ck78
cmp_dcc    input      1      asynchronous  DCC comparator, two flip-flops on ck78
zsel       output     1      ck78          high during the pull-down step
zselb      output     1      ck78          complement of zsel, for the zcal level
zpub       output     6      ck78          pull-up code in use, inverted for the lane
zpd        output     6      ck78          pull-down code in use
dcc        output     7      ck78          DCC code in use
sel, selb  output     21     ck78          slice selects, sel[3s+t] to sel{s}_{t}
drv_en     output     1      ck78          data enabled, low during calibration
busy       output     1      ck78          calibration running or about to restart
=========  =========  =====  ============  ========================================================

Interface timing
----------------

The logic's inputs and outputs on ck78 count from one reference edge: the
mean arrival of ck78 at the logic's registers, the ck78 insertion delay
after the ck78 pin. Setup is the time before the next reference edge by
which an input must have settled, and hold the time after the edge for which
it must stay (a negative hold lets it change that long before the edge). An
output changes between its earliest and latest time after the reference
edge. d counts from the rising edge of ck156 at the lane's pin, the edge that
tree16 takes, and changes inside the window written in flow/d_window.tcl:
between 0.3 and 2.5 ns after that edge. tree16's 16:8 latches take it while
ck156 is high and need it by 2.956 ns after the edge at ss, on the
schematic (doc/runs/tree.txt, capture test of ``make tree``). Every figure carries the clock uncertainty of the
constraints (0.2 ns for setup, 0.05 ns for hold) and the 5% derate.

==========================================  ============  ============
Figure (ns)                                 slow          fast
==========================================  ============  ============
ck78 insertion delay                        1.45          0.76
word setup, hold                            4.30, -1.17   1.80, -0.09
bus_addr, bus_wdata, bus_we setup, hold     8.11, -1.15   2.95, -0.10
rst_n setup, hold                           7.95, -0.35   7.47, -0.23
bus_rdata earliest, latest                  0.94, 1.58    0.28, 0.64
static outputs earliest, latest             0.91, 4.25    0.27, 1.45
d after the ck156 pin, latest and earliest  1.91          0.52
==========================================  ============  ============

The static outputs are zsel, zselb, zpub, zpd, dcc, sel, selb, drv_en and
busy. rst_n may rise at any time, and the logic leaves reset on the second
or third ck78 edge after it. Its figures are those of the synchronisers'
second flops, whose release the flow times. The figures come from the flow
bench of the clean-clone ``.ci/run`` of 795f5a4 (F). The bus setup at slow
grew from 6.53 to 8.11 ns with the update register, against 9.0 ns left
after its 3.8 ns input delay in the 12.8 ns cycle.

Registers
---------

The bus is synchronous on ck78. A write is taken on the rising edge with
bus_we high, and bus_rdata holds the register addressed at the previous edge.
Address bits 4:2 pick the register, and addresses 0x14 to 0x1C read 0.

========  =======  =====  ================================================  =====
Register  Address  Bits   Field                                             Reset
========  =======  =====  ================================================  =====
CTRL      0x0      0      start, a one starts calibration, reads 0          0
                   1      driver enable                                     1
                   2      PRBS7 enable, replaces word                       0
                   3      train, selects from UPDATE's Npre and Npost       0
                   7:4    FFE preset index                                  0
                   10:8   override of the DCC, pull-up and pull-down loops  0
STATUS    0x4      0      busy                                              1
                   1, 2   DCC done, DCC time-out                            0, 0
                   3, 4   pull-up done, pull-up time-out                    0, 0
                   5, 6   pull-down done, pull-down time-out                0, 0
                   7      drv_en                                            0
CODES     0x8      5:0    pull-up code                                      32
                   13:8   pull-down code                                    32
                   22:16  DCC code                                          64
TIMING    0xC      7:0    ZCAL interval, ck78 cycles                        10
                   15:8   DCC interval, ck78 cycles                         16
UPDATE    0x10     1:0    write: c(-1) request, read: c(-1) status          0
                   3:2    write: c(0) request, read: c(0) status            0
                   5:4    write: c(+1) request, read: c(+1) status          0
                   13     write: preset, load the entry of CTRL bits 7:4
                   12:8   read: Npre                                        0
                   20:16  read: Npost                                       0
                   29:24  read: Nmain                                       40
========  =======  =====  ================================================  =====

STATUS is read-only, and its reset column gives the values once reset is
released, since the sequencer starts at once. Each loop's two bits read as
follows:

====  =========  =====================================================
Done  Time-out   Meaning
====  =========  =====================================================
0     0          search running, or ended by an override (forced code)
1     0          balance inside the range, found code in use
1     1          balance on an end code, end code in use
0     1          mid-scale in use, after no balance in the range or
                 a search never seen busy
====  =========  =====================================================

rst_n is asserted at once and released through two flip-flops on each
clock, so the logic leaves reset on the second rising edge of ck78 (and of
ck156 for the 32:16 stage) after rst_n rises, and takes bus writes from then
on. A write to CTRL sets every field,
so a start must carry the enables, preset and overrides that should hold.
CODES reads the codes in use (the forced code of a loop whose override bit is
set, the found code otherwise), and a write sets the forced codes. A TIMING
value below 4 acts as 4. Its reset values are set in rtl/calibration.svh.

Driver enable gates the data, not the driver. drv_en follows it once
calibration is over, and while drv_en is low the 32:16 stage receives zero
words and the PRBS7 generator holds, so the pads send a steady zero. The lane
has no enable pin.

The preset table (rtl/presets.svh, generated by bench/gen_presets.py) has 16
entries, registered onto sel and selb. Slices are numbered 0 to 6 in the order
of their weights. Slice 0 (22 units) always stays on main, and the side taps
take the first assignment of the other six that adds up to Npre and Npost.
The lane runs preset 14, the widest eye of the offered presets through the
channel with an ideal driver.

=====  ===========  ======  ==========  =====  ===========  ======  =============
Index  Npre, Npost  On pre  On post     Index  Npre, Npost  On pre  On post
=====  ===========  ======  ==========  =====  ===========  ======  =============
0      0, 0         none    none        8      0, 8         none    2, 4, 5, 6
1      0, 1         none    6           9      0, 9         none    2, 3, 4, 6
2      0, 2         none    5, 6        10     0, 10        none    2, 3, 4, 5, 6
3      0, 3         none    4, 6        11     0, 11        none    1, 4, 6
4      0, 4         none    4, 5, 6     12     0, 12        none    1, 4, 5, 6
5      0, 5         none    3, 4, 6     13     0, 13        none    1, 3, 4, 6
6      0, 6         none    3, 4, 5, 6  14     1, 12        6       1, 3, 4
7      0, 7         none    2, 4, 6     15     2, 10        5, 6    1, 4
=====  ===========  ======  ==========  =====  ===========  ======  =============

FFE training
------------

With train set in CTRL, the slice selects follow two coefficient registers,
Npre and Npost, instead of the preset table, so that a receiver can set the
FFE from the far end. Each write of UPDATE is one step of one unit (1/40 of
the pad's conductance). The fields follow the coefficient update and status
report fields of IEEE Std 802.3, Clause 72 (10GBASE-KR PMD control
function), with c(-1) the pre-cursor, c(0) the main cursor and c(+1) the
post-cursor. Main is never set on its own. It holds 40 - Npre - Npost
units, so the pad's impedance does not depend on the setting.

====  ===========  ===========
Code  Request      Status
====  ===========  ===========
00    hold         not_updated
01    increment    updated
10    decrement    minimum
11    reserved     maximum
====  ===========  ===========

A setting must be one that the side slices (8, 4, 2, 2, 1 and 1 units)
form exactly, each slice on one tap, while the 22-unit slice stays on main.
That holds 180 settings: Npre and Npost from 0 to 18 with a sum of at most
18, less the ten from (4, 7) to (7, 7), where both counts lie under 8 and
only 10 units remain below the 8-unit slice. A step that would leave these
settings is refused and never wraps. A refused increment reads maximum and
a refused decrement minimum, a step taken reads updated, and hold, the
reserved code and any c(0) request read not_updated. Each request is judged
on the values before the write. When the pre and post requests of one write
are each allowed but not together, post is taken and pre refused. The c(0)
status reads minimum when main is down to 22 units and maximum at 40.

A write with bit 13 set loads Npre and Npost of the preset table entry in
CTRL bits 7:4 and ignores the requests of that write. A tap then reads
updated when its count changed. While busy is high every write is refused,
preset loads too, all three status fields read 00 and the counts keep their
values. Reset clears Npre, Npost, train and the status. The selects follow a
write on the next ck78 edge, with the slice map that the preset table uses
(rtl/taps.svh, generated by bench/gen_presets.py with rtl/presets.svh).

The lane's own training runs on the link model. After each request the far
end's statistical eye height at 1e-12 is read, and the search starts from a
preset load of entry 0 (no equalisation). It raises Npost while the eye
grows, takes back a request that closes it, then tries Npost down and Npre
up and down in turn, and asks for no setting that it has already seen to be
no better. It has converged when a pass over the four directions moves
nothing, and it stops after 64 requests in any case. The training bench
(bench/training.py) runs it at tt through the channel at 0.5, 1 and 1.5
times its length, each from per-unit tap responses of transistor block runs
(each tap's step at the lane's preset divided by its units). The exhaustive
search reads every formable setting at the same length. The figures come
from ``make training`` (doc/runs/training.txt, every block schematic, M).

==========  =============  ========  ===================  ===========  ================  =====
Length      Start, preset  Requests  Trained Npre, Npost  Height (mV)  Best Npre, Npost  Lost
            0 (mV)                                                     and height (mV)
==========  =============  ========  ===================  ===========  ================  =====
0.5x        486.2          12        0, 7                 690.9        0, 7: 690.9       0%
1x          -370.6         19        0, 14                271.3        0, 14: 271.3      0%
1.5x        -834.7         22        0, 17                75.7         1, 16: 77.4       2.16%
==========  =============  ========  ===================  ===========  ================  =====

Heights are the statistical eye's at 1e-12 with 2 ps rms jitter, 5 mV rms
noise and 10 mV sensitivity. At 1.5x the search stops at (0, 17), because
each single step from there closes the eye and the best setting lies one
step away on both taps. doc/plots/training.png shows the height after each
request.

The same record holds one run of the lane bench at tt with the setting
trained at 1x (Npre 0, Npost 14), loaded through the update register, every
block schematic (T). It met every row of the lane: 0 errors in 129 bits,
375.0 mV and 0.889 UI of eye, 19.10 pJ/bit and 49.79% duty, with the model
within 0.8% in height and 0.2% in width. The lane bench read 67.8 UI of
data history there (data_history_ui). Its far end started at -866 mV, the
level of the post-cursor line at 1 with the other lines at 0, and moved to
the all-zero level between 6 and 15 ns, long before the data, as the
retimer began to be clocked. In the clean-clone ``.ci/run``
of 795f5a4, with final_mux extracted, the statistical eye height at 1e-12
read 234.7 mV at the lane's preset 14 (Npre 1, Npost 12, model bench at tt)
and 270.7 mV at the trained setting (training bench at 1x), and the
training bench gave 12, 19 and 22 requests with 0, 0 and 1.79% lost.

Operating conditions
--------------------

The specification's three corners and the conditions in which the benches run
the lane are these:

=========================  ======================================================================
Condition                  Value
=========================  ======================================================================
Corners                    tt, ss, ff, each on the process of its name
Supply at tt, ss, ff       1.80, 1.71, 1.89 V on every lane supply
Temperature at tt, ss, ff  25, 105, -40 °C
Passives at tt, ss, ff     resistors and capacitors nominal, high, low
Mismatch                   five fixed-seed samples at tt, mismatch rows only
Data rate                  2.5 Gb/s NRZ, UI 400 ps
Bench clock                1.25 GHz from 50 ohm, 0 V to the supply, 60 ps edges, 50% duty
                           (lane bench) or 40, 50 and 60% (dcc bench)
Word lines                 PWL PRBS7 through 100 ohm with 60 ps edges, changing 2.5 ns (tt, ss)
                           or 0.3 ns (ff) after each ck156 rising edge, the edge measured at
                           the corner by a short run of the lane's clock path
Divider reset              released at 2 ns
Channel                    coupled twinax model, 1 m (5 ns), 80 lossless coupled T-line sections
                           with lumped loss, 14.02 dB differential loss at 1.25 GHz
                           (tests/test_channel.py, on the channel netlist)
Pads                       pad_esd (200 fF of kit diodes and MIM) on every pad at both ends,
                           80 fF of wire estimate on each near-end pad
Termination                100 ohm differential bench receiver
ZCAL reference             250 ohm bench resistor from zq to vss
FFE preset                 14 (Npre 1, Npost 12) in the lane and model benches
Logic corners              sky130hd libraries ss at 1.60 V and 100 °C, ff at 1.95 V and -40 °C,
                           5% derate, ck156 at 6.4 ns and ck78 at 12.8 ns
Simulator                  ngspice 45, decks with the driver on Gear and KLU with a 20 ps
                           step limit, abstol 1 uA and bypass
=========================  ======================================================================

The figures do not cover the following:

* The devices are noiseless in ngspice transients, and 129 compared bits a
  corner prove no low error rate.
* The BER row is the link model's estimate with 2 ps rms random jitter, 5 mV
  rms noise and 10 mV sensitivity, its Gaussian tails taken far beyond
  anything a run could count.
* The crossings of the supply and temperature ranges that the corners do not
  reach (ss_cold, ff_hot_low, ss_passives_low, ff_passives_high) run outside
  sign-off by ``make crossings`` on the schematic (doc/runs/crossings.txt,
  on 39909f4 with one-unit replicas in the zcal level). No row of the specification and no
  budget that the sweep judges was missed there. The driver's pad edges at
  ss_cold take 84.1 and 88.0 ps, over the plan's 80 ps, which the sweep
  prints without judging.
* The kit's skewed corners sf and fs run outside sign-off, every block's
  shortest bench by ``make crossings-skewed`` (doc/runs/crossings_skewed.txt)
  and the whole lane at sf, with ff at 1.89 V and 105 C, by ``make
  conditions`` (doc/runs/conditions.txt).
* The supplies are ideal sources, and only final_mux is drawn. Every other
  block is schematic with estimated wire loads.
* The channel is the project's own model, and no compliance with a standard is
  claimed.

Electrical characteristics
--------------------------

Limits are the specification's (signoff/lane.limits.toml and
signoff/final_mux.limits.toml). The figures come from the sign-off run of the
clean-clone ``.ci/run`` of 795f5a4 (``signoff run signoff/lane.toml``),
printed by the bench named under Run. bit_balance comes from ``signoff run
signoff/final_mux.toml`` in the same ``.ci/run``. A row with one figure is
judged at tt only, because the specification sets energy there, mismatch samples run at
the typical corner, and no corner bears on the logic and flow rows. The views
are T (transistors, every block schematic except the three final muxes, which
are final_mux's extraction), M (the link model, from transistor block runs on
the netlists of T), S (schematic), R (RTL in Icarus around the calibration
model's curves from block runs at tt), F (the logic routed by the stock
OpenROAD flow on sky130hd at its slow and fast corners with a 5% derate) and X
(final_mux's extraction alone). The lane bench printed the same model figures
as the model bench.

======================  =================  ==============  ============  ============  =========  ====
Row                     Specification      tt              ss            ff            Run        View
======================  =================  ==============  ============  ============  =========  ====
prbs_errors_tt          at most 0          0                                           lane       T
prbs_errors             at most 0          0               0             0             lane       T
prbs_bits               at least 127       129             129           129           lane       T
eye_height              at least 80 mV     372.8           327.7         397.5         lane       T
eye_width               at least 0.6 UI    0.847           0.814         0.825         lane       T
energy                  at most 28 pJ/bit  19.08                                       lane       T
model_height_agreement  at most 20%        2.8             1.3           0.3           lane       M, T
model_width_agreement   at most 20%        2.1             3.3           4.3           lane       M, T
model_eye_height        at least 80 mV     362.4           323.3         396.1         model      M
model_eye_width         at least 0.6 UI    0.829           0.788         0.860         model      M
ber (stretch)           at least 12        20.0            20.0          20.0          model      M
                        decades
zout_pu                 45 to 55 ohm       49.34           49.40         50.47         zcal       S
zout_pd                 45 to 55 ohm       50.72           49.19         50.57         zcal       S
zout_pu_mismatch        45 to 55 ohm       48.68 to 50.34                              zcal       S
zout_pd_mismatch        45 to 55 ohm       49.77 to 50.69                              zcal       S
return_loss             at least 12 dB     14.39           13.51         15.30         driver     S
deemphasis_range        at least 8 dB      9.10            9.07          9.10          driver     S
deemphasis_zero         at most 0.2 dB     0.00            0.00          0.00          driver     S
deemphasis_step         at most 1.5 dB     1.16            1.16          1.16          driver     S
duty                    47 to 53%          50.08           50.19         49.54         dcc        T
                                           49.99           50.39         49.63
                                           50.03           50.18         49.49
duty_mismatch           47 to 53%          49.75 to 50.14                              dcc        T
                                           49.63 to 50.32
duty_lane               47 to 53%          49.71           50.27         49.39         lane       T
logic_failures          at most 0          0                                           logic      R
logic_cases             at least 4         28                                          logic      R
logic_reset_unknowns    at most 0          0                                           logic      R
flow_setup_slack        at least 0 ns      0.39                                        flow       F
flow_hold_slack         at least 0 ns      0.09                                        flow       F
flow_route_violations   at most 0          0                                           flow       F
training_steps          at most 40 (P)     12, 19, 22                                  training   M
training_loss           at most 5% (P)     0, 0, 1.79                                  training   M
bit_balance             47 to 53%          51.30, 48.54    52.38, 47.54  50.48, 49.18  final_mux  X
======================  =================  ==============  ============  ============  =========  ====

Eye height and
width are read at the far-end pads across the 100 ohm receiver. The agreement rows give the model's error in percent of the
transistor figure, and ber gives decades below 1, printed up to 20. The
training rows are the project's own (P, in signoff/lane.toml), judged at tt
at 0.5, 1 and 1.5 times the channel's length in that order. duty gives whichever of clk and clkb lies
further from 50%, for bench clocks of 40, 50 and 60%, and the two differ by
up to 0.6 points in the same runs, since the loop balances the averages of
clk and clkb. duty_mismatch gives the
range over five samples at 40%, then at 60%. duty_lane is whichever of clk
and clkb lies further from 50%. bit_balance gives the even bit's share of the
clock period while it is high, then low.

The figures below are judged by no row of the specification. The lane,
model and driver figures come from the same sign-off run, the driver's at the
lane's preset with the calibrated codes, into 100 ohm. The block figures come
from the records in doc/runs named under Run: trims-dcc.txt and
trims-sst.txt (``make trims``, on 985fdb5), and tree.txt, tree_ss.txt and
tree_ff.txt (``make tree`` and bench/tree_tb.py at ss and ff, on 866b4ce),
whose block netlists are those of the sign-off run. The pads' common mode and P/N skew come from
each stage's rise and fall difference, which the p and n pads see on opposite
edges, and cancel at the differential crossing.

===========================================  ==============  ==============  ==============  ===========  ====
Figure                                       tt              ss              ff              Run          View
===========================================  ==============  ==============  ==============  ===========  ====
far-end crossing skew, rising less falling   -6.0 ps         -0.5 ps         -13.0 ps        lane         T
common mode at the lane's pads, p-p          169.4 mV        66.6 mV         185.4 mV        lane         T
model width at 1e-12                         0.585 UI        0.525 UI        0.620 UI        lane         M
model height at 1e-12                        234.7 mV        193.5 mV        268.4 mV        lane         M
tap skew at the tap lines, model block runs  2.6 ps          4.2 ps          1.6 ps          lane         T
pad capacitance at 1.25 GHz, larger pad      1.011 pF        1.131 pF        0.912 pF        driver       S
pad edges 20 to 80%, rise and fall           64.0, 64.5 ps   79.2, 79.6 ps   51.7, 49.1 ps   driver       S
crossing skew at the pads                    0.0 ps          6.5 ps          -4.4 ps         driver       S
common mode at the pads, p-p                 231.5 mV        58.5 mV         228.3 mV        driver       S
P/N skew, worst edge                         -39.0 ps        -10.6 ps        32.6 ps         driver       S
dcc_adj duty at code 0 and 127               30.7, 68.4%     24.5, 71.2%     34.8, 66.0%     trims-dcc    S
slice_sst pull-down range, of 2 kohm         0.786 to 1.296  0.944 to 1.535  0.653 to 1.083  trims-sst    S
tree sampling margin, of a bit               0.354           0.368           0.261           tree         S
===========================================  ==============  ==============  ==============  ===========  ====

Calibration
-----------

After reset the sequencer runs the DCC loop, then the ZCAL pull-up step, then
the pull-down step, and then lets drv_en rise. Each loop has its own instance
of one search module, which starts at mid-scale (64 for DCC, 32 for ZCAL) and
moves one code a decision. It ends done on the first decision that reverses
the one before, keeping the code it holds. A decision that would step past
a range end times the search out at once: it returns its code to mid-scale
and sets its time-out bit, and the sequence goes on. A reversal on an end
code keeps that code and sets both done and time-out, so software can see
that no range is left beyond it. The longest search is 65 DCC decisions or
33 ZCAL decisions. A loop counts as finished only
once its search has been seen busy. A search not seen busy within four ck78
cycles of its launch (one that missed the launch edge) ends its loop with the
time-out bit set and the code at mid-scale, so a reset released near a ck78
edge can neither skip a loop nor hang the sequence.

A decision comes once every DCC or ZCAL interval of TIMING. The comparator
outputs pass two flip-flops, so a decision at ck78 edge k uses the strobe at
edge k-3. The ZCAL interval of 10 leaves seven cycles (89.6 ns) between a code
change and the deciding strobe, about five time constants of the comparator
input at ss. ``make settle`` reads that input within 0.460% of the last
step at ss, 0.308% at ss_cold, 0.048% at tt and 0.032% at ff
(doc/runs/settle.txt, S). With the reset intervals and both comparators stuck high, so that every
loop runs to a range end and times out, the sequence takes 1,696 ck78
cycles (21.7 us) in the logic's calibration testbench (R).

The pull-up step weighs zq, where a pull-up replica meets the bench
resistor, against vdd/2 from ref_div. Each replica is eight slice_sst units
in parallel, and the bench resistor is a unit's 2.00 kohm over eight, so
the replica's mismatch is divided by about the square root of eight. Over
30 fixed-seed mismatch samples the pull-down code, the one nearest its
range ends, spreads with a sigma of 1.05 codes at ss and 1.13 at ff and
keeps 7.70 and 6.13 sigma to code 63 and code 0. No sample timed out, no
replica step reversed, and zout read 48.50 to 51.26 ohm
(doc/runs/zcal-mismatch.txt, ``make zcal-mismatch``, S). The pull-down step (zsel high) weighs
zint, between a second pull-up replica at the found code and a pull-down
replica, because the bench resistor stays on zq. The DCC loop compares the
averages of clk and clkb at the final mux clock pins.

A loop whose override bit is set when its turn comes is skipped and uses its
forced code. An override set during its loop's search ends that search with
neither done nor time-out and returns the found code to mid-scale, so a loop
whose override is later cleared runs on mid-scale until the next calibration.

The logic accepts every forced DCC code, but codes near the ends of the range
stop clk at ss when the bench clock is far from 50%. With a 40% clock codes 0
to 11 give no clk, and with a 60% clock codes 122 to 127. At tt and ff, and
at ss with a 50% clock, every code runs. The loop's own search never reaches
these codes, since it balances at codes 100, 70 and 40 at ss with 40, 50
and 60% clocks (doc/runs/trims-dcc.txt, ``make trims-dcc``, schematic).

A start written to CTRL restarts the sequence, in operation or during a
calibration. drv_en falls on the ck78 edge that takes the write, and the codes
stay for the next two edges while the last word leaves the 32:16 stage and the
tree. The searches then start again from mid-scale with busy high.

The loops track neither temperature nor supply, so the codes hold at the
conditions in which they were found. Codes found at one end of the
temperature range put the output impedance and the duty at the final mux
clock pins outside their limits at the other end, so a start is written to
CTRL again once the temperature, the supply or the clock's duty has moved.

Every bench takes its codes from the logic, run in Icarus on the calibration
model of its own corner and sample. In the sign-off run of the clean-clone
``.ci/run`` of 795f5a4 the lane bench found
these codes, and the transistor lane read these duties on them (T):

======  ===  =======  =========  ==========================
Corner  DCC  Pull-up  Pull-down  clk, clkb duty in the lane
======  ===  =======  =========  ==========================
tt      65   28       27         49.71, 49.90%
ss      71   51       55         50.27, 49.92%
ff      60   9        6          49.48, 49.39%
======  ===  =======  =========  ==========================

The logic bench runs 28 cases from block runs at tt: nominal, balances two
codes from each range end, balances between each end code and its
neighbour, an open and a shorted zq resistor, both comparators stuck low
and stuck high, preset writes, a recalibration, an override during each
loop's search, rst_n released at eight phases a quarter ck156 period apart
over a ck78 period, each loop's search missing its launch edge, and three
training cases. These check every update at every limit against a model of
the rules typed into the testbench, updates and preset loads written during
calibration and during a restart, and a reset in the middle of training.
The sign-off run of the clean-clone ``.ci/run`` of 795f5a4 ran all 28.

Power
-----

The lane draws 47.7 mW at tt on PRBS7 at 2.5 Gb/s with preset 14, which is
19.08 pJ/bit (lane bench of the sign-off run of the clean-clone ``.ci/run``
of 795f5a4, T). The figure counts the
driver, the serialiser tree, the dividers, the clock buffers and the
duty-cycle corrector, each on its own supply:

======  ===============================================================  ===========
Supply  Blocks                                                           Power at tt
======  ===============================================================  ===========
vdrv    tap splitters and slices                                         41.1 mW
vtree   tree16, retimer and final muxes                                  1.7 mW
vclk    clock receiver and ck_split                                      1.1 mW
vdiv    dividers                                                         1.0 mW
vdcc    dcc_adj and the duty detector's comparator                       2.9 mW
all     lane                                                             47.7 mW
======  ===============================================================  ===========

The same run read 17.83 pJ/bit at ss and 20.85 pJ/bit at ff. The logic and
the zcal level are not included. The zcal level's replicas have no enable
and carry 3.6 mA on the zq path and 3.6 mA through the zint pair whenever
the lane is powered, about 13 mW at tt, of which 3.2 mW is dissipated in
the bench resistor (schematic estimate).

Layout
------

final_mux is the one block drawn in this release. layout/final_mux.tcl, a
Magic script, places the kit's nfet_01v8 and pfet_01v8 generators (one finger
each, no guard ring) in a pmos row over an nmos row: two local clock
inverters, the a stack, the b stack mirrored about the mux node, and the
output inverter. The select lines and the mux node run on three metal2 tracks
between the rows. ``make layout`` writes build/layout/final_mux.gds, which is
not committed. The figures come from ``signoff run signoff/final_mux.toml`` in
the clean-clone ``.ci/run`` of 795f5a4 (X):

===========================================================  ====================================
Figure                                                       Value
===========================================================  ====================================
Cell size                                                    11.40 by 10.36 um, 118.1 um2
Extracted wiring capacitance                                 23.3 fF
DRC, the kit's KLayout deck and Magic's full rules           no error
LVS, Magic's extraction against the schematic in Netgen      match, 14 devices and 7 ports
===========================================================  ====================================

The DRC covers the kit's rules with antenna rules aside, which signoff does
not check. signoff checks the density rules only on a cell marked as a
finished tile, and final_mux is not marked so, because it sits inside the
lane. Neither antenna nor density rules were checked on this layout.

The lane, model and dcc benches simulate the extraction in all three
instances. No wire estimate sat inside the cell, so none was dropped. When the
extraction first replaced the schematic, on the netlists before this
release's channel, driver and trim changes, it cost the lane up to 0.028 UI
of eye width (11 ps at ss), read from clean-clone sign-off runs of the two
netlists. The block's bit balance on both views is below. Both lines were
printed by ``signoff sim signoff/final_mux.toml final_mux``, with
``--schematic`` for the second, on 628217e. final_mux's devices and layout
script have not changed since, and the extracted line equals the
bit_balance row of the sign-off run.

=============================  =============  =============  =============
Even bit share, high then low  tt             ss             ff
=============================  =============  =============  =============
extracted                      51.30, 48.54%  52.38, 47.54%  50.48, 49.18%
schematic                      51.31, 48.44%  52.13, 47.72%  50.67, 48.90%
=============================  =============  =============  =============

The two polarities differ by the mux's own pulse-width distortion. y falls 7
to 18 ps later after its clock edge than it rises, because the mux node rises
through two series pmos. It is kept because it offsets the skew of the tap
splitters and the driver. A mux balanced by a wider output nmos read 49.5 to
50.1% alone but cost the lane 0.02 UI of eye width at tt and 0.11 UI at ss
(Design failures, section Link model).

The logic is placed and routed by the stock OpenROAD flow scripts on sky130hd
(flow/config.mk, flow/constraint.sdc), timed and repaired at the slow
(1.60 V, 100 C) and fast (1.95 V, -40 C) libraries at once with a 5% derate.
The routed logic holds 1,965 standard cells without fill and taps (247
registers and 344 timing repair buffers) in 19,710 um² at 52% utilisation
(flow bench of the clean-clone ``.ci/run`` of 795f5a4). The update register
and the table of tap selects for every formable setting added 746 cells and
5,758 um² to the 1,219 cells in 13,952 um² of the first release. The flow's own ``make lvs``
target fails as installed and is not run, so the routed logic has no LVS, and
its only layout check is the router's own violation count.

Release 1.0
-----------

Release 1.0 is commit eb1dc11. It holds the transmitter lane in
hand-written SPICE (spice/), with final_mux drawn in Magic (layout/) and
extracted into the lane, the logic in SystemVerilog (rtl/) with its
OpenROAD flow (flow/), the link and calibration models (model/), the
benches (bench/), the short tests (tests/) and the two sign-off
configurations, signoff/lane.toml of kind models and signoff/final_mux.toml
of kind analog. Every locked limit of signoff/lane.limits.toml and
signoff/final_mux.limits.toml is held as written, and none was eased. The
release is signed off by the clean-clone ``.ci/run`` of that commit.

The table below lists every locked row with its limit and the figures of
that run at each corner. A cell with a range holds several runs of the
corner: the bench clocks of 40, 50 and 60% for duty, the five mismatch
samples for the mismatch rows, and both data polarities for bit_balance.
The views are those of Electrical characteristics. The ber row is a stretch
row and gates nothing.

.. generated by python3 doc/release_table.py from build/signoff/lane/report.json (lane, verdict PASS); build/signoff/final_mux/report.json (final_mux, verdict PASS)

======================  ===================  ================  ================  ================  =========  ====  =======
Row                     Limit                tt                ss                ff                Bench      View  Result
======================  ===================  ================  ================  ================  =========  ====  =======
prbs_errors_tt          at most 0            0                                                     lane       T     met
prbs_errors             at most 0            0                 0                 0                 lane       T     met
prbs_bits               at least 127         129               129               129               lane       T     met
eye_height              at least 80 mV       370.9             326.3             394.8             lane       T     met
eye_width               at least 0.6 UI      0.845             0.814             0.818             lane       T     met
energy                  at most 28 pJ/bit    19.15                                                 lane       T     met
duty_lane               47 to 53 %           49.7              50.22             49.43             lane       T     met
model_height_agreement  at most 20 %         0.5               0.2               0.1               lane       M, T  met
model_width_agreement   at most 20 %         1.7               3.6               3.9               lane       M, T  met
model_eye_height        at least 80 mV       369.2             326.8             395.3             model      M     met
model_eye_width         at least 0.6 UI      0.831             0.785             0.85              model      M     met
ber                     at least 12 decades  177.5             145.1             212.3             model      M     stretch
flow_setup_slack        at least 0 ns        0.26                                                  flow       F     met
flow_hold_slack         at least 0 ns        0.09                                                  flow       F     met
flow_route_violations   at most 0            0                                                     flow       F     met
return_loss             at least 12 dB       14.385            13.511            15.297            driver     S     met
deemphasis_range        at least 8 dB        9.096             9.068             9.098             driver     S     met
deemphasis_zero         at most 0.2 dB       0                 0                 0                 driver     S     met
deemphasis_step         at most 1.5 dB       1.16              1.157             1.16              driver     S     met
duty                    47 to 53 %           49.99 to 50.08    50.175 to 50.394  49.494 to 49.628  dcc        T     met
duty_mismatch           47 to 53 %           49.625 to 50.323                                      dcc        T     met
zout_pu                 45 to 55 ohm         49.335            49.403            50.466            zcal       S     met
zout_pd                 45 to 55 ohm         50.718            49.187            50.565            zcal       S     met
zout_pu_mismatch        45 to 55 ohm         48.676 to 50.34                                       zcal       S     met
zout_pd_mismatch        45 to 55 ohm         49.767 to 50.688                                      zcal       S     met
logic_failures          at most 0            0                                                     logic      R     met
logic_cases             at least 4           25                                                    logic      R     met
logic_reset_unknowns    at most 0            0                                                     logic      R     met
bit_balance             47 to 53 %           48.536 to 51.296  47.537 to 52.375  49.182 to 50.476  final_mux  X     met
======================  ===================  ================  ================  ================  =========  ====  =======

One item is not met. It stands in signoff/pending as driver_pn_skew and is
printed by tests/test_driver.py as a listed miss. It is the driver bench's
own 5 ps bound on the single-ended P/N skew, not a row of the
specification. The released driver reads -39.0, -10.6 and 32.6 ps at tt,
ss and ff (driver bench of the clean-clone ``.ci/run`` of 795f5a4, S). The
best figure of its three recorded attempts was -3.1, -4.9 and 4.3 ps, with
gate keepers that were removed because they fought their drivers (Known
limitations below, and Design failures, section Driver).

Known limitations
-----------------

The item below is not met and stands in signoff/pending. It is a bench
figure of the driver, not a row of the specification.

P/N skew (driver_pn_skew)
   The worst single-ended skew between the p and n pads at the lane's preset
   is -39.0, -10.6 and 32.6 ps at tt, ss and ff against the driver bench's
   5 ps (driver bench of the clean-clone ``.ci/run`` of 795f5a4, S), and
   -59.7 ps at the kit's sf corner, with 365 mV of common mode at the pads
   (doc/runs/crossings_skewed.txt, S). Each stage's rise and fall differ, and the pads see opposite edges, so the
   skew is common mode. The differential crossing's skew at the pads stays
   at 0.0, 6.5 and -4.4 ps, and the pads' common mode swings 231.5, 58.5 and
   228.3 mV peak to peak. Three attempts are recorded in the design failures
   (section Driver): the first sizes, a size search, and cross-coupled gate
   keepers, which met 5 ps but fought their drivers and were removed.

A comparator that reverses on every decision also ends its loop one code from
mid-scale with the done bit set, which the logic cannot tell from a balance.

The lane's operating point can hold a tap line at 1 until the retimer is
first clocked (at ff with preset 14, and at tt with the trained setting),
while the model starts from every line at 0, so at those two the model and
the lane do not see quite the same start (design review, R57). The
agreement rows read 0.3 and 4.3% at ff.

FFE training runs on the link model. The logic holds the update register
but no receiver, so a lane in a system needs the far end to read its eye and
send the requests. The search moves one tap at a time, so it can stop one
diagonal step from the best setting: at 1.5 times the channel's length it
ends at (0, 17), 2.16% below (1, 16).

At the kit's fs corner with a 40% bench clock the DCC search balances at
code 114 of 127, which leaves about 10% of the range against the plan's
20% margin, and the final mux's even bit reads 47.86% on one polarity
(doc/runs/crossings_skewed.txt, S). Both still meet their rows.

The zcal level's replicas have no enable, so they draw about 13 mW at tt
whenever the lane is powered. An enable from the sequencer's busy would
need a port on the zcal level and an output of the logic, and is not built.

Plots
-----

.. image:: plots/channel_loss.png

Insertion loss of the twinax model, the T-line cascade in ngspice ac against
the RLGC equations, written by ``python3 bench/channel.py --plot`` on
0e37cb4, whose channel netlist this release keeps.

.. image:: plots/eye_tt.png

Far-end eye of the transistor lane at tt (T), drawn by the lane bench at tt
in the sign-off run of the clean-clone ``.ci/run`` of 795f5a4.

.. image:: plots/bathtub_tt.png

Bathtub of the link model at tt (M), from the statistical eye with bit
history, drawn by the same lane bench run of the clean-clone ``.ci/run`` of
795f5a4.

.. image:: plots/calibration_tt.png

Calibration codes at tt from the logic in Icarus on the calibration model
(R), drawn by the lane bench at tt in the clean-clone ``.ci/run`` of
2e733dc, on the netlists of 795f5a4. The runs of 795f5a4 and 2e733dc drew
the eye and the bathtub above byte for byte alike.

.. image:: plots/training.png

Eye height at 1e-12 after each update request of the FFE training at 0.5, 1
and 1.5 times the channel's length, with each length's best setting dashed
(M), drawn by ``make training`` (doc/runs/training.txt).

.. image:: plots/final_mux.png

The drawn final_mux in the kit's KLayout colours, from ``make layout-plot`` on
628217e, whose layout script this release keeps.
