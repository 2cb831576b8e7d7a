v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter capacitor} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -900 -380 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=23 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {about 2.1 pF in two plates, so that vctrl carries twice what it had with the 1:1 pump, because the pump at x1 is twice icp} 40 0 0 0 0.2 0.2 {}
