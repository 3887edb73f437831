Step between the delays of units 2 and 3, code 8, one mismatch sample

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8

vsup vdd_pin 0 {vdd}
vsuptx vdd_tx_pin 0 {vdd}
vdrv vdrv 0 {vdd}
xrig vdd_pin vdd_tx_pin vdrv rig vsup={vdd} code=8 pwext=1 ttrig=2n

.save v(xrig.xdut.o1) v(xrig.xdut.o2) v(xrig.xdut.o3)
.tran 10p 6n
.meas tran d2 trig v(xrig.xdut.o1) val={vdd/2} rise=1 targ v(xrig.xdut.o2) val={vdd/2} rise=1
.meas tran d3 trig v(xrig.xdut.o2) val={vdd/2} rise=1 targ v(xrig.xdut.o3) val={vdd/2} rise=1
.meas tran unit_step_pct param='100 * (d3 - d2) / ((d2 + d3) / 2)'
.end
