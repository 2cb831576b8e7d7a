v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary switched load on one ring node} 0 -520 0 0 0.4 0.4 {}
T {MIM sides on the 5 nm grid from the kit model, 2.0 fF/um2 x (s - 0.025)^2 + 0.19 fF/um x 4(s - 0.025) at tt: 2^k times C1 (2.18, 3.15, 4.515 um), then scaled by the weights of the extracted bank at tt, because each plate side subtracts from its own bit. That gives 1.94, 3.79 and 7.59 times C1 in the model. One MIM a bit keeps the plate side small, which is all the node sees with the bit off.} 0 -470 0 0 0.25 0.25 {}
C {iopin.sym} -250 -380 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=b3}
C {iopin.sym} -250 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -260 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=C1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=plate0}
T {unit step} 40 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=b0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=plate0}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
T {Ron x C well under a stage delay} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=C2 model=cap_mim_m3_1 W=2.145 L=2.145 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l7 lab=node}
C {lab_pin.sym} 300 -120 0 0 {name=l8 lab=plate1}
T {weight 2 on the extracted bank} 340 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=plate1}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=vss}
T {2x M1, same Ron x C} 360 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=C3 model=cap_mim_m3_1 W=3.06 L=3.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l13 lab=node}
C {lab_pin.sym} 600 -120 0 0 {name=l14 lab=plate2}
T {weight 4 on the extracted bank} 640 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.68 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=b2}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=plate2}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=vss}
T {4x M1, same Ron x C} 660 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=C4 model=cap_mim_m3_1 W=4.395 L=4.395 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l19 lab=node}
C {lab_pin.sym} 900 -120 0 0 {name=l20 lab=plate3}
T {weight 8 on the extracted bank} 940 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=b3}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=plate3}
C {lab_pin.sym} 920 30 0 0 {name=l24 lab=vss}
T {8x M1, same Ron x C} 960 -10 0 0 0.25 0.25 {}
