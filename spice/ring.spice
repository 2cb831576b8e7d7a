* Whalock ring oscillator core: mux, four starved stages, band banks, dummy load and bias

.subckt ring ref sel selb vctrl en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd vss

* ring
xmux r4 ref sel selb r0 vbp vbn vdd vss ring_mux
xstage1 r0 r1 vbp vbn vdd vss csinv
xstage2 r1 r2 vbp vbn vdd vss csinv
xstage3 r2 r3 vbp vbn vdd vss csinv
xstage4 r3 r4 vbp vbn vdd vss csinv

* band banks
xbank0 r0 b0 b1 b2 b3 vdd vss cap_bank
xbank1 r1 b0 b1 b2 b3 vdd vss cap_bank
xbank2 r2 b0 b1 b2 b3 vdd vss cap_bank
xbank3 r3 b0 b1 b2 b3 vdd vss cap_bank
xbank4 r4 b0 b1 b2 b3 vdd vss cap_bank

* dummy mux and the stage it drives, a copy of the load on r0
xdummy r4 d0 vbp vbn vdd vss dummy_mux
xbankd d0 b0 b1 b2 b3 vdd vss cap_bank
xstaged d0 d1 vbp vbn vdd vss csinv

* d1 is left open and carries only the wire load inside csinv

* bias
xbias vctrl en vbp vbn icp vdd vss vtoi

* Wiring between the drawn cells, which sign-off does not extract because it extracts the leaves
* alone: each net's wire capacitance in the assembled layout (make layout, whalock_ring.cap.spice)
cwire_r0 r0 vss 0.47f
cwire_r1 r1 vss 0.55f
cwire_r2 r2 vss 3.42f
cwire_r3 r3 vss 0.55f
cwire_r4 r4 vss 5.57f
cwire_d0 d0 vss 0.46f
cwire_vbp vbp vss 21.40f
cwire_vbn vbn vss 22.22f

.ends ring
