v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
T {input stage} -80 -120 0 0 0.2 0.2 {}
T {keepers make the cell static with the clock stopped at either level, so an idle prescaler has no node near mid-rail} -80 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=upper}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=state}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series pair, toggles 1.7 GHz at ss_cold} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=upper}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=stage1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {series pair, toggles 1.7 GHz at ss_cold} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=state}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {single pull-down, half the pull-up} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 lab=foot2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 lab=stage2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {weak, loses to evaluation} 70 590 0 0 0.2 0.2 {}
T {precharge stage} 320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l18 lab=stage2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l19 lab=state}
C {devices/lab_pin.sym} 420 600 0 1 {name=l20 lab=vdd}
T {weak, holds stage2 high} 470 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 420 830 0 1 {name=l22 lab=keep}
C {devices/lab_pin.sym} 380 800 0 0 {name=l23 lab=state}
C {devices/lab_pin.sym} 420 800 0 1 {name=l24 lab=vss}
T {weak, holds stage2 low} 470 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l25 lab=keep}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l27 lab=clk}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l28 lab=vss}
T {keeper foot, off while precharging} 470 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l30 lab=stage2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 lab=vdd}
T {precharges within half a period} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l33 lab=stage2}
C {devices/lab_pin.sym} 420 230 0 1 {name=l34 lab=foot2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l35 lab=stage1}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
T {series pair, fast evaluation} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=foot2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {series pair, fast evaluation} 470 390 0 0 0.2 0.2 {}
T {output stage, fed back} 720 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=l42 lab=state}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 lab=vdd}
T {weak, holds state high} 870 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l45 lab=state}
C {devices/lab_pin.sym} 820 830 0 1 {name=l46 lab=foot3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 820 800 0 1 {name=l48 lab=vss}
T {weak, holds state low} 870 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l50 lab=state}
C {devices/lab_pin.sym} 780 0 0 0 {name=l51 lab=stage2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l52 lab=vdd}
T {drives feedback and buffer} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l53 lab=state}
C {devices/lab_pin.sym} 820 230 0 1 {name=l54 lab=foot3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 820 200 0 1 {name=l56 lab=vss}
T {series pair, matches the pull-up} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l57 lab=foot3}
C {devices/lab_pin.sym} 820 430 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l59 lab=stage2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l60 lab=vss}
T {series pair, matches the pull-up} 870 390 0 0 0.2 0.2 {}
T {output buffer} 1120 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l62 lab=q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l63 lab=state}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l64 lab=vdd}
T {drives next clock, about 10 fF} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l67 lab=state}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l68 lab=vss}
T {drives next clock, about 10 fF} 1270 190 0 0 0.2 0.2 {}
