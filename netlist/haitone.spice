* haitone pulse generator, top level

.include prescaler.spice

.subckt haitone vdd vss vdd_tx vss_tx trig pw_ext test trim3 trim2 trim1 trim0 iref out ring_div
* bias and delay line
xbias iref trim3 trim2 trim1 trim0 vbn vbp vdd vss starve_bias
xline in0 o1 o2 o3 o4 p1_n p2_n p3_n p4_n en12 en34 vbn vbp vdd vss delay_line

* ring closure, mode control and prescaler
xmux trig test pw_ext o1 o2 o3 o4 in0 en12 en34 kick_en pre_in vdd vss ring_mux
xpre pre_in ring_div vdd vss prescaler

* output stage on its own supply
xdrv p1_n p2_n p3_n p4_n kick_en out vdd_tx vss_tx switch_driver
xdecap vdd_tx vss_tx tx_decap
xdecap_core vdd vss tx_decap
xtank out vdd_tx tank_cap

* estimated wire loads on block ports
cw_o1 o1 vss 10f
cw_o2 o2 vss 10f
cw_o3 o3 vss 10f
cw_o4 o4 vss 10f
cw_p1 p1_n vss 10f
cw_p2 p2_n vss 10f
cw_p3 p3_n vss 10f
cw_p4 p4_n vss 10f
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f
cw_out out vss_tx 50f
.ends haitone
