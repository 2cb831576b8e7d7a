v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {true single-phase clock D flip-flop with asynchronous reset} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=rst}
C {opin.sym} -250 -340 0 0 {name=p4 lab=q}
C {opin.sym} -250 -320 0 0 {name=p5 lab=qb}
C {iopin.sym} -250 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=rstb}
T {min, reset is not timed} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=vss}
T {min} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=d}
C {lab_pin.sym} 420 -300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l12 lab=n1}
T {stage 1, small clock load} 460 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 420 -200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 420 -170 0 0 {name=l16 lab=x}
T {small clock load} 460 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=rstb}
C {lab_pin.sym} 420 -100 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l20 lab=x}
T {holds x high in reset, so a clock edge samples 0} 460 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=d}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l24 lab=n2}
T {series with rstb} 460 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M7 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 420 130 0 0 {name=l28 lab=vss}
T {opens the d path in reset} 460 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l32 lab=y}
T {stage 2, precharge} 860 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l33 lab=x}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 -230 0 0 {name=l35 lab=y}
C {lab_pin.sym} 820 -170 0 0 {name=l36 lab=n3}
T {fast discharge keeps the qb dip short} 860 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 820 -100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 820 -130 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 820 -70 0 0 {name=l40 lab=vss}
T {small clock load} 860 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1220 -300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l44 lab=qb}
T {stage 3} 1260 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 1220 -200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l48 lab=qb}
T {static qb high in reset, fast enough to drop tc within sel} 1260 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 1220 -100 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 -130 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 1220 -70 0 0 {name=l52 lab=n4}
T {stack of three} 1260 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l53 lab=y}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 lab=n4}
C {lab_pin.sym} 1220 30 0 0 {name=l56 lab=n5}
T {stack of three} 1260 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M15 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l57 lab=rstb}
C {lab_pin.sym} 1220 100 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 70 0 0 {name=l59 lab=n5}
C {lab_pin.sym} 1220 130 0 0 {name=l60 lab=vss}
T {opens the stack in reset} 1260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1620 -300 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 -330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l64 lab=q}
T {output, rise = fall} 1660 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1620 -200 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1620 -230 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1620 -170 0 0 {name=l68 lab=vss}
T {output} 1660 -210 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l69 lab=q}
C {lab_pin.sym} 0 630 0 0 {name=l70 lab=vss}
T {wire load estimate} 40 590 0 0 0.25 0.25 {}
C {capa.sym} 200 600 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 200 630 0 0 {name=l72 lab=vss}
T {wire load estimate} 240 590 0 0 0.25 0.25 {}
