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
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {slow enough for a 5 ps LSB} 270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {sets the LSB with the unit load} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l10 lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=x}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {drives about 10 fF} 1110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1480 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l15 lab=x}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=x}
C {lab_pin.sym} 220 290 0 0 {name=l18 lab=c0}
C {lab_pin.sym} 180 260 0 0 {name=l19 lab=t0}
C {lab_pin.sym} 220 260 0 0 {name=l20 lab=vss}
T {switch, 1 unit} 270 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M6 L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 640 290 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l23 lab=c0}
C {lab_pin.sym} 640 260 0 0 {name=l24 lab=vss}
T {gate load, 1 unit} 690 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M7 L=0.15 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1060 290 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 1020 260 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 1060 260 0 0 {name=l28 lab=vss}
T {switch, 2 units} 1110 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=M8 L=1.0 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1480 290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1440 260 0 0 {name=l31 lab=c1}
C {lab_pin.sym} 1480 260 0 0 {name=l32 lab=vss}
T {gate load, 2 units} 1530 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M9 L=0.15 W=2.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=x}
C {lab_pin.sym} 220 550 0 0 {name=l34 lab=c2}
C {lab_pin.sym} 180 520 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 220 520 0 0 {name=l36 lab=vss}
T {switch, 4 units} 270 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M10 L=1.0 W=4.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 640 550 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 600 520 0 0 {name=l39 lab=c2}
C {lab_pin.sym} 640 520 0 0 {name=l40 lab=vss}
T {gate load, 4 units} 690 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M11 L=0.15 W=4.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1060 550 0 0 {name=l42 lab=c3}
C {lab_pin.sym} 1020 520 0 0 {name=l43 lab=t3}
C {lab_pin.sym} 1060 520 0 0 {name=l44 lab=vss}
T {switch, 8 units} 1110 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M12 L=1.0 W=8.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1480 550 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1440 520 0 0 {name=l47 lab=c3}
C {lab_pin.sym} 1480 520 0 0 {name=l48 lab=vss}
T {gate load, 8 units} 1530 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M13 L=0.15 W=8.0 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l49 lab=x}
C {lab_pin.sym} 220 810 0 0 {name=l50 lab=c4}
C {lab_pin.sym} 180 780 0 0 {name=l51 lab=t4}
C {lab_pin.sym} 220 780 0 0 {name=l52 lab=vss}
T {switch, 16 units} 270 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=M14 L=1.0 W=16.0 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 640 810 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 600 780 0 0 {name=l55 lab=c4}
C {lab_pin.sym} 640 780 0 0 {name=l56 lab=vss}
T {gate load, 16 units} 690 770 0 0 0.2 0.2 {}
