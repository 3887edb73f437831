v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=trig}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=test}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=pw_ext}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=o1}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=o2}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=o3}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=o4}
C {devices/opin.sym} -600 -320 0 0 {name=p8 lab=in0}
C {devices/opin.sym} -600 -280 0 0 {name=p9 lab=en12}
C {devices/opin.sym} -600 -240 0 0 {name=p10 lab=en34}
C {devices/opin.sym} -600 -200 0 0 {name=p11 lab=kick_en}
C {devices/opin.sym} -600 -160 0 0 {name=p12 lab=pre_in}
C {devices/iopin.sym} -600 -120 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p14 lab=vss}
T {kick enable hold-off} -80 -720 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 -600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -600 0 0 {name=l1 lab=test}
C {devices/lab_pin.sym} 40 -600 0 1 {name=l2 lab=test_buffered}
T {drives the hold-off rc} -40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -600 0 0 {name=R1 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l3 lab=test_buffered}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l4 lab=test_delayed}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l5 lab=vss}
T {about 70 kohm, kick_en rises 6 to 9.3 ns after test falls} 370 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=M1 W=5 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l8 lab=test_delayed}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l9 lab=vss}
T {about 0.1 pF with the resistor} 370 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 -600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -600 0 0 {name=l10 lab=test_delayed}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l11 lab=test_delayed_n}
T {squares the slow ramp} 660 -560 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1000 -600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -620 0 0 {name=l12 lab=test}
C {devices/lab_pin.sym} 940 -580 0 0 {name=l13 lab=kick_armed_n}
C {devices/lab_pin.sym} 1060 -600 0 1 {name=l14 lab=kick_en}
T {one stage from test, 2x drive for the kick gates} 960 -560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -450 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -450 0 0 {name=l152 lab=test}
C {devices/lab_pin.sym} 40 -450 0 1 {name=l153 lab=test_n}
T {gate of the charge pfet} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l155 lab=test_delayed}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l156 lab=test_n}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l157 lab=vdd}
T {charges the rc within 0.3 ns, so a short test pulse still gets the whole hold-off} 570 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1000 -450 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -470 0 0 {name=l158 lab=kick_set}
C {devices/lab_pin.sym} 940 -430 0 0 {name=l159 lab=kick_en}
C {devices/lab_pin.sym} 1060 -450 0 1 {name=l160 lab=kick_armed_n}
T {set-reset latch with x3, reset by test} 960 -410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1300 -600 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l161 lab=test_delayed_n}
C {devices/lab_pin.sym} 1340 -600 0 1 {name=l162 lab=hold_off}
T {high while the hold-off runs} 1260 -560 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1300 -450 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l163 lab=trig}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l164 lab=hold_off}
C {devices/lab_pin.sym} 1360 -450 0 1 {name=l165 lab=kick_set}
T {sets only while trig is low, one stage from trig to keep the race short} 1260 -410 0 0 0.2 0.2 {}
T {ring selection} -80 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 0 -150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -170 0 0 {name=l15 lab=kick_en}
C {devices/lab_pin.sym} -60 -130 0 0 {name=l16 lab=test}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l17 lab=ring_select}
T {ring only while kick_en is low} -40 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 -150 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -150 0 0 {name=l18 lab=ring_select}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l19 lab=ring_select_n}
T {pulse path enable} 260 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 600 -150 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -170 0 0 {name=l20 lab=ring_select}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l21 lab=pw_ext}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l22 lab=select_four_n}
T {ring of four} 560 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 -150 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 -150 0 0 {name=l23 lab=select_four_n}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l24 lab=select_four}
T {ring of four} 860 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_1.sym} 1200 -150 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l25 lab=pw_ext}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=l26 lab=ring_select}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l27 lab=select_two_n}
T {ring of two} 1160 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 -150 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l28 lab=select_two_n}
C {devices/lab_pin.sym} 1540 -150 0 1 {name=l29 lab=select_two}
T {ring of two} 1460 -110 0 0 0.2 0.2 {}
T {enables and prescaler feed} -80 20 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 100 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 80 0 0 {name=l30 lab=pw_ext}
C {devices/lab_pin.sym} -60 120 0 0 {name=l31 lab=test}
C {devices/lab_pin.sym} 60 100 0 1 {name=l32 lab=en34}
T {units 3 and 4} -40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 1 {name=l34 lab=en12}
C {devices/lab_pin.sym} 380 100 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 lab=vdd}
T {tie-high, static load only} 470 90 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 800 100 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 80 0 0 {name=l37 lab=in0}
C {devices/lab_pin.sym} 740 120 0 0 {name=l38 lab=ring_select}
C {devices/lab_pin.sym} 860 100 0 1 {name=l39 lab=pre_in}
T {in0 to the prescaler in test only} 760 140 0 0 0.2 0.2 {}
T {equal taps on o1 to o4} -80 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l41 lab=tap1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=o1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l43 lab=vdd}
T {same load on every tap} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l44 lab=tap1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=o1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l47 lab=vss}
T {same load on every tap} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l49 lab=tap2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l50 lab=o2}
C {devices/lab_pin.sym} 420 400 0 1 {name=l51 lab=vdd}
T {same load on every tap} 470 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l52 lab=tap2}
C {devices/lab_pin.sym} 420 630 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=o2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l55 lab=vss}
T {same load on every tap} 470 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l57 lab=tap3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=o3}
C {devices/lab_pin.sym} 820 400 0 1 {name=l59 lab=vdd}
T {same load on every tap} 870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l60 lab=tap3}
C {devices/lab_pin.sym} 820 630 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 lab=o3}
C {devices/lab_pin.sym} 820 600 0 1 {name=l63 lab=vss}
T {same load on every tap} 870 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l65 lab=tap4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 lab=o4}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l67 lab=vdd}
T {same load on every tap} 1270 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l68 lab=tap4}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 lab=o4}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l71 lab=vss}
T {same load on every tap} 1270 590 0 0 0.2 0.2 {}
T {dummy loads} -80 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 lab=spare1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=tap1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l75 lab=vdd}
T {copies the tristate data gate} 70 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l76 lab=spare1}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l78 lab=tap1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l79 lab=vss}
T {copies the tristate data gate} 70 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 420 930 0 1 {name=l81 lab=spare3}
C {devices/lab_pin.sym} 380 900 0 0 {name=l82 lab=tap3}
C {devices/lab_pin.sym} 420 900 0 1 {name=l83 lab=vdd}
T {copies the tristate data gate} 470 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l84 lab=spare3}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l86 lab=tap3}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l87 lab=vss}
T {copies the tristate data gate} 470 1090 0 0 0.2 0.2 {}
T {ring closure} 920 780 0 0 0.2 0.2 {}
T {the two tristates are identical, data devices at the rails, to keep the closure delay equal in both rings} 920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l89 lab=two_up}
C {devices/lab_pin.sym} 980 900 0 0 {name=l90 lab=tap2}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l91 lab=vdd}
T {closure data, same in both rings} 1070 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l92 lab=two_up}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l93 lab=closure}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l94 lab=select_two_n}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l95 lab=vdd}
T {enable next to the output} 1070 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l96 lab=closure}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l97 lab=two_down}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l98 lab=select_two}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l99 lab=vss}
T {enable next to the output} 1070 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l100 lab=two_down}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l102 lab=tap2}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l103 lab=vss}
T {closure data, same in both rings} 1070 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l105 lab=four_up}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l106 lab=tap4}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l107 lab=vdd}
T {closure data, same in both rings} 1470 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l108 lab=four_up}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l109 lab=closure}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l110 lab=select_four_n}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l111 lab=vdd}
T {enable next to the output} 1470 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l112 lab=closure}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l113 lab=four_down}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l114 lab=select_four}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l115 lab=vss}
T {enable next to the output} 1470 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l116 lab=four_down}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l118 lab=tap4}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l119 lab=vss}
T {closure data, same in both rings} 1470 1490 0 0 0.2 0.2 {}
T {trigger path} 1720 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l121 lab=pulse_up}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l122 lab=trig}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l123 lab=vdd}
T {parallel pair, no speed need} 1870 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l125 lab=pulse_up}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l126 lab=kick_en}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l127 lab=vdd}
T {parallel pair, no speed need} 2270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l128 lab=pulse_up}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l129 lab=closure}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l130 lab=ring_select}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l131 lab=vdd}
T {enable next to the output} 1870 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l132 lab=closure}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l133 lab=pulse_mid}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l134 lab=ring_select_n}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l135 lab=vss}
T {enable next to the output} 1870 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M27 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l136 lab=pulse_mid}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l137 lab=pulse_down}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l138 lab=trig}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l139 lab=vss}
T {three in series} 1870 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=M28 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l140 lab=pulse_down}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l142 lab=kick_en}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l143 lab=vss}
T {three in series} 1870 1690 0 0 0.2 0.2 {}
T {in0 driver} 2520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l145 lab=in0}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l146 lab=closure}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=l147 lab=vdd}
T {unit 0 input and wire, 18 fF} 2670 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l148 lab=in0}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l150 lab=closure}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=l151 lab=vss}
T {unit 0 input and wire, 18 fF} 2670 1290 0 0 0.2 0.2 {}
