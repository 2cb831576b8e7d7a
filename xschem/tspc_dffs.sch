v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {true single-phase clock D flip-flop with asynchronous set} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=set}
C {opin.sym} -250 -340 0 0 {name=p4 lab=q}
C {opin.sym} -250 -320 0 0 {name=p5 lab=qb}
C {iopin.sym} -250 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=n1}
T {stage 1, stack of three} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=set}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=n0}
T {opens the d path in set} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=x}
T {stack of three} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=vss}
T {x may only fall while clk is high} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=set}
C {lab_pin.sym} 20 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l19 lab=x}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=vss}
T {holds x low in set, so a clock edge samples 1} 60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 420 -300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l24 lab=y}
T {stage 2, precharge} 460 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=x}
C {lab_pin.sym} 420 -200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 -230 0 0 {name=l27 lab=y}
C {lab_pin.sym} 420 -170 0 0 {name=l28 lab=n3}
T {fast discharge keeps the qb dip short} 460 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 420 -100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 -130 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 420 -70 0 0 {name=l32 lab=vss}
T {as the x device} 460 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=y}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l36 lab=n6}
T {stage 3, series pair} 860 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l37 lab=set}
C {lab_pin.sym} 820 -200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=n6}
C {lab_pin.sym} 820 -170 0 0 {name=l40 lab=qb}
T {opens the pull-up in set} 860 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 820 -100 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 820 -130 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 820 -70 0 0 {name=l44 lab=n4}
T {series pair, 2x min} 860 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=y}
C {lab_pin.sym} 820 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l47 lab=n4}
C {lab_pin.sym} 820 30 0 0 {name=l48 lab=vss}
T {series pair, 2x min} 860 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l49 lab=set}
C {lab_pin.sym} 820 100 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 820 70 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 820 130 0 0 {name=l52 lab=vss}
T {static qb low in set} 860 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 1220 -300 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l56 lab=q}
T {output, rise = fall} 1260 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1220 -200 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 -230 0 0 {name=l59 lab=q}
C {lab_pin.sym} 1220 -170 0 0 {name=l60 lab=vss}
T {output} 1260 -210 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=q}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=vss}
T {wire load estimate} 40 590 0 0 0.25 0.25 {}
C {capa.sym} 200 600 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=vss}
T {wire load estimate} 240 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l65 lab=set}
C {lab_pin.sym} 420 200 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 420 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l68 lab=setb}
T {min, set is not timed} 460 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l69 lab=set}
C {lab_pin.sym} 420 300 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l71 lab=setb}
C {lab_pin.sym} 420 330 0 0 {name=l72 lab=vss}
T {min} 460 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l73 lab=setb}
C {lab_pin.sym} 420 400 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 420 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l76 lab=y}
T {restores y in set: with clk high nothing else drives it, and a discharged y would drop the set at release} 460 390 0 0 0.25 0.25 {}
