v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference delay to the ring mux and the PFD} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -250 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -250 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -250 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=a1}
T {min, light load on the early ref} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vss}
T {min} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 420 -200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=a2}
T {L = 0.35 sets the delay} 460 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=vss}
T {as the pmos} 460 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 820 -200 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l20 lab=a3}
T {L = 0.35 sets the delay} 860 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=a3}
C {lab_pin.sym} 820 30 0 0 {name=l24 lab=vss}
T {as the pmos} 860 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l25 lab=a3}
C {lab_pin.sym} 1220 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l28 lab=out}
T {drives ring_mux, trim_delay and the select} 1260 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=a3}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l32 lab=vss}
T {rise = fall} 1260 -10 0 0 0.25 0.25 {}
T {longer than the select's decision at every corner, about 350 ps at ss_hot} 0 150 0 0 0.25 0.25 {}
C {capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=a2}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
T {wire load estimate} 40 390 0 0 0.25 0.25 {}
C {capa.sym} 300 400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 370 0 0 {name=l35 lab=out}
C {lab_pin.sym} 300 430 0 0 {name=l36 lab=vss}
T {wire load estimate} 340 390 0 0 0.25 0.25 {}
