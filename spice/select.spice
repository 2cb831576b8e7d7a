* select: event-driven switch of the ring mux between the ring and the reference

.subckt select tc early ref ring park sel selb win vdd vss

* The switch to the reference is armed by the early ref, which leads ref by the reference path's
* delay (two ring-stage copies and ref_delay). A ring that falls after the early edge is not
* injected, so the frame misses cleanly instead of leaving the ring a pulse too short to carry.
xlatch  tc ref ring park early sel selb vdd vss select_latch

* window from tc to the launch
xwinb   tc sel winb vdd vss select_nor2
xwin    winb  win   vdd vss select_inv
.ends select
