Design failures
===============

Each failure met during design, with its cause and the fix. Figures come from
the schematic runs named in each entry.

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
   skin ladder in the middle of the section, give 0.022 dB
   (tests/test_channel.py).

Timing run saved every node
   The first 100 ns transient of the ladder grew past 2.2 GB because every
   node was saved. Decks now save only the vectors they read.

Pulse peak time wandered
   Taking the peak time from the largest sample moved it by 10 to 16 ps on
   the flat top of the dispersed pulse. The peak time is now the middle of
   the span above 90% of the peak.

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
   the data near mid-bit (bench/tree_tb.py at tt: 28% and 39%).

Duty error on ck625
   Unequal rising and falling delays in div2 (180 against 229 ps) spread the
   even and odd transitions by about 100 ps. Skewed P/N ratios in the q chain
   fixed it.

Deselected input glitching through a mux
   With two inverters after the latch pass gate, the latch clock-to-output
   delay equalled the mux select delay (-36 ps at the 16:8 stage). lat now
   has three output stages, mux2 wider PMOS, and the last retimer stage is
   kept small (bench/tree_tb.py at tt: 28 ps or more at every stage).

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
   nodes (bench/trim_dcc.py at tt: largest step 0.32%).

Mid-code off 50%
   The set and reset paths are not symmetric, so code 64 missed 50%. The
   replica line is tied at code 79.

Driver
------

Slow tap lines
   With 40 select inputs and 100 fF of wire, the first tap_split gave about
   160 ps edges and 75 to 90 ps of true to complement skew. Larger output
   stages and smaller select data devices brought it to 42 to 53 ps and
   under 3.5 ps on its own bench.

Select output rise and fall mismatch
   Three series PMOS groups in seg_sel gave about 50 ps between rising and
   falling delay. Wider static PMOS and a skewed output inverter bring it
   within 5 ps.

Slow pad edges (open)
   When a branch turns off, the node between its data switch and its poly
   stays at the old rail. It carries about 90 fF of trim-switch junction and
   poly end capacitance and discharges through 2 kohm into the pad, a time
   constant of 150 to 180 ps, so the pad edges take 168 ps from 20 to 80%
   (bench/driver_tb.py at tt). Smaller trim switches, sized to each leg's
   share, are the next step. Listed as a miss in tests/test_driver.py.

Tap misalignment (open)
   The three select inputs sit at different places in the seg_sel PMOS
   chain, so pre, main and post reach the segments 88 ps apart. A symmetric
   select is the next step. Listed as a miss in tests/test_driver.py.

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

Lane run too slow (open)
   The schematic lane holds about 5,000 kit transistors, 3,400 of them in
   the driver's 80 segments, and each costs a full model evaluation at every
   Newton iteration. With KLU, Gear and a 20 ps step limit the lane at tt
   still had not finished 81 ns of simulated time after 50 CPU minutes, when
   the bench's 3000 s limit stopped it (signoff sim at tt). The plan budgets
   6 minutes. A lighter seg_sel and predriver (24 and 4 transistors a
   segment now) and a shorter start-up are the next steps.
