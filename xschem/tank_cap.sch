v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vdd_tx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=vdd_tx}
T {a quarter of 1.58 pF} 260 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 450 30 0 0 {name=l4 lab=vdd_tx}
T {a quarter of 1.58 pF} 510 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 700 30 0 0 {name=l6 lab=vdd_tx}
T {a quarter of 1.58 pF} 760 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 0 0 0 {name=C4 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 950 30 0 0 {name=l8 lab=vdd_tx}
T {a quarter of 1.58 pF} 1010 -50 0 0 0.25 0.25 {}
