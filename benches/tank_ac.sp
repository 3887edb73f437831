Resonance of the tank with the bench load, switch off

.include rig.spice
.param vdd=1.8

* output stage alone, kicks blocked
vsuptx vdd_tx_pin 0 {vdd}
rb_vddtx vdd_tx_pin vdd_tx_w 0.5
lb_vddtx vdd_tx_w vdd_tx 1n
rb_vsstx 0 vss_tx_w 0.5
lb_vsstx vss_tx_w vss_tx 1n
vpulse p_n 0 {vdd}
vkick kick_en 0 0
xdrv p_n p_n p_n p_n kick_en out vdd_tx vss_tx switch_driver
xdecap vdd_tx vss_tx tx_decap
xtank out vdd_tx tank_cap
cw_out out vss_tx 50f
xload out vdd_tx output_load
iprobe 0 out dc 0 ac 1

.ac lin 4001 2g 6g

* the post step compares the peak with the trim procedure's own target
.control
run
meas ac z_peak max v(out)
meas ac f_peak max_at v(out)
let f_o_ghz = f_peak / 1e9
print f_o_ghz
echo "$&f_peak" > tank_peak.txt
.endc
.end
