v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=p_n}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {first inverter} 0 -250 0 0 0.2 0.2 {}
T {second inverter} 400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1 W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 sel=true lab=node_p1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 sel=true lab=vbp}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 sel=true lab=vdd}
T {4.2 um2 for matching, lvt for headroom} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l5 sel=true lab=mid}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l7 sel=true lab=node_p1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 sel=true lab=vdd}
T {wide so starving sets the edge} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l9 sel=true lab=mid}
C {devices/lab_pin.sym} -20 50 0 0 {name=l10 sel=true lab=in}
C {devices/lab_pin.sym} 20 80 0 1 {name=l11 sel=true lab=node_n1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l12 sel=true lab=vss}
T {wide so starving sets the edge} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2 W=12 L=0.35 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 sel=true lab=node_n1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 sel=true lab=vbn}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sel=true lab=vss}
T {4.2 um2 for matching} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MP3 W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l17 sel=true lab=node_p2}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l18 sel=true lab=vbp}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l19 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 sel=true lab=vdd}
T {4.2 um2 for matching, lvt for headroom} 460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l21 sel=true lab=out}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l22 sel=true lab=mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l23 sel=true lab=node_p2}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l24 sel=true lab=vdd}
T {wide so starving sets the edge} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 20 0 1 {name=l25 sel=true lab=out}
C {devices/lab_pin.sym} 380 50 0 0 {name=l26 sel=true lab=mid}
C {devices/lab_pin.sym} 420 80 0 1 {name=l27 sel=true lab=node_n2}
C {devices/lab_pin.sym} 420 50 0 1 {name=l28 sel=true lab=vss}
T {wide so starving sets the edge} 460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN4 W=12 L=0.35 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 120 0 1 {name=l29 sel=true lab=node_n2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l30 sel=true lab=vbn}
C {devices/lab_pin.sym} 420 180 0 1 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l32 sel=true lab=vss}
T {4.2 um2 for matching} 460 100 0 0 0.2 0.2 {}
T {pulse nand} 800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l33 sel=true lab=p_n}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l34 sel=true lab=in}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l35 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l36 sel=true lab=vdd}
T {weak, lets the pulse start early} 860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MP6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l37 sel=true lab=p_n}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l38 sel=true lab=mid}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l39 sel=true lab=vdd}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l40 sel=true lab=vdd}
T {ends the pulse, sets its width} 1060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l41 sel=true lab=p_n}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l42 sel=true lab=en}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l43 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l44 sel=true lab=vdd}
T {static, holds p_n high} 1260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l45 sel=true lab=p_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 sel=true lab=in}
C {devices/lab_pin.sym} 820 30 0 1 {name=l47 sel=true lab=stack1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l48 sel=true lab=vss}
T {stack of three into the merge} 860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 1 {name=l49 sel=true lab=stack1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l50 sel=true lab=mid}
C {devices/lab_pin.sym} 820 130 0 1 {name=l51 sel=true lab=stack2}
C {devices/lab_pin.sym} 820 100 0 1 {name=l52 sel=true lab=vss}
T {stack of three into the merge} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l53 sel=true lab=stack2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l54 sel=true lab=en}
C {devices/lab_pin.sym} 820 230 0 1 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l56 sel=true lab=vss}
T {stack of three into the merge} 860 150 0 0 0.2 0.2 {}
