Design failures
===============

Each failure met during design, with its cause and the fix. Figures come
from the schematic unless an entry names another view. A figure read on a
netlist earlier than this release's names the commit with which it was
written. A figure of this release's netlists names its record in doc/runs or
the clean-clone ``.ci/run`` that printed it.

Channel
-------

Shorted first section
   The boundary node after the first ladder section was named like the near
   end port, which shorted that section. The generator now names boundaries
   ``pb<k>`` and ``nb<k>``. It was seen in the generated netlist before any
   run.

S21 check missed with one cell a section
   With one LC cell in each 25 ps section the ladder's S21 fell about 3 dB
   below the per-unit-length line at 5 GHz, because a lumped cell loses more
   than the line as the frequency nears its cut-off. Two cells gave 0.27 dB,
   too close to the 0.3 dB bound. Four symmetric cells of 6.25 ps, with the
   skin ladder in the middle of the section, gave 0.022 dB
   (tests/test_channel.py on 791abf0). The lane no longer carries the
   ladder (T lines off the lane's time grid).

Timing run saved every node
   The first 100 ns transient of the ladder grew past 2.2 GB because every
   node was saved. Decks now save only the vectors they read.

Pulse peak time wandered
   Taking the peak time from the largest sample moved it by 10 to 16 ps on
   the flat top of the dispersed pulse. The peak time is now the middle of
   the span above 90% of the peak.

Ladder too costly in the lane
   The 800-cell ladder made the lane four to five times slower than plain
   50 ohm loads on the pads over its first 12 ns. On a 340-transistor proxy of
   a driver, pads and channel (scratch decks, not kept in the project), nearly
   all the extra Newton iterations were failed time points of about 100
   iterations each, failing the current test
   at the default abstol of 1 pA on elements that carry almost no current
   against a large conductance (the ladder's inductors, the far pads' diodes,
   the far pads' supply). With abstol at 1 uA, bypass and a load on that
   supply (scratch decks of ab245f4) the ladder, a cascade of 100 T-line sections and a fitted
   method-of-characteristics model cost 6,060, 6,670 and 5,757 iterations
   against 4,906 for plain loads.

Fitted channel gave a false operating point
   The fitted model, whose controlled sources make it active, passed both
   channel checks alone, but the whole lane's operating point settled with
   txn at -0.99 V, internal channel nodes near 35 V and the driver's
   junctions forward biased, with or without bypass and noopiter. The lane
   carries the passive cascade of 100 lossless coupled T-line sections with
   lumped loss instead, whose operating point is sound.

T lines off the lane's time grid
   The cascade of 100 sections, two T lines of 24.1 ps in each, met the S21
   check (0.27 dB at 5 GHz against 0.3 dB), but under Gear at the lane's
   20 ps step limit its pulse was 2.3% low and 3.2% off in waveform against
   3%. ngspice takes a T line's delayed wave by interpolation between past
   time points, and that error adds up over 200 lines whose delay is no
   whole number of steps. Finer sections of the same form put the lines
   under 20 ps, where ngspice extrapolates, and read 12 and 26% off at 125
   and 200 sections (scratch decks, not kept). The
   cascade now has one line of 60.3 ps a section, three step limits, in 80
   sections, with the skin ladders between lines and half a dielectric
   branch at each end of a line. Its pulse is 1.5% off in peak and waveform
   under Gear at 20 ps, and its S21 error 0.21 dB (tests/test_channel.py on
   d94527c, with the channel netlist of 0e37cb4 that this release keeps).
   On the test's deck it takes 6.5% more Newton iterations.

Serialiser tree and retimer
---------------------------

Slow, distorted first divider
   The first div2 had 310 ps from clock to output and 50 ps of duty error,
   from two inverters ahead of the slave pass gate and undersized PMOS. The
   slave now opens on ck itself, the PMOS are wider, and q and qb come from
   the slave node through chains sized to land together.

Data near a quarter bit from the sampling edge
   With every stage closing on the falling edge, the 4:2 stage and the
   retimer saw data only 20% and 17% of a bit from the edge at tt, because
   divider and mux delay came to about a quarter bit. The 4:2 stage and the
   retimer now close on the rising edge, and long-channel stages in div2 put
   the data near mid-bit (bench/tree_tb.py at tt on fd20f3b: 28% and 39%).

Duty error on ck625
   Unequal rising and falling delays in div2 (180 against 229 ps) spread the
   even and odd transitions by about 100 ps. Skewed P/N ratios in the q chain
   fixed it.

Deselected input glitching through a mux
   With two inverters after the latch pass gate, the latch clock-to-output
   delay equalled the mux select delay (-36 ps at the 16:8 stage). lat was
   then given three output stages, mux2 wider PMOS, and the last retimer
   stage was kept small (bench/tree_tb.py at tt on fd20f3b: 28 ps or more at
   every stage). That padding left 12.4 ps at the 16:8 stage at ff, and it was
   taken out again (next note).

Latch padded against its mux select
   The three output stages gave 62 to 64 ps of latch-over-select margin at
   tt but 12.4 ps at the 16:8 stage at ff, and the 4:2 stage sampled 21.6%
   of a bit from a transition there, with a tree bench whose clk stood a
   fixed 100 ps after ckr. Every latch now has one output inverter, and each
   stage's latches take their clock one ck_rx buffer behind the stage's mux
   select, the retimer's from a two-inverter copy of clk and clkb, so a
   latch opens only after its mux has switched away. The tree bench now
   runs the real clocks level. A first cut with one buffer on each side of
   the 8:4 stage sampled the 4:2 stage at 21.5% at ff, since the two
   buffers cancel, and its retimer sampled at 25.8% at ss, since the local
   clock moves sampling later. Four buffers ahead of the 8:4 selects and one
   ahead of the 4:2 selects gave 26.2% and 36.7%. A fifth 8:4 buffer raised
   the ff 4:2 figure to 29.2% but cut the 8:4 glitch margin to 21.6 ps,
   because each ck_rx rises 11 ps faster than it falls at ff, which builds
   up as skew between a mux's two select lines. These trials ran on the tree
   bench of ff20141. On this release's netlists the smallest sampling margin
   at the 8:4 and 4:2 stages and the retimer is 35.4, 36.8 and 26.1% of a
   bit at tt, ss and ff (doc/runs/tree.txt, tree_ss.txt, tree_ff.txt).

Final mux margin on the real tap buffer
   With the tree bench on the lane's levels, the final mux drives the real
   tap_split input and its wire instead of an inverter estimate, and its
   select-to-output delay grew 7 to 10 ps, so the latch-over-select margin
   at the final stage fell to 49.8, 73.5 and 32.1 ps at tt, ss and ff on
   this release's netlists. It still meets 20 ps (doc/runs/tree.txt,
   tree_ss.txt and tree_ff.txt, from ``make tree`` and bench/tree_tb.py).

Clock path
----------

Varactor trim loaded the line
   The first dcc_adj units had source and drain driven by the code and tied
   to vdd when off, so off units still loaded the line and ckr to clk took
   1.24 ns. Units are now a switch and a gate capacitor, on four loaded nodes.

Latch too weak for ck_split
   A 110 ps set pulse could not lift 40 fF of ck_split input, so no clock
   came out. A two-inverter buffer now follows the latch.

Uneven MSB step
   With bit 6 on the first nodes and lower bits on later ones, the step from
   63 to 64 was 1.38% at tt. Every bit is now spread evenly over the four
   nodes. The largest step at tt with a 50% clock is 0.313%
   (doc/runs/trims-dcc.txt).

Mid-code off 50%
   The set and reset paths are not symmetric, so code 64 missed 50%. The
   replica line was tied at code 79 (fd20f3b). In this release the replica
   lines sit at code 75 (spice/dcc_adj.spice).

Driver
------

Slow tap lines
   With 40 select inputs and 100 fF of wire, the first tap_split gave about
   160 ps edges and 75 to 90 ps of true to complement skew. Larger output
   stages and smaller select data devices brought it to 42 to 53 ps and
   under 3.5 ps on its own bench (fd20f3b).

Select output rise and fall mismatch
   Three series PMOS groups in seg_sel gave about 50 ps between rising and
   falling delay. Wider static PMOS and a skewed output inverter brought it
   within 5 ps (fd20f3b). seg_sel has since given way to slice_sel.

Slow pad edges
   When a branch turned off, the node between its data switch and its poly
   stayed at the old rail. It carried about 90 fF of trim-switch junction
   and poly end capacitance behind 2 kohm, so the pad edges took 168 ps from
   20 to 80%. Every trim leg now has its own data switch at the rail, sized
   to its leg, and the long trim legs are xhigh_po, so an off branch leaves
   only small nodes behind its poly. The pad edges then took 56.4 and
   56.9 ps at tt (``make driver`` on 32b5670). In this release's driver they
   take 64.1 and 64.6 ps at tt and 79.0 and 79.5 ps at ss
   (doc/runs/driver.txt).

Tap misalignment
   The three select inputs sat at different places in the seg_sel PMOS
   chain, so pre, main and post reached the segments 88 ps apart. Every
   slice now has one select cell with the same path for each tap, and every
   stream loads exactly 40 units of select input. The taps reach the main
   switch gates within 1.30 ps at tt, 3.61 ps at ss and 4.58 ps at ff
   (doc/runs/driver.txt).

Select and main gate rise against fall
   The first slice select had its PMOS at twice the NMOS width and the main
   gate inverter likewise. At about four times weaker per width, the PMOS
   made the slice 75 to 87 ps slower on one edge than the other, and the
   p and n pads, which see opposite edges, switched that far apart. The
   PMOS went to 3.8 and 4 times the NMOS (ab245f4). In this release the
   select's nmos is 1.25 um under 3.8 um pmos, about a third, because it
   was widened for the pad edges at ss (Gate keepers fought their drivers).

Tap splitter true against complement (partly open)
   The true output of tap_split crossed 14 ps after the complement at tt,
   and the p pad switched 20.7 ps before the n pad. A narrower middle
   inverter on the complement side brought the mean P/N skew to 1.0 ps at
   tt, but rising and falling edges still differed, so the worst edge was
   11.5 ps at tt and 68 ps at ss against the bench's 5 ps, where each pad
   rises early and falls late (``make driver`` on 32b5670). In this
   release's driver the splitters' true and complement outputs cross 13.4
   to 13.8 ps apart at ss and 19.6 ps the other way at ff
   (doc/runs/driver.txt).

P/N skew from unequal edges in every stage
   The p and n pads run through identical cells driven by opposite edges, so
   every stage's rise and fall difference turns into P/N skew, with its sign
   changing from edge to edge, and a gate offset grows about 1.5 times at
   the pads (probe runs of the driver bench on a scratch copy). At tt the
   tap splitter's output stage gave most of the 11.5 ps.
   At ss the select's two-high nmos stack made y fall 183 ps and rise
   123 ps, and the gate driver, output stage and splitter added 20, -10 and
   -14 ps, so the worst edge reached 68 ps. A search over the select, gate
   driver and splitter output sizes on a reduced copy of the main path (a
   splitter and two 40-unit slices, scratch decks not kept) found no sizes
   below 21.6 ps at all three corners. The p and n switch gates of each
   slice are now cross-coupled by a pair of keeper inverters, nmos as wide as
   pmos, 2.5 times the gate driver's nmos, so each pair crosses together and
   low, where the pads' two legs match, whatever the edges ahead of it. The
   gate drivers went from 1.5 and 6 um to 1.2 and 4.8 um. The keepers'
   contention costs about 9 mW of driver power and 67 ps of delay from the
   tap lines to the switch gates, and the de-emphasis operating points take
   about four times the CPU. The worst edge was then -3.1, -4.9 and 4.3 ps
   at tt, ss and ff, at the lane's preset (``make driver`` on f4cc187, with
   an estimated 1.5 fF a unit for the keepers' runs between the pads'
   slices). The keepers were removed again (next note).

Gate keepers fought their drivers
   The keeper pairs (3 um nmos and pmos a unit) were stronger than
   slice_drv's 4.8 um pmos, so on one side every edge was a ratioed write
   that the driver lost until the keeper regenerated, with both legs of the
   slice conducting at the low crossing. The skew they removed is common
   mode: the p and n pads run the same chain on opposite edges, so the
   differential crossing is the mean of the two pad edges and each stage's
   rise and fall difference cancels there. The keepers are gone. With
   slice_drv back at its first 1.5 and 6 um the differential pad edges took
   86.7 and 82.6 ps at ss (probe runs before 985fdb5), because the select's two-high nmos stack left a
   P/N skew of 69 ps there that smears the differential edge, and the pads'
   common mode swung 331 mV peak to peak. The select's nmos went from 1.0 to
   1.25 um and slice_drv to 1.8 and 7.2 um, after probe runs of the driver
   bench's transient on scratch copies at 1.0, 1.15, 1.25 and 1.5 um and two
   gate driver sizes. The differential pad edges at ss now take 79.2 and
   79.6 ps, and the worst P/N skew is spread over the corners instead of
   piled at ss: -39.0, -10.6 and 32.6 ps at tt, ss and ff, with a common
   mode of 232, 59 and 228 mV peak to peak at the lane's preset (driver
   bench of the clean-clone ``.ci/run`` of eb1dc11). On the driver bench at
   tt (``signoff sim`` on 985fdb5, calibrated codes) the de-emphasis
   operating points took 36 CPU s against 121 s with the keepers, the driver drew 43.1 mW against 51.4 mW at preset 14, and the
   crossing skew of the differential signal at the pads moved from 0.8 to
   0.0 ps. The single-ended P/N skew stays a listed miss (signoff/pending).

Tap splitter pair cut to a quarter
   tap_split's cross-coupled pair (xnk1 and xnk2 at 0.6 um, xpk1 and xpk2 at
   1.2 um) is stronger than the quarter of its driver that a keeper may be
   (design review, R47). Taken as the current of the pair device still held
   on against what the driving path delivers into the fought node at vdd/2,
   it is 0.41 of the pass path raising bt at tt and 0.52 at sf. A pair cut to
   a quarter (nmos 0.42/0.4 um, pmos 0.84/0.15 um) left return loss,
   de-emphasis and pad capacitance where they were, but doubled the pads'
   P/N skew at ss, from -10.6 to 22.3 ps, with the ss crossing skew at 9.1
   against 6.5 ps and the common mode at 83 against 58 mV (driver bench at
   tt, ss and ff on a copy, nearest codes). Three resizes of the splitter
   with the quarter pair, each a transient at ss, gave -25.4 ps (a wider
   complement middle inverter), -28.5 ps with 81 ps pad edges (wider output
   pmos) and 24.8 ps with 81 ps edges (narrower output nmos). They evened
   the splitter's own rise and fall while the pads' skew grew, so at ss the
   splitter's skew had been offsetting the slices'. The pair keeps its
   sizes, and its comments give its share at each corner. It costs 0.05 to
   0.07 mW, and the driver always wins against it.

False operating point in the driver transient
   With the quarter-size pair the driver bench's transient at tt started
   with txp at -1.01 V and 1.2 A from vdrv while every tap line sat at its
   rail, and the bench stopped on its energy check. Plain Newton under KLU
   and bypass had found a false point, as it can on a driver with trim
   legs. The transient deck now starts from gmin stepping like the bench's
   operating-point decks, and the bench refuses a transient whose first
   point has a saved node more than 0.5 V beyond a rail. On the unchanged
   netlist the bench at tt then printed the figures of doc/runs/driver.txt.
   The lane's own deck still starts from plain Newton.

Pad capacitance over budget
   The poly legs carry about 49 fF a unit at cap high, area, sidewall and
   heads together, and the pad read 1.22 pF at 1.25 GHz at ss (driver bench,
   Im(1/Z) of each pad with an ac current between the pads), against the
   plan's 1.15 pF, with 12.84 dB of return loss. The main legs held the most
   poly, 1.41 um wide and 8.16 and 9.22 um long. They are now 0.69 um wide and
   3.46 and 3.97 um long at the same resistance, which takes about 4.8 fF a
   unit off each pad. The larger pad reads 1.131 pF at ss with 13.51 dB of
   return loss (the other 1.118 pF) in the driver bench of the clean-clone
   ``.ci/run`` of eb1dc11, and the trim still covers every corner with its
   margin (doc/runs/trims-sst.txt). The narrow legs match less well, and
   with one-unit replicas the pull-down impedance over five mismatch samples
   at tt spread from 48.3 to 51.6 ohm (clean-clone ``.ci/run`` of 0e4765e),
   against 49.5 to 50.8 ohm before (zcal bench, ``signoff sim`` before
   985fdb5). With the eight-unit replicas it spreads from 49.8 to 50.7 ohm
   (clean-clone ``.ci/run`` of eb1dc11).

Trim gating loaded the select and the lane
   A NAND or NOR for every trim leg put twelve gates on the select output,
   three times the load of the main gate inverter. Pass gates from the main
   gate, held off by their code bit, removed that load but still cost 36
   transistors a slice, 504 in the lane. Each trim leg now has its data
   switch at the rail, driven by the main gate with the main switches, and a
   static code switch in series next to its poly, both 1.4 times the width
   of a lone switch. The driver went from 1,028 to 692 transistors.

False operating point on the trim legs
   An off trim leg leaves a node whose only DC path is its poly to the pad.
   The xhigh_po model's voltage coefficient turns its resistance negative
   at some hundreds of volts, and the lane's operating point settled with
   such nodes near -268 V and the pads at -0.98 and 1.86 V, after which the
   first time step failed. Every xhigh_po leg now has an off transistor of
   the opposite type on its node, whose junction holds it within a diode
   drop of the rails. A kit diode in that place stopped the transient at its
   first step (timestep too small at the diode), and the transistor clamps
   doubled the Newton iterations at the default abstol of 1 pA, from their
   picoampere currents behind up to 250 kohm (30,685 against 15,074 without
   clamps over 30 ns of the driver bench at tt, on ab245f4). At 100 pA they
   took 14,441.

Simulator tolerances
   Every transient that holds the driver now runs at abstol of 1 uA with
   bypass (bench/kit.py). On the driver bench at tt the pad edges, tap
   arrival spread, P/N skew and power moved by at most 0.8 ps and 0.1%
   against abstol of 100 pA without bypass, and the transient took 61 CPU s
   against 129 (driver bench of ab245f4). With bypass and abstol still at 100 pA, the same run had not
   finished after 3.5 CPU minutes.

The first ck156 edge after reset at ff
   The word lines first counted from the first ck156 rising edge after the
   divider reset. At ff the reset lets go only 115 ps ahead of the ckr edge
   that starts the dividers, and that first edge came 18 ps late against the
   edges after it (2 to 7 ps at tt, ss and ss_cold), which would have put d
   18 ps late in a lane that checks it to 20 ps. The edge run now returns the
   second rising edge less one period, and the first only has to lie within
   25 ps of it (bench/clock_tb.py --edge at each corner).

The ck156 edge depends on the integration settings
   At tt the lane's settings (Gear, 20 ps step limit) put ck156's rising
   edge 28 ps later than 5 ps steps or the tree bench's trapezoidal 10 ps
   steps do. The tree bench therefore measures its edge under its own
   settings, and the model's timing run, at 5 ps steps, takes the lane's
   edge, which puts d 20 to 28 ps late there without moving the tap lines.

Lane simulation
---------------

Quadratic netlist expansion
   Without the kit's ngspice compatibility mode every transistor instance
   copied the whole set of binned models. 1,000 transistors took 27 s to
   expand and the lane, with about 5,000, did not finish expanding in ten
   minutes. Every run folder now gets the kit's own ngspice init
   (bench/kit.py), which expands the lane in under a minute with equal
   results on an inverter chain.

Slow trapezoidal steps
   With trapezoidal integration the lane needed about 19 Newton iterations a
   time point, and the first 0.3 ns took 108 s, while the driver alone or the
   rest alone needed 3 to 4. The cause was not found. Gear integration with
   KLU takes about 4 a point, and the same stretch 15 s. The lane's step
   limit was then raised from 5 to 20 ps, which halved the time points,
   since the step was set by the limit and not by the error control.

Lane run too slow
   The first-cut lane held about 5,000 kit transistors, 3,400 of them in
   the driver's 80 segments, and had not finished 81 ns after 50 CPU minutes
   at tt. The driver became 14 weighted slices with a weight parameter on
   the device lines, the bench's input flops became PWL sources through
   100 ohm, and the lane came to 1,984 transistors (1,901 in this
   release). Transient
   decks that hold the driver use abstol of 1 uA and bypass (bench/kit.py),
   the channel is the T-line cascade, and the far-end pads' supply carries a
   1 kohm load.

Lane profile
   The lane at tt against the first cut's 12 ns (schematic).

   =============================== ========== ========== ===========
   Run                             Simulated  Time       Newton
                                   time       points     iterations
   =============================== ========== ========== ===========
   first cut, ladder               12 ns      1,320      10,383
   first cut, 50 ohm loads         12 ns      1,192      6,277
   slices, cascade, cad5ebe        70.2 ns    4,749      26,811
   one-inverter latches, d41faf2   78.4 ns    5,391      32,241
   clean-clone run of eb1dc11      78.4 ns    5,464      26,773
   clean-clone run of 795f5a4      86.8 ns    6,052      29,654
   =============================== ========== ========== ===========

   The first cut took 498 and 267 CPU s for its 12 ns. The present lane,
   whose window opens a word later behind its zero first word, took 457 CPU
   s for 86.8 ns at tt in the clean-clone ``.ci/run`` of 795f5a4, 5.3 s a
   simulated ns against 41.5 and 22.3. At ff it took 684 s, with 43,793
   iterations and 895 rejected points against 29,654 and 313 at tt. Its deck
   carries a node tolerance of 10 uV; without it the run of c8f660d took 558
   and 796 s (design review, R45).

Calibration
-----------

Comparator kickback
   The input pair draws about 22 fC from each gate at every rising strobe
   and returns it at the falling one. Behind the 12 kohm select the gate
   dipped 225 mV, and with the select on one input and ref_div on the other
   the trip point moved by 61 mV, since unequal source networks turn the
   common kick into a difference. A 1 pF MIM on each input inside cmp cuts
   the dip to 20 mV and the same setup to 0.05, 0.1 and 1.35 mV of offset at
   tt, ss and ff (bench/cmp_tb.py scratch runs on 8b8b3b2).

Comparator output glitch near balance
   With a weak cross-coupled pmos pair both output nodes sagged to 0.73 V
   before resolving, both buffers tripped, and the NOR latch was set and
   reset at once, a 1 ns glitch at out. A stronger pmos pair (2/0.15) and
   buffers that switch near 0.8 V fixed it at every corner.

Offset staircase chatter
   At the default reltol, decisions within 0.2 mV of the trip alternated,
   and the first decisions after the operating point were wrong until the
   kick settled behind the 1 kohm sources. The offset bench runs at
   reltol 1e-4 and drops two warm-up decisions.

Pad diode on zq shifted the replica node
   With pad_esd on zq the node moved by 20 mV (27 mV under KLU) while the
   diode leaks about 1e-14 A. The kit's pd2nw diode carries 600e-12 ohm in
   series, and a rounding step of the node voltage across it is worth about
   20 uA. That would have biased the pull-up by 2.5%, so the replica deck
   leaves the pad off zq and says why beside the bench resistor. The same
   effect moves the driver bench's pad impedance by up to 0.37 ohm (0.75%)
   at tt against a copy without pad_esd (driver bench of 8b8b3b2). The
   driver bench keeps the pads.

False operating points in the de-emphasis points
   Under plain Newton, 3 of the 64 de-emphasis operating points at ss settled
   with an off trim leg's node near -89 V, both pads above the supply and
   11.6 A from it, because the poly model's voltage coefficient turns the
   resistance negative there and the clamp junction sits behind its body
   resistance. Every point now starts with gmin stepping (noopiter), and
   every node of every point is checked against the rails, so a false point
   raises. One ff trial with gmin stepping and bypass still landed on a false
   point, so the rail check stays. With the trim legs of this release
   (longer code switches and wider poly) the ss point at Npre 1, Npost 12
   no longer leaves the rails under plain Newton at the old or the new ss
   codes, so the test that ran that deck without gmin stepping was removed.
   The rail check keeps its own test on written operating point files.

Decision interval below four cycles
   A decision needs one comparator strobe after the code change and two
   synchroniser flops, so an interval under 4 ck78 cycles decided on the old
   code. The sequencer raises a smaller TIMING value to 4.

Decision interval changed mid-search
   The interval counter compared for equality, so a smaller TIMING value
   written during a search let it run past and wrap, about 256 cycles. It
   compares with greater-or-equal now.

cal_sel too slow at the cold slow crossing
   The first cal_sel, a transmission gate of a 0.84 um nmos and a 1.68 um
   pmos, measured 146 kohm at vdd/2 at ss_cold (slow, 1.71 V, -40 C), where
   both devices sit near threshold, against 14.6 kohm at ss. The comparator
   input's time constant grew to about 175 ns, so the deciding strobe at an
   interval of 10 saw 61% of the last step still to come, and the kickback
   met a source ten times stronger on ref than on cin (1.7 mV of offset).
   cal_sel now has lvt nmos switches of 8 um and one shared res_high_po of
   10.8 kohm in series, which tracks ref_div's poly, so cin's source stays
   0.74 to 0.78 of ref's at every corner and crossing (923ffda). ``make
   settle`` reads tau of 8.6 to 16.5 ns and at most 0.460% of the step at
   the deciding strobe, at ss, with the eight-unit replicas
   (doc/runs/settle.txt).

Settling read between strobes of both parities
   Near a balance the comparator alternates, which puts a ripple of about
   30 uV on both inputs, 0.8% of the tt pull-down step, so the settle bench
   first read a settled input as still moving. It then compared only strobes
   of the deciding strobe's parity and ran 16 cycles after the change, until
   the check of the next entry replaced it.

Settling check misread a four-strobe pattern
   With the eight-unit replicas the settle bench stopped at ss_cold on the
   pull-up step from code 43 to 44, reading 0.957% of the step still moving
   against its 0.1%. A run with the comparator's nodes written out showed
   the input settled, cin less ref at 0.32 to 0.39 mV from the fourth strobe
   after the change. At code 44 the node sits about a tenth of a code above
   the reference, the comparator falls into a repeating pattern of 1, 1, 1,
   0, and its decision-dependent kickback moves cin and ref by about 30 uV
   with a period of four strobes. The check compared strobes two apart, so
   it read that pattern as movement. zq's source is now 125 ohm against
   about 1 kohm, which changed the kickback enough to bring the pattern at
   this one step. The bench now reads the comparator's decision at each
   strobe, finds the shortest period of 6 strobes or less over the last 12,
   and compares every strobe of the last lag with the strobe one lag
   earlier, the lag being a whole number of periods and at least two
   strobes. The run goes on 22 cycles after the change. ``make settle``
   then reads 0.178% on that step with a decision period of 4, and 0.308% at
   worst at ss_cold (doc/runs/settle.txt).

Restart sent a word on mid-scale codes
   A start written to CTRL returned the codes to mid-scale while drv_en
   stayed high for a cycle. Dropping drv_en with start alone still let the
   upper half of the last word and the tree's contents leave on mid-scale
   codes, since the codes moved one edge later. drv_en now falls on the edge
   that takes the write, and the codes hold two more cycles with busy set
   (logic bench case recalibration).

Override during a search
   Setting a loop's override bit during its search left the search deciding
   against the forced code until a false time-out. Advancing the sequencer
   alone left the search busy at a half-searched code, which returned when
   the override was cleared. The search now has a stop input that ends it
   with neither done nor time-out and returns its code to mid-scale (logic
   bench cases override_dcc, override_zpu and override_zpd).

Replica mismatch near the ends of the code range
   Each replica was one unit of the narrowed legs. Over 20 mismatch samples
   the pull-down code spread with a sigma of 2.83 codes at ss, 2.8 sigma
   from its nominal 55 to code 63, and 2.80 codes at ff, 2.1 sigma from its
   nominal 6 to code 0. One ff sample had a pull-up step of -0.007%, not
   monotonic (design review, R46). Part of the spread does not scale with
   the replica (the comparator offset, the reference and the code step,
   about half a code together), so four units would have held only about
   4.1 sigma at ff. Three ff samples of the replica deck at eight units
   moved the code 0.35 to 0.43 of its one-unit deviation. Every replica is
   now eight unit slices in parallel on a 250 ohm bench resistor, and the
   nominal codes stay. Over 30 samples the pull-down code keeps 7.70 sigma
   to code 63 at ss and 6.13 sigma to code 0 at ff, and no step reverses
   (doc/runs/zcal-mismatch.txt). The replicas draw 7.2 mA whenever the lane
   is powered, about 13 mW at tt. A replica enable from the sequencer's
   busy would remove that in operation but needs a port on the zcal level
   and an output of the logic, and is not built.

Search at a range end
   A comparator that kept asking for a step past code 0 or the top code left
   the code pinned at that end, and the search timed out only after 64
   (ZCAL) or 128 (DCC) decisions. A stuck pull-up comparator sat on code 63
   for 33 decisions before its time-out. A balance between an end code and
   its neighbour ended done with no status, as the high_end case's pull-down
   step did, while mismatch can put the replica's codes within about two
   sigma of an end (design review, R46). The search now times out on the
   decision that would step past an end and returns to mid-scale, and a
   flip on an end code keeps that code with both done and time-out set. Its
   decision limit and counter are gone, and the sequence with every loop
   stuck takes 1,696 ck78 cycles against 3,334 (calibration testbench in
   Icarus, R). The logic bench ran 25 cases with no failure, where the RTL of
   344a066 failed 7 of them. The planted logic fault counted steps instead
   of decisions, which the new search cannot tell apart, so it now drops the
   time-out bit on the step past an end, and the logic bench then reports
   710 failed checks in stuck_low, stuck_high, zq_open and zq_short.

False operating point of the pad impedance deck
   With cal_sel rebuilt, one ss mismatch sample (seed 1) calibrated to
   codes at which the pad impedance deck settled under plain Newton with txn
   near 2.7 V, and the bench refused the point. That deck now starts from
   gmin stepping, as the de-emphasis deck does, and the ss samples gave
   48.5 to 50.3 ohm (``signoff sim`` of the zcal bench with five samples at
   ss on 923ffda).

Trim steps over mismatch and at the crossings
   The unit replica's 6-bit trim met the plan's 1.25% step at tt, ss and ff,
   but its step into code 32 reached 1.54% (pull-down, seed 1) and 1.66%
   (pull-up, seed 3) at tt over mismatch, and 1.56% (pull-down, ss_cold) and
   1.40% (pull-up, ff_passives_high) at the crossings. A minimum-width
   weight-32 poly has about 1.8% sigma, half a step, and the carry into
   code 32 may exceed its binary size by only about half a step. The
   res_xhigh_po legs of weight 4 and below and the res_high_po legs above
   them also drift apart at the cold crossings, and the switch share of a
   leg ran from 2 to 33%, so the ratios moved as the switches sped up or
   slowed down. Every leg now has the switch share of weight 32 (about 30%
   for pull-up and 16% for pull-down, from longer static code switches
   below weight 8), the legs of weight 8 and up sit 4.4% under binary so
   that each carry steps about 0.65 of a step at tt, and the weight-32 and
   weight-4 poly are wider against mismatch. The largest step is now 1.09%
   over the five mismatch samples of the zcal bench in the clean-clone
   ``.ci/run`` of eb1dc11 (1.12% at ss and ff without mismatch) and 1.14% at the four crossings
   (doc/runs/crossings.txt). The added poly cost about 75 fF a pad and 0.3 to 0.6 dB of
   return loss and about 2.5 codes of range. The driver bench's impedance
   part at the nearest codes on a copy read 14.42 to 13.84 dB at tt
   (c37ca7d), and the sign-off run then read 13.72 dB at tt and 12.84 dB at
   ss at the calibrated codes. After the main legs were narrowed the
   clean-clone ``.ci/run`` of eb1dc11 read 14.39 and 13.51 dB.

Duty-cycle loop
---------------

dcc_adj lost the clock at ss with a 40% bench clock
   The first dcc_adj passed both edges of ckr through its trimmed line, whose
   nodes carry up to 64 switched load units. At ss a heavy node could not
   finish a transition within the 320 ps high phase of a 40% clock, so the
   duty at clk peaked at 42.3% at code 94, fell to 35% by code 112 and
   stopped from code 113. The search saw its first flip at code 113 and ended
   there with no clock. dcc_adj now divides by two inside itself, so each of
   its four lines (two trimmed on the master latch, two fixed on the slave)
   sees one timed edge per period whatever the bench duty, and an
   exclusive-NOR of the pairs rebuilds the clock. Rising edges pass through
   the fixed lines only, so the code still cannot move them.

Odd and even periods differed
   With both edges of one toggled line detected, odd and even periods
   differed by 110 ps, from unequal rising and falling delays in the
   divider, the line and the splitter. Each latch output now has its own
   line, and each line times a single edge direction.

Divider latches too slow and metastable
   The weak latch pmos took 222 ps to raise a loaded node at ss, so a
   separate copy flip-flop missed the 320 ps phase. Stronger latches let the
   master itself change on falling edges, and the copy went. The symmetric
   latches then found a metastable operating point and resolved 2 to 3 ns
   late, so one master transistor is 0.52 um against 0.42 um, which left
   0.05% of duty between odd and even periods at tt (8b8b3b2). The walks measure over
   two periods.

Code on the rising edge and a short MSB step
   The output gate took its input straight from a slow loaded node, which
   moved the rising edge by 7 ps over the codes at ss, so a sharpening
   inverter follows every loaded node. The 63 to 64 step was two thirds of a
   code step because the weak bit 6 buffer let its control line bounce with
   the line swing. Every code buffer is now sized to the switches it drives.

Averager start-up kick
   clk stands still for about 1 ns after the operating point, which moved
   avp - avn by about 200 mV within 3 ns and left the first walk codes 2 to
   4 mV off the model. The bench clock now rises at t = 0, the divider and
   the averagers start from .ic, each code is held four periods and read
   over the last two, and the fine walk runs from both ends toward the flip.
   The transistor run at the found code then agreed with the model within
   1.3 mV in all 19 dcc runs (8b8b3b2), and within 1.1 mV in those of the
   clean-clone ``.ci/run`` of eb1dc11.

DCC calibrated on a lighter clock path than the lane's
   The DCC model and the dcc bench hung one gate load on ckr and kept their
   own copies of the lane's wires, where the lane has ck_split, two latches
   and div2 on ckr. On the lane's loads code 68 gave clk 49.10% and clkb
   51.00% at tt (``make clocks`` on 5310dad), and in the lane the calibrated
   code left clk 1.5 points low. The duty path decks now instance the lane's clock_ffe
   level with the driver's tap buffers on the tap lines and the real DCC
   comparator strobed by ck78. The tt code moved from 67 to 71, and the
   lane's clk and clkb read 49.30 to 50.29% at every corner (``signoff
   run`` on 5310dad). A dcc run then cost 2.2 times the reduced deck's at
   the same 3 ps step limit, 625 transistors against 320, and the walks now
   run at 5 ps. With the fixed load unit of the next entry the tt code is
   65, and the lane's clk and clkb read 49.43 to 50.22% at every corner in
   the clean-clone ``.ci/run`` of eb1dc11, on a dcc deck of 633
   transistors.

Averagers' start in the trim walk
   The trim walk starts the averagers at 0 V and vdd, and on the real loads
   that start added 0.2 points to the step into code 1 at ss with a 50%
   clock (0.603%), fading over about ten codes. The first code is now held
   81 periods. The step into code 1 at ss then reads 0.478%, still over the
   plan's 0.45%, because the heavier loads put code 0 at 21.9% where the
   steps grow (``make trims`` on 5310dad, before the fixed load below).

   A fixed, always-on unit of the adjustable load on each of dcc_adj's four
   delay nodes (four minimum nmos switches and four minimum-width MOS
   capacitors a node) lifts code 0 at ss to 24.5%, clear of the pulses that
   ck_split shrinks. ``make trims-dcc`` (doc/runs/trims-dcc.txt, schematic)
   then reads a largest step at ss of 0.447% (into code 125) with a 50%
   clock, and the walk balances at codes 100, 70 and 40 with 40, 50 and 60%
   clocks at ss, 100, 65 and 31 at tt and 103, 61 and 21 at ff. The fixed
   load moves the balance about five codes down, and ff keeps
   -15.2/+16.0% of range at 50%. With a 40% clock at ss codes 0 to 11 stop
   clk, and with 60% codes 122 to 127.

Link model
----------

Lane eye read during the channel's settling
   The far end stands at the all-zero level until about 14 ns, and the lane's
   window opened at 17.2 ns, 8 UI after the first data. The channel's step is
   still some 150 mV short of its settled value 8 UI after an edge, so the
   ones of the first 30 UI of the window sat 40 to 60 mV low, and the tt
   eye read 332.9 mV against 370 mV from the model's steady PRBS7. The
   window now opens at 25.2 ns, after about 28 UI of data (the lane bench
   prints data_history_ui), and the lane sends 13 words. At tt the eye then
   read 349 mV and the model's height error fell from 11% to 6% (lane bench
   on ff20141, before the tree's clocking was reworked).

First word held from time zero
   The lane bench held its first PRBS word on d from time zero, so the tree
   sent the upper half of that word once before the first whole word, and
   the far end first moved 25.7 UI before the window at tt and 49.7 UI at
   ff (clean-clone run of b715b64). The model read its eye after three
   PRBS periods and could not see either start. The lane now sends a zero
   word first, as the logic does until drv_en rises, its window opens at
   33.6 ns, and the model forms its waveform from the same start.

False operating point of the step runs
   At ff, with KLU and bypass, the operating point of the driver, channel and
   tap lines settled with each final mux's local select inverters at 1.08 and
   0.64 V while their inputs stood at the rails, so the tap lines sat at
   0.89 V and the far end at 7 mV instead of -307 mV. Bypass then kept that
   state through the transient until the stepped line moved. The lane's
   abstol of 1 uA alone gave the same point, and the sparse solver without
   KLU, at its default tolerances, found the true point with every line at 0
   but not with a line at 1, and took 3.5 times the CPU. The step runs now
   find the all-zero point once under KLU without bypass and impose it as
   .ic on the driver's and tap lines' nodes in each step run, which then runs
   under the lane's options. A first try put .ic on every node, and the
   channel's inductors and T lines, shorts at DC, drew hundreds of amperes
   from the nine-digit differences, so the run stalled at 1.95 ns.

Fall responses from a rise-and-fall run
   Operating points with a line at 1 could not be trusted, so each tap was
   stepped up and, 21.5 ns later, back down, and the fall was taken as the
   far end less the rise's extrapolated remainder. The remainder's error
   differed from fall to fall, the tails no longer cancelled, and the
   model's PRBS7 waveform drifted 70 mV below zero at ss. Against the lane's
   own tap line edges, the rise alone with its mirror as the fall predicted
   the ss lane eye within 2.6% in height (ff20141), so each run now steps up
   only, and the settled value comes from Aitken's extrapolation of the last
   8 ns.

Tap line edges that depend on the data
   At ss the model's eye height was 19.2% above the lane's (338 against
   284 mV). Run on the lane's own tap line edges, the model came within 2.6%,
   so the difference lay in the edge times, which the timing run then took
   with the retimer's inputs held static. In the lane the odd-slot edges came
   at 576 and at 603 ps after clk rising, the later ones where the retimer's
   data reached the final mux after its select. After the clocking of the
   tree and retimer was reworked the error was 12.3%, and every edge still
   came at one of two times about 15 ps apart at ss: late when the mux input
   that the edge passes had changed since the mux last passed it, two slots
   before, since the input's stack node then still holds the old level. The
   timing run now carries PRBS7 through the clock path, tree, retimer and
   final muxes, and keeps each edge's offset by slot, direction and that
   history. The ss model then read 325.7 mV and 0.818 UI against the lane's
   301.9 mV and 0.794 UI, 7.9% and 3.0%, and the timing run cost 131 CPU s
   at ss against 26 s with static inputs (lane bench on ff20141).

Stop time written twice
   ngspice wrote the last time point of a step run twice, with values 0.6 uV
   apart, and the reader refused the file. bench/measure.py now drops a last
   row at the time of the row before it and still refuses any other time
   that does not increase.

Block runs kept their own wire estimates
   The step and timing runs carried copies of the lane level's wire
   estimates, so a wire slip in the lane level moved only the transistor
   lane, and the fault that should move a model row was caught because the
   model did not move. Every wire estimate between blocks now sits in a level
   that both include (taps, clock_ffe, tap_buffers), and the block runs
   instance those levels.

Model faults that stopped the model bench
   A polarity slip on the 22-unit txp slice (main true for main complement)
   left a large common-mode step with a small differential one, and the main
   step at tt did not settle as one exponential, so the model bench stopped.
   Swapping the 22-unit slice's select lines on both pads moved the all-zero
   level to the opposite polarity, and at ff the pre step then drifted
   about 0.24 mV/ns to the end of its run and stopped the bench too. A crash
   is no catch, so the fault is a slip that keeps the static levels: the
   8-unit slice's pre and post select lines swapped on both pads. The model
   bench on a patched copy completed and read 0.277, 0.249 and 0.243 UI at
   tt, ss and ff (``signoff sim`` of the model bench on 923ffda). That patch
   edited spice/driver.spice, which is generated, so the fault moved to the
   select map of bench/gen_driver.py (design review, R38), where the model
   bench on the patched copy read a closed eye at every corner in the fault
   check of the clean-clone ``.ci/run`` of eb1dc11.

A step tail read from the last 8 ns of a 25 ns run
   The model bench stopped at ff, 1.89 V and 105 C, where the pre-cursor
   step moved -0.65 then -1.05 mV over its last 8 ns, and at the kit's sf
   corner, where a tail read -1.37 then -1.69 mV (design review, R52). The
   same step decks run to 81 ns showed three causes. At 25 ns the main step
   was still about 24 mV (2%) short of its settled value. The near end's
   echoes reach the far end about 15 and 25 ns after the line's crossing and
   bend the tail there. ngspice moved the ff pre step by 0.54 mV between two
   time points at 24 ns with nothing driving it, which made the later of
   Aitken's two differences the larger. Beyond about 36 ns the tail is one
   exponential of 9.7 to 9.9 ns, the slowest skin section of the channel
   model. The step runs are now 55 ns long, and the tail from 25 ns is
   fitted by one or two exponentials, bounded and printed (README, Link
   model). On the schematic final mux the model's eye moved by at most
   0.85 mV and 0.015 UI against the old method on the same waveforms (model
   bench runs outside sign-off, not kept as records). ``make conditions``
   then ran the whole lane bench at ff, 1.89 V and 105 C and at sf, which
   met every row: 402.3 and 365.7 mV, 0.869 and 0.855 UI, the model within
   0.6%, the fit's remainder at most 0.36% of its step and its residual
   0.25% (doc/runs/conditions.txt). A step run takes 65 to 108 CPU s against
   about 32 s.

Jitter cut at five sigma
   The statistical eye cut random jitter at five sigma and wrapped the phase
   grid at the UI's ends, so a sharp crossing lost its tail while the width
   is read at 1e-12, about seven sigma. The kernel now reaches eight sigma
   with exact bin weights, and phases past the UI are worked out directly
   (tests/test_link.py, a Gaussian case of known width).

A stray last time point stopped the model at ff
   In the first clean-clone run on the lane's levels (923ffda) the model and lane
   benches stopped at ff with every line at 0 and at 1 no longer mirror
   images (a swing of 0.516 V against 0.611 V). The pre tap's step, 58 mV,
   has a slow tail, and ngspice's last time point landed 0.3 mV off the
   waveform, which made the two 4 ns differences of Aitken's formula equal,
   so the pre step extrapolated to 147 mV. The end of a step run is now read
   0.1 ns before its last point, and a tail that keeps more than 90% of its
   change from one 4 ns span to the next is refused rather than extrapolated.
   On the same files the pre step then read 58.3 mV and the swing 0.598 V.
   Aitken's extrapolation has since given way to a fitted tail (A step tail
   read from the last 8 ns of a 25 ns run).
   A run of the same deck with no line moving shows that the far end also
   moves about 13 mV on its own within 25 ns at ff, since the step runs start
   from the all-zero point found without bypass, and every step carries that
   drift. It was first left in, within the mirror check's 5%. A still run of
   the same deck is now subtracted from every step (design review, R35), and
   the still run's drift over the steps' span read -0.22, 0.00 and 0.01 mV
   at tt, ss and ff in the clean-clone ``.ci/run`` of eb1dc11.

Balancing the final mux's edges widened the lane's distortion
   The first run of the final mux bench read the even bit at 51.3% of the
   period while it was high and 48.4% while it was low at tt, and 52.1% and
   47.7% at ss, on the schematic. y falls 7 to 18 ps later after its clock
   edge than it rises, because the mux node m rises through two series pmos
   of 3 um. Widening the output nmos from 2 to 2.8 um balanced the block
   (49.5 to 50.1% at every corner on the schematic), but the lane on the
   extracted mux then read an eye width of 0.730 UI at ss against 0.836 and
   0.852 UI at tt against 0.870 (lane bench on 628217e). At the far end the rising crossings came
   on average about 35 ps after the falling ones at ss, against 4.5 ps
   before, and about 11 ps against -9.2 ps at tt. The first two figures
   were read from those runs' far-end records with a later window start
   than the lane's, by a script that was not kept; the others are
   crossing_skew_ps, which the lane bench now prints, on the earlier
   runs' records. The tap splitters and the driver add a skew of their own,
   which the mux's unequal edges had offset. The
   output nmos went back to 2 um, and the block alone meets bit_balance with
   47.54 and 52.38% at ss on its extraction (final_mux sign-off run of the
   clean-clone ``.ci/run`` of eb1dc11). The driver's own distortion is
   the P/N skew that stands in signoff/pending.

A fixed rail left the output nmos source open
   When the output nmos went back from 2.8 to 2 um, the layout script still
   ran its vss strap down from the 2.8 um device's edge, so the strap no
   longer reached the source of the 2 um device. LVS found one nfet source
   off vss, and the bit balance bench found y standing still. The rails and
   the source straps are now placed from the widths of the devices that the
   script draws.

A bench clock driver moved the bit balance
   The final mux bench drives clk and clkb through inverters of ck_split's
   output size, which rise slower than they fall. With complementary sources
   and only clk corrected to 50%, clkb sat at 48.3% at tt and the even bit
   while a was high at 53.5%, a figure of the bench rather than of the
   block. Each pin now gets its own source duty, corrected by secant steps
   in at most four passes, and the final run must hold both pins within
   0.05 points of 50%.

FFE training
------------

Sign-sign LMS dithered off the best setting
   A sign-sign LMS of the pre and post taps on the model's far-end PRBS7
   at tt, with the error taken against the mean level over 254 bits a step,
   raised Npost past the best setting and then dithered between (1, 12) and
   (1, 13). Their PRBS7 eye heights were 363 and 361 mV, against 385 mV at
   (0, 13), 5.7% lower (a script on the block runs of the clean-clone run of
   b715b64, not kept). The sign of the error follows all the ISI that the
   three taps leave, which through 14 dB is far from zero at the best eye.
   The training now searches on the statistical eye height at 1e-12
   itself, one unit a request, and keeps a move only while the eye grows.

Tap selects as a rule failed setup
   The first tap_selects worked the slice map out as a rule of six stages,
   one a slice. It was small (12,390 um2 of tx_logic at tt in a yosys and
   abc trial, against 9,150 um2 before training), but the routed logic had
   -6.36 ns of setup slack at the slow corner from the coefficient
   registers to sel, and the bus setup grew to 12.92 ns because the update
   rules hung off bus_wdata. tap_selects is now a table of the
   180 formable settings, generated from the slice map, and ffe_update
   works out every outcome from the registered counts, so the bus data
   only selects among them. The setup slack is 0.39 ns and the area
   13,900 um2.

Ten settings within the limits had no slice map
   Each side tap from 0 to 18 with a sum of at most 18 gives 190 settings,
   but ten of them, (4, 7) to (7, 7), have no slice map: with both counts
   under 8 the 8-unit slice stays on main, and the other side slices hold
   only 10 units. A step into one of them is refused as a step past a limit
   (maximum on an increment, minimum on a decrement).

Logic flow
----------

Hold repair on the user inputs
   The first constraints gave the user word, the bus and the reset release a
   minimum input delay of 0 from the ck78 port. The registers see ck78 about
   0.9 ns later through the clock tree, so timing repair inserted chains of
   delay cells on those inputs (387 timing repair buffers in all, with the
   port buffers) and the longest of them set the worst setup slack at 0.96 ns.
   Those inputs come from registers on the user's own ck78 tree, so they now
   count from this block's mean ck78 arrival, and the constraints are read
   again once the tree is built. The flow then inserted 273 repair buffers
   and the worst setup slack rose to 1.33 ns (both runs of the stock flow at
   its slow and fast corners, 8 threads, outside sign-off, on 0d6192f).

The DCC decision and the zcal select stopped at the lane's edge
   The lane subcircuit kept the DCC comparator's output inside, on its wire
   estimate, and the logic gave zsel without the complement that the zcal
   level's cal_sel also takes. Neither loop could have been closed at the
   level above the lane. No run showed it, because the benches close both
   loops on the calibration model and drive the selects themselves. dcc_cmp
   is now a port of lane, and the logic drives zselb.

d's window at the tree's sampling rule
   The first window put d's latest arrival at 1.65 ns after the ck156 port's
   rising edge, so that d would lie 25% of its word from the latches'
   closing edge at every corner, as the tree's own stage boundaries do. The
   routed logic reached d's pins 1.60 ns after the port at the slow corner
   (0.56 ns of clock tree, 0.81 ns in its dfrtp_1 flop and 0.24 ns in the
   output buffer) against 1.45 ns required with the setup uncertainty, a
   slack of -0.15 ns (stock flow outside sign-off, 3f20df5). Larger flops
   are slower into the same load. The window now ends at 2.5 ns, 0.46 ns
   ahead of the 16:8 latch's capture limit of 2.956 ns at ss
   (doc/runs/tree.txt). The flow meets it with d's latest arrival at
   1.91 ns at slow, and its worst setup slack of 0.39 ns lies on d[7]
   itself (flow bench of the clean-clone ``.ci/run`` of 795f5a4).

Synchroniser flops found by cell name
   The constraints first picked the reset synchronisers' first flops by the
   cell names reset78.first* and reset156.first*, which also matched the tie
   cells that synthesis names after them, and the flow stopped at the clock
   tree with four cells found. The constraints now name the flops' RESET_B
   pins and stop unless exactly two are found.

Comparator inputs left unconstrained
   A full false path from cmp_zcal and cmp_dcc left the D pins of their
   first synchroniser flops as unconstrained endpoints, which the flow bench
   now fails. The inputs carry a 2 ns input delay against ck78 and only
   their hold check is false.

Bus writes lost in the synchronisers' two edges
   The logic now leaves reset two ck78 edges after rst_n rises, and the
   testbenches' first bus writes, made at the first falling edge after the
   release, were dropped: the stuck_low case kept the reset interval of 10
   and the override cases the reset codes (logic bench, 57 failed checks in
   four cases). The testbench harness waits for those two edges, as the
   datasheet tells a user to.

Set-up and runners
------------------

The system's Python refused the packages
   ``make setup`` ran pip on the system's python3, which refuses a plain
   install as an externally managed environment (PEP 668), so the project
   could not be set up on the machine's own Python. ``make setup`` now
   builds a virtual environment in build/venv from /usr/bin/python3 with
   every package of requirements.txt pinned, and builds it anew when the
   pins change. In a clean clone with PATH=/usr/bin:/bin and an empty HOME,
   ``make setup pytest`` built it from Python 3.13.5 and the short tests
   passed (698 tests, 244 s).

A short test copied too little of the project
   The test of the planted logic fault copies rtl/, bench/ and tests/faults/
   only. Once bench/logic_run.py imported its exit-status helper from
   bench/kit.py, which reads signoff/lane.limits.toml as it is imported,
   that copy could not import it. The helper lives alone in bench/child.py
   now, which needs no project file.

A wall-clock limit in a short test
   tests/test_flow.py gave its small OpenROAD session at most 120 s of wall
   time, so a loaded machine could fail it with no fault, and a lane killed
   by the kernel for memory printed 'see lane.log' over an empty log. The
   session now ends by the script's own exit, and the test fails on a
   non-zero exit or a missing last line. The runners name the signal that
   killed ngspice, iverilog, vvp, make or a crossing's bench.

Lanes killed for memory under the sign-off
   In the first clean-clone ``.ci/run`` of 5632987 the kernel killed the
   lane's ngspice at tt and at one more corner (1.55 GB each), eight minutes
   into the benches, and the runner reported "ngspice was killed by signal 9
   (SIGKILL)". Each kit ngspice run holds about 0.55 GB. The lane and model
   benches ran their timing run and five step runs side by side, the step
   runs now 55 ns long and so alive twice as long, beside three lanes, the
   flow and the driver bench's three side-by-side runs. Under the sign-off
   the driver bench now holds one ngspice run at once (signoff/lane.toml)
   and the lane and model benches three (bench/lane.py). With four, the
   clean-clone run of eb1dc11 passed with a peak of 21.3 of the machine's
   23.5 GB, too little margin, so the head after it takes three. Its decks
   are those of eb1dc11, so only its CPU and time can differ.

Model bench past its minutes at three runs
   With the lane and model benches held to three ngspice runs at once, the
   clean-clone ``.ci/run`` of b715b64 peaked at 17.8 GB, but the model bench
   at ss had not finished after its 15 minutes and the sign-off stopped it,
   so model_eye_height and model_eye_width had no value at ss. The model
   bench now has 30 minutes, as the lane bench has. No full run was made
   after this change.

