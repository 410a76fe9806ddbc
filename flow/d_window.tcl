# the window in which d changes at the logic's pins, in ns after the rising edge of ck156
# at its port. tree16's input latches close on the falling edge, 3.2 ns after it, plus
# one ck_rx delay, and at ss take a d that settles up to 55 ps after that falling edge
# (ck_rx 132 ps, latch setup 77 ps); the latest arrival keeps 0.7 ns of that
set d_latest_ns 2.5
set d_earliest_ns 0.3
