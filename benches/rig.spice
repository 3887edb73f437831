* haitone on its bench: bond wires, input drivers, reference and antenna load

.subckt rig vdd_pin vdd_tx_pin vdrv params: vsup=1.8 code=8 pwext=1
+ ttrig=5n trigwidth=5n trigperiod=1 tteston=1 ttestoff=2
* vdd_pin, vdd_tx_pin and vdrv are fed by the deck, so it can read each supply current

* supplies through the bond wires
rb_vdd vdd_pin vdd_w 0.5
lb_vdd vdd_w vdd 1n
rb_vss 0 vss_w 0.5
lb_vss vss_w vss 1n
rb_vddtx vdd_tx_pin vdd_tx_w 0.5
lb_vddtx vdd_tx_w vdd_tx 1n
rb_vsstx 0 vss_tx_w 0.5
lb_vsstx vss_tx_w vss_tx 1n

* reference
iref vdd_pin iref 10u

* digital inputs through kit inverters from 100 ps edges
vtrig trig_s 0 pulse({vsup} 0 {ttrig} 100p 100p {trigwidth} {trigperiod})
xtrig trig_s 0 0 vdrv vdrv trig sky130_fd_sc_hd__inv_2
vtest test_s 0 pwl(0 {vsup} {tteston} {vsup} {tteston+100p} 0 {ttestoff} 0 {ttestoff+100p} {vsup})
xtest test_s 0 0 vdrv vdrv test sky130_fd_sc_hd__inv_2
vpw pw_s 0 {vsup*(1-pwext)}
xpw pw_s 0 0 vdrv vdrv pw_ext sky130_fd_sc_hd__inv_2
vt3 t3_s 0 {vsup*(1-floor(code/8))}
xt3 t3_s 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__inv_2
vt2 t2_s 0 {vsup*(1-floor(code/4)+2*floor(code/8))}
xt2 t2_s 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__inv_2
vt1 t1_s 0 {vsup*(1-floor(code/2)+2*floor(code/4))}
xt1 t1_s 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__inv_2
vt0 t0_s 0 {vsup*(1-code+2*floor(code/2))}
xt0 t0_s 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__inv_2

xdut vdd vss vdd_tx vss_tx trig pw_ext test trim3 trim2 trim1 trim0 iref out ring_div haitone

* test logic input on ring_div
xcount ring_div 0 0 vdrv vdrv count_n sky130_fd_sc_hd__inv_1

xload out vdd_tx output_load
.ends rig

.subckt output_load out vdd_tx
* pad, coil, package wire, dc block and antenna
cpad out 0 100f
lcoil out coil_m 1n
rcoil coil_m vdd_tx 2.5
rwire out wire_m 0.5
lwire wire_m pkg 1n
cblock pkg ant 10p
rant ant 0 50
.ends output_load
