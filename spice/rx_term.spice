* bench receiver termination
.subckt rx_term p n
rterm p n 100 $ matches the 100 ohm differential cable
.ends rx_term
