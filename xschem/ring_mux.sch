v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved inverting 2:1 mux} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=ring}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=selb}
C {opin.sym} -250 -300 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=vbn}
C {iopin.sym} -250 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -250 -220 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=top}
T {as csinv} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=0.35 W=12 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=top}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=ring_p}
T {4x data, keeps ring delay} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M3 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=ring}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=ring_p}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=out}
T {as csinv} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l13 lab=ring}
C {lab_pin.sym} 20 50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 20 0 0 {name=l15 lab=out}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=ring_n}
T {as csinv} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M5 L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l17 lab=selb}
C {lab_pin.sym} 20 150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l19 lab=ring_n}
C {lab_pin.sym} 20 180 0 0 {name=l20 lab=bottom}
T {2x data, keeps ring delay} 60 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M6 L=0.3 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=bottom}
C {lab_pin.sym} 20 280 0 0 {name=l24 lab=vss}
T {as csinv} 60 240 0 0 0.25 0.25 {}
T {Enables sit next to out here so the idle reference branch hides its data devices from out. The branch also has its own current sources (M11, M12). Sharing top and bottom with the ring branch, its data devices loaded them by the level of ref and the ring ran 0.9% slower while ref was high.} 600 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M7 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 620 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -230 0 0 {name=l27 lab=top_ref}
C {lab_pin.sym} 620 -170 0 0 {name=l28 lab=ref_p}
T {as ring data} 660 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M8 L=0.35 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=selb}
C {lab_pin.sym} 620 -100 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 620 -130 0 0 {name=l31 lab=ref_p}
C {lab_pin.sym} 620 -70 0 0 {name=l32 lab=out}
T {inner drains only, half the drain on out} 660 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 50 0 0 {name=M9 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 620 50 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 620 20 0 0 {name=l35 lab=out}
C {lab_pin.sym} 620 80 0 0 {name=l36 lab=ref_n}
T {nf=2 halves the drain on out} 660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 620 150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l39 lab=ref_n}
C {lab_pin.sym} 620 180 0 0 {name=l40 lab=bottom_ref}
T {as ring data} 660 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -330 0 0 {name=M11 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 620 -330 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 620 -360 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l46 lab=top_ref}
T {as M1, the reference branch's own source} 660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 280 0 0 {name=M12 L=0.3 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 280 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 620 280 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l49 lab=bottom_ref}
C {lab_pin.sym} 620 310 0 0 {name=l50 lab=vss}
T {2x M6: the reference branch's own sink, so the injected edge matches the natural one} 660 270 0 0 0.25 0.25 {}
