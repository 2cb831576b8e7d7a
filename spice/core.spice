* whalock_core: the analog MDLL, every block on transistors

.subckt whalock_core ref_in clk_out ref_clk fast inwin early pairwin vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4
+ n0 n1 n2 n3 bias_en pump_en preset park out_en vdd vss

* reference path
xref    ref_in refb ref_clk vdd vss ref_buffer
xtrim   refb ref_t t0 t1 t2 t3 t4 vdd vss trim_delay

* ring, bands, dummy mux and vtoi
xring   refb sel selb vctrl bias_en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd vss ring

* phase loop: one reference edge and one natural edge a frame. The feedback carries a copy of
* trim_delay at code 0 so that the two paths match and the trim code sits mid-range.
xgate   ref_t selb refg vdd vss ref_gate
xmatch  last lastd vss vss vss vss vss vdd vss trim_delay
xpfd    refg lastd pump_en up upb dn dnb vdd vss pfd
xpump   up upb dn dnb icp pump_en preset vctrl vdd vss charge_pump
xcap    vctrl vss loop_cap

* divider and injection
xcount  r4 n0 n1 n2 n3 sel tc vdd vss counter
xselect tc refb r4 park sel selb win vdd vss select
xlast   r4 win last vdd vss last_gate

* detectors for the logic
xwindow refg lastd selb r0 d0 fast inwin pairwin vdd vss lock_window
xeldet  r0 d0 sel early vdd vss eldet

* output (out_en stays open until out_buffer has its enable input)
xout    r2 clk_out vdd vss out_buffer
.ends whalock_core
