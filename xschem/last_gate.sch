v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {marks the natural edge: first ring rise after the count} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ring}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=win}
C {opin.sym} -250 -360 0 0 {name=p3 lab=last}
C {iopin.sym} -250 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -250 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=win}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=x}
T {stage 1 reduces to an inverter, d and reset are both win} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=win}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=vss}
T {min} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=ring}
C {lab_pin.sym} 420 -300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l12 lab=y}
T {stage 2, min on the ring node} 460 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=x}
C {lab_pin.sym} 420 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=y}
C {lab_pin.sym} 420 -170 0 0 {name=l16 lab=n3}
T {fast discharge} 460 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=ring}
C {lab_pin.sym} 420 -100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=n3}
C {lab_pin.sym} 420 -70 0 0 {name=l20 lab=vss}
T {small on the ring node} 460 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l21 lab=y}
C {lab_pin.sym} 820 -300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l24 lab=qb}
T {stage 3} 860 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l25 lab=win}
C {lab_pin.sym} 820 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l28 lab=qb}
T {static qb high while win is low} 860 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l29 lab=ring}
C {lab_pin.sym} 820 -100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 820 -70 0 0 {name=l32 lab=n4}
T {small on the ring node} 860 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=y}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l35 lab=n4}
C {lab_pin.sym} 820 30 0 0 {name=l36 lab=n5}
T {stack of three} 860 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l37 lab=win}
C {lab_pin.sym} 820 100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 820 70 0 0 {name=l39 lab=n5}
C {lab_pin.sym} 820 130 0 0 {name=l40 lab=vss}
T {stack of three} 860 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1220 -300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l44 lab=last}
T {drives about 10 fF of pfd and lock_window} 1260 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1220 -200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 lab=last}
C {lab_pin.sym} 1220 -170 0 0 {name=l48 lab=vss}
T {rise = fall} 1260 -210 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=vss}
T {wire load estimate} 40 590 0 0 0.25 0.25 {}
C {capa.sym} 200 600 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l51 lab=last}
C {lab_pin.sym} 200 630 0 0 {name=l52 lab=vss}
T {wire load estimate} 240 590 0 0 0.25 0.25 {}
