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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1 W=36 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 sel=true lab=node_p1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 sel=true lab=vbp}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 sel=true lab=vdd}
T {12.6 um2, low vdsat at code 15} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l5 sel=true lab=mid}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l7 sel=true lab=node_p1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 sel=true lab=vdd}
T {wide so starving sets the edge} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l9 sel=true lab=mid}
C {devices/lab_pin.sym} -20 50 0 0 {name=l10 sel=true lab=in}
C {devices/lab_pin.sym} 20 80 0 1 {name=l11 sel=true lab=node_n1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l12 sel=true lab=vss}
T {wide so starving sets the edge} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2 W=36 L=0.35 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 sel=true lab=node_n1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 sel=true lab=vbn}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sel=true lab=vss}
T {12.6 um2, low vdsat at code 15} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MP3 W=36 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l17 sel=true lab=node_p2}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l18 sel=true lab=vbp}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l19 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 sel=true lab=vdd}
T {12.6 um2, low vdsat at code 15} 460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MP4 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l21 sel=true lab=out}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l22 sel=true lab=mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l23 sel=true lab=node_p2}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l24 sel=true lab=vdd}
T {wide so starving sets the edge} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 20 0 1 {name=l25 sel=true lab=out}
C {devices/lab_pin.sym} 380 50 0 0 {name=l26 sel=true lab=mid}
C {devices/lab_pin.sym} 420 80 0 1 {name=l27 sel=true lab=node_n2}
C {devices/lab_pin.sym} 420 50 0 1 {name=l28 sel=true lab=vss}
T {wide so starving sets the edge} 460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN4 W=36 L=0.35 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 120 0 1 {name=l29 sel=true lab=node_n2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l30 sel=true lab=vbn}
C {devices/lab_pin.sym} 420 180 0 1 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l32 sel=true lab=vss}
T {12.6 um2, low vdsat at code 15} 460 100 0 0 0.2 0.2 {}
T {sharpen in and mid for the pulse nand} 800 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l33 sel=true lab=in_n}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l34 sel=true lab=in}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l35 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l36 sel=true lab=vdd}
T {small, light load on the line} 860 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l37 sel=true lab=in_n}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l38 sel=true lab=in}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l39 sel=true lab=vss}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l40 sel=true lab=vss}
T {small, light load on the line} 860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=MP6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l41 sel=true lab=in_sharp}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l42 sel=true lab=in_n}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l43 sel=true lab=vdd}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l44 sel=true lab=vdd}
T {sharp edge into the nand} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l45 sel=true lab=in_sharp}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l46 sel=true lab=in_n}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l47 sel=true lab=vss}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l48 sel=true lab=vss}
T {sharp edge into the nand} 960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l49 sel=true lab=mid_n}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l50 sel=true lab=mid}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l51 sel=true lab=vdd}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l52 sel=true lab=vdd}
T {small, light load on the line} 1060 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l53 sel=true lab=mid_n}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l54 sel=true lab=mid}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l56 sel=true lab=vss}
T {small, light load on the line} 1060 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -350 0 0 {name=MP8 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l57 sel=true lab=mid_sharp}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l58 sel=true lab=mid_n}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l59 sel=true lab=vdd}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l60 sel=true lab=vdd}
T {sharp edge into the nand} 1160 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MN8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l61 sel=true lab=mid_sharp}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l62 sel=true lab=mid_n}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l63 sel=true lab=vss}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l64 sel=true lab=vss}
T {sharp edge into the nand} 1160 -300 0 0 0.2 0.2 {}
T {pulse nand} 800 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=MP9 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 80 0 1 {name=l65 sel=true lab=p_n}
C {devices/lab_pin.sym} 780 50 0 0 {name=l66 sel=true lab=in_sharp}
C {devices/lab_pin.sym} 820 20 0 1 {name=l67 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 50 0 1 {name=l68 sel=true lab=vdd}
T {restores p_n within the pulse} 860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 50 0 0 {name=MP10 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l69 sel=true lab=p_n}
C {devices/lab_pin.sym} 980 50 0 0 {name=l70 sel=true lab=mid_sharp}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l71 sel=true lab=vdd}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l72 sel=true lab=vdd}
T {restores p_n within the pulse} 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 50 0 0 {name=MP11 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l73 sel=true lab=p_n}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l74 sel=true lab=en}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l75 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l76 sel=true lab=vdd}
T {restores p_n within the pulse} 1260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN9 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l77 sel=true lab=p_n}
C {devices/lab_pin.sym} 780 200 0 0 {name=l78 sel=true lab=in_sharp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l79 sel=true lab=stack1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l80 sel=true lab=vss}
T {stack of three into the merge} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN10 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l81 sel=true lab=stack1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l82 sel=true lab=mid_sharp}
C {devices/lab_pin.sym} 820 330 0 1 {name=l83 sel=true lab=stack2}
C {devices/lab_pin.sym} 820 300 0 1 {name=l84 sel=true lab=vss}
T {stack of three into the merge} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN11 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l85 sel=true lab=stack2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l86 sel=true lab=en}
C {devices/lab_pin.sym} 820 430 0 1 {name=l87 sel=true lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l88 sel=true lab=vss}
T {stack of three into the merge} 860 350 0 0 0.2 0.2 {}
T {dummy gate on mid, matches the line load on out} 1400 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -350 0 0 {name=MP12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l89 sel=true lab=vdd}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l90 sel=true lab=mid}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l91 sel=true lab=vdd}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l92 sel=true lab=vdd}
T {mid load equals out load} 1460 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MN12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l93 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l94 sel=true lab=mid}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l95 sel=true lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l96 sel=true lab=vss}
T {mid load equals out load} 1460 -300 0 0 0.2 0.2 {}
