v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference clock input buffer} 0 -500 0 0 0.4 0.4 {}
T {The first stage has Wp/Wn = 3.75 to put its trip point at vdd/2. The input is a slow sine,} 0 -460 0 0 0.3 0.3 {}
T {and any trip-point offset turns directly into duty error (28 mV is about 1%).} 0 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=stage1}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {trip point at vdd/2} -60 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l12 lab=stage2}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 320 70 0 0 {name=l14 lab=stage2}
C {lab_pin.sym} 320 100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l16 lab=vss}
T {second gain stage} 240 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.15 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 620 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l20 lab=stage3}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 620 70 0 0 {name=l22 lab=stage3}
C {lab_pin.sym} 620 100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=l24 lab=vss}
T {taper x2} 540 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 920 -130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l28 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 920 70 0 0 {name=l30 lab=out}
C {lab_pin.sym} 920 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 130 0 0 {name=l32 lab=vss}
T {30 fF, taper x3, rise under 60 ps} 840 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M9 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l33 lab=stage2}
C {lab_pin.sym} 1220 -130 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l36 lab=clk_stage3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 1220 70 0 0 {name=l38 lab=clk_stage3}
C {lab_pin.sym} 1220 100 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 130 0 0 {name=l40 lab=vss}
T {small tap for the logic} 1140 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M11 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l41 lab=clk_stage3}
C {lab_pin.sym} 1520 -130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -70 0 0 {name=l44 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l45 lab=clk_stage3}
C {lab_pin.sym} 1520 70 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1520 100 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 130 0 0 {name=l48 lab=vss}
T {logic input, 20 fF} 1440 170 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=stage1}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=vss}
T {wire load estimate} 20 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 370 0 0 {name=l51 lab=stage2}
C {lab_pin.sym} 300 430 0 0 {name=l52 lab=vss}
T {wire load estimate} 320 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 400 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 370 0 0 {name=l53 lab=stage3}
C {lab_pin.sym} 600 430 0 0 {name=l54 lab=vss}
T {wire load estimate} 620 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 400 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 370 0 0 {name=l55 lab=clk_stage3}
C {lab_pin.sym} 900 430 0 0 {name=l56 lab=vss}
T {wire load estimate} 920 390 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 30 0 0 {name=p2 lab=out}
C {opin.sym} -400 60 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
