v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tristate phase-frequency detector} 0 -500 0 0 0.4 0.4 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -900 -380 0 0 {name=p2 lab=fb}
C {ipin.sym} -900 -360 0 0 {name=p3 lab=en}
C {opin.sym} -900 -340 0 0 {name=p4 lab=up}
C {opin.sym} -900 -320 0 0 {name=p5 lab=upb}
C {opin.sym} -900 -300 0 0 {name=p6 lab=dn}
C {opin.sym} -900 -280 0 0 {name=p7 lab=dnb}
C {iopin.sym} -900 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p9 lab=vss}
T {upb leads up and dn leads dnb, so each vctrl switch in the pump closes before its dump switch opens} 0 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=ref_stack}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=ref_x}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=ref_stack}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=ref_x}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l13 lab=ref_y}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=ref_x}
C {lab_pin.sym} 220 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=ref_y}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=ref_foot}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l21 lab=ref_foot}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=ref_x}
C {lab_pin.sym} 220 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=vss}
C {capa.sym} 200 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 -30 0 1 {name=l25 lab=ref_y}
C {lab_pin.sym} 200 30 0 1 {name=l26 lab=vss}
T {wire load estimate} 230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=ref_a}
C {lab_pin.sym} 380 -300 0 0 {name=l28 lab=ref_y}
C {lab_pin.sym} 420 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l31 lab=ref_a}
C {lab_pin.sym} 380 -200 0 0 {name=l32 lab=ref_y}
C {lab_pin.sym} 420 -170 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=upb}
C {lab_pin.sym} 580 -300 0 0 {name=l36 lab=ref_a}
C {lab_pin.sym} 620 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l38 lab=vdd}
T {drives the pump switch} 660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l39 lab=upb}
C {lab_pin.sym} 580 -200 0 0 {name=l40 lab=ref_a}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l43 lab=up}
C {lab_pin.sym} 780 -300 0 0 {name=l44 lab=upb}
C {lab_pin.sym} 820 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l46 lab=vdd}
T {drives the dump switch} 860 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l47 lab=up}
C {lab_pin.sym} 780 -200 0 0 {name=l48 lab=upb}
C {lab_pin.sym} 820 -170 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l51 lab=fb_stack}
C {lab_pin.sym} 980 -300 0 0 {name=l52 lab=reset}
C {lab_pin.sym} 1020 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l55 lab=fb_x}
C {lab_pin.sym} 980 -200 0 0 {name=l56 lab=fb}
C {lab_pin.sym} 1020 -230 0 1 {name=l57 lab=fb_stack}
C {lab_pin.sym} 1020 -200 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l59 lab=fb_x}
C {lab_pin.sym} 980 -100 0 0 {name=l60 lab=reset}
C {lab_pin.sym} 1020 -70 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l63 lab=fb_y}
C {lab_pin.sym} 1180 -300 0 0 {name=l64 lab=fb_x}
C {lab_pin.sym} 1220 -330 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l67 lab=fb_y}
C {lab_pin.sym} 1180 -200 0 0 {name=l68 lab=fb}
C {lab_pin.sym} 1220 -170 0 1 {name=l69 lab=fb_foot}
C {lab_pin.sym} 1220 -200 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l71 lab=fb_foot}
C {lab_pin.sym} 1180 -100 0 0 {name=l72 lab=fb_x}
C {lab_pin.sym} 1220 -70 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l74 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -30 0 1 {name=l75 lab=fb_y}
C {lab_pin.sym} 1200 30 0 1 {name=l76 lab=vss}
T {wire load estimate} 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l77 lab=fb_a}
C {lab_pin.sym} 1380 -300 0 0 {name=l78 lab=fb_y}
C {lab_pin.sym} 1420 -330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l81 lab=fb_a}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 lab=fb_y}
C {lab_pin.sym} 1420 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l85 lab=fb_b}
C {lab_pin.sym} 1480 -300 0 0 {name=l86 lab=fb_a}
C {lab_pin.sym} 1520 -330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l88 lab=vdd}
T {extra stage, dn leads dnb} 1560 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l89 lab=fb_b}
C {lab_pin.sym} 1480 -200 0 0 {name=l90 lab=fb_a}
C {lab_pin.sym} 1520 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l93 lab=dn}
C {lab_pin.sym} 1580 -300 0 0 {name=l94 lab=fb_b}
C {lab_pin.sym} 1620 -330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l96 lab=vdd}
T {drives the pump switch} 1660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l97 lab=dn}
C {lab_pin.sym} 1580 -200 0 0 {name=l98 lab=fb_b}
C {lab_pin.sym} 1620 -170 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l101 lab=dnb}
C {lab_pin.sym} 1780 -300 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 1820 -330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=l104 lab=vdd}
T {drives the dump switch} 1860 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l105 lab=dnb}
C {lab_pin.sym} 1780 -200 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 1820 -170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l109 lab=reset}
C {lab_pin.sym} -20 200 0 0 {name=l110 lab=en}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l113 lab=reset_stack}
C {lab_pin.sym} 180 200 0 0 {name=l114 lab=ref_y}
C {lab_pin.sym} 220 170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l116 lab=vdd}
T {series pair, sets the rising reset} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l117 lab=reset}
C {lab_pin.sym} 180 300 0 0 {name=l118 lab=fb_y}
C {lab_pin.sym} 220 270 0 1 {name=l119 lab=reset_stack}
C {lab_pin.sym} 220 300 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l121 lab=reset}
C {lab_pin.sym} 380 200 0 0 {name=l122 lab=ref_y}
C {lab_pin.sym} 420 230 0 1 {name=l123 lab=reset_foot}
C {lab_pin.sym} 420 200 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l125 lab=reset}
C {lab_pin.sym} 580 200 0 0 {name=l126 lab=fb_y}
C {lab_pin.sym} 620 230 0 1 {name=l127 lab=reset_foot}
C {lab_pin.sym} 620 200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l129 lab=reset_foot}
C {lab_pin.sym} 380 300 0 0 {name=l130 lab=en}
C {lab_pin.sym} 420 330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l132 lab=vss}
