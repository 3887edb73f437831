v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=p1_n}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=p2_n}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=p3_n}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=p4_n}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=kick_en}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=vdd_tx}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vss_tx}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MK1 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=kick_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=kick_en_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=vdd_tx}
T {buffer, so kick_en sees 3 um and not 48 um} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MK2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sel=true lab=kick_en_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sel=true lab=kick_en}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sel=true lab=vss_tx}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MK3 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sel=true lab=kick_en_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sel=true lab=kick_on}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sel=true lab=vdd_tx}
T {drives the four stage-two gates} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MK4 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sel=true lab=kick_on}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sel=true lab=kick_en_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sel=true lab=vss_tx}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MA1 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sel=true lab=p1_n}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sel=true lab=odd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sel=true lab=vdd_tx}
T {odd kicks, 28 um on each p_k_n; the wide pull-up lets short kicks through at ss} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MA2 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sel=true lab=p3_n}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sel=true lab=odd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sel=true lab=vdd_tx}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sel=true lab=odd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sel=true lab=p1_n}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sel=true lab=a_upper}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sel=true lab=vss_tx}
T {split stack, each input in both positions} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MA4 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 sel=true lab=a_upper}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sel=true lab=p3_n}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MA5 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 sel=true lab=odd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sel=true lab=p3_n}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 sel=true lab=a_lower}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MA6 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sel=true lab=a_lower}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sel=true lab=p1_n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sel=true lab=vss_tx}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MB1 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sel=true lab=p2_n}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 sel=true lab=even}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sel=true lab=vdd_tx}
T {even kicks, same as odd} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MB2 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sel=true lab=p4_n}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 sel=true lab=even}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 sel=true lab=vdd_tx}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sel=true lab=even}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sel=true lab=p2_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sel=true lab=b_upper}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sel=true lab=vss_tx}
T {split stack, each input in both positions} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MB4 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 sel=true lab=b_upper}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sel=true lab=p4_n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MB5 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 sel=true lab=even}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sel=true lab=p4_n}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 sel=true lab=b_lower}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MB6 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 sel=true lab=b_lower}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sel=true lab=p2_n}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sel=true lab=vss_tx}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MC1 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sel=true lab=odd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 sel=true lab=odd_n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 sel=true lab=vdd_tx}
T {blocks odd kicks in test mode} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MC2 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sel=true lab=kick_on}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 sel=true lab=odd_n}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 sel=true lab=vdd_tx}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MC3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 sel=true lab=odd_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sel=true lab=odd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 sel=true lab=c_foot}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MC4 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 sel=true lab=c_foot}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 sel=true lab=kick_on}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 sel=true lab=vss_tx}
T {kick_on static, at the foot} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MD1 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l81 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sel=true lab=even}
C {devices/lab_pin.sym} 820 930 0 1 {name=l83 sel=true lab=even_n}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 sel=true lab=vdd_tx}
T {blocks even kicks in test mode} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MD2 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sel=true lab=kick_on}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 sel=true lab=even_n}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 sel=true lab=vdd_tx}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MD3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 sel=true lab=even_n}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 sel=true lab=even}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 sel=true lab=d_foot}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MD4 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 sel=true lab=d_foot}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 sel=true lab=kick_on}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 sel=true lab=vss_tx}
T {kick_on static, at the foot} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=ME1 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sel=true lab=odd_n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sel=true lab=gate}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sel=true lab=vdd_tx}
T {joins the paths and drives the switch} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=ME2 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 sel=true lab=vdd_tx}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 sel=true lab=even_n}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 sel=true lab=gate}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 sel=true lab=vdd_tx}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=ME3 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l105 sel=true lab=gate}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 sel=true lab=odd_n}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l107 sel=true lab=e_upper}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 sel=true lab=vss_tx}
T {split stack, each input in both positions} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=ME4 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 sel=true lab=e_upper}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 sel=true lab=even_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=ME5 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l113 sel=true lab=gate}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 sel=true lab=even_n}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l115 sel=true lab=e_lower}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=ME6 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l117 sel=true lab=e_lower}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 sel=true lab=odd_n}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l119 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 sel=true lab=vss_tx}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSW W=18 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 sel=true lab=out}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 sel=true lab=gate}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l123 sel=true lab=vss_tx}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 sel=true lab=vss_tx}
T {18 um for 240 mVpp at ss_cold with 40% kicks} 40 1440 0 0 0.2 0.2 {}
T {static unratioed stages, odd and even kicks merged at the last one} -600 -120 0 0 0.25 0.25 {}
