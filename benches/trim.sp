Stage delay at trim codes 0, 7, 8 and 15

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8

* one rig a code, each on its own supplies
vsup0 vdd0 0 {vdd}
vsuptx0 vdd_tx0 0 {vdd}
vsup7 vdd7 0 {vdd}
vsuptx7 vdd_tx7 0 {vdd}
vsup8 vdd8 0 {vdd}
vsuptx8 vdd_tx8 0 {vdd}
vsup15 vdd15 0 {vdd}
vsuptx15 vdd_tx15 0 {vdd}
vdrv vdrv 0 {vdd}
xcode0 vdd0 vdd_tx0 vdrv rig vsup={vdd} code=0 pwext=1 ttrig=2n
xcode7 vdd7 vdd_tx7 vdrv rig vsup={vdd} code=7 pwext=1 ttrig=2n
xcode8 vdd8 vdd_tx8 vdrv rig vsup={vdd} code=8 pwext=1 ttrig=2n
xcode15 vdd15 vdd_tx15 vdrv rig vsup={vdd} code=15 pwext=1 ttrig=2n

* stage delay over units 2 and 3
.tran 10p 8n
.meas tran two_units0 trig v(xcode0.xdut.o1) val={vdd/2} rise=1 targ v(xcode0.xdut.o3) val={vdd/2} rise=1
.meas tran two_units7 trig v(xcode7.xdut.o1) val={vdd/2} rise=1 targ v(xcode7.xdut.o3) val={vdd/2} rise=1
.meas tran two_units8 trig v(xcode8.xdut.o1) val={vdd/2} rise=1 targ v(xcode8.xdut.o3) val={vdd/2} rise=1
.meas tran two_units15 trig v(xcode15.xdut.o1) val={vdd/2} rise=1 targ v(xcode15.xdut.o3) val={vdd/2} rise=1
.meas tran td0_ps param='two_units0 / 2 * 1e12'
.meas tran td8_ps param='two_units8 / 2 * 1e12'
.meas tran td15_ps param='two_units15 / 2 * 1e12'
.meas tran td7_ps param='two_units7 / 2 * 1e12'
.meas tran range_fast_pct param='100 * (1 - two_units15 / two_units8)'
.meas tran range_slow_pct param='100 * (two_units0 / two_units8 - 1)'

* the most significant bit takes over from the three below it between codes 7 and 8
.meas tran msb_step_pct param='100 * (1 - two_units8 / two_units7)'
.end
