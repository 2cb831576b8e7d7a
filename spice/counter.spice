* counter: ripple down-counter from 13 that raises tc after N - 1 clock rises

.subckt counter clk n0 n1 n2 n3 load tc vdd vss

* clock and preload buffers
xclkb   clk   clkb  vdd vss select_inv
xclk    clkb  ck    vdd vss select_mid
xloadb  load  loadb vdd vss select_inv
xload   loadb pre   vdd vss select_mid

* count down from 13 (1101)
xbit0   qb0 ck pre q0 qb0 vdd vss tspc_dffs
xbit1   qb1 q0 pre q1 qb1 vdd vss tspc_dffr
xbit2   qb2 q1 pre q2 qb2 vdd vss tspc_dffs
xbit3   qb3 q2 pre q3 qb3 vdd vss tspc_dffs

* count equals 15 - N
xmatch0 q0 qb0 n0 m0 vdd vss select_mux2
xmatch1 q1 qb1 n1 m1 vdd vss select_mux2
xmatch2 q2 qb2 n2 m2 vdd vss select_mux2
xmatch3 q3 qb3 n3 m3 vdd vss select_mux2
xlow    m0 m1 h01 vdd vss select_nand2
xhigh   m2 m3 h23 vdd vss select_nand2

* terminal count, held until the next preload
xnext   h01 h23 tcb next vdd vss select_oai21
xtc     next ck pre tc tcb vdd vss tspc_dffr
.ends counter
