v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select state: a C-element on ref and ring, set only after tc and before the early ref} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=tc}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ring}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=park}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=early}
C {opin.sym} -250 -320 0 0 {name=p5 lab=sel}
C {opin.sym} -250 -300 0 0 {name=p6 lab=selb}
C {iopin.sym} -250 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -250 -260 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=refn}
T {refn drives the hold pair and the arm stack, so both follow ref within a stage} 60 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=refn}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=vss}
T {half the pmos} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=park}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=parkb}
T {min} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=park}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=parkb}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=vss}
T {min} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l17 lab=tc}
C {lab_pin.sym} 420 -300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l20 lab=armb}
T {armb falls once tc is up and both refs are low} 460 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=earlyn}
C {lab_pin.sym} 420 -200 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l24 lab=armb}
T {disarm: armb is up about 90 ps after the early ref at ss_hot, so a ring that falls later starts no set} 460 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M7 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l25 lab=tc}
C {lab_pin.sym} 420 -100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 -130 0 0 {name=l27 lab=armb}
C {lab_pin.sym} 420 -70 0 0 {name=l28 lab=a1}
T {arm stack, armb is down well before the ring falls at N = 15 and ss_hot} 460 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M8 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=earlyn}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 420 30 0 0 {name=l32 lab=a2}
T {arm stack} 460 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=park}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l36 lab=h1}
T {hold is high while ref is high, unless parked; 3 um so hold follows ref within two stages} 860 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l37 lab=refn}
C {lab_pin.sym} 820 -200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=h1}
C {lab_pin.sym} 820 -170 0 0 {name=l40 lab=hold}
T {series pair} 860 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=refn}
C {lab_pin.sym} 820 -100 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 820 -130 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 820 -70 0 0 {name=l44 lab=vss}
T {min} 860 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=park}
C {lab_pin.sym} 820 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 820 30 0 0 {name=l48 lab=vss}
T {min} 860 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M13 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 lab=armb}
C {lab_pin.sym} 1220 -300 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l52 lab=s1}
T {set stack with the ring device: selp up about 90 ps after the ring falls at ss_hot} 1260 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M14 L=0.15 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 lab=ring}
C {lab_pin.sym} 1220 -200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 -230 0 0 {name=l55 lab=s1}
C {lab_pin.sym} 1220 -170 0 0 {name=l56 lab=selp}
T {ring nearest the output; with the 2.5 um nmos below, the same gate area on the ring node as before} 1260 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 lab=parkb}
C {lab_pin.sym} 1220 -100 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 -130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l60 lab=selp}
T {park sets and holds} 1260 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M16 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l61 lab=ring}
C {lab_pin.sym} 1220 0 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 1220 30 0 0 {name=l64 lab=vss}
T {reset stack, ring next to vss. Above hold, its source floated while ref was low and the ring node's load followed ref. 2.5 um so a late ring's return beats the injected edge back to the ring node} 1260 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M17 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l65 lab=hold}
C {lab_pin.sym} 1220 100 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 70 0 0 {name=l67 lab=selp}
C {lab_pin.sym} 1220 130 0 0 {name=l68 lab=r1}
T {hold is settled before a late ring rises, so this one is wide and the ring device sets the pace} 1260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M18 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l69 lab=selp}
C {lab_pin.sym} 1620 -300 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1620 -330 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l72 lab=seln}
T {drives the sel driver} 1660 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M19 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l73 lab=selp}
C {lab_pin.sym} 1620 -200 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1620 -230 0 0 {name=l75 lab=seln}
C {lab_pin.sym} 1620 -170 0 0 {name=l76 lab=vss}
T {strong nmos, so seln falls early in a set} 1660 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M20 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l77 lab=seln}
C {lab_pin.sym} 1620 -100 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1620 -130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1620 -70 0 0 {name=l80 lab=selp}
T {weak keeper, holds between events} 1660 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l81 lab=seln}
C {lab_pin.sym} 1620 0 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l83 lab=selp}
C {lab_pin.sym} 1620 30 0 0 {name=l84 lab=vss}
T {keeper; L = 0.5 pulls a partial selp back down after a disarm} 1660 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l85 lab=selp}
C {lab_pin.sym} 2020 -300 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2020 -330 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l88 lab=selb}
T {selb is a stage ahead of sel both ways, so the mux makes before it breaks} 2060 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M23 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l89 lab=selp}
C {lab_pin.sym} 2020 -200 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2020 -230 0 0 {name=l91 lab=selb}
C {lab_pin.sym} 2020 -170 0 0 {name=l92 lab=vss}
T {weak nmos keeps selp light; selb has half a ring period to fall} 2060 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M24 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l93 lab=seln}
C {lab_pin.sym} 2020 -100 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2020 -130 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 -70 0 0 {name=l96 lab=sel}
T {sel drives about 90 fF, most of it the mux's 24 um pmos} 2060 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M25 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l97 lab=seln}
C {lab_pin.sym} 2020 0 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l99 lab=sel}
C {lab_pin.sym} 2020 30 0 0 {name=l100 lab=vss}
T {rise and fall within 20% at tt} 2060 -10 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l101 lab=selp}
C {lab_pin.sym} 0 630 0 0 {name=l102 lab=vss}
T {wire load estimate} 40 590 0 0 0.25 0.25 {}
C {capa.sym} 200 600 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l103 lab=seln}
C {lab_pin.sym} 200 630 0 0 {name=l104 lab=vss}
T {wire load estimate} 240 590 0 0 0.25 0.25 {}
C {capa.sym} 400 600 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 570 0 0 {name=l105 lab=sel}
C {lab_pin.sym} 400 630 0 0 {name=l106 lab=vss}
T {wire load estimate} 440 590 0 0 0.25 0.25 {}
C {capa.sym} 600 600 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 570 0 0 {name=l107 lab=selb}
C {lab_pin.sym} 600 630 0 0 {name=l108 lab=vss}
T {wire load estimate} 640 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M26 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l109 lab=early}
C {lab_pin.sym} 20 200 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l112 lab=earlyn}
T {drives the 10 um disarm pmos} 60 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l113 lab=early}
C {lab_pin.sym} 20 300 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l115 lab=earlyn}
C {lab_pin.sym} 20 330 0 0 {name=l116 lab=vss}
T {half the pmos} 60 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l117 lab=refn}
C {lab_pin.sym} 420 200 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 420 170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l120 lab=armb}
T {2x min} 460 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M29 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l121 lab=refn}
C {lab_pin.sym} 420 300 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l123 lab=a2}
C {lab_pin.sym} 420 330 0 0 {name=l124 lab=vss}
T {arm stack} 460 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M30 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l125 lab=seln}
C {lab_pin.sym} 1220 250 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1220 220 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1220 280 0 0 {name=l128 lab=s1}
T {once selp is past seln's threshold this holds s1 up, so a set that has begun finishes at full speed when the early ref disarms; off while the ring is high, so it never fights a reset} 1260 240 0 0 0.25 0.25 {}
