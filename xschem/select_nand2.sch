v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-input NAND} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=b}
C {opin.sym} -250 -360 0 0 {name=p3 lab=y}
C {iopin.sym} -250 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -250 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=y}
T {2x min} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=b}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=y}
T {2x min} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=a}
C {lab_pin.sym} 420 -300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=y}
C {lab_pin.sym} 420 -270 0 0 {name=l12 lab=n1}
T {series pair, a nearest the output} 460 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=b}
C {lab_pin.sym} 420 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 420 -170 0 0 {name=l16 lab=vss}
T {series pair} 460 -210 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l17 lab=y}
C {lab_pin.sym} 0 630 0 0 {name=l18 lab=vss}
T {wire load estimate} 40 590 0 0 0.25 0.25 {}
