v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {early/late detector} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 20 0 0 {name=p2 lab=b}
C {ipin.sym} -300 40 0 0 {name=p3 lab=win}
C {opin.sym} -300 60 0 0 {name=p4 lab=early}
C {iopin.sym} -300 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=xa}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {input pair matched with M5} 270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=xa}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=y}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1060 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=a}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 1480 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l15 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1900 30 0 0 {name=l18 lab=yb}
C {lab_pin.sym} 1860 0 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vdd}
T {input pair matched with M1} 1950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=yb}
C {lab_pin.sym} 2320 30 0 0 {name=l22 lab=y}
C {lab_pin.sym} 2280 0 0 0 {name=l23 lab=x}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=y}
C {lab_pin.sym} 220 290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 260 0 0 {name=l27 lab=b}
C {lab_pin.sym} 220 260 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l29 lab=y}
C {lab_pin.sym} 640 290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l31 lab=x}
C {lab_pin.sym} 640 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 290 0 0 {name=l34 lab=px}
C {lab_pin.sym} 1020 260 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=vdd}
T {filter, min size} 1110 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l37 lab=px}
C {lab_pin.sym} 1480 290 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1440 260 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1480 260 0 0 {name=l40 lab=vss}
T {conducts only once x - y > Vt} 1530 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1900 290 0 0 {name=l42 lab=py}
C {lab_pin.sym} 1860 260 0 0 {name=l43 lab=y}
C {lab_pin.sym} 1900 260 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 260 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l45 lab=py}
C {lab_pin.sym} 2320 290 0 0 {name=l46 lab=x}
C {lab_pin.sym} 2280 260 0 0 {name=l47 lab=y}
C {lab_pin.sym} 2320 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M13p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 220 550 0 0 {name=l50 lab=xw}
C {lab_pin.sym} 180 520 0 0 {name=l51 lab=px}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M13n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l53 lab=xw}
C {lab_pin.sym} 640 550 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 600 520 0 0 {name=l55 lab=px}
C {lab_pin.sym} 640 520 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M15p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 550 0 0 {name=l58 lab=yw}
C {lab_pin.sym} 1020 520 0 0 {name=l59 lab=py}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M15n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l61 lab=yw}
C {lab_pin.sym} 1480 550 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1440 520 0 0 {name=l63 lab=py}
C {lab_pin.sym} 1480 520 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 520 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1900 550 0 0 {name=l66 lab=r1}
C {lab_pin.sym} 1860 520 0 0 {name=l67 lab=px}
C {lab_pin.sym} 1900 520 0 0 {name=l68 lab=vdd}
T {disarm once the latch holds x, 2x to finish before the next rise at ss, -40 C} 1950 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 520 0 0 {name=M40 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 490 0 0 {name=l69 lab=r1}
C {lab_pin.sym} 2320 550 0 0 {name=l70 lab=armn}
C {lab_pin.sym} 2280 520 0 0 {name=l71 lab=eb}
C {lab_pin.sym} 2320 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M41 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 220 810 0 0 {name=l74 lab=r2}
C {lab_pin.sym} 180 780 0 0 {name=l75 lab=py}
C {lab_pin.sym} 220 780 0 0 {name=l76 lab=vdd}
T {disarm once the latch holds y, 2x as M17} 270 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 780 0 0 {name=M42 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l77 lab=r2}
C {lab_pin.sym} 640 810 0 0 {name=l78 lab=armn}
C {lab_pin.sym} 600 780 0 0 {name=l79 lab=e}
C {lab_pin.sym} 640 780 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l81 lab=armn}
C {lab_pin.sym} 1060 810 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 1020 780 0 0 {name=l83 lab=win}
C {lab_pin.sym} 1060 780 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 780 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 1480 810 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 1440 780 0 0 {name=l87 lab=a}
C {lab_pin.sym} 1480 780 0 0 {name=l88 lab=vss}
T {two crossed stacks keep a and b loads equal} 1530 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 750 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 1900 810 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1860 780 0 0 {name=l91 lab=b}
C {lab_pin.sym} 1900 780 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 780 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 750 0 0 {name=l93 lab=s1}
C {lab_pin.sym} 2320 810 0 0 {name=l94 lab=s3}
C {lab_pin.sym} 2280 780 0 0 {name=l95 lab=b}
C {lab_pin.sym} 2320 780 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l97 lab=s3}
C {lab_pin.sym} 220 1070 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 180 1040 0 0 {name=l99 lab=a}
C {lab_pin.sym} 220 1040 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=M23 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 640 1070 0 0 {name=l102 lab=armn}
C {lab_pin.sym} 600 1040 0 0 {name=l103 lab=arm1}
C {lab_pin.sym} 640 1040 0 0 {name=l104 lab=vdd}
T {weak keeper} 690 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M24 L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l105 lab=armn}
C {lab_pin.sym} 1060 1070 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l107 lab=arm1}
C {lab_pin.sym} 1060 1040 0 0 {name=l108 lab=vss}
T {very weak, the disarm stack must win} 1110 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1040 0 0 {name=M25p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1480 1070 0 0 {name=l110 lab=arm1}
C {lab_pin.sym} 1440 1040 0 0 {name=l111 lab=armn}
C {lab_pin.sym} 1480 1040 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1040 0 0 {name=M25n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1010 0 0 {name=l113 lab=arm1}
C {lab_pin.sym} 1900 1070 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1860 1040 0 0 {name=l115 lab=armn}
C {lab_pin.sym} 1900 1040 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1040 0 0 {name=M27p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2320 1070 0 0 {name=l118 lab=arm2}
C {lab_pin.sym} 2280 1040 0 0 {name=l119 lab=arm1}
C {lab_pin.sym} 2320 1040 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M27n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l121 lab=arm2}
C {lab_pin.sym} 220 1330 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 180 1300 0 0 {name=l123 lab=arm1}
C {lab_pin.sym} 220 1300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=M29p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 640 1330 0 0 {name=l126 lab=arm}
C {lab_pin.sym} 600 1300 0 0 {name=l127 lab=arm2}
C {lab_pin.sym} 640 1300 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M29n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l129 lab=arm}
C {lab_pin.sym} 1060 1330 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1020 1300 0 0 {name=l131 lab=arm2}
C {lab_pin.sym} 1060 1300 0 0 {name=l132 lab=vss}
T {delays arming past the arbiter reset} 1110 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 0 {name=l133 lab=eb}
C {lab_pin.sym} 1480 1330 0 0 {name=l134 lab=w1}
C {lab_pin.sym} 1440 1300 0 0 {name=l135 lab=xw}
C {lab_pin.sym} 1480 1300 0 0 {name=l136 lab=vss}
T {write, beats the weak latch} 1530 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 0 {name=l137 lab=w1}
C {lab_pin.sym} 1900 1330 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1860 1300 0 0 {name=l139 lab=arm}
C {lab_pin.sym} 1900 1300 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 0 {name=l141 lab=e}
C {lab_pin.sym} 2320 1330 0 0 {name=l142 lab=w2}
C {lab_pin.sym} 2280 1300 0 0 {name=l143 lab=yw}
C {lab_pin.sym} 2320 1300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l145 lab=w2}
C {lab_pin.sym} 220 1590 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 180 1560 0 0 {name=l147 lab=arm}
C {lab_pin.sym} 220 1560 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1560 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 640 1590 0 0 {name=l150 lab=eb}
C {lab_pin.sym} 600 1560 0 0 {name=l151 lab=e}
C {lab_pin.sym} 640 1560 0 0 {name=l152 lab=vdd}
T {weaker than the write stack} 690 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l153 lab=eb}
C {lab_pin.sym} 1060 1590 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1020 1560 0 0 {name=l155 lab=e}
C {lab_pin.sym} 1060 1560 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1560 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1480 1590 0 0 {name=l158 lab=e}
C {lab_pin.sym} 1440 1560 0 0 {name=l159 lab=eb}
C {lab_pin.sym} 1480 1560 0 0 {name=l160 lab=vdd}
T {weaker than the write stack} 1530 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1560 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1530 0 0 {name=l161 lab=e}
C {lab_pin.sym} 1900 1590 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1860 1560 0 0 {name=l163 lab=eb}
C {lab_pin.sym} 1900 1560 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1560 0 0 {name=M39p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1530 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2320 1590 0 0 {name=l166 lab=early}
C {lab_pin.sym} 2280 1560 0 0 {name=l167 lab=eb}
C {lab_pin.sym} 2320 1560 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=M39n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l169 lab=early}
C {lab_pin.sym} 220 1850 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 180 1820 0 0 {name=l171 lab=eb}
C {lab_pin.sym} 220 1820 0 0 {name=l172 lab=vss}
T {drives the logic input} 270 1810 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1370 0 0 {name=lw1 lab=x}
C {lab_pin.sym} 0 1430 0 0 {name=lw2 lab=vss}
T {wire load estimate, matched pair} 30 1390 0 0 0.25 0.25 {}
C {capa.sym} 420 1400 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 1370 0 0 {name=lw3 lab=y}
C {lab_pin.sym} 420 1430 0 0 {name=lw4 lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1370 0 0 {name=lw5 lab=xw}
C {lab_pin.sym} 840 1430 0 0 {name=lw6 lab=vss}
T {wire load estimate, matched pair} 870 1390 0 0 0.25 0.25 {}
C {capa.sym} 1260 1400 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1370 0 0 {name=lw7 lab=yw}
C {lab_pin.sym} 1260 1430 0 0 {name=lw8 lab=vss}
C {capa.sym} 1680 1400 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1370 0 0 {name=lw9 lab=armn}
C {lab_pin.sym} 1680 1430 0 0 {name=lw10 lab=vss}
T {wire load estimate} 1710 1390 0 0 0.25 0.25 {}
C {capa.sym} 2100 1400 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1370 0 0 {name=lw11 lab=early}
C {lab_pin.sym} 2100 1430 0 0 {name=lw12 lab=vss}
T {wire load estimate, output} 2130 1390 0 0 0.25 0.25 {}
