v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degenerated V-to-I converter and ring bias} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=en}
C {opin.sym} -250 -340 0 0 {name=p3 lab=vbp}
C {opin.sym} -250 -320 0 0 {name=p4 lab=vbn}
C {iopin.sym} -250 -300 0 0 {name=p5 lab=icp}
C {iopin.sym} -250 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -260 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 300 0 0 {name=l1 lab=en}
C {lab_pin.sym} -380 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -380 270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 330 0 0 {name=l4 lab=enb}
T {en inverter for M11} -340 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 400 0 0 {name=l5 lab=en}
C {lab_pin.sym} -380 400 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -380 370 0 0 {name=l7 lab=enb}
C {lab_pin.sym} -380 430 0 0 {name=l8 lab=vss}
T {en inverter for M11} -340 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M4 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=tune_s}
T {long L, matching} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 100 0 0 {name=R1 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=tune_s}
C {lab_pin.sym} 20 130 0 0 {name=l14 lab=tune_r}
C {lab_pin.sym} 0 100 0 0 {name=l15 lab=vss}
T {sets the tuning slope} 60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=en}
C {lab_pin.sym} 20 200 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=tune_r}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
T {below R1, keeps headroom} 60 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=floor_s}
T {follower on en, off with it} 360 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 100 0 0 {name=R2 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l24 lab=floor_s}
C {lab_pin.sym} 320 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l26 lab=vss}
T {floor current, sets the tuning intercept} 360 90 0 0 0.25 0.25 {}
T {M6 is wide so gate_p stays high enough for M4 to stay saturated at vctrl = 1.2 V.} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M6 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l27 lab=gate_p}
C {lab_pin.sym} 20 -300 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l30 lab=gate_p}
T {low vgs, M4 headroom} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M7 L=0.35 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l31 lab=gate_p}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 620 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l34 lab=vbn}
T {4x M6, drives vbn fast} 660 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M8 L=0.3 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=vss}
T {vbn, 1:3.6 to the starve nfets} 660 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M9 L=0.6 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=icp}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=vss}
T {icp at the bottom of the window: a small share of the ring current, long L} 960 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M12 L=0.3 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=vss}
T {2x M8, drives vbp fast} 1260 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M14 L=0.35 W=22.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1220 -300 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l50 lab=vbp}
T {vbp, 1:1.8 to the starve pfets} 1260 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l51 lab=en}
C {lab_pin.sym} 320 -300 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 320 -330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l54 lab=vbp}
T {parks vbp at vdd} 360 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l55 lab=en}
C {lab_pin.sym} 320 -400 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 320 -430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=l58 lab=gate_p}
T {parks gate_p at vdd} 360 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 920 300 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 920 330 0 0 {name=l62 lab=vss}
T {parks vbn at vss} 960 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M15 L=0.5 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 1520 0 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=icp}
C {lab_pin.sym} 1520 30 0 0 {name=l66 lab=steep_s}
T {thick oxide for its high Vt: square-law icp from about 0.8 V, which makes up for the ring's flattening; W sets icp at the top of the window} 1560 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1520 200 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1520 170 0 0 {name=l69 lab=steep_s}
C {lab_pin.sym} 1520 230 0 0 {name=l70 lab=vss}
T {off with en, wide so it adds little degeneration} 1560 190 0 0 0.25 0.25 {}
C {capa.sym} -200 600 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 570 0 0 {name=lw1 lab=vbp}
C {lab_pin.sym} -200 630 0 0 {name=lw2 lab=vss}
T {wire load estimate, vbp} -170 590 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=lw3 lab=vbn}
C {lab_pin.sym} 0 630 0 0 {name=lw4 lab=vss}
T {wire load estimate, vbn} 30 590 0 0 0.25 0.25 {}
C {capa.sym} 200 600 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=lw5 lab=icp}
C {lab_pin.sym} 200 630 0 0 {name=lw6 lab=vss}
T {wire load estimate, icp} 230 590 0 0 0.25 0.25 {}
