v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge pump} 0 -500 0 0 0.4 0.4 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -900 -380 0 0 {name=p2 lab=upb}
C {ipin.sym} -900 -360 0 0 {name=p3 lab=dn}
C {ipin.sym} -900 -340 0 0 {name=p4 lab=dnb}
C {iopin.sym} -900 -320 0 0 {name=p5 lab=icp}
C {ipin.sym} -900 -300 0 0 {name=p6 lab=en}
C {ipin.sym} -900 -280 0 0 {name=p7 lab=preset}
C {iopin.sym} -900 -260 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -900 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -220 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=reference_source}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {replica of M3} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=icp}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=reference_source}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
T {long L for output resistance, wide for a low overdrive so M4 stays saturated at 1.2 V} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=up_source}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
T {enable, at the rail} 360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=up_drain}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=icp}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=up_source}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=vdd}
T {1:1 with M2} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 320 -130 0 1 {name=l19 lab=up_drain}
C {lab_pin.sym} 320 -100 0 1 {name=l20 lab=vdd}
T {steer to vctrl} 360 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l21 lab=dump}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=up}
C {lab_pin.sym} 520 -130 0 1 {name=l23 lab=up_drain}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=vdd}
T {steer to dump} 560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l25 lab=bias_source}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 720 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l28 lab=vdd}
T {replica of M3} 760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M8 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=icp}
C {lab_pin.sym} 720 -230 0 1 {name=l31 lab=bias_source}
C {lab_pin.sym} 720 -200 0 1 {name=l32 lab=vdd}
T {1:1 with M2} 760 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M9 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l33 lab=nbias}
C {lab_pin.sym} 680 100 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 720 130 0 1 {name=l35 lab=bias_return}
C {lab_pin.sym} 720 100 0 1 {name=l36 lab=vss}
T {long L, output resistance} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=bias_return}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 720 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l40 lab=vss}
T {replica of M14} 760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=vctrl}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=down_drain}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=vss}
T {steer to vctrl, wide for low drop at 0.6 V} 360 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l45 lab=dump}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=dnb}
C {lab_pin.sym} 520 30 0 1 {name=l47 lab=down_drain}
C {lab_pin.sym} 520 0 0 1 {name=l48 lab=vss}
T {steer to dump} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M13 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l49 lab=down_drain}
C {lab_pin.sym} 280 100 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 320 130 0 1 {name=l51 lab=down_source}
C {lab_pin.sym} 320 100 0 1 {name=l52 lab=vss}
T {1:1 with M9} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l53 lab=down_source}
C {lab_pin.sym} 280 200 0 0 {name=l54 lab=en}
C {lab_pin.sym} 320 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l56 lab=vss}
T {enable, at the rail} 360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l57 lab=follower_mirror}
C {lab_pin.sym} 980 -300 0 0 {name=l58 lab=follower_mirror}
C {lab_pin.sym} 1020 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 lab=vdd}
T {lvt, keeps M17 saturated at 1.2 V} 1060 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 1180 -300 0 0 {name=l62 lab=follower_mirror}
C {lab_pin.sym} 1220 -330 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l65 lab=follower_mirror}
C {lab_pin.sym} 980 -150 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 1020 -120 0 1 {name=l67 lab=follower_tail}
C {lab_pin.sym} 1020 -150 0 1 {name=l68 lab=vss}
T {lvt, headroom at vctrl = 0.6 V} 1060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l69 lab=dump}
C {lab_pin.sym} 1180 -150 0 0 {name=l70 lab=dump}
C {lab_pin.sym} 1220 -120 0 1 {name=l71 lab=follower_tail}
C {lab_pin.sym} 1220 -150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M19 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l73 lab=follower_tail}
C {lab_pin.sym} 1080 0 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1120 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l76 lab=vss}
T {half of M9} 1160 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l77 lab=dump}
C {lab_pin.sym} 1300 30 0 1 {name=l78 lab=vss}
T {holds dump during a pulse} 1340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l128 lab=down_drain}
C {lab_pin.sym} 1300 230 0 1 {name=l129 lab=vss}
T {about 11 fF, sized on pump_zero at tt: slows the dip of down_drain in the gap after dn falls, so M11 stops stretching the down pulse} 1340 200 0 0 0.2 0.2 {}
T {dump follows vctrl to hold each idle source drain at the vctrl voltage, which avoids charge sharing when the current is steered} 1000 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l79 lab=enb}
C {lab_pin.sym} -20 100 0 0 {name=l80 lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l83 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l84 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l95 lab=vctrl}
C {lab_pin.sym} 280 400 0 0 {name=l96 lab=preset}
C {lab_pin.sym} 320 370 0 1 {name=l97 lab=preset_top}
C {lab_pin.sym} 320 400 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 450 0 0 {name=R1 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 420 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 500 480 0 1 {name=l100 lab=preset_top}
C {lab_pin.sym} 480 450 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 600 0 0 {name=R2 L=6.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 1 {name=l102 lab=preset_bottom}
C {lab_pin.sym} 500 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l105 lab=vctrl}
C {lab_pin.sym} 280 650 0 0 {name=l106 lab=preset}
C {lab_pin.sym} 320 680 0 1 {name=l107 lab=preset_bottom}
C {lab_pin.sym} 320 650 0 1 {name=l108 lab=vss}
T {0.36 vdd from about 30 kohm} 650 520 0 0 0.2 0.2 {}
C {capa.sym} -900 700 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} -900 670 0 0 {name=lw1 lab=vctrl}
C {lab_pin.sym} -900 730 0 0 {name=lw2 lab=vss}
T {wire load estimate, vctrl} -870 690 0 0 0.25 0.25 {}
C {capa.sym} -700 700 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -700 670 0 0 {name=lw3 lab=icp}
C {lab_pin.sym} -700 730 0 0 {name=lw4 lab=vss}
T {wire load estimate, icp} -670 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l87 lab=presetb}
C {lab_pin.sym} -20 400 0 0 {name=l88 lab=preset}
C {lab_pin.sym} 20 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l91 lab=presetb}
C {lab_pin.sym} -20 500 0 0 {name=l92 lab=preset}
C {lab_pin.sym} 20 530 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 400 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l120 lab=preset_top}
C {lab_pin.sym} 820 430 0 1 {name=l121 lab=vctrl}
C {lab_pin.sym} 780 400 0 0 {name=l122 lab=presetb}
C {lab_pin.sym} 820 400 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l124 lab=vctrl}
C {lab_pin.sym} 820 680 0 1 {name=l125 lab=preset_bottom}
C {lab_pin.sym} 780 650 0 0 {name=l126 lab=presetb}
C {lab_pin.sym} 820 650 0 1 {name=l127 lab=vdd}
T {transmission gates: the n and p junctions hold both switch-resistor nodes inside the rails, so the DC solver finds no false point} 650 720 0 0 0.2 0.2 {}
T {M26 high Vt: with preset_top at vdd it is the one switch with no gate drive against its leakage into vctrl in standby} 650 750 0 0 0.2 0.2 {}
