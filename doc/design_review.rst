Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case at
the worst corner. The table keeps the case, its severity, the fix carried by
the plan or the design, and the test or run that covers it. A finding whose
part is not built yet says so and stays open.

Findings R1 to R8 come from the first review. R9 and R10 come from a second
reading of the plan and the specification, in which nothing was simulated.
R11 to R22 come from a review of the first cut's netlists, its driver bench
and a short tree bench at tt, and of the revised plan with small decks. R23 to
R31 come from a review of the calibrated lane and its link model, with a rerun
of the lane bench at tt and small decks of the zcal level and the clock path.
R32 to R45 come from a review of the release candidate's netlists, RTL,
constraints, benches, records and documents, with a clean-clone CI run of
its head, lane runs of its own, a reset-skew run of the logic in Icarus and
short OpenSTA sessions on its routed database. R46 to R52 come from the
review before the first release, of 344a066, with one clean-clone CI run,
20 mismatch samples of the zcal bench at ss and ff, and lane runs at
conditions that no bench of the project runs (a second channel, bench
clocks of 40 and 60% duty, the kit's sf and fs corners, ss at 1.71 V and
-40 C, ff at 1.89 V and 105 C). In that review the lane met every row on the
second channel, at 40 and 60% bench duty, at fs and at ss and -40 C.

R36 and R37 were repaired with the FFE training, which needs a statistical
eye that it can trust at 1e-12. R54 to R56 come from the training mode, a
coefficient-update register in the logic and a far-end search on the link
model, weighed as a change of the plan, and R57 from the clean-clone run of
its head, which showed that the lane's operating point does not always start
every tap line at 0. R53
came out of the repair of R46 and stands open until its enable is weighed
at the lane. R45
stays open while CI runs past its aim of 30 minutes (42.8 minutes in the
clean-clone ``.ci/run`` of 795f5a4). The covering column names the record or
run that holds each figure, and its view: S for the schematic, T for the
transistor lane with final_mux extracted, M for the link model, R for the
logic in Icarus and F for the routed logic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - The DCC step and range cannot both hold at every corner with a 6-bit
       edge-strength trim. At ff its range stops short of the 10% that a 40 or
       60% bench clock needs, and a wider step at ss breaks the duty budget.
     - serious
     - 7-bit code with uniform steps, at most 0.45% at ss and at least
       +/-14% at ff. The duty budget carries a full step. dcc_adj divides
       by two inside itself, so its lines see one timed edge a period
       whatever the bench duty (Design failures, section Duty-cycle loop).
     - ``make trims-dcc`` on the schematic, on the lane's clock_ffe level
       (doc/runs/trims-dcc.txt), 50% clock: range -19.4/+18.4% with a
       largest step of 0.313% at tt, -25.5/+21.2% and 0.447% at ss,
       -15.2/+16.0% and 0.266% at ff. The ss step meets the plan's 0.45%
       with a fixed load unit on each delay node (Design failures, section
       Duty-cycle loop). At 40 and 60% the duty rises monotonically from
       code 64 to the balance at every corner. Rows duty (40, 50 and 60% at
       tt, ss and ff) and duty_mismatch (40 and 60% over five samples at
       tt) of the dcc bench in ``signoff run``.
   * - R2
     - A series trim of static transistors covers neither the corner spread
       of res_high_po nor the step, so the pull-down, which inherits the
       pull-up's error, can land 11% high or time out at ff.
     - serious
     - 6-bit trim per branch with poly in every trim leg, covering the whole
       corner spread with 20% margin and steps of at most 1.25%.
     - ``make trims-sst`` on the schematic (doc/runs/trims-sst.txt): a unit
       slice's pull-down covers 0.786 to 1.296 of 2 kohm and its pull-up
       0.787 to 1.298 at tt, against a measured spread of +19.3/-17.0%
       (switches included) with 20% margin, the largest step at any corner
       is 1.11% and the least 0.28%, so no code reverses. The codes nearest
       2 kohm are 29 and 29 at tt, 50 and 54 at ss, 10 and 8 at ff
       (pull-up, pull-down). Rows zout_pu, zout_pd and their mismatch rows
       of the zcal bench, which also prints the replica's range and its
       largest and least step.
   * - R3
     - If the pull-down step weighs the zq node, the bench resistor stays in
       parallel with the pull-down replica and no code balances it.
     - serious
     - The pull-down step compares an internal node between a second
       pull-up replica and the pull-down replica.
     - spice/zcal.spice and rows zout_pd and zout_pd_mismatch of the zcal
       bench. The logic bench's zq_open case converges the pull-down step
       with the pull-up step timed out, which it could not if the pull-down
       step weighed zq.
   * - R4
     - A runaway DCC code at ss and 60% duty shortens the low phase until
       the dividers lose pulses, which stops ck78 and the sequencer with it.
     - serious
     - The divider chain runs from ck_rx on rising edges, ahead of
       dcc_adj, and dcc_adj moves only the falling edge.
     - tests/test_clocks.py (``make clocks``) walks the code across its
       MSB and to both ends at ss with a 60% clock on the reworked dcc_adj
       and checks every divided clock. The logic bench's stuck_low and
       stuck_high cases time every loop out to mid-scale with ck78 running
       and the sequence completed.
   * - R5
     - A retimer that delays each half-rate stream by one latch sends the
       same bit in the same slot on every tap, so the FFE only scales the
       swing.
     - serious
     - Each retimer step crosses the pair, and the post-cursor step crosses
       back.
     - tests/test_retimer.py: pre, main and post carry one pattern exactly
       one UI apart, pre first.
   * - R6
     - The CPU budget of a whole signoff run is about 120 CPU minutes, not
       90.
     - moderate
     - Budget restated. The plain circuit fault goes on a short bench.
     - The lane bench prints the CPU time of its transient (lane_cpu_s) and
       of the model's block runs: 457, 403 and 684 s and 395, 514 and 441 s
       at tt, ss and ff for 86.8 ns in the clean-clone ``.ci/run`` of
       795f5a4, whose planted faults took 8.9 minutes on 8 cores, the
       circuit faults rerunning the zcal and model benches (README, R45).
   * - R7
     - A time-out to mid-scale turns a near miss at a range end into a large
       error.
     - moderate
     - Ranges carry 20% margin, so a time-out means a fault, for which
       mid-scale is the safer code. A search times out on the first decision
       that would step past a range end, and a balance on an end code keeps
       that code with both done and time-out set (R46).
     - The logic bench (rows logic_failures and logic_cases, R): low_end and
       high_end end every loop on the flip code of a balance two codes from
       each range end, balance_at_code_0 and balance_at_top_code end it on
       the end code with done and time-out, and the stuck, zq_open and
       zq_short cases time out to mid-scale on the decision past the end.
       tests/test_logic.py undoes each part of the end rule in the RTL and
       finds the cases that must fail.
   * - R8
     - A compact loss ladder misses the 0.3 dB S21 check by up to 2.2 dB.
     - moderate
     - The loss is spread along the whole cable in sections of at most
       25 ps.
     - tests/test_channel.py on the form the lane carries, a cascade of 80
       lossless coupled T lines with the loss lumped between them: loss at
       1.25 GHz, S21 against the per-unit-length equations to 5 GHz
       (0.21 dB), and the pulse against an FFT of S21, with fine steps and
       under the lane's own integration.
   * - R9
     - When final_mux's extracted netlist goes into the lane, removing "its"
       wire loads would also drop the estimates of undrawn wires around it
       (mux outputs to 40 selects per pad, clk and clkb to three muxes), so
       eye width, duty and energy would be read on a lighter circuit.
     - serious
     - Every cw_* load sits in a level above the leaves, none inside
       final_mux, so swapping the leaf for its extraction removes nothing
       outside the drawn cell. Only estimates of wires inside a drawn cell
       may go.
     - tests/test_netlist.py keeps every leaf device-only and every cw_* in
       a level. final_mux is drawn (layout/final_mux.tcl) and its
       extraction replaces the schematic in the lane, model and dcc benches
       of signoff/lane.toml. The schematic had no wire estimate inside the
       cell, so nothing was dropped. When the extraction came in, the lane
       lost at most 0.028 UI of eye width against the schematic, in
       clean-clone sign-off runs of the two netlists before this release's
       channel, driver and trim changes (README, Drawn final mux).
   * - R10
     - The preset table is not fixed, so a table with Npre = 0, 2, 4, 6
       against Npost = 0, 4, 8, 12 gives at most 7.96 dB in steps up to
       3.5 dB with Npre = 0, while a driver bench that drives Npost = 0 to 13
       straight onto the selects passes.
     - serious
     - The driver bench must use only settings that the registers can
       select, and the preset table (or an Npre and Npost override) must
       offer Npre = 0 with every Npost from 0 to 13.
     - The preset table offers Npre 0 with Npost 0 to 13, Npre 1 with
       Npost 12 and Npre 2 with Npost 10. The driver bench reads the slice
       selects of all 16 entries from the logic in Icarus
       (bench/logic_run.py, preset_selects) and measures every one (rows
       deemphasis_range, deemphasis_zero, deemphasis_step).
   * - R11
     - Each off branch's node carries 63 minimum trim switches, about 64 fF
       behind 2.1 kohm, so pad edges take 168 ps (20 to 80%) and the
       de-emphasis at Npost 6 is 1.95 dB against 3.52 dB.
     - serious
     - Every trim leg has its own data switch at the rail, driven with the
       main switches, and a static code switch in series next to its poly,
       in place of the plan's gating in the predriver, which cost 36
       transistors a slice.
     - ``make driver`` (doc/runs/driver.txt, S): pad edges 64.1 and 64.6 ps
       at tt, 79.0 and 79.5 ps at ss and 51.7 and 48.5 ps at ff (20 to 80%)
       against 80 ps, and de-emphasis 9.10 dB at Npost 13 at tt. Rows
       deemphasis_range, deemphasis_zero and deemphasis_step of the driver
       bench in ``signoff run`` cover every setting of the preset table.
   * - R12
     - Return loss fails on the driver alone: 2.8 pF a pad gives 7.2 dB at
       1.22 GHz.
     - serious
     - Rail-end switches sized to their legs, xhigh_po in the long trim
       legs, a 1.15 pF pad budget.
     - Row return_loss of the driver bench in the clean-clone ``.ci/run`` of
       eb1dc11: 14.39, 13.51 and 15.30 dB at tt, ss and ff, the larger pad
       1.011, 1.131 and 0.912 pF (S). ``make driver`` at ss and ff on each
       corner's nearest codes (doc/runs/driver.txt, S): 13.43 and 15.23 dB.
       tests/test_driver.py holds at least 12 dB at tt in every CI run.
   * - R13
     - Each tap input sits at another place in the select's series PMOS
       chain, so the taps arrive up to 114 ps apart.
     - serious
     - One 3:1 select cell in every slice, with the same path for each tap.
     - ``make driver`` (doc/runs/driver.txt, S): tap arrival spread at the
       main switch gates 1.30 ps at tt, 3.61 ps at ss and 4.58 ps at ff,
       against 12 ps.
   * - R14
     - The driver holds 3,408 of the lane's 5,000 transistors, and 12 ns of
       the lane cost 498 CPU s.
     - serious
     - Seven weighted slices a pad, with the weight on the kit device lines.
     - 1,901 transistors in the lane, 692 of them in the driver
       (tests/test_netlist.py). The lane bench prints lane_cpu_s, 457 s at tt
       for 86.8 ns in the clean-clone ``.ci/run`` of 795f5a4, with its time
       points, rejected points, Newton iterations and where its step cuts
       fall (README, R45).
   * - R15
     - The channel's form sets the lane's Newton iterations.
     - moderate
     - The form is chosen by the lane's measured CPU and checked against
       the RLGC equations.
     - tests/test_channel.py on the form spice/twinax.spice carries. A
       fitted form was cheaper but gave the lane a false operating point, and
       the ladder cost four to five times the lane's plain-load time, so the
       lane carries the T-line cascade (Design failures, section Channel).
   * - R16
     - CI takes 79 minutes, 33 of them in the project's three-corner block
       sweeps.
     - moderate
     - CI holds the sign-off run and short tests. The sweeps are make
       targets (tree, clocks, driver, trims) with their output kept in
       doc/runs.
     - CI time in the README. The clean-clone ``.ci/run`` of 795f5a4 took
       42.8 minutes on 8 cores, over the aim of 30: 33.2 in the sign-off
       benches and 8.9 in the planted faults, with the project's own tests
       (7.8 minutes) beside the sign-off (R45, R56).
   * - R17
     - The tree bench's PRBS7 runs 7 bits behind the lane's from the same
       seed, and the cell list and corners are written more than once.
     - minor
     - One generator (bench/prbs.py). Corners come from the locked limits
       and leaf cells from the sign-off configuration.
     - tests/test_retimer.py and tests/test_netlist.py.
   * - R18
     - A data switch at the pad end of its leg works as a source follower,
       so a unit trimmed at vdd/2 gives 38 to 43 ohm at the output level.
     - serious
     - Data switches stay at the rail end.
     - tests/test_driver.py holds the pad impedance at the output levels
       (0.75 and 0.25 of vdd into 50 ohm to vdd/2) at tt within 45 to 55 ohm
       in every CI run; its figures are not recorded. ``make trims-sst``
       (doc/runs/trims-sst.txt, S): a unit branch at its tt code moves by
       -0.3 and +0.3% (pull-down) and -1.2 and +1.5% (pull-up) between vdd/4
       and 3vdd/4 across it, against vdd/2.
   * - R19
     - A 2:1 select in the tap slices loads main with 40 units, post with 15
       and pre with 3, so equal splitters differ by 26 to 55 ps.
     - serious
     - Every slice carries the same 3:1 select, so each stream loads 40
       units.
     - ``make driver`` at ss and ff, as R13.
   * - R20
     - The lane's CPU budget was set without the measured rate of 3.7 to
       8.3 ms per transistor per simulated ns.
     - serious
     - Budgets restated from the measured rate, with the transistor count
       of each block in the README.
     - lane_cpu_s (457 s at tt in the clean-clone ``.ci/run`` of 795f5a4)
       and the CI time, both in the README.
   * - R21
     - A 1.3 pF pad budget leaves no return-loss margin at ss with cap high.
     - serious
     - 1.15 pF at ss with cap high, 12.5 dB at 55 ohm.
     - Row return_loss at ss.
   * - R22
     - Every tree latch carries three output inverters so that its
       clock-to-output delay beats its mux's select, 168 transistors in
       all, and the margin shrinks to 12.4 ps at the 16:8 stage at ff
       against 20 ps.
     - serious
     - Every latch of the tree and retimer has one output inverter. Each
       stage's latches take their clock one ck_rx buffer behind the mux
       select, the 8:4 selects sit four buffers behind ck312 and the 4:2
       selects one behind ck625, and the retimer's latches run from a
       two-inverter copy of clk and clkb while final_mux selects one
       inverter from the pin.
     - The tree bench on the lane's clock_ffe and tree16 levels with the
       driver's tap buffers as load (``make tree`` at tt, bench/tree_tb.py ss
       and ff, doc/runs/tree.txt, tree_ss.txt and tree_ff.txt, schematic):
       smallest sampling margin at the 8:4 and 4:2 stages and the retimer
       35.4, 36.8 and 26.1% of a bit, smallest latch-over-select margin 49.8,
       73.5 and 32.1 ps at tt, ss and ff, and 26.1% and 32.3 ps or more at
       the four crossings of ``make crossings`` (doc/runs/crossings.txt). The
       16:8 latches' d is judged against the latch instead (R39). The lane's
       rows at every corner in ``signoff run``.
   * - R23
     - The link model's block runs kept their own copy of every lane-level
       wire estimate, so a change to the lane level reached the transistor
       lane and not the model, and the circuit fault meant to move a model
       row was caught only because the model did not move. It reran the
       whole lane bench at every corner, 25 of CI's 41 minutes.
     - serious
     - Every wire estimate between blocks is written once, in a level that
       the lane and the block runs both include: taps (final muxes and
       their wires), clock_ffe (clock path, retimer, final muxes, duty
       detector and their wires) and tap_buffers (the driver's tap
       splitters and their wires). The step runs include taps and the
       driver, the timing run clock_ffe, tree16 and tap_buffers, and the
       lane clock_ffe, tree16 and the driver. The circuit fault that moves
       a model row is a slip in the driver level, which the step runs
       carry.
     - tests/test_lane.py (no block run keeps a capacitor or a leaf of its
       own, and each includes the lane's levels), tests/test_netlist.py
       (levels found from the netlists). Fault
       tests/faults/driver_select_order.patch caught on model_eye_width by
       the model bench at every corner in ``signoff run``: on the patched
       copy the model bench of the clean-clone ``.ci/run`` of 795f5a4 read
       a closed eye at tt, ss and ff (R38). The agreement rows hold model
       and lane within 4.3% at every corner in the same run (README, lane
       benches on the extracted final mux).
   * - R24
     - The DCC model and the dcc bench hung one gate load on ckr where the
       lane has ck_split, two latches and div2, so at tt the calibrated code
       left clk 1.5 points low in the lane.
     - serious
     - The duty path decks of the model, the dcc bench, ``make trims`` and
       ``make clocks`` instance the lane's clock_ffe level with the
       driver's tap buffers as the tap lines' load, and the real DCC
       comparator strobed by the real ck78. The lane prints the duty at
       the final mux clock pins.
     - Rows duty, duty_mismatch and duty_lane in the clean-clone
       ``.ci/run`` of 795f5a4 (schematic with the extracted final mux): the
       pin further from 50% at the found code 49.49 to 50.39% over the nine
       corner runs, and in the lane clk and clkb 49.39 to 50.27% at every
       corner (T). ``make clocks`` at the lane's tt code 65 on the real
       loads reads clk 49.80% and clkb 50.30% (doc/runs/clocks.txt, S),
       within 0.4 points of the lane's 49.71 and 49.90%.
   * - R25
     - A ZCAL decision at an interval of 4 uses a strobe about 12 ns after
       the code change, so the comparator input (about 17 ns at ss) has
       settled about half of the last step.
     - moderate
     - The ZCAL interval resets to 10 (rtl/calibration.svh), which every
       bench that models the logic reads. cal_sel was rebuilt with lvt
       nmos switches and a series res_high_po, since the first cal_sel
       reached 146 kohm at ss_cold (slow, 1.71 V, -40 C), a time constant
       of about 175 ns.
     - ``make settle`` (doc/runs/settle.txt, schematic transient of the
       zcal level with the eight-unit replicas of R46, strobed by ck78): the
       comparator input is within 0.460% of the last code step at the
       deciding strobe at ss, 0.308% at ss_cold, 0.048% at tt and 0.032% at
       ff, against 1%, with time constants of 8.6 to 16.5 ns. The logic
       bench reads the interval from the RTL.
   * - R26
     - Return loss was read with every slice on main and the pads at the
       rails, a state the lane never holds.
     - minor
     - The driver bench reads it at the lane's preset (Npre 1, Npost 12)
       in both steady data states and reports the worse.
     - Row return_loss of the driver bench in the clean-clone ``.ci/run`` of
       eb1dc11: 14.39, 13.51 and 15.30 dB at tt, ss and ff, the same in
       either steady bit (S).
   * - R27
     - The statistical eye cut random jitter at five sigma while its width
       is read at 1e-12.
     - minor
     - The jitter kernel reaches eight sigma with exact bin weights, and
       phases past the UI's ends are worked out rather than wrapped.
     - tests/test_link.py: a link with sharp edges follows the Gaussian
       tail and reads the known width at 1e-12.
   * - R28
     - A restart left drv_en high for one ck78 cycle while the codes
       returned to mid-scale.
     - minor
     - drv_en falls as start is written, and the codes hold two cycles more
       while the last word leaves the tree.
     - Logic bench case recalibration.
   * - R29
     - An override set during a search left the search running until a
       false time-out.
     - minor
     - The override ends its loop's search, with neither done nor time-out.
     - Logic bench cases override_dcc, override_zpu and override_zpd.
   * - R30
     - A comparator that reverses on every decision reads as a balance.
     - minor
     - No change to the loop, which cannot tell it from a balance. The
       datasheet states it (Known limitations).
     - None: no run can tell it from a balance.
   * - R31
     - The calibration model imported the driver bench, which imported the
       calibration model, and scipy was not listed.
     - minor
     - The code-to-switch map lives in the driver's generator, and
       requirements.txt lists every package that the project imports.
     - tests/test_imports.py reads every import of bench/ and model/ and
       fails on a circle.
   * - R32
     - gate_keep (3 um nmos and pmos a unit) was stronger than slice_drv's
       4.8 um pmos, so on one side every edge was a ratioed write that the
       driver lost until the keeper regenerated, with both legs of a slice
       conducting at the low crossing. It cost about 9 mW, 67 ps, pad edges
       of 83.4 ps at ss and four times the driver bench's operating-point
       CPU, for a skew that is common mode: the p and n pads run the same
       chain on opposite edges, so the differential crossing is the mean of
       the two pad edges.
     - serious
     - The keepers are removed. The select's nmos stack went from 1.0 to
       1.25 um and slice_drv from 1.2 and 4.8 um to 1.8 and 7.2 um, so that
       the differential pad edges stay under 80 ps at ss. The driver bench
       prints the pad edges, the differential crossing's skew at the pads,
       the pads' common mode peak to peak and the P/N skew at every corner,
       and the lane prints its pads' common mode beside the far-end crossing
       skew. The single-ended P/N skew stays a listed miss with its three
       attempts (signoff/pending, driver_pn_skew). No gate keeper is left in
       the slices. The tap splitter keeps its weak cross-coupled pair, at
       most about half of the stage it fights (R47).
     - Clean-clone ``.ci/run`` of eb1dc11, driver bench at tt, ss and ff (S):
       differential pad edges 64.0 and 64.5, 79.2 and 79.6, 51.7 and 49.1 ps;
       crossing skew at the pads 0.0, 6.5 and -4.4 ps; common mode 231.5, 58.5
       and 228.3 mV peak to peak; P/N skew -39.0, -10.6 and 32.6 ps (listed
       miss); de-emphasis operating points 37, 37 and 98 CPU s. The lane (T):
       eye width 0.845, 0.814 and 0.818 UI against 0.840, 0.818 and 0.839 UI
       with the keepers, energy 19.15 pJ/bit at tt against 21.86, common mode
       at the lane's pads 168.9, 66.8 and 191.6 mV. The driver bench at tt on
       the release candidate's netlist (``signoff sim``, S) took 121 CPU s for
       the same operating points and drew 51.4 mW at preset 14, against
       43.1 mW in the same bench on 985fdb5. 692 transistors in the driver
       against 720
       (tests/test_netlist.py). At the ss_cold crossing the pad edges take
       84.1 and 88.0 ps (doc/runs/crossings.txt, S).
   * - R33
     - The poly legs' own area, sidewall and heads (about 49 fF a unit at
       cap high) put the pad at about 1.19 pF at ss (return loss 12.84 dB),
       over the plan's 1.15 pF.
     - moderate
     - The main legs, which held the most poly, are 0.69 um wide in place of
       1.41 um, 3.46 and 3.97 um long at the same resistance. The trim legs
       keep their poly types, so no carry of the trim crosses two types.
       The driver bench prints each pad's capacitance at 1.25 GHz, Im(1/Z)
       with an ac current between the pads, in both steady data states.
     - Clean-clone ``.ci/run`` of eb1dc11, driver bench (S): the larger pad
       1.011, 1.131 and 0.912 pF at tt, ss and ff, return loss 14.39, 13.51
       and 15.30 dB. On the release candidate's netlist the same bench read
       1.223 pF and 12.84 dB at ss (``signoff sim``). ``make driver`` at ss on
       the nearest codes (50 and 54, one below the calibrated ones) reads
       1.145 pF (doc/runs/driver.txt), the smallest margin seen.
       doc/runs/trims-sst.txt: every corner covered with 20% margin, no code
       reversing.
       Driver and zcal benches at the four crossings and at ff, 1.89 V and
       105 C, with the eight-unit replicas (doc/runs/crossings_driver_zcal.txt):
       pad 0.94 to 1.10 pF, the replica's largest step 1.00 to 1.16% and
       least 0.10 to 0.64%, zout 49.05 to 50.23 ohm.
   * - R34
     - ngspice stops a failing transient ('Timestep too small', then
       'simulation(s) aborted'), exits 0 and still writes the vectors it has,
       and the runner failed only on lines beginning with Error, so a step
       run cut at 16, 18 or 20 ns was read as a step of 869, 887 or 897 mV.
     - serious
     - Every run folder's ngspice init sets strict error handling. The
       runner (bench/kit.py) fails on the abort lines, and on any wrdata file
       of a transient that is missing, empty or ends before that
       transient's stop time, which it reads from the deck, so every reader
       gets data up to the stop time.
     - tests/test_kit.py: files cut at 16, 18 and 20 ns of a 25 ns run fail;
       a real ngspice run halted at 3 ns of 5 ns by a breakpoint (exit 0)
       fails; a run whose log holds the abort line fails; a whole run passes.
   * - R35
     - The model's step runs carried the all-zero start's own drift (13 mV
       in 25 ns at ff, 22% of the pre-cursor step), and the start check
       allowed 4 mV/ns.
     - moderate
     - A still run, every tap line held at 0 from the same operating point
       and under the step runs' own options, is subtracted from each step
       run on its time axis. The still run fails when a saved node (the
       pads and the tap lines) leaves the rails by more than 50 mV, and the
       model and lane benches print its drift over the step runs' span
       (start_drift_mv).
     - Model bench of the clean-clone ``.ci/run`` of 795f5a4 (M): the still
       run's drift over the step runs' span is -0.22, 0.00 and 0.01 mV at tt,
       ss and ff on these netlists, where the review read 13 mV at ff with the
       gate keepers in (main step 1170.2, 1120.3 and 1223.1 mV, pre step
       -43.2, -41.4 and -45.3 mV). The agreement rows hold within 4.3%. tests/test_link.py: a 13 mV drift in 25 ns comes
       out of a synthetic step in both signs, a step run without the still run
       keeps it, and a still run with a node beyond the rails, of another
       length or short of the span fails.
   * - R36
     - The statistical eye's ISI sum uses the lone-bit response for every
       bit, so the tap lines' history delays (11.1 ps at tt, 17.6 ps at ss)
       land in the wrong place: on a synthetic link the sum read 0.871 and
       0.859 UI against 0.900 and 0.910 UI from the model's own waveform.
       Its BER of 181.6 decades at tt reads a 5 mV Gaussian at about 29
       sigma, beyond its assumptions.
     - moderate
     - Repaired. model/statistical.py takes every edge within four slots
       before the target and two after at the offset that its slot, edge
       and history give, over all 2,048 patterns of the 11 bits that set
       those edges. Edges farther out take their parity's mean offset, which
       makes them linear in the bits, so their bits add as an independent
       density. The BER is printed up to 20 decades, with the eye height and
       width at 1e-12 beside it (height_1e12_mv, width_1e12_ui). On the tt
       block runs the width at 1e-12 reads 0.585 UI, where the lone-bit sum
       read 0.630 UI, because falls land about 9 ps after rises.
     - tests/test_statistical.py: on a synthetic link with 17 ps of history
       delay the extremes equal those of the model's own PRBS9 waveform to
       within one density bin at every phase, where the lone-bit sum misses
       by more than 50 bins; equal to the lone-bit sum where offsets do not
       depend on history; known-answer heights; the cap.
   * - R37
     - The lane's window opens 28 UI after the first data while the
       channel's slow tail holds the first tens of UI about 20 mV low, and
       the model reads after three PRBS periods. The model sat below the
       lane in all six figures of the review's run, so the lane's start hid
       part of the model's error.
     - moderate
     - Repaired. The lane bench sends a zero word first, as the logic does
       until drv_en rises, so every tap line starts at 0, and its window
       opens at 33.6 ns, about 28 UI after the first data. The timing run of
       the model's block runs reads in which slot and on which clock edge
       word 1 starts on the main line (link_tb.data_start), and the model
       forms its waveform from all zeros with the lane's bits from that slot
       on, and reads its eye over the lane's own window.
     - Rows model_height_agreement and model_width_agreement at every
       corner, with both eyes from the same start (M, T): 2.8, 1.3 and 0.3%
       in height and 2.1, 3.3 and 4.3% in width at tt, ss and ff in the
       clean-clone ``.ci/run`` of 795f5a4, where the first release read 0.5,
       0.2 and 0.1% and 1.7, 3.6 and 3.9%. The model now sits 10.4 and
       4.4 mV below the lane at tt and ss, its own error. At ff the lane's
       start still differs (R57). tests/test_training.py:
       data_start finds word 1 in either slot parity and refuses no match
       or two, and start_eye keeps the lane's time.
   * - R38
     - The model fault edited spice/driver.spice, a generated file that a
       test holds equal to its generator, so it was a slip that no designer
       makes there.
     - minor
     - The fault edits the select map of bench/gen_driver.py (every slice's
       select lines in the order post, main, pre), and its build writes
       spice/driver.spice again on the patched copy.
     - Clean-clone ``.ci/run`` of 795f5a4, faults check: the fault's build
       regenerated the driver on the patched copy, and the model bench read a
       closed eye at tt, ss and ff (width 0.000 UI, height -34.5, -45.7 and
       -26.8 mV), so model_eye_width failed at every
       corner and the fault was caught (M).
   * - R39
     - tree16's input latches take d while ck156 is high and close on its
       falling edge, but the constraints required d only 1.9 ns before the
       next rising edge, so a d settling 3.5 ns after the edge at slow passed
       with 0.8 ns of slack while the latches had closed. The lane bench
       changed d 0.8 ns after a nominal ck156 edge that nothing tied to the
       logic or to the lane's own divider.
     - serious
     - d's window is written once, in flow/d_window.tcl: d changes between
       0.3 and 2.5 ns after the rising edge of ck156 at its port. The
       constraints time d against the falling edge with output delays from
       that window, so the flow holds the logic to it. The lane, the model's
       timing run and the tree bench measure the lane's own ck156 edge at
       their corner in a short run of the clock path, and change d at the
       latest arrival after it at tt and ss and at the earliest at ff. The
       lane reads the delay back in its own transient and fails beyond
       20 ps. The launch stays on the rising edge. The 25% sampling rule of
       the data path binds the tree's own stage boundaries, which a slower
       clock launches; d's margin is judged against the latch instead.
     - Clean-clone ``.ci/run`` of 795f5a4: worst setup slack 0.39 ns at slow
       from split.d[7] to the output d[7], d's latest arrival 1.91 ns
       at slow and earliest 0.52 ns at fast (F); the lane at tt, ss and ff with 0
       errors of 129 bits and d measured 2.512, 2.510 and 0.311 ns after its
       own ck156 edge, eye 372.8, 327.7 and 397.5 mV and 0.847, 0.814 and
       0.825 UI (T). ``make tree`` (doc/runs/tree.txt, S): the 16:8 latch at
       ss takes d up to 2.956 ns after the rising edge (ck_rx 147.8 ps, setup
       96.4 ps). Tree bench at ss and ff (tree_ss.txt, tree_ff.txt, S): 0
       errors in 180 bits with d at 2.509 and 0.307 ns.
   * - R40
     - rst_n was released with no synchroniser. A release straddling the
       first ck78 edge let the sequencer launch the DCC search while it was
       still in reset, and one edge later the step counted as finished: DCC
       done 0, time-out 0, code 64 and drv_en 1, with no status bit set.
     - serious
     - rst_n passes a two-flop synchroniser on each of ck78 and ck156,
       asserted at once and released on the second edge, with the false
       path limited to their first flops. A step ends only once its search
       has been seen busy, and a search not seen busy within four ck78
       cycles of its launch ends its loop with the time-out bit at
       mid-scale.
     - Logic bench cases reset_phase_0 to reset_phase_7 (rst_n released a
       quarter ck156 period apart over a ck78 period) and held_dcc,
       held_zpu and held_zpd (each search's start forced low over its launch
       edge in the testbench). tests/test_logic.py runs the held cases on the
       RTL with the seen-busy condition undone (the R40 case, done 0 time-out
       0) and with the watchdog undone (the sequence never completes), and
       both fail. Clean-clone ``.ci/run`` of 795f5a4: 28 cases, 0 failed
       checks, 0 unknown outputs after reset (R).
   * - R41
     - Inputs counted from the block's mean ck78 arrival and outputs from the
       port edge, which eased hold at the user's registers on bus_rdata by
       about 0.9 ns, and the datasheet gave no timing window.
     - moderate
     - Outputs count from the same mean ck78 arrival as the inputs. The flow
       bench prints the setup and hold of word, bus and rst_n, the change
       window of bus_rdata and the static outputs and the ck78 insertion
       delay at the slow and fast corners, and the datasheet publishes them.
     - Clean-clone ``.ci/run`` of 795f5a4: worst hold slack 0.09 ns (fast,
       the input word[4] into split.held[4]), and the interface figures in the
       datasheet's interface timing (F).
   * - R42
     - make flow reused build/flow, so after an edit of a header or a Tcl
       hook it printed the old slacks, and it printed neither the worst
       paths' corner and endpoints nor the unconstrained endpoints.
     - moderate
     - The flow bench empties its work folder before each run. A hook in the
       flow's own final report session writes the worst setup and hold
       paths at each corner, d's arrival, the unconstrained endpoints and
       the interface figures, and the bench fails on an unconstrained
       endpoint or on a report that is missing, garbled or disagrees with
       the finish report.
     - tests/test_flow.py (known-answer reports, missing and garbled items,
       an unconstrained endpoint, and the hook run in OpenROAD on a small
       generated design); the flow bench of the clean-clone ``.ci/run`` of
       795f5a4, in an emptied folder, with 0 unconstrained endpoints (F).
   * - R43
     - The documents cited a run that failed and plots of earlier netlists:
       README and datasheet took their figures from a run that stopped at
       the driver bench's ff time limit before its faults, with the ff
       driver rows from ``make driver`` at the nearest codes; the eye and
       training plots were of earlier netlists; doc/runs/crossings.txt
       predated the lane's real clock loads and cal_sel; the covering column
       disagreed with the records in R2, R11, R12, R13, R18 and R24; CPU and
       CI times disagreed between README, design review and failure notes.
     - serious
     - Every figure in README, datasheet and this review comes from one
       clean-clone ``.ci/run`` of the release's netlists, or from the
       make-target records of the same netlists, each naming its run and
       view. ``make lane`` redraws the eye, training and bathtub plots on
       the head. ``make crossings`` ran again on these netlists with the
       clock path's lines, and its record names the command that wrote it
       (CROSSING_JOBS). The covering column was rewritten from the records
       and that run in R2, R6, R11 to R14, R16, R18, R20, R22 to R24, R26,
       R30, R32 to R35, R38, R39 to R42 and R44: the pad edges, tap arrival
       spread and branch linearity now read as in doc/runs/driver.txt and
       trims-sst.txt, and the CPU and CI times as in the README.
     - The clean-clone ``.ci/run`` of eb1dc11 (SIGNOFF PASS for both
       configurations) gives every sign-off figure in README, datasheet and
       this review; those of 39909f4 and 9f48b46, on the same netlists,
       printed the same figures but for CPU times. ``make crossings
       CROSSING_JOBS=6`` on the same netlists (doc/runs/crossings.txt, of
       39909f4) ran every block, the clock path included, at the four
       crossings with no misses or crashes. ``make lane`` on d3dda65, the
       same netlists and benches, drew the eye and bathtub plots and printed
       the tt figures of the clean-clone run. It left the calibration plot
       unchanged, a plot of 866b4ce, which R51 records. The other figures
       name their make-target records (trims-dcc, trims-sst, driver, tree,
       clocks, settle, cmp); they were made on the same netlists, before the
       lane's node tolerance and the dcc bench's held final run came in,
       which none of them uses.
   * - R44
     - Forced DCC codes 0 to 17 (40% clock) and 127 (60%) stopped clk at ss
       with no warning, and the dcc rows judged clk alone where the
       specification's pins are clk and clkb.
     - moderate
     - The dcc bench prints duty_pct as whichever of clk and clkb lies
       further from 50%, with both beside it. The datasheet states the
       codes that stop clk.
     - Dcc bench of the clean-clone ``.ci/run`` of eb1dc11 (T): duty 49.49 to
       50.39% over the nine corner runs, clkb the further from 50% in four of
       them, and 49.63 to 50.32% over the mismatch samples. tests/test_dcc.py
       and tests/test_measure.py pick the clock further from 50% in both
       orders. The stopping codes are in the datasheet (Calibration) from
       doc/runs/trims-dcc.txt (S): codes 0 to 11 at ss with a 40% clock and
       122 to 127 with a 60% clock.
   * - R45
     - CI ran past its aim: the review's clean-clone run took 34.2 minutes
       and CI's own run of the same head 52, against 30; the lane at ff cost
       784 CPU s with 939 rejected time points and 8.3 Newton iterations a
       point against 5.9 at tt, and the model fault reruns the model bench at
       every corner.
     - serious
     - Profiled before any option moved. The lane at ff (the deck of the
       clean-clone run of c8f660d, rerun alone): 6,601 time points, 923
       rejected and 47,600 Newton iterations in 802 CPU s; its step cuts
       gather in the 100 ps of each UI where the pads cross, whether or not
       the data changes (82% at ff, 90% at tt and ss, against 25% spread
       evenly), and the lane bench now prints that profile. A node tolerance
       of 10 uV in the lane's deck took 15% fewer iterations and 16% less
       CPU, the eye within 0.9 mV and 0.003 UI; a relative tolerance of 2e-3
       saved 4% and moved the width by 0.026 UI and is not used. The model
       bench at ff alone took 8.0 minutes: the calibration and edge runs 229
       CPU s, one after another but for the edge, then the timing run (275 s)
       beside the step runs (211 s), which ran one after another. The
       fault run gives the model bench two workers (``-j 2``), so its three
       corners take two model-bench runs. Fixes: the timing run starts its
       PRBS7 from state 0x4F, where each edge class shows twice on every tap
       line by 23.5 ns at tt and ss and 25.7 ns at ff, and stops at 26 ns in
       place of 40 (142 CPU s at ff); the model's runs go side by side where they share nothing; the
       dcc bench's final run holds the averagers at the model's levels until
       the clock path runs, starts the second sections 10 mV apart and stops
       at 30 ns in place of 36; the flow, whose rows come last, routes on 8
       threads; the short tests run beside the sign-off. Not changed: the
       step runs (cut to 19 ns, the settled steps fell by up to 2.4% and the
       ss model eye widened 0.027 UI) and the dcc decks' 5 ps step limit (at 10 ps,
       clk and clkb at the found code stood 0.52 points apart at tt against
       0.02).
     - Clean-clone ``.ci/run`` of 795f5a4 (8 cores, empty HOME), with the
       training bench, the longer lane window and the three lane and model
       benches at three ngspice runs each: 42.8 minutes, over the aim of
       30, and 41.3 minutes for 2792486 with the training bench at four
       and 39.8 for 0836219. Sign-off benches 33.2 minutes, of which the training bench ran
       almost alone for the last 11.4, faults 8.9, the short tests (7.8)
       beside them, and at most 17.8 GB in use. Lane transients 457, 403
       and 684 CPU s for 86.8 ns with 313, 23 and 895 rejected points.
       Clean-clone ``.ci/run`` of eb1dc11: 35.9
       minutes. Sign-off benches 25.7 minutes, faults
       9.3, the short tests (8.9) beside them, and at most 21.3 GB of the
       machine's 23 GB in use. In the run of 0e4765e, 35.9 minutes
       (benches 26.0, faults 9.6). The same work took
       35.1 minutes in the run of 39909f4 and 39.3 in that of 9f48b46, in
       which every run took 10 to 14% more CPU; c8f660d took 48.9 (benches
       31.7, faults 13.5). In the run of eb1dc11 the benches used about
       11,500 CPU s (dcc 4,010, lane 3,670, model 2,180, driver 630, zcal
       310, flow about 730 on four threads beside the lane), 24.0 minutes of
       8 busy cores, against 10,400 CPU s in the run of 0e4765e. Lane
       transients 463, 410 and 651 CPU s with 292, 18 and 880 rejected
       points (558, 485 and 796 s and 334, 67 and 923 points in the run of
       c8f660d), 87 to 94% of the step cuts in the busiest 100 ps of the UI.
       Model block runs took 442, 566 and 482 CPU s in the lane bench (351,
       427 and 365 in the run of 0e4765e, before the 55 ns step runs), and
       the model fault's three model-bench runs 263 to 329 s of wall time
       each, tt and ss together, then ff. The agreement rows stay within
       3.9%. The dcc bench's final runs agree with the model within
       1.1 mV; against a fit of the same run to 80 ns, its fit to 30 ns came
       within 0.05 mV at ss and 40% and 0.46 mV at tt and 50%. A node
       tolerance of 10 uV in every deck was tried and not kept: it saved 3%
       of a dcc run and 6% of the timing run, and moved the dcc's found
       code at tt from 65 to 66 with clk and clkb 0.59 points apart.
       Not reached: the benches share no results, so the lane bench repeats
       the model's block runs and calibration (about 1,800 CPU s), and the
       19 dcc runs hold the 5 ps step limit. A short test that bounded the
       CPU of a 0.3 s burn at 0.55 s failed once beside the sign-off's load
       (0.557 s, from the interpreters' start), in the run of c19d921; its
       burn is now a second.
   * - R46
     - The impedance replica is one unit of the narrowed legs, and its
       mismatch eats the code range. Over 20 mismatch samples zpd_code spans
       50 to 59 at ss (sigma 2.83 codes, nominal 55, 2.8 sigma to the range
       end of 63) and 2 to 11 at ff (sigma 2.80, nominal 6, 2.1 sigma to
       code 0). A sample past either end leaves the impedance uncalibrated
       with no status, and one ff sample had a pull-up least step of -0.007%
       (not monotonic). zout_pd stayed 48.0 to 52.9 ohm in those samples.
     - serious
     - Every replica is eight unit slices in parallel (slice_sst n=8), and
       the bench resistor is 250 ohm, a unit's 2.00 kohm over eight. The
       nominal codes stay, since moving them would recut the driver's trim
       legs. The replicas draw 7.2 mA (about 13 mW at tt) whenever the lane
       is powered, against 0.9 mA. A search that reaches a range end sets
       its loop's time-out bit: a balance on an end code keeps it with done
       and time-out, and a decision past the end returns to mid-scale with
       time-out alone.
     - ``make zcal-mismatch``: 30 fixed-seed samples at ss and ff, codes
       and zout with sigma and margin to each end
       (doc/runs/zcal-mismatch.txt, S). The pull-down code keeps 7.70
       sigma to code 63 at ss (sigma 1.05 codes) and 6.13 sigma to code 0
       at ff (sigma 1.13), every other code end more, no step reverses, no
       sample times out, and zout reads 48.50 to 51.26 ohm. The logic
       bench's balance_at_code_0, balance_at_top_code, stuck_low and
       stuck_high cases (R) for the end rule.
   * - R47
     - The cross-coupled pair in tap_split (xnk1, xpk1, xnk2, xpk2 at 0.6 and
       1.2 um) is about 0.4 of the pass path that drives bt, against the
       quarter that R32 allows, while this table said no keeper was left.
       No crossings were run at the kit's sf and fs corners.
     - moderate
     - The pair stays at its sizes, and its ratio and reason are stated.
       Taken as the current of the pair device still held on against the
       current that the driving path delivers into the fought node at
       vdd/2, the pair is 0.41 of the pass path raising bt at tt and 0.52 at
       sf, 0.24 to 0.30 of the path lowering it, and 0.13 to 0.41 of the
       complement's inverter, at tt, ss, ff, sf and fs. A pair cut to a
       quarter (nmos 0.42/0.4, pmos 0.84/0.15) doubled the pads' P/N skew
       at ss, from -10.6 to 22.3 ps, and raised the ss crossing skew from
       6.5 to 9.1 ps and the common mode from 58 to 83 mV, and no resize of
       the splitter tried won it back (Design failures, section Driver). The
       pair costs 0.05 to 0.07 mW, and the driver always wins, where R32's
       keepers were stronger than their drivers.
     - ``make crossings-skewed``: every block's shortest bench at sf and fs
       (doc/runs/crossings_skewed.txt, S), no miss or crash. Return loss
       14.59 and 14.19 dB, pad edges 73.8 and 75.8 ps at sf, zout 49.06 to
       50.60 ohm, duty 49.66 to 50.44%, final mux even bit 47.86 to 52.03%,
       tree 0 errors. The P/N skew is -59.7 ps at sf (listed miss) and the
       DCC code at fs with a 40% clock is 114 of 127, about 10% of the range
       from its end against the plan's 20%. tests/test_driver.py holds the
       pair's share at or under 0.55 at tt, ss, ff, sf and fs, from an
       operating-point deck built from the device lines of
       spice/tap_split.spice.
   * - R48
     - signoff starts benches in the lock's row order, so the flow bench
       started at 1,401 s and ran alone to 1,669 s, and the model fault ran
       its three corners in two rounds.
     - moderate
     - The lock lists the longest benches first (done in the lock). The
       flow bench runs on four threads beside the lane and model benches,
       and the driver bench's return loss, de-emphasis and transient can run
       side by side (--threads). The model fault stays on
       model_eye_width. Aimed at the driver bench, where the swapped selects
       leave every de-emphasis point flat, it was not caught: the bench's
       transient found edges missing ("delays spread over 1219 ps") and the
       bench exited 1 at tt, and a crash is no catch. Under the sign-off
       the driver bench holds one ngspice run at once and the lane and model
       benches three, since the first clean-clone run of 5632987 lost two
       lanes to the kernel's memory killer and that of eb1dc11, with four,
       peaked at 21.3 of 23.5 GB (Design failures, section Set-up and
       runners).
     - Clean-clone CI time in the README: the clean-clone ``.ci/run`` of
       795f5a4 took 42.8 minutes (eb1dc11 35.9), so the aim of 30 minutes is
       not met.
   * - R49
     - tests/test_flow.py waited at most 120 s of wall time, so a loaded
       machine failed it with no fault, and a lane killed by the kernel for
       memory printed 'see lane.log' with the log empty.
     - minor
     - tests/test_flow.py has no wall-clock limit: its OpenROAD session ends
       by the script's own exit and fails on a non-zero exit or a missing
       last line. The runners name the signal that killed their child
       (ngspice in bench/kit.py, iverilog and vvp in bench/logic_run.py,
       make in bench/flow_tb.py, a bench in bench/crossings.py).
     - Short tests with a killed run: tests/test_kit.py and
       tests/test_flow.py with stand-in tools that kill themselves. The
       first clean-clone run of 5632987 printed "ngspice was killed by
       signal 9 (SIGKILL)" for the two lanes that the kernel killed.
   * - R50
     - make setup ran pip on the system python3, which refuses it as an
       externally managed environment (PEP 668), so a newcomer on the
       machine's own Python could not set up.
     - moderate
     - ``make setup`` builds build/venv from /usr/bin/python3 with every
       package of requirements.txt pinned, and builds it anew when the pins
       change. Make puts the venv and /usr/local/bin ahead of the caller's
       PATH, so the benches that signoff starts get the venv's python3.
       .ci/run installs python3-venv where it is missing.
     - ``make setup`` and ``make test`` with a plain system PATH and an
       empty HOME. tests/test_imports.py requires every line of
       requirements.txt pinned and every imported package installed at its
       pin.
   * - R51
     - Documents and records disagreed in 15 items, among them 2.92 against
       2.956 ns for d's latest capture at ss, the ss DCC balance codes, a
       trim range of 1.297 against 1.2965, 'twelve cases' against 23 logic
       cases, a dcc walk of 35 against 50 to 56 CPU minutes, failure notes
       with figures of earlier netlists, R36 and R37 missing from this
       table, a training plot of an earlier commit, and a DRC claim that
       omitted antenna and density.
     - moderate
     - Every figure is read from a record of the release's netlists or from
       the release's clean-clone run, and names it. A figure of an earlier
       netlist names its commit. R36 and R37 were entered above. The final
       mux's DRC is stated as signoff checks it: the kit's KLayout deck and
       Magic's full rules with antenna rules aside, and no density rules,
       since final_mux is not marked as a finished tile.
     - The release's clean-clone ``.ci/run`` of eb1dc11, whose figures the
       README, the datasheet and this table cite.
   * - R52
     - A slow step tail stops the lane bench inside the specification's
       conditions. At ff, 1.89 V and 105 C bench/link_tb.py refused a step
       that moved -0.65 then -1.05 mV over its last 8 ns, and at the kit's
       sf corner model/link.py refused a tail of -1.37 then -1.69 mV. Both
       extrapolate one exponential, and the channel's skin-effect tail is
       not one. No row was measured.
     - serious
     - The step runs are 55 ns long, and their tail from 25 ns after the
       crossing is fitted by the settled value and one or two exponentials
       (0.25 to 25 ns, a pair at least a factor of 2 apart). A fit whose
       worst residual exceeds 1% of the step, or whose settled value lies
       more than 1% of the step beyond the run's end, is refused. The lane
       and model benches print each tap's remainder and residual. Runs of
       the same decks to 81 ns showed the cause to be the short run (the
       main step still 2% short at 25 ns), the near end's echoes and one
       0.54 mV jump of ngspice read by a three-point extrapolation, not a
       skin tail beyond a sum of exponentials (Design failures, section
       Link model).
     - ``make conditions``: the lane bench at ff, 1.89 V and 105 C, and at
       sf, judged against the specification's rows
       (doc/runs/conditions.txt, every block schematic): every row met, 0
       errors in 129 bits, 402.3 and 365.7 mV, 0.869 and 0.855 UI, the
       model within 0.6%, each tail fit's residual at most 0.25% of its
       step. tests/test_tail.py: two-exponential tails, the channel's own
       tail with its echoes, a stray last point and a small jump kept, and
       a ramp, an 80 ns exponential, a 1/sqrt(t) term and a large jump
       refused.
   * - R53
     - The eight-unit replicas of R46 draw 7.2 mA (about 13 mW at tt) from
       the calibration supply whenever the lane is powered, against 0.9 mA
       with one unit, since the replicas have no enable. The energy row does
       not count that supply.
     - moderate
     - Open. An enable from the sequencer, high only while a ZCAL search
       runs, would turn xrep_zq and xrep_pu to their pull-down half, so that
       no current flows after calibration. It is a new interface between the
       logic and the zcal level and is weighed at the lane first: a port on
       tx_logic, its output timing in the flow, the zcal and lane decks, and
       the settling of the replica after it is enabled before the first
       strobe.
     - None yet: a calibration-supply current figure in the zcal bench and a
       logic case that checks the enable against each search's busy.
   * - R54
     - The limits first written for the update register (each side tap 0 to
       18, their sum at most 18) admit 190 settings, but ten of them, (4, 7)
       to (7, 7), have no slice map: with both counts under 8 the 8-unit
       slice stays on main and only 10 units remain. A register that took
       such a step would drive selects that no preset table entry checks.
     - serious
     - A step into a setting that the slices cannot form is refused like a
       step past a limit (maximum on an increment, minimum on a decrement).
       rtl/taps.svh holds formable() and tap_selects() as tables generated
       from the slice map, and the generator refuses to write a rule that
       differs from the map for any pair of 5-bit counts. The training's
       exhaustive search reads the same 180 settings.
     - Logic bench case training_limits (every limit, both requests in one
       write, steps into unformable settings, preset loads);
       tests/test_training_logic.py runs tap_selects and formable() in
       Icarus for all 32 by 32 counts against the slice map.
   * - R55
     - A sign-sign LMS of the pre and post taps at the far end, the common
       choice, moved Npost past the best setting at tt and then dithered
       between (1, 12) and (1, 13), 5.7% below the best PRBS7 eye height at
       (0, 13), because the sign of its error follows all the ISI that three
       taps leave through 14 dB.
     - moderate
     - The far end reads the statistical eye height at 1e-12 after each
       request and keeps a move only while it grows, taking back one that
       closes it. The search stops after 64 requests whether or not it
       converged, so a miss shows as a count over the 40 of the row.
     - Rows training_steps and training_loss of the training bench at 0.5,
       1 and 1.5 times the channel's length (M); doc/runs/training.txt
       (``make training``): 12, 19 and 22 requests, 0, 0 and 2.16% lost;
       tests/test_training.py.
   * - R56
     - The training's cost at the lane. The tap selects of any setting
       make the logic larger and slower than a 16-entry table, a rule-based
       map of the first cut failed setup by 6.36 ns, and the training bench
       adds three sets of step runs to CI at tt.
     - moderate
     - The selects are a generated table and the update outcomes are worked
       out from the registered counts, so the bus data only selects among
       them: the routed logic meets setup and hold at both corners, with
       about 52% more cell area in a yosys trial. No energy is added to the
       lane, since the selects are static once trained. The transistor lane
       at tt with the setting trained at 1x met every row (375.0 mV,
       0.889 UI, 19.10 pJ/bit, doc/runs/training.txt). The training bench
       starts once the lane and model benches end, since its rows follow the
       specification's, and ran almost alone for the last 11.4 minutes of
       the sign-off benches in the clean-clone ``.ci/run`` of 795f5a4 at two
       ngspice runs at once. At four, in the run of 2792486, it took 7.0
       minutes but started later, after the slower lanes of that run, and
       the benches took 33.0 minutes against 33.2.
     - Flow rows (F); lane rows at the trained setting in
       doc/runs/training.txt (T); CI time in the clean-clone ``.ci/run``.
   * - R57
     - The lane's operating point does not always hold every tap line at 0.
       At ff with preset 14 the far end starts at -5 mV against the all-zero
       level of -325 mV, and at tt with the trained setting (0, 14) at
       -866 mV, the level of the post-cursor line at 1. Each settles once the
       retimer is clocked, between 6 and 15 ns, but the channel's slow tail
       of that move still reaches the window, while the model starts from
       every line at 0, so at those two the repair of R37 is not whole.
     - minor
     - Open. The timing run would take the lane's zero first word, read each
       tap line's level in every slot from its first clock edge, and the
       model would start from those levels. The agreement rows read 0.3%
       in height and 4.3% in width at ff, and 0.8% and 0.2% at the trained
       setting.
     - Rows model_height_agreement and model_width_agreement at ff (M, T),
       lane bench's data_history_ui (70.7 UI at ff against 20.7 at tt in
       the clean-clone ``.ci/run`` of 795f5a4).
   * - R58
     - Codes found at one temperature extreme and held at the other put the
       pull-down impedance and duty outside their limits.
     - minor
     - Documents only: the datasheet (Calibration) asks for a new start.
     - None; each bench calibrates at its own corner.
