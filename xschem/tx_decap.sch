v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd_tx}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=10 L=2 nf=1 mult=63 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vss_tx}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vdd_tx}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss_tx}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss_tx}
T {10 pF at the switch, low esr} 290 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=10 L=4 nf=1 mult=126 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=vss_tx}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=damp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=vss_tx}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss_tx}
T {40 pF bank, damped by R1} 690 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 450 -150 0 0 {name=R1 W=12.1 L=3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -180 0 0 {name=l9 lab=vdd_tx}
C {devices/lab_pin.sym} 450 -120 0 0 {name=l10 lab=damp}
T {12 ohm damps the 0.5 GHz supply ring} 510 -200 0 0 0.25 0.25 {}
