Delay of each firing unit of the delay line, driven and loaded as in the core

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/delay_line.spice
.include ../build/xschem/delay_unit.spice
.param vdd=1.8

* starving bias of code 8 at tt, from starve_bias in the skew rig; the corners set their own
.param vbn_bias=0.8255
.param vbp_drop=0.6840

vsup vdd 0 {vdd}
vbn_src vbn_src 0 {vbn_bias}
rbn vbn_src vbn 100
vbp_src vbp_src 0 {vdd - vbp_drop}
rbp vbp_src vbp 100

* input edge from a kit inverter
vin in_s 0 pulse({vdd} 0 0.2n 100p 100p 2n 10n)
xdrive in_s 0 0 vdd vdd in0 sky130_fd_sc_hd__inv_2

xdut in0 o1 o2 o3 o4 p1_n p2_n p3_n p4_n vdd vdd vbn vbp vdd 0 delay_line

* next-stage loads, the same on every output
xtap1 o1 vdd mux_tap
xtap2 o2 vdd mux_tap
xtap3 o3 vdd mux_tap
xtap4 o4 vdd mux_tap
xmerge1 p1_n vdd merge_input
xmerge2 p2_n vdd merge_input
xmerge3 p3_n vdd merge_input
xmerge4 p4_n vdd merge_input

* ring_mux tap inverter gates and the wire
.subckt mux_tap node vdd
xp vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn 0 node 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire node 0 10f
.ends

* switch_driver merge gates and the wire
.subckt merge_input node vdd
xp vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xn1 0 node 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn2 0 node 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cwire node 0 10f
.ends

.save v(xdut.line_start) v(o1) v(o2) v(o3) v(o4)
.tran 2p 6n

.meas tran rise1 trig v(xdut.line_start) val={vdd/2} rise=1 targ v(o1) val={vdd/2} rise=1
.meas tran rise2 trig v(o1) val={vdd/2} rise=1 targ v(o2) val={vdd/2} rise=1
.meas tran rise3 trig v(o2) val={vdd/2} rise=1 targ v(o3) val={vdd/2} rise=1
.meas tran rise4 trig v(o3) val={vdd/2} rise=1 targ v(o4) val={vdd/2} rise=1
.meas tran fall1 trig v(xdut.line_start) val={vdd/2} fall=1 targ v(o1) val={vdd/2} fall=1
.meas tran fall2 trig v(o1) val={vdd/2} fall=1 targ v(o2) val={vdd/2} fall=1
.meas tran fall3 trig v(o2) val={vdd/2} fall=1 targ v(o3) val={vdd/2} fall=1
.meas tran fall4 trig v(o3) val={vdd/2} fall=1 targ v(o4) val={vdd/2} fall=1

.meas tran unit1_ps param='(rise1 + fall1) / 2 * 1e12'
.meas tran unit2_ps param='(rise2 + fall2) / 2 * 1e12'
.meas tran unit3_ps param='(rise3 + fall3) / 2 * 1e12'
.meas tran unit4_ps param='(rise4 + fall4) / 2 * 1e12'
.meas tran unit1_rise_ps param='rise1 * 1e12'
.meas tran unit2_rise_ps param='rise2 * 1e12'
.meas tran unit3_rise_ps param='rise3 * 1e12'
.meas tran unit4_rise_ps param='rise4 * 1e12'
.meas tran unit1_fall_ps param='fall1 * 1e12'
.meas tran unit2_fall_ps param='fall2 * 1e12'
.meas tran unit3_fall_ps param='fall3 * 1e12'
.meas tran unit4_fall_ps param='fall4 * 1e12'

* worst deviation from the mean of the four, each edge on its own
.meas tran rise_mean param='(rise1 + rise2 + rise3 + rise4) / 4'
.meas tran fall_mean param='(fall1 + fall2 + fall3 + fall4) / 4'
.meas tran rise_step param='max(max(abs(rise1 - rise_mean), abs(rise2 - rise_mean)), max(abs(rise3 - rise_mean), abs(rise4 - rise_mean))) / rise_mean'
.meas tran fall_step param='max(max(abs(fall1 - fall_mean), abs(fall2 - fall_mean)), max(abs(fall3 - fall_mean), abs(fall4 - fall_mean))) / fall_mean'
.meas tran line_step_pct param='100 * max(rise_step, fall_step)'
.end
