v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved inverter} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {opin.sym} -250 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=vbn}
C {iopin.sym} -250 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 -280 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=top}
T {starve, saturated up to ss_hot top} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=top}
C {lab_pin.sym} 20 -70 0 0 {name=l8 lab=out}
T {2x M3, light on the ring node} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 50 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 20 0 0 {name=l11 lab=out}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=bottom}
T {Lmin, follows the starve current} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M4 L=0.3 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l15 lab=bottom}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=vss}
T {starve, 3.6x vtoi M8} 60 140 0 0 0.25 0.25 {}
