v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output clock buffer, gated by en} 0 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 30 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -30 0 0 {name=p5 lab=en}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=stage1}
T {min width nmos, 2.5 fF on r2} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=stage1}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 320 -200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l12 lab=gate_mid}
T {stage 2 is a nor with enb, 2x for the series pair} 360 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -130 0 0 {name=l15 lab=gate_mid}
C {lab_pin.sym} 320 -70 0 0 {name=l16 lab=stage2}
T {stage1 nearest the output} 360 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=stage1}
C {lab_pin.sym} 320 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 320 70 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=vss}
T {taper x3} 360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 320 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=vss}
T {holds out low when disabled} 360 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=stage2}
C {lab_pin.sym} 620 -100 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l28 lab=stage3}
T {taper x3} 660 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=stage2}
C {lab_pin.sym} 620 100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 620 70 0 0 {name=l31 lab=stage3}
C {lab_pin.sym} 620 130 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M9 L=0.15 W=30 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l33 lab=stage3}
C {lab_pin.sym} 920 -100 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 920 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l36 lab=out}
T {150 fF, equal rise and fall} 960 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M10 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=stage3}
C {lab_pin.sym} 920 100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 70 0 0 {name=l39 lab=out}
C {lab_pin.sym} 920 130 0 0 {name=l40 lab=vss}
T {en is resampled twice on each falling edge of in (rising stage1), so enb only moves while in is low and the gate never cuts a pulse} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l41 lab=en}
C {lab_pin.sym} 1320 600 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1320 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l44 lab=n1_1}
T {TSPC stage 1, 2x min for the series pair} 1360 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 700 0 0 {name=l45 lab=stage1}
C {lab_pin.sym} 1320 700 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 670 0 0 {name=l47 lab=n1_1}
C {lab_pin.sym} 1320 730 0 0 {name=l48 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1320 800 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1320 770 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 1320 830 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l53 lab=stage1}
C {lab_pin.sym} 1620 600 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l56 lab=y1}
T {stage 2, precharge} 1660 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 1620 700 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1620 670 0 0 {name=l59 lab=y1}
C {lab_pin.sym} 1620 730 0 0 {name=l60 lab=n3_1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l61 lab=stage1}
C {lab_pin.sym} 1620 800 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1620 770 0 0 {name=l63 lab=n3_1}
C {lab_pin.sym} 1620 830 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 600 0 0 {name=l65 lab=y1}
C {lab_pin.sym} 1920 600 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1920 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1920 630 0 0 {name=l68 lab=qb1}
T {stage 3} 1960 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 700 0 0 {name=l69 lab=stage1}
C {lab_pin.sym} 1920 700 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1920 670 0 0 {name=l71 lab=qb1}
C {lab_pin.sym} 1920 730 0 0 {name=l72 lab=n4_1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 800 0 0 {name=l73 lab=y1}
C {lab_pin.sym} 1920 800 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1920 770 0 0 {name=l75 lab=n4_1}
C {lab_pin.sym} 1920 830 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 600 0 0 {name=l77 lab=qb1}
C {lab_pin.sym} 2320 600 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2320 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2320 630 0 0 {name=l80 lab=n1_2}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l81 lab=stage1}
C {lab_pin.sym} 2320 700 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2320 670 0 0 {name=l83 lab=n1_2}
C {lab_pin.sym} 2320 730 0 0 {name=l84 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 800 0 0 {name=l85 lab=qb1}
C {lab_pin.sym} 2320 800 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2320 770 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 2320 830 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 600 0 0 {name=l89 lab=stage1}
C {lab_pin.sym} 2620 600 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2620 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2620 630 0 0 {name=l92 lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 700 0 0 {name=l93 lab=x2}
C {lab_pin.sym} 2620 700 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2620 670 0 0 {name=l95 lab=y2}
C {lab_pin.sym} 2620 730 0 0 {name=l96 lab=n3_2}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 800 0 0 {name=l97 lab=stage1}
C {lab_pin.sym} 2620 800 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2620 770 0 0 {name=l99 lab=n3_2}
C {lab_pin.sym} 2620 830 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 600 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 600 0 0 {name=l101 lab=y2}
C {lab_pin.sym} 2920 600 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2920 570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2920 630 0 0 {name=l104 lab=en_sync}
C {sky130_fd_pr/nfet_01v8.sym} 2900 700 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 700 0 0 {name=l105 lab=stage1}
C {lab_pin.sym} 2920 700 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2920 670 0 0 {name=l107 lab=en_sync}
C {lab_pin.sym} 2920 730 0 0 {name=l108 lab=n4_2}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 800 0 0 {name=l109 lab=y2}
C {lab_pin.sym} 2920 800 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2920 770 0 0 {name=l111 lab=n4_2}
C {lab_pin.sym} 2920 830 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 600 0 0 {name=l113 lab=en_sync}
C {lab_pin.sym} 3420 600 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 3420 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3420 630 0 0 {name=l116 lab=enb}
T {min} 3460 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 700 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 700 0 0 {name=l117 lab=en_sync}
C {lab_pin.sym} 3420 700 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 3420 670 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 3420 730 0 0 {name=l120 lab=vss}
C {capa.sym} 0 1100 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 0 {name=l121 lab=stage1}
C {lab_pin.sym} 0 1130 0 0 {name=l122 lab=vss}
T {wire load estimate, flop clocks} 40 1090 0 0 0.25 0.25 {}
C {capa.sym} 300 1100 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1070 0 0 {name=l123 lab=stage2}
C {lab_pin.sym} 300 1130 0 0 {name=l124 lab=vss}
T {wire load estimate} 340 1090 0 0 0.25 0.25 {}
C {capa.sym} 600 1100 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1070 0 0 {name=l125 lab=stage3}
C {lab_pin.sym} 600 1130 0 0 {name=l126 lab=vss}
T {wire load estimate} 640 1090 0 0 0.25 0.25 {}
C {capa.sym} 900 1100 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1070 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 900 1130 0 0 {name=l128 lab=vss}
T {wire load estimate} 940 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 600 0 0 {name=M34 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 600 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 3720 600 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 3720 570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3720 630 0 0 {name=l132 lab=en_sync}
T {weak keeper, holds en_sync while the ring is stopped with in high} 3760 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 700 0 0 {name=M35 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 700 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 3720 700 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 3720 670 0 0 {name=l135 lab=en_sync}
C {lab_pin.sym} 3720 730 0 0 {name=l136 lab=vss}
T {weak keeper} 3760 690 0 0 0.25 0.25 {}
