v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slow inverter chain for the reference gate's clear} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -250 -380 0 0 {name=p2 lab=out}
C {opin.sym} -250 -360 0 0 {name=p3 lab=late}
C {iopin.sym} -250 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -250 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=a1}
T {L = 0.35, passes the short low pulse of selb at ss_hot} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vss}
T {half the pmos, rise and fall delays close} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 320 -200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l12 lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 620 -200 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l20 lab=a3}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=a3}
C {lab_pin.sym} 620 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M7 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=a3}
C {lab_pin.sym} 920 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l28 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=a3}
C {lab_pin.sym} 920 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 920 30 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M9 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1220 -200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 lab=a5}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 lab=a5}
C {lab_pin.sym} 1220 30 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M11 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l41 lab=a5}
C {lab_pin.sym} 1520 -200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -170 0 0 {name=l44 lab=late}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l45 lab=a5}
C {lab_pin.sym} 1520 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l47 lab=late}
C {lab_pin.sym} 1520 30 0 0 {name=l48 lab=vss}
T {out follows in by about 0.5 ns, late follows out by two stages} 0 150 0 0 0.25 0.25 {}
C {capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=out}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=vss}
T {wire load estimate} 40 390 0 0 0.25 0.25 {}
C {capa.sym} 300 400 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 370 0 0 {name=l51 lab=late}
C {lab_pin.sym} 300 430 0 0 {name=l52 lab=vss}
T {wire load estimate} 340 390 0 0 0.25 0.25 {}
