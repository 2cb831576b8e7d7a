v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output clock buffer} 0 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=stage1}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {min width, 2.5 fF on r2} -60 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l12 lab=stage2}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 320 70 0 0 {name=l14 lab=stage2}
C {lab_pin.sym} 320 100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l16 lab=vss}
T {taper x3} 240 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 620 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l20 lab=stage3}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 620 70 0 0 {name=l22 lab=stage3}
C {lab_pin.sym} 620 100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=l24 lab=vss}
T {taper x3} 540 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 L=0.15 W=30 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 920 -130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l28 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 920 70 0 0 {name=l30 lab=out}
C {lab_pin.sym} 920 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 130 0 0 {name=l32 lab=vss}
T {150 fF, equal rise and fall} 840 170 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
T {wire load estimate} 20 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 400 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 370 0 0 {name=l35 lab=stage2}
C {lab_pin.sym} 300 430 0 0 {name=l36 lab=vss}
T {wire load estimate} 320 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 400 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 370 0 0 {name=l37 lab=stage3}
C {lab_pin.sym} 600 430 0 0 {name=l38 lab=vss}
T {wire load estimate} 620 390 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 30 0 0 {name=p2 lab=out}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
