* select: event-driven switch of the ring mux between the ring and the reference

.subckt select tc ref ring park sel selb win vdd vss

xlatch  tc ref ring park sel selb vdd vss select_latch

* window from tc to the launch
xwinb   tc sel winb vdd vss select_nor2
xwin    winb  win   vdd vss select_inv
.ends select
