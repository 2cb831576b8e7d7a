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
C {ipin.sym} -900 -260 0 0 {name=p8 lab=g0}
C {ipin.sym} -900 -240 0 0 {name=p9 lab=g1}
C {ipin.sym} -900 -220 0 0 {name=p10 lab=g2}
C {ipin.sym} -900 -200 0 0 {name=p11 lab=g3}
C {iopin.sym} -900 -180 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -900 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -900 -140 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=reference_source}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {rail switch, width with its current} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=1 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=icp}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=reference_source}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
T {L = 1: the icp node must settle within the wake's three cycles on the few uA that vtoi gives at the bottom of the window} 60 -190 0 0 0.2 0.2 {}
T {M2 is 10 units, so x1 (two fixed units and the 1 and 2 legs) is half of icp, about 24 uA at vctrl = 0.9 V at tt} -300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=up_source}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
T {enable, at the rail} 360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=up_drain}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=icp}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=up_source}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=vdd}
T {two fixed units; a unit is 5/1 um} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M28 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l17 lab=up_source0}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 lab=up_off0}
C {lab_pin.sym} 1620 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l20 lab=vdd}
T {switch scaled with its leg} 1660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M29 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l21 lab=up_drain}
C {lab_pin.sym} 1580 -200 0 0 {name=l22 lab=icp}
C {lab_pin.sym} 1620 -230 0 1 {name=l23 lab=up_source0}
C {lab_pin.sym} 1620 -200 0 1 {name=l24 lab=vdd}
T {1 unit} 1660 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M30 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l25 lab=up_source1}
C {lab_pin.sym} 1880 -300 0 0 {name=l26 lab=up_off1}
C {lab_pin.sym} 1920 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=M31 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l29 lab=up_drain}
C {lab_pin.sym} 1880 -200 0 0 {name=l30 lab=icp}
C {lab_pin.sym} 1920 -230 0 1 {name=l31 lab=up_source1}
C {lab_pin.sym} 1920 -200 0 1 {name=l32 lab=vdd}
T {2 units} 1960 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=M32 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l33 lab=up_source2}
C {lab_pin.sym} 2180 -300 0 0 {name=l34 lab=up_off2}
C {lab_pin.sym} 2220 -330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=M33 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 1 {name=l37 lab=up_drain}
C {lab_pin.sym} 2180 -200 0 0 {name=l38 lab=icp}
C {lab_pin.sym} 2220 -230 0 1 {name=l39 lab=up_source2}
C {lab_pin.sym} 2220 -200 0 1 {name=l40 lab=vdd}
T {4 units} 2260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M34 L=0.15 W=6.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 1 {name=l41 lab=up_source3}
C {lab_pin.sym} 2480 -300 0 0 {name=l42 lab=up_off3}
C {lab_pin.sym} 2520 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=M35 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l45 lab=up_drain}
C {lab_pin.sym} 2480 -200 0 0 {name=l46 lab=icp}
C {lab_pin.sym} 2520 -230 0 1 {name=l47 lab=up_source3}
C {lab_pin.sym} 2520 -200 0 1 {name=l48 lab=vdd}
T {8 units} 2560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M5 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l49 lab=vctrl}
C {lab_pin.sym} 280 -100 0 0 {name=l50 lab=upb}
C {lab_pin.sym} 320 -130 0 1 {name=l51 lab=up_drain}
C {lab_pin.sym} 320 -100 0 1 {name=l52 lab=vdd}
T {steer to vctrl, sized for code 15} 360 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l53 lab=dump}
C {lab_pin.sym} 480 -100 0 0 {name=l54 lab=up}
C {lab_pin.sym} 520 -130 0 1 {name=l55 lab=up_drain}
C {lab_pin.sym} 520 -100 0 1 {name=l56 lab=vdd}
T {steer to dump} 560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M7 L=0.15 W=6.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l57 lab=bias_source}
C {lab_pin.sym} 680 -300 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 720 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l60 lab=vdd}
T {rail switch, width with its current} 760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M8 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l61 lab=nbias}
C {lab_pin.sym} 680 -200 0 0 {name=l62 lab=icp}
C {lab_pin.sym} 720 -230 0 1 {name=l63 lab=bias_source}
C {lab_pin.sym} 720 -200 0 1 {name=l64 lab=vdd}
T {eight units, so nbias settles as fast as icp} 760 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M9 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l65 lab=bias_return}
C {lab_pin.sym} 680 100 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 720 70 0 1 {name=l67 lab=nbias}
C {lab_pin.sym} 720 100 0 1 {name=l68 lab=vss}
T {four times M13: nbias settles within the wake} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M10 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 720 170 0 1 {name=l71 lab=bias_return}
C {lab_pin.sym} 720 200 0 1 {name=l72 lab=vss}
T {replica of M14, four times its current} 760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l73 lab=down_drain}
C {lab_pin.sym} 280 0 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 320 -30 0 1 {name=l75 lab=vctrl}
C {lab_pin.sym} 320 0 0 1 {name=l76 lab=vss}
T {steer to vctrl; narrow, because its channel charge lands on vctrl as dn falls, most at low vctrl} 360 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l77 lab=down_drain}
C {lab_pin.sym} 480 0 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 520 -30 0 1 {name=l79 lab=dump}
C {lab_pin.sym} 520 0 0 1 {name=l80 lab=vss}
T {steer to dump} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l81 lab=down_source}
C {lab_pin.sym} 280 100 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 320 70 0 1 {name=l83 lab=down_drain}
C {lab_pin.sym} 320 100 0 1 {name=l84 lab=vss}
T {two fixed units, as M9} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l86 lab=en}
C {lab_pin.sym} 320 170 0 1 {name=l87 lab=down_source}
C {lab_pin.sym} 320 200 0 1 {name=l88 lab=vss}
T {enable, at the rail} 360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M36 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l89 lab=down_source0}
C {lab_pin.sym} 1580 100 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 1620 70 0 1 {name=l91 lab=down_drain}
C {lab_pin.sym} 1620 100 0 1 {name=l92 lab=vss}
T {1 unit} 1660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l94 lab=down_on0}
C {lab_pin.sym} 1620 170 0 1 {name=l95 lab=down_source0}
C {lab_pin.sym} 1620 200 0 1 {name=l96 lab=vss}
T {switch scaled with its leg} 1660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M38 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l97 lab=down_source1}
C {lab_pin.sym} 1880 100 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 1920 70 0 1 {name=l99 lab=down_drain}
C {lab_pin.sym} 1920 100 0 1 {name=l100 lab=vss}
T {2 units} 1960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M39 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1880 200 0 0 {name=l102 lab=down_on1}
C {lab_pin.sym} 1920 170 0 1 {name=l103 lab=down_source1}
C {lab_pin.sym} 1920 200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M40 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 1 {name=l105 lab=down_source2}
C {lab_pin.sym} 2180 100 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 2220 70 0 1 {name=l107 lab=down_drain}
C {lab_pin.sym} 2220 100 0 1 {name=l108 lab=vss}
T {4 units} 2260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M41 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l110 lab=down_on2}
C {lab_pin.sym} 2220 170 0 1 {name=l111 lab=down_source2}
C {lab_pin.sym} 2220 200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M42 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l113 lab=down_source3}
C {lab_pin.sym} 2480 100 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 2520 70 0 1 {name=l115 lab=down_drain}
C {lab_pin.sym} 2520 100 0 1 {name=l116 lab=vss}
T {8 units} 2560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M43 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2480 200 0 0 {name=l118 lab=down_on3}
C {lab_pin.sym} 2520 170 0 1 {name=l119 lab=down_source3}
C {lab_pin.sym} 2520 200 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l121 lab=up_off0}
C {lab_pin.sym} 1580 400 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1620 370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l124 lab=vdd}
T {gain bit and enable} 1660 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l125 lab=up_off0}
C {lab_pin.sym} 1580 500 0 0 {name=l126 lab=g0}
C {lab_pin.sym} 1620 470 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 500 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l129 lab=leg_stack0}
C {lab_pin.sym} 1580 600 0 0 {name=l130 lab=g0}
C {lab_pin.sym} 1620 570 0 1 {name=l131 lab=up_off0}
C {lab_pin.sym} 1620 600 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1620 670 0 1 {name=l135 lab=leg_stack0}
C {lab_pin.sym} 1620 700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l137 lab=down_on0}
C {lab_pin.sym} 1580 800 0 0 {name=l138 lab=up_off0}
C {lab_pin.sym} 1620 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l142 lab=up_off0}
C {lab_pin.sym} 1620 870 0 1 {name=l143 lab=down_on0}
C {lab_pin.sym} 1620 900 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 430 0 1 {name=l145 lab=up_off1}
C {lab_pin.sym} 1880 400 0 0 {name=l146 lab=en}
C {lab_pin.sym} 1920 370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1920 400 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l149 lab=up_off1}
C {lab_pin.sym} 1880 500 0 0 {name=l150 lab=g1}
C {lab_pin.sym} 1920 470 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1920 500 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l153 lab=leg_stack1}
C {lab_pin.sym} 1880 600 0 0 {name=l154 lab=g1}
C {lab_pin.sym} 1920 570 0 1 {name=l155 lab=up_off1}
C {lab_pin.sym} 1920 600 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1880 700 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1920 670 0 1 {name=l159 lab=leg_stack1}
C {lab_pin.sym} 1920 700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 830 0 1 {name=l161 lab=down_on1}
C {lab_pin.sym} 1880 800 0 0 {name=l162 lab=up_off1}
C {lab_pin.sym} 1920 770 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1920 800 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1880 900 0 0 {name=l166 lab=up_off1}
C {lab_pin.sym} 1920 870 0 1 {name=l167 lab=down_on1}
C {lab_pin.sym} 1920 900 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l169 lab=up_off2}
C {lab_pin.sym} 2180 400 0 0 {name=l170 lab=en}
C {lab_pin.sym} 2220 370 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2220 400 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l173 lab=up_off2}
C {lab_pin.sym} 2180 500 0 0 {name=l174 lab=g2}
C {lab_pin.sym} 2220 470 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2220 500 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=l177 lab=leg_stack2}
C {lab_pin.sym} 2180 600 0 0 {name=l178 lab=g2}
C {lab_pin.sym} 2220 570 0 1 {name=l179 lab=up_off2}
C {lab_pin.sym} 2220 600 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 730 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2180 700 0 0 {name=l182 lab=en}
C {lab_pin.sym} 2220 670 0 1 {name=l183 lab=leg_stack2}
C {lab_pin.sym} 2220 700 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 830 0 1 {name=l185 lab=down_on2}
C {lab_pin.sym} 2180 800 0 0 {name=l186 lab=up_off2}
C {lab_pin.sym} 2220 770 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2220 800 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M61 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2180 900 0 0 {name=l190 lab=up_off2}
C {lab_pin.sym} 2220 870 0 1 {name=l191 lab=down_on2}
C {lab_pin.sym} 2220 900 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l193 lab=up_off3}
C {lab_pin.sym} 2480 400 0 0 {name=l194 lab=en}
C {lab_pin.sym} 2520 370 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2520 400 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 500 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l197 lab=up_off3}
C {lab_pin.sym} 2480 500 0 0 {name=l198 lab=g3}
C {lab_pin.sym} 2520 470 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2520 500 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l201 lab=leg_stack3}
C {lab_pin.sym} 2480 600 0 0 {name=l202 lab=g3}
C {lab_pin.sym} 2520 570 0 1 {name=l203 lab=up_off3}
C {lab_pin.sym} 2520 600 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 730 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2480 700 0 0 {name=l206 lab=en}
C {lab_pin.sym} 2520 670 0 1 {name=l207 lab=leg_stack3}
C {lab_pin.sym} 2520 700 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l209 lab=down_on3}
C {lab_pin.sym} 2480 800 0 0 {name=l210 lab=up_off3}
C {lab_pin.sym} 2520 770 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2520 800 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M67 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 930 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2480 900 0 0 {name=l214 lab=up_off3}
C {lab_pin.sym} 2520 870 0 1 {name=l215 lab=down_on3}
C {lab_pin.sym} 2520 900 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l217 lab=follower_mirror}
C {lab_pin.sym} 980 -300 0 0 {name=l218 lab=follower_mirror}
C {lab_pin.sym} 1020 -330 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l220 lab=vdd}
T {lvt, keeps M17 saturated at 1.2 V} 1060 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l221 lab=follower_out}
C {lab_pin.sym} 1180 -300 0 0 {name=l222 lab=follower_mirror}
C {lab_pin.sym} 1220 -330 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l225 lab=follower_tail}
C {lab_pin.sym} 980 -150 0 0 {name=l226 lab=dump}
C {lab_pin.sym} 1020 -180 0 1 {name=l227 lab=follower_mirror}
C {lab_pin.sym} 1020 -150 0 1 {name=l228 lab=vss}
T {lvt, headroom at vctrl = 0.6 V} 1060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l229 lab=follower_tail}
C {lab_pin.sym} 1180 -150 0 0 {name=l230 lab=vctrl}
C {lab_pin.sym} 1220 -180 0 1 {name=l231 lab=follower_out}
C {lab_pin.sym} 1220 -150 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l234 lab=nbias}
C {lab_pin.sym} 1120 -30 0 1 {name=l235 lab=follower_tail}
C {lab_pin.sym} 1120 0 0 1 {name=l236 lab=vss}
T {as M9} 1160 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l237 lab=dump}
C {lab_pin.sym} 1300 30 0 1 {name=l238 lab=vss}
T {holds dump during a pulse} 1340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l239 lab=down_drain}
C {lab_pin.sym} 1300 230 0 1 {name=l240 lab=vss}
T {about 11 fF: slows the dip of down_drain in the gap after dn falls, so M11 stops stretching the down pulse} 1340 200 0 0 0.2 0.2 {}
T {dump follows vctrl to hold each idle source drain at the vctrl voltage, which avoids charge sharing when the current is steered. Two stages, because the follower supplies the idle up/down difference, and its offset times the steered drains' capacitance lands on vctrl at every pulse} 1000 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l241 lab=enb}
C {lab_pin.sym} -20 100 0 0 {name=l242 lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l245 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l246 lab=en}
C {lab_pin.sym} 20 170 0 1 {name=l247 lab=enb}
C {lab_pin.sym} 20 200 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l249 lab=vctrl}
C {lab_pin.sym} 280 400 0 0 {name=l250 lab=preset}
C {lab_pin.sym} 320 370 0 1 {name=l251 lab=preset_top}
C {lab_pin.sym} 320 400 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 450 0 0 {name=R1 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 420 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 500 480 0 1 {name=l254 lab=preset_top}
C {lab_pin.sym} 480 450 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 600 0 0 {name=R2 L=6.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 1 {name=l256 lab=preset_bottom}
C {lab_pin.sym} 500 630 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 680 0 1 {name=l259 lab=preset_bottom}
C {lab_pin.sym} 280 650 0 0 {name=l260 lab=preset}
C {lab_pin.sym} 320 620 0 1 {name=l261 lab=vctrl}
C {lab_pin.sym} 320 650 0 1 {name=l262 lab=vss}
T {0.36 vdd from about 30 kohm} 650 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l263 lab=presetb}
C {lab_pin.sym} -20 400 0 0 {name=l264 lab=preset}
C {lab_pin.sym} 20 370 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l267 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l268 lab=preset}
C {lab_pin.sym} 20 470 0 1 {name=l269 lab=presetb}
C {lab_pin.sym} 20 500 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 400 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l271 lab=vctrl}
C {lab_pin.sym} 780 400 0 0 {name=l272 lab=presetb}
C {lab_pin.sym} 820 370 0 1 {name=l273 lab=preset_top}
C {lab_pin.sym} 820 400 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 680 0 1 {name=l275 lab=preset_bottom}
C {lab_pin.sym} 780 650 0 0 {name=l276 lab=presetb}
C {lab_pin.sym} 820 620 0 1 {name=l277 lab=vctrl}
C {lab_pin.sym} 820 650 0 1 {name=l278 lab=vdd}
T {transmission gates: the n and p junctions hold both switch-resistor nodes inside the rails, so the DC solver finds no false point} 650 720 0 0 0.2 0.2 {}
T {M26 high Vt: with preset_top at vdd it is the one switch with no gate drive against its leakage into vctrl in standby} 650 750 0 0 0.2 0.2 {}
C {capa.sym} -900 700 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} -900 670 0 0 {name=l279 lab=vctrl}
C {lab_pin.sym} -900 730 0 0 {name=l280 lab=vss}
T {wire load estimate, vctrl} -870 690 0 0 0.2 0.2 {}
C {capa.sym} -700 700 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -700 670 0 0 {name=l281 lab=icp}
C {lab_pin.sym} -700 730 0 0 {name=l282 lab=vss}
T {wire load estimate, icp} -670 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M68 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l283 lab=dump}
C {lab_pin.sym} 1480 -300 0 0 {name=l284 lab=follower_out}
C {lab_pin.sym} 1520 -330 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l286 lab=vdd}
T {output stage at the current density of M15, so follower_out sits at the mirror's voltage and the first stage has no systematic offset} 1560 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M69 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l287 lab=dump}
C {lab_pin.sym} 1480 0 0 0 {name=l288 lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l290 lab=vss}
T {four units, twice the tail: carries the idle up/down difference of code 15} 1560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l291 lab=follower_out}
C {lab_pin.sym} 1300 -170 0 1 {name=l292 lab=dump}
T {Miller compensation of the two stages} 1340 -200 0 0 0.2 0.2 {}
