v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=p1_n}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=p2_n}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=p3_n}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=p4_n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=kick_en}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd_tx}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss_tx}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd_tx}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=p1_n}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=pulse1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd_tx}
T {strong pfet catches the narrow pulse} 290 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=pulse1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=p1_n}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=vss_tx}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=vss_tx}
T {weak reset, input load 4 um} 290 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M9 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 570 0 1 {name=l9 lab=merge_n}
C {devices/lab_pin.sym} 180 600 0 0 {name=l10 lab=pulse1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 600 0 1 {name=l12 lab=vss_tx}
T {same position for every input} 290 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l13 lab=vdd_tx}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 lab=p2_n}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l15 lab=pulse2}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l16 lab=vdd_tx}
T {strong pfet catches the narrow pulse} 590 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l17 lab=pulse2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l18 lab=p2_n}
C {devices/lab_pin.sym} 520 230 0 1 {name=l19 lab=vss_tx}
C {devices/lab_pin.sym} 520 200 0 1 {name=l20 lab=vss_tx}
T {weak reset, input load 4 um} 590 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M10 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 570 0 1 {name=l21 lab=merge_n}
C {devices/lab_pin.sym} 480 600 0 0 {name=l22 lab=pulse2}
C {devices/lab_pin.sym} 520 630 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 520 600 0 1 {name=l24 lab=vss_tx}
T {same position for every input} 590 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 lab=vdd_tx}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=p3_n}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=pulse3}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdd_tx}
T {strong pfet catches the narrow pulse} 890 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l29 lab=pulse3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=p3_n}
C {devices/lab_pin.sym} 820 230 0 1 {name=l31 lab=vss_tx}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 lab=vss_tx}
T {weak reset, input load 4 um} 890 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l33 lab=merge_n}
C {devices/lab_pin.sym} 780 600 0 0 {name=l34 lab=pulse3}
C {devices/lab_pin.sym} 820 630 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 820 600 0 1 {name=l36 lab=vss_tx}
T {same position for every input} 890 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l37 lab=vdd_tx}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l38 lab=p4_n}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l39 lab=pulse4}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l40 lab=vdd_tx}
T {strong pfet catches the narrow pulse} 1190 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l41 lab=pulse4}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l42 lab=p4_n}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l43 lab=vss_tx}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l44 lab=vss_tx}
T {weak reset, input load 4 um} 1190 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M12 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l45 lab=merge_n}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l46 lab=pulse4}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l48 lab=vss_tx}
T {same position for every input} 1190 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M13 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l50 lab=kick_en}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l51 lab=vss_tx}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l52 lab=vss_tx}
T {kick gate, 5x a merge nfet} 1590 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M14 W=2.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.7975 as=0.7975 pd=6.08 ps=6.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l53 lab=vdd_tx}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 lab=vss_tx}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l55 lab=merge_n}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l56 lab=vdd_tx}
T {ratioed reset, sets merge recovery} 1590 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M15 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l57 lab=vdd_tx}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l58 lab=merge_n}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l59 lab=drive1}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l60 lab=vdd_tx}
T {strong pfet keeps width at ss} 1990 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l61 lab=drive1}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l62 lab=merge_n}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l63 lab=vss_tx}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l64 lab=vss_tx}
T {light load on merge_n} 1990 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M17 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l65 lab=vdd_tx}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l66 lab=drive1}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l67 lab=drive2}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l68 lab=vdd_tx}
T {fast recovery before next kick} 2290 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M18 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l69 lab=drive2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l70 lab=drive1}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l71 lab=vss_tx}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l72 lab=vss_tx}
T {weak nfet trims the pulse width} 2290 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M19 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l73 lab=vdd_tx}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l74 lab=drive2}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l75 lab=gate}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l76 lab=vdd_tx}
T {fast gate rise into the switch} 2590 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M20 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l77 lab=gate}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l78 lab=drive2}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l79 lab=vss_tx}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l80 lab=vss_tx}
T {holds switch off while out rings} 2590 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M21 W=13.2 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.914 as=2.871 pd=14.36 ps=21.54 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l82 lab=gate}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l83 lab=vss_tx}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l84 lab=vss_tx}
T {7.4 mA peak at tt} 2990 -50 0 0 0.25 0.25 {}
