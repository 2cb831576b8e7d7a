* Whalock drawn ring: fastest band at the top of the control window, with the ring's next stages as loads

.include $ROOT/spice/ring.spice
.include $ROOT/spice/select.spice

* The cells around the drawn ones come straight from their schematic netlists. Listed in the
* configuration, each would need a layout of its own before the row could pass.
.include $ROOT/build/netlist/vtoi.spice
.include $ROOT/build/netlist/charge_pump.spice
.include $ROOT/build/netlist/loop_cap.spice
.include $ROOT/build/netlist/select_latch.spice
.include $ROOT/build/netlist/select_nor2.spice
.include $ROOT/build/netlist/select_inv.spice
.include $ROOT/build/netlist/last_gate.spice
.include $ROOT/build/netlist/eldet.spice
.include $ROOT/build/netlist/lock_window.spice
.include $ROOT/build/netlist/out_buffer.spice

* supplies, the ring on its own
vring vdd_ring 0 {vdd}
vlogic vdd 0 {vdd}

* logic levels through the kit buffer
vsel_in sel_in 0 0
vselb_in selb_in 0 {vdd}
vref_in ref_in 0 {vdd}
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
vb0_in b0_in 0 0
vb1_in b1_in 0 0
vb2_in b2_in 0 0
vb3_in b3_in 0 0
xbuf_sel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbuf_selb selb_in 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbuf_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* vctrl at the top of its window on the loop capacitor, with the idle pump on vctrl and icp
vvctrl vctrl_in 0 1.2
rvctrl vctrl_in vctrl 200
xloop vctrl 0 loop_cap
xpump low high low high icp high low high high low low vctrl vdd 0 charge_pump

xring ref sel selb vctrl high b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd_ring 0 ring

* next stages: counter clock inverter, select and last_gate on r4, out_buffer on r2,
* eldet and lock_window on r0 and d0
xcount r4 count_clock vdd 0 select_inv
xselect low ref ref r4 low sel_load selb_load win_load vdd 0 select
xlast r4 low last vdd 0 last_gate
xout r2 clk_out high vdd 0 out_buffer
cclock clk_out 0 150f
xeldet r0 d0 low early vdd 0 eldet
* lock_window is held disarmed. Its input inverters still switch with r0 and d0 as in the core, so
* f moves by only 0.01% at tt, and the idle detector keeps the run a fifth shorter.
xwindow low low low r0 d0 fast inwin pairwin vdd 0 lock_window

* The ring's only DC solution is mid-rail, where the plain operating point at ff_cold fails every
* stepping, so the ring starts with one edge in flight.
.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)={vdd}
.nodeset v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)={vdd}
.option reltol=1e-3 klu

.csparam half = {vdd/2}

.control
set num_threads=1

* An extracted ring runs at 0.45 to 0.8 of its schematic, so the run holds the three cycles after
* the first rise down to about 350 MHz.
tran 15p 15n 0 15p
meas tran ring_op find i(vring) at=0
meas tran logic_op find i(vlogic) at=0
meas tran high_first when v(r4)=$&half rise=2
meas tran high_last when v(r4)=$&half rise=5
let op_supply_ma = -(ring_op + logic_op) * 1e3
let f_high_mhz = 3 / (high_last - high_first) / 1e6
print op_supply_ma f_high_mhz
.endc
.end
