Capacitance of tank_cap at 4 GHz, bottom plate held at the supply

.param vdd=1.8

* out driven against vdd_tx
vsuptx vdd_tx 0 {vdd}
vdrive out vdd_tx dc 0 ac 1
xtank out vdd_tx tank_cap

* both plates driven together, so only the path to ground draws current
vsuptx_cm vdd_tx_cm 0 dc {vdd} ac 1
vdrive_cm out_cm vdd_tx_cm dc 0
xtank_cm out_cm vdd_tx_cm tank_cap

.control
ac lin 1 4g 4g
let omega = 2 * pi * real(frequency)
let c_tank_pf = -imag(i(vdrive)) / omega * 1e12
let c_out_ground_ff = -imag(i(vdrive_cm)) / omega * 1e15
print c_tank_pf
print c_out_ground_ff
.endc
.end
