v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=trim3}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=trim0}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=vss}
T {reference leg} -300 -250 0 0 0.2 0.2 {}
T {supply share} -700 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -150 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -180 0 1 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -700 -120 0 1 {name=l2 sel=true lab=supply_top}
C {devices/lab_pin.sym} -720 -150 0 0 {name=l3 sel=true lab=vss}
T {sets the supply slope} -670 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=MN1 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -680 -30 0 1 {name=l4 sel=true lab=supply_top}
C {devices/lab_pin.sym} -720 0 0 0 {name=l5 sel=true lab=supply_top}
C {devices/lab_pin.sym} -680 30 0 1 {name=l6 sel=true lab=supply_sense}
C {devices/lab_pin.sym} -680 0 0 1 {name=l7 sel=true lab=vss}
T {two diodes, so the share tracks the thresholds} -640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=MN21 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -680 70 0 1 {name=l102 sel=true lab=supply_sense}
C {devices/lab_pin.sym} -720 100 0 0 {name=l103 sel=true lab=supply_sense}
C {devices/lab_pin.sym} -680 130 0 1 {name=l104 sel=true lab=vss}
C {devices/lab_pin.sym} -680 100 0 1 {name=l105 sel=true lab=vss}
T {wide and long, weak inversion} -640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MN2 W=17.92 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.197 as=5.197 pd=36.42 ps=36.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l8 sel=true lab=iref}
C {devices/lab_pin.sym} -520 0 0 0 {name=l9 sel=true lab=supply_sense}
C {devices/lab_pin.sym} -480 30 0 1 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} -480 0 0 1 {name=l11 sel=true lab=vss}
T {2.24 times the diode, takes 3.2 uA out of iref} -440 -50 0 0 0.2 0.2 {}
T {temperature share} -1100 -250 0 0 0.2 0.2 {}
T {vdd less three thresholds across R4, so the share grows with heat, most at high vdd} -1100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -150 0 0 {name=MP4 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l106 sel=true lab=vdd}
C {devices/lab_pin.sym} -1120 -150 0 0 {name=l107 sel=true lab=share_gate}
C {devices/lab_pin.sym} -1080 -120 0 1 {name=l108 sel=true lab=share_gate}
C {devices/lab_pin.sym} -1080 -150 0 1 {name=l109 sel=true lab=vdd}
T {lvt, so the share turns on near 1.4 V} -1040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1100 -50 0 0 {name=R4 L=289 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1100 -80 0 1 {name=l110 sel=true lab=share_gate}
C {devices/lab_pin.sym} -1100 -20 0 1 {name=l111 sel=true lab=share_mid}
C {devices/lab_pin.sym} -1120 -50 0 0 {name=l112 sel=true lab=vss}
T {0.53 uA at 1.8 V, 27 C; set with MP5 by a fit to the drift points} -1070 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 50 0 0 {name=MN22 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 20 0 1 {name=l113 sel=true lab=share_mid}
C {devices/lab_pin.sym} -1120 50 0 0 {name=l114 sel=true lab=share_mid}
C {devices/lab_pin.sym} -1080 80 0 1 {name=l115 sel=true lab=share_low}
C {devices/lab_pin.sym} -1080 50 0 1 {name=l116 sel=true lab=vss}
T {as MN1, so both stacks track} -1040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 150 0 0 {name=MN23 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 120 0 1 {name=l117 sel=true lab=share_low}
C {devices/lab_pin.sym} -1120 150 0 0 {name=l118 sel=true lab=share_low}
C {devices/lab_pin.sym} -1080 180 0 1 {name=l119 sel=true lab=vss}
C {devices/lab_pin.sym} -1080 150 0 1 {name=l120 sel=true lab=vss}
T {as MN21} -1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -150 0 0 {name=MP5 W=8.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.465 as=2.465 pd=17.58 ps=17.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -880 -180 0 1 {name=l121 sel=true lab=vdd}
C {devices/lab_pin.sym} -920 -150 0 0 {name=l122 sel=true lab=share_gate}
C {devices/lab_pin.sym} -880 -120 0 1 {name=l123 sel=true lab=iref}
C {devices/lab_pin.sym} -880 -150 0 1 {name=l124 sel=true lab=vdd}
T {2.1 times the diode, into iref} -840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 0 0 0 {name=R2 L=43.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l12 sel=true lab=iref}
C {devices/lab_pin.sym} -300 30 0 1 {name=l13 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} -320 0 0 0 {name=l14 sel=true lab=vss}
T {drop sets the cascode bias} -270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MN3 W=30.87 L=0.5 nf=21 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.712 as=4.712 pd=38.9 ps=38.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 120 0 1 {name=l15 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} -320 150 0 0 {name=l16 sel=true lab=iref}
C {devices/lab_pin.sym} -280 180 0 1 {name=l17 sel=true lab=reference_tail}
C {devices/lab_pin.sym} -280 150 0 1 {name=l18 sel=true lab=vss}
T {low-voltage cascode} -240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MN4 W=30.87 L=2 nf=21 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.712 as=4.712 pd=38.9 ps=38.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 220 0 1 {name=l19 sel=true lab=reference_tail}
C {devices/lab_pin.sym} -320 250 0 0 {name=l20 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} -280 280 0 1 {name=l21 sel=true lab=vss}
C {devices/lab_pin.sym} -280 250 0 1 {name=l22 sel=true lab=vss}
T {reference, long for matching} -240 200 0 0 0.2 0.2 {}
T {21 fingers against 18 at code 8 hold the fast trim} -240 215 0 0 0.2 0.2 {}
T {range at ss_cold on the drawn line} -240 230 0 0 0.2 0.2 {}
T {trim dac} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN5 W=14.7 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.1315 as=2.5578 pd=17.6 ps=21.12 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l23 sel=true lab=vbp}
C {devices/lab_pin.sym} -20 50 0 0 {name=l24 sel=true lab=iref}
C {devices/lab_pin.sym} 20 80 0 1 {name=l25 sel=true lab=tail_base}
C {devices/lab_pin.sym} 20 50 0 1 {name=l26 sel=true lab=vss}
T {cascode} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN6 W=14.7 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.1315 as=2.5578 pd=17.6 ps=21.12 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l27 sel=true lab=tail_base}
C {devices/lab_pin.sym} -20 150 0 0 {name=l28 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} 20 180 0 1 {name=l29 sel=true lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l30 sel=true lab=vss}
T {10 units of current} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l31 sel=true lab=vbp}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l32 sel=true lab=trim0}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l33 sel=true lab=drain_bit0}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l34 sel=true lab=vss}
T {switch, small drop} 260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MN8 W=1.47 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.4263 as=0.4263 pd=3.52 ps=3.52 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 20 0 1 {name=l35 sel=true lab=drain_bit0}
C {devices/lab_pin.sym} 180 50 0 0 {name=l36 sel=true lab=iref}
C {devices/lab_pin.sym} 220 80 0 1 {name=l37 sel=true lab=tail_bit0}
C {devices/lab_pin.sym} 220 50 0 1 {name=l38 sel=true lab=vss}
T {cascode} 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MN9 W=1.47 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.4263 as=0.4263 pd=3.52 ps=3.52 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 120 0 1 {name=l39 sel=true lab=tail_bit0}
C {devices/lab_pin.sym} 180 150 0 0 {name=l40 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} 220 180 0 1 {name=l41 sel=true lab=vss}
C {devices/lab_pin.sym} 220 150 0 1 {name=l42 sel=true lab=vss}
T {1 unit of current} 260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l43 sel=true lab=vbp}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l44 sel=true lab=trim1}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l45 sel=true lab=drain_bit1}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l46 sel=true lab=vss}
T {switch, small drop} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN11 W=2.94 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.4263 as=0.8526 pd=3.52 ps=7.04 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 20 0 1 {name=l47 sel=true lab=drain_bit1}
C {devices/lab_pin.sym} 380 50 0 0 {name=l48 sel=true lab=iref}
C {devices/lab_pin.sym} 420 80 0 1 {name=l49 sel=true lab=tail_bit1}
C {devices/lab_pin.sym} 420 50 0 1 {name=l50 sel=true lab=vss}
T {cascode} 460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN12 W=2.94 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.4263 as=0.8526 pd=3.52 ps=7.04 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 120 0 1 {name=l51 sel=true lab=tail_bit1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l52 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} 420 180 0 1 {name=l53 sel=true lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l54 sel=true lab=vss}
T {2 units of current} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l55 sel=true lab=vbp}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l56 sel=true lab=trim2}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l57 sel=true lab=drain_bit2}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l58 sel=true lab=vss}
T {switch, small drop} 660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MN14 W=5.88 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.8526 as=1.2789 pd=7.04 ps=10.56 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 20 0 1 {name=l59 sel=true lab=drain_bit2}
C {devices/lab_pin.sym} 580 50 0 0 {name=l60 sel=true lab=iref}
C {devices/lab_pin.sym} 620 80 0 1 {name=l61 sel=true lab=tail_bit2}
C {devices/lab_pin.sym} 620 50 0 1 {name=l62 sel=true lab=vss}
T {cascode} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN15 W=5.88 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.8526 as=1.2789 pd=7.04 ps=10.56 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 120 0 1 {name=l63 sel=true lab=tail_bit2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l64 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} 620 180 0 1 {name=l65 sel=true lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l66 sel=true lab=vss}
T {4 units of current} 660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MN16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l67 sel=true lab=vbp}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l68 sel=true lab=trim3}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l69 sel=true lab=drain_bit3}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l70 sel=true lab=vss}
T {switch, small drop} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MN17 W=11.76 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.7052 as=2.1315 pd=14.08 ps=17.6 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 20 0 1 {name=l71 sel=true lab=drain_bit3}
C {devices/lab_pin.sym} 780 50 0 0 {name=l72 sel=true lab=iref}
C {devices/lab_pin.sym} 820 80 0 1 {name=l73 sel=true lab=tail_bit3}
C {devices/lab_pin.sym} 820 50 0 1 {name=l74 sel=true lab=vss}
T {cascode} 860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN18 W=11.76 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.7052 as=2.1315 pd=14.08 ps=17.6 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 120 0 1 {name=l75 sel=true lab=tail_bit3}
C {devices/lab_pin.sym} 780 150 0 0 {name=l76 sel=true lab=mirror_gate}
C {devices/lab_pin.sym} 820 180 0 1 {name=l77 sel=true lab=vss}
C {devices/lab_pin.sym} 820 150 0 1 {name=l78 sel=true lab=vss}
T {8 units of current} 860 100 0 0 0.2 0.2 {}
T {bias outputs} 1200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l79 sel=true lab=vdd}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l80 sel=true lab=diode_source}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l81 sel=true lab=vss}
T {degeneration, steepens the trim} 1230 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MP1 W=2.4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l82 sel=true lab=vbp}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l83 sel=true lab=vbp}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l84 sel=true lab=diode_source}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l85 sel=true lab=vdd}
T {diode, same length as the units} 1260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=MP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l86 sel=true lab=vbn}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l87 sel=true lab=vbp}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l88 sel=true lab=vdd}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l89 sel=true lab=vdd}
T {unit-like copy for the vbn leg} 1460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=MN19 W=0.84 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l90 sel=true lab=vbn}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l91 sel=true lab=vbn}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l92 sel=true lab=vss}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l93 sel=true lab=vss}
T {same length as the starving nfets} 1460 0 0 0 0.2 0.2 {}
T {decoupling} 1600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=MP3 W=10 L=10 nf=1 mult=30 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l94 sel=true lab=vdd}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l95 sel=true lab=vbp}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l96 sel=true lab=vdd}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l97 sel=true lab=vdd}
T {stiff, so rings and bursts see one vbp} 1660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=MN20 W=10 L=10 nf=1 mult=30 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l98 sel=true lab=vss}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l99 sel=true lab=vbn}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l100 sel=true lab=vss}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l101 sel=true lab=vss}
T {stiff, so rings and bursts see one vbn} 1660 0 0 0 0.2 0.2 {}
