v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference driver to the ring mux and the PFD, after the two ring-stage copies in whalock_core} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -250 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -250 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -250 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=a1}
T {2 um so the driver follows the second ring-stage copy within one short stage} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vss}
T {half the pmos} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 1220 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l28 lab=out}
T {drives ring_mux, trim_delay and the select} 1260 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l32 lab=vss}
T {rise = fall} 1260 -10 0 0 0.25 0.25 {}
T {two stages after the ring-stage copies, about 70 to 130 ps} 0 150 0 0 0.25 0.25 {}
C {capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
T {wire load estimate} 40 390 0 0 0.25 0.25 {}
C {capa.sym} 300 400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 370 0 0 {name=l35 lab=out}
C {lab_pin.sym} 300 430 0 0 {name=l36 lab=vss}
T {wire load estimate} 340 390 0 0 0.25 0.25 {}
