v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-load reference delay} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 20 0 0 {name=p2 lab=out}
C {ipin.sym} -300 40 0 0 {name=p3 lab=t0}
C {ipin.sym} -300 60 0 0 {name=p4 lab=t1}
C {ipin.sym} -300 80 0 0 {name=p5 lab=t2}
C {ipin.sym} -300 100 0 0 {name=p6 lab=t3}
C {ipin.sym} -300 120 0 0 {name=p7 lab=t4}
C {iopin.sym} -300 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {small, keeps the load on refb low} 270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=y}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {sets the LSB with the unit load} 1110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 1480 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l15 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 290 0 0 {name=l18 lab=w}
C {lab_pin.sym} 180 260 0 0 {name=l19 lab=x}
C {lab_pin.sym} 220 260 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 lab=w}
C {lab_pin.sym} 640 290 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l23 lab=x}
C {lab_pin.sym} 640 260 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 290 0 0 {name=l26 lab=out}
C {lab_pin.sym} 1020 260 0 0 {name=l27 lab=w}
C {lab_pin.sym} 1060 260 0 0 {name=l28 lab=vdd}
T {drives about 10 fF} 1110 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1480 290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1440 260 0 0 {name=l31 lab=w}
C {lab_pin.sym} 1480 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 220 550 0 0 {name=l34 lab=tb0}
C {lab_pin.sym} 180 520 0 0 {name=l35 lab=t0}
C {lab_pin.sym} 220 520 0 0 {name=l36 lab=vdd}
T {local gate drive} 270 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 lab=tb0}
C {lab_pin.sym} 640 550 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 600 520 0 0 {name=l39 lab=t0}
C {lab_pin.sym} 640 520 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 550 0 0 {name=l42 lab=g0}
C {lab_pin.sym} 1020 520 0 0 {name=l43 lab=tb0}
C {lab_pin.sym} 1060 520 0 0 {name=l44 lab=vdd}
T {scaled with the bank so every unit sees the same kick} 1110 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l45 lab=g0}
C {lab_pin.sym} 1480 550 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1440 520 0 0 {name=l47 lab=tb0}
C {lab_pin.sym} 1480 520 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l49 lab=x}
C {lab_pin.sym} 220 810 0 0 {name=l50 lab=c0}
C {lab_pin.sym} 180 780 0 0 {name=l51 lab=g0}
C {lab_pin.sym} 220 780 0 0 {name=l52 lab=vss}
T {switch, 1 unit} 270 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=M10 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 640 810 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 600 780 0 0 {name=l55 lab=c0}
C {lab_pin.sym} 640 780 0 0 {name=l56 lab=vss}
T {gate load, 1 unit} 690 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 810 0 0 {name=l58 lab=tb1}
C {lab_pin.sym} 1020 780 0 0 {name=l59 lab=t1}
C {lab_pin.sym} 1060 780 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 780 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l61 lab=tb1}
C {lab_pin.sym} 1480 810 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1440 780 0 0 {name=l63 lab=t1}
C {lab_pin.sym} 1480 780 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 220 1070 0 0 {name=l66 lab=g1}
C {lab_pin.sym} 180 1040 0 0 {name=l67 lab=tb1}
C {lab_pin.sym} 220 1040 0 0 {name=l68 lab=vdd}
T {scaled with the bank so every unit sees the same kick} 270 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l69 lab=g1}
C {lab_pin.sym} 640 1070 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 600 1040 0 0 {name=l71 lab=tb1}
C {lab_pin.sym} 640 1040 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l73 lab=x}
C {lab_pin.sym} 1060 1070 0 0 {name=l74 lab=c1}
C {lab_pin.sym} 1020 1040 0 0 {name=l75 lab=g1}
C {lab_pin.sym} 1060 1040 0 0 {name=l76 lab=vss}
T {switch, 2 units} 1110 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=M16 L=0.8 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1480 1070 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1440 1040 0 0 {name=l79 lab=c1}
C {lab_pin.sym} 1480 1040 0 0 {name=l80 lab=vss}
T {gate load, 2 units} 1530 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 220 1330 0 0 {name=l82 lab=tb2}
C {lab_pin.sym} 180 1300 0 0 {name=l83 lab=t2}
C {lab_pin.sym} 220 1300 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l85 lab=tb2}
C {lab_pin.sym} 640 1330 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 600 1300 0 0 {name=l87 lab=t2}
C {lab_pin.sym} 640 1300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1060 1330 0 0 {name=l90 lab=g2}
C {lab_pin.sym} 1020 1300 0 0 {name=l91 lab=tb2}
C {lab_pin.sym} 1060 1300 0 0 {name=l92 lab=vdd}
T {scaled with the bank so every unit sees the same kick} 1110 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 0 {name=l93 lab=g2}
C {lab_pin.sym} 1480 1330 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1440 1300 0 0 {name=l95 lab=tb2}
C {lab_pin.sym} 1480 1300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l97 lab=x}
C {lab_pin.sym} 220 1590 0 0 {name=l98 lab=c2}
C {lab_pin.sym} 180 1560 0 0 {name=l99 lab=g2}
C {lab_pin.sym} 220 1560 0 0 {name=l100 lab=vss}
T {switch, 4 units} 270 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1560 0 0 {name=M22 L=0.8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 640 1590 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 600 1560 0 0 {name=l103 lab=c2}
C {lab_pin.sym} 640 1560 0 0 {name=l104 lab=vss}
T {gate load, 4 units} 690 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1560 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1060 1590 0 0 {name=l106 lab=tb3}
C {lab_pin.sym} 1020 1560 0 0 {name=l107 lab=t3}
C {lab_pin.sym} 1060 1560 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1560 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 0 {name=l109 lab=tb3}
C {lab_pin.sym} 1480 1590 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1440 1560 0 0 {name=l111 lab=t3}
C {lab_pin.sym} 1480 1560 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1820 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 220 1850 0 0 {name=l114 lab=g3}
C {lab_pin.sym} 180 1820 0 0 {name=l115 lab=tb3}
C {lab_pin.sym} 220 1820 0 0 {name=l116 lab=vdd}
T {scaled with the bank so every unit sees the same kick} 270 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1820 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l117 lab=g3}
C {lab_pin.sym} 640 1850 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 600 1820 0 0 {name=l119 lab=tb3}
C {lab_pin.sym} 640 1820 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1820 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l121 lab=x}
C {lab_pin.sym} 1060 1850 0 0 {name=l122 lab=c3}
C {lab_pin.sym} 1020 1820 0 0 {name=l123 lab=g3}
C {lab_pin.sym} 1060 1820 0 0 {name=l124 lab=vss}
T {switch, 8 units} 1110 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1820 0 0 {name=M28 L=0.8 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1480 1850 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1440 1820 0 0 {name=l127 lab=c3}
C {lab_pin.sym} 1480 1820 0 0 {name=l128 lab=vss}
T {gate load, 8 units} 1530 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 220 2110 0 0 {name=l130 lab=tb4}
C {lab_pin.sym} 180 2080 0 0 {name=l131 lab=t4}
C {lab_pin.sym} 220 2080 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 2080 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l133 lab=tb4}
C {lab_pin.sym} 640 2110 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 600 2080 0 0 {name=l135 lab=t4}
C {lab_pin.sym} 640 2080 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2080 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1060 2110 0 0 {name=l138 lab=g4}
C {lab_pin.sym} 1020 2080 0 0 {name=l139 lab=tb4}
C {lab_pin.sym} 1060 2080 0 0 {name=l140 lab=vdd}
T {scaled with the bank so every unit sees the same kick} 1110 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2080 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 0 {name=l141 lab=g4}
C {lab_pin.sym} 1480 2110 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1440 2080 0 0 {name=l143 lab=tb4}
C {lab_pin.sym} 1480 2080 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l145 lab=x}
C {lab_pin.sym} 220 2370 0 0 {name=l146 lab=c4}
C {lab_pin.sym} 180 2340 0 0 {name=l147 lab=g4}
C {lab_pin.sym} 220 2340 0 0 {name=l148 lab=vss}
T {switch, 16 units} 270 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2340 0 0 {name=M34 L=0.8 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2310 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 640 2370 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 600 2340 0 0 {name=l151 lab=c4}
C {lab_pin.sym} 640 2340 0 0 {name=l152 lab=vss}
T {gate load, 16 units} 690 2330 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 0 {name=lw1 lab=x}
C {lab_pin.sym} 0 930 0 0 {name=lw2 lab=vss}
T {wire load estimate, x} 30 890 0 0 0.25 0.25 {}
C {capa.sym} 200 900 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 870 0 0 {name=lw3 lab=out}
C {lab_pin.sym} 200 930 0 0 {name=lw4 lab=vss}
T {wire load estimate, out} 230 890 0 0 0.25 0.25 {}
