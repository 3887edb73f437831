v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=out}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=p_n}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=36 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=node_p1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=vdd}
T {12.6 um2 for matching, lvt for headroom} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sel=true lab=node_p1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sel=true lab=mid}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sel=true lab=vdd}
T {wide so starving sets the edge} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sel=true lab=mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sel=true lab=in}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sel=true lab=node_n1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sel=true lab=vss}
T {wide so starving sets the edge} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 W=36 L=0.35 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sel=true lab=node_n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sel=true lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sel=true lab=vss}
T {12.6 um2 for matching} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP3 W=36 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sel=true lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sel=true lab=vbp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sel=true lab=node_p2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sel=true lab=vdd}
T {as the first stage} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP4 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sel=true lab=node_p2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sel=true lab=mid}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sel=true lab=out}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sel=true lab=vdd}
T {as the first stage} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sel=true lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sel=true lab=mid}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sel=true lab=node_n2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sel=true lab=vss}
T {as the first stage} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN4 W=36 L=0.35 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 sel=true lab=node_n2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sel=true lab=vbn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sel=true lab=vss}
T {as the first stage} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP5 W=2.66 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.3857 as=0.7714 pd=3.24 ps=6.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 sel=true lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sel=true lab=mid}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sel=true lab=vdd}
T {mid loaded as in is} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN5 W=1.34 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1943 as=0.3886 pd=1.92 ps=3.84 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sel=true lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sel=true lab=mid}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sel=true lab=vss}
T {mid loaded as in is} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP6 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sel=true lab=in}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 sel=true lab=in_n}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sel=true lab=vdd}
T {light load on in} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP7 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 sel=true lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sel=true lab=en}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 sel=true lab=in_n}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN6 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sel=true lab=in_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sel=true lab=in}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sel=true lab=en_foot}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sel=true lab=vss}
T {en keeps in_n high when off} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN7 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 sel=true lab=en_foot}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sel=true lab=en}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP8 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 sel=true lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sel=true lab=in_n}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 sel=true lab=open}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 sel=true lab=vdd}
T {drives the window's first stage} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN8 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 sel=true lab=open}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sel=true lab=in_n}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP11 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l84 sel=true lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l85 sel=true lab=window}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l86 sel=true lab=close_n}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l87 sel=true lab=vdd}
T {its gate is the window capacitance, wide for a small offset} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN11 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l88 sel=true lab=close_n}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l89 sel=true lab=window}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l90 sel=true lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l91 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MP12 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l92 sel=true lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l93 sel=true lab=open}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l94 sel=true lab=p_n}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l95 sel=true lab=vdd}
T {holds p_n between bursts} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP13 W=20 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l96 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 sel=true lab=close_n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l98 sel=true lab=p_n}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l99 sel=true lab=vdd}
T {ends the pulse as fast as it starts} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN12 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l100 sel=true lab=p_n}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l101 sel=true lab=open}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l102 sel=true lab=stack}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l103 sel=true lab=vss}
T {pulls p_n through the merge input} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN13 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l104 sel=true lab=stack}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 sel=true lab=close_n}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l106 sel=true lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l107 sel=true lab=vss}
T {two starved inverters set t_d} -600 -120 0 0 0.25 0.25 {}
T {p_n is low from the rise of in until a vbn-starved fall and a vbp-starved rise have charged the close inverter} -600 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN15 W=20.4 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.958 as=3.944 pd=22.14 ps=29.52 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=lw75 sel=true lab=wfall}
C {devices/lab_pin.sym} -20 1500 0 0 {name=lw76 sel=true lab=open}
C {devices/lab_pin.sym} 20 1530 0 1 {name=lw77 sel=true lab=wsn}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lw78 sel=true lab=vss}
T {wide so MN14 sets the fall} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN14 W=89.6 L=0.35 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad=12.992 as=14.848 pd=93.66 ps=107.04 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 1 {name=lw79 sel=true lab=wsn}
C {devices/lab_pin.sym} 380 1500 0 0 {name=lw80 sel=true lab=vbn}
C {devices/lab_pin.sym} 420 1530 0 1 {name=lw81 sel=true lab=vss}
C {devices/lab_pin.sym} 420 1500 0 1 {name=lw82 sel=true lab=vss}
T {vbn share of the window} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MP14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lw83 sel=true lab=vdd}
C {devices/lab_pin.sym} 780 1500 0 0 {name=lw84 sel=true lab=open}
C {devices/lab_pin.sym} 820 1530 0 1 {name=lw85 sel=true lab=wfall}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lw86 sel=true lab=vdd}
T {recharges wfall between kicks} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MP15 W=120.4 L=0.35 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=17.458 as=19.952 pd=124.46 ps=142.24 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=lw87 sel=true lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lw88 sel=true lab=vbp}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=lw89 sel=true lab=wsp}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=lw90 sel=true lab=vdd}
T {vbp share of the window, lvt for headroom} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MP16 W=20.4 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.958 as=3.944 pd=22.14 ps=29.52 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=lw91 sel=true lab=wsp}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=lw92 sel=true lab=wfall}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=lw93 sel=true lab=wpair}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=lw94 sel=true lab=vdd}
T {wide so MP15 sets the rise} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MN16 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=lw95 sel=true lab=wpair}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=lw96 sel=true lab=wfall}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=lw97 sel=true lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=lw98 sel=true lab=vss}
T {clears wpair between kicks} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1800 0 0 {name=R1 L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=lw99 sel=true lab=window}
C {devices/lab_pin.sym} 0 1830 0 1 {name=lw100 sel=true lab=wpair}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lw101 sel=true lab=vss}
T {fixed share of the window into the close inverter gate} 40 1740 0 0 0.2 0.2 {}
