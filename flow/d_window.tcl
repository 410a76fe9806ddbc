# the window in which d changes at the logic's pins, in ns after the rising edge of ck156
# at its port. tree16's input latches take d while ck156 is high and close one ck_rx
# delay after its falling edge. At ss ck156 is high for 3.16 ns, ck_rx takes 148 ps and
# the latch needs 96 ps of setup, so d must settle by 2.92 ns; the latest arrival keeps
# 0.42 ns of that (bench/tree_tb.py --capture ss)
set d_latest_ns 2.5
set d_earliest_ns 0.3
