* Whalock counter: the count from each release to terminal count, at every N

.include $ROOT/spice/counter.spice

.param n = 10
.param period = {1 / (n * 50e6)}
.param edge = 60p
.param first = 3n

* N's bits, read by the counter through the kit buffer as from the logic
.param bit0 = {n - 2 * floor(n / 2)}
.param bit1 = {floor(n / 2) - 2 * floor(n / 4)}
.param bit2 = {floor(n / 4) - 2 * floor(n / 8)}
.param bit3 = {floor(n / 8)}

vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

vn0 n0_in 0 {bit0 * vdd}
vn1 n1_in 0 {bit1 * vdd}
vn2 n2_in 0 {bit2 * vdd}
vn3 n3_in 0 {bit3 * vdd}
xn0 n0_in 0 0 vdd_driver vdd_driver n0 sky130_fd_sc_hd__buf_2
xn1 n1_in 0 0 vdd_driver vdd_driver n1 sky130_fd_sc_hd__buf_2
xn2 n2_in 0 0 vdd_driver vdd_driver n2 sky130_fd_sc_hd__buf_2
xn3 n3_in 0 0 vdd_driver vdd_driver n3 sky130_fd_sc_hd__buf_2

* The clock is two inv_1 in a row, so that the second evens out the first one's unequal rise and
* fall. The capacitors stand for the other loads on r4.
vclock drive 0 pulse(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period} {3 * n - 1})
xclock1 drive 0 0 vdd_driver vdd_driver driven sky130_fd_sc_hd__inv_1
cdriven driven 0 22f
xclock2 driven 0 0 vdd_driver vdd_driver clk sky130_fd_sc_hd__inv_1
cclk clk 0 12f

* Three frames as the loop leaves them, each preloaded 0.3 of a cycle into the low phase after
* terminal count. The first is released with the clock low before its first rise, the second a
* quarter cycle after an injected edge rose, and the third after the clock has also fallen again,
* as after a park. The load reaches the counter through the kit buffer, as from the select.
.param end1 = {first + (n - 1.2) * period}
.param end2 = {first + (2 * n - 1.2) * period}
.param end3 = {first + (3 * n - 1.2) * period}
.param release1 = {first - 0.25 * period}
.param release2 = {first + (n - 0.75) * period}
.param release3 = {first + (2 * n - 0.25) * period}
vload load_in 0 pwl(0 {vdd} {release1} {vdd} {release1 + edge} 0 {end1} 0 {end1 + edge} {vdd}
+ {release2} {vdd} {release2 + edge} 0 {end2} 0 {end2 + edge} {vdd}
+ {release3} {vdd} {release3 + edge} 0 {end3} 0 {end3 + edge} {vdd})
xload load_in 0 0 vdd_driver vdd_driver load sky130_fd_sc_hd__buf_2

xdut clk n0 n1 n2 n3 load tc vdd 0 counter

* the select's latch and window gate on tc
xtc1 tc 0 0 vdd_driver vdd_driver tc_load1 sky130_fd_sc_hd__inv_1
xtc2 tc 0 0 vdd_driver vdd_driver tc_load2 sky130_fd_sc_hd__inv_1

.option method=trap klu reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 50 steps a clock cycle, to a cycle past the last preload; benches/counter.py counts the clock
* rises from each release to the rise of tc. The deck's own n needs no second parse.
foreach n 10 11 12 13 14 15
  if $n > 10
    alterparam n = $n
    reset
  end
  let period = 1 / ($n * 50e6)
  let step = period / 50
  let stop = 3e-9 + (3 * $n - 0.2) * period
  save v(clk) v(load) v(tc)
  tran $&step $&stop 0 $&step
  wrdata counter_n{$n}.txt v(clk) v(load) v(tc)
end
.endc
.end
