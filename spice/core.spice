* whalock_core: the analog MDLL, every block on transistors

.subckt whalock_core ref_in clk_out ref_clk fast inwin early pairwin vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4
+ g0 g1 g2 g3 n0 n1 n2 n3 bias_en pump_en preset park out_en vdd vss

* reference path: the select decides on refb, the ring mux and the PFD see refd
xref    ref_in refb ref_clk vdd vss ref_buffer

* The delay from refb to refd is two copies of a ring stage, each with its own band bank, and
* ref_delay's two inverters. A late ring that is still injected leaves the ring a pulse as long
* as this delay, and the ring carries no pulse much shorter than two of its stages, so the delay
* follows the ring's stage across corners, bands and vctrl instead of the gates'.
xtrack1 refb track1 vbp vbn vdd vss csinv
xbank1  track1 b0 b1 b2 b3 vdd vss cap_bank
xtrack2 track1 track2 vbp vbn vdd vss csinv
xbank2  track2 b0 b1 b2 b3 vdd vss cap_bank
xdelay  track2 refd vdd vss ref_delay
xtrim   refd ref_t t0 t1 t2 t3 t4 vdd vss trim_delay

* ring, bands, dummy mux and vtoi
xring   refd sel selb vctrl bias_en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd vss ring

* phase loop: one reference edge and one natural edge a frame. The feedback carries a copy of
* trim_delay so that both PFD inputs see the same kind of delay and flip-flop.
* Two inverters on the PFD's reference side and the feedback copy at code 30 put eldet's null near
* code 16 at every corner. With the mux's reference branch as fast as its ring branch, the offset
* left is that of the gates, which scale with the corner as the trim's step does.
xskew1  ref_t skew1 vdd vss select_inv
xskew2  skew1 ref_s vdd vss select_inv
xgate   ref_s selb pump_en refg pfd_en vdd vss ref_gate
xmatch  last lastd vss vdd vdd vdd vdd vdd vss trim_delay
xpfd    refg lastd pfd_en up upb dn dnb vdd vss pfd
xpump   up upb dn dnb icp pump_en preset g0 g1 g2 g3 vctrl vdd vss charge_pump
xcap    vctrl vss loop_cap

* divider and injection
xcount  r4 n0 n1 n2 n3 sel tc vdd vss counter
xselect tc refb refd r4 park sel selb win vdd vss select
xlast   r4 win last vdd vss last_gate

* detectors for the logic
xwindow refg lastd selb r0 d0 fast inwin pairwin vdd vss lock_window
xeldet  r0 d0 sel early vdd vss eldet

* output
xout    r2 clk_out out_en vdd vss out_buffer
.ends whalock_core
