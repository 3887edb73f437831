Drift of the code 11 stage delay from its value at 1.8 V and 27 C

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8

vsup vdd_pin 0 {vdd}
vsuptx vdd_tx_pin 0 {vdd}
vdrv vdrv 0 {vdd}
xrig vdd_pin vdd_tx_pin vdrv rig vsup={vdd} code=11 pwext=1 ttrig=2n

* the corner first, then the same process at 1.8 V and 27 C
.control
save vdd_pin xrig.xdut.p1_n xrig.xdut.p4_n
tran 10p 6n

* the threshold comes from the supply pin, since a .param can't be read here, and each
* delay is kept as a variable because the next tran starts a plot of its own
let half = vdd_pin[0] / 2
meas tran three_units_corner trig v(xrig.xdut.p1_n) val=$&half fall=1 targ v(xrig.xdut.p4_n) val=$&half fall=1
set corner_s = $&three_units_corner

* reset reads the deck and its .temp again, so the temperature is set after it
alterparam vdd=1.8
reset
option temp=27
save vdd_pin xrig.xdut.p1_n xrig.xdut.p4_n
tran 10p 6n
let half = vdd_pin[0] / 2
meas tran three_units_nominal trig v(xrig.xdut.p1_n) val=$&half fall=1 targ v(xrig.xdut.p4_n) val=$&half fall=1
set nominal_s = $&three_units_nominal

let td_ps = $corner_s / 3 * 1e12
let drift_pct = 100 * ($corner_s / $nominal_s - 1)
print td_ps
print drift_pct
.endc
.end
