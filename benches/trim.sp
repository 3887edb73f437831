Stage delay across the trim codes, from the spacing of the first and last kicks

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8

* one rig a code, each on its own supplies
vdrv vdrv 0 {vdd}
vsup0 vdd0 0 {vdd}
vsuptx0 vdd_tx0 0 {vdd}
xcode0 vdd0 vdd_tx0 vdrv rig vsup={vdd} code=0 pwext=1 ttrig=2n
vsup1 vdd1 0 {vdd}
vsuptx1 vdd_tx1 0 {vdd}
xcode1 vdd1 vdd_tx1 vdrv rig vsup={vdd} code=1 pwext=1 ttrig=2n
vsup2 vdd2 0 {vdd}
vsuptx2 vdd_tx2 0 {vdd}
xcode2 vdd2 vdd_tx2 vdrv rig vsup={vdd} code=2 pwext=1 ttrig=2n
vsup3 vdd3 0 {vdd}
vsuptx3 vdd_tx3 0 {vdd}
xcode3 vdd3 vdd_tx3 vdrv rig vsup={vdd} code=3 pwext=1 ttrig=2n
vsup4 vdd4 0 {vdd}
vsuptx4 vdd_tx4 0 {vdd}
xcode4 vdd4 vdd_tx4 vdrv rig vsup={vdd} code=4 pwext=1 ttrig=2n
vsup7 vdd7 0 {vdd}
vsuptx7 vdd_tx7 0 {vdd}
xcode7 vdd7 vdd_tx7 vdrv rig vsup={vdd} code=7 pwext=1 ttrig=2n
vsup8 vdd8 0 {vdd}
vsuptx8 vdd_tx8 0 {vdd}
xcode8 vdd8 vdd_tx8 vdrv rig vsup={vdd} code=8 pwext=1 ttrig=2n
vsup15 vdd15 0 {vdd}
vsuptx15 vdd_tx15 0 {vdd}
xcode15 vdd15 vdd_tx15 vdrv rig vsup={vdd} code=15 pwext=1 ttrig=2n

* three stage delays from the fall of p1_n to the fall of p4_n, as the kicks are spaced
.tran 10p 8n
.meas tran spacing0 trig v(xcode0.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode0.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing1 trig v(xcode1.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode1.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing2 trig v(xcode2.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode2.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing3 trig v(xcode3.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode3.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing4 trig v(xcode4.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode4.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing7 trig v(xcode7.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode7.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing8 trig v(xcode8.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode8.xdut.p4_n) val={vdd/2} fall=1
.meas tran spacing15 trig v(xcode15.xdut.p1_n) val={vdd/2} fall=1 targ v(xcode15.xdut.p4_n) val={vdd/2} fall=1
.meas tran td0_ps param='spacing0 / 3 * 1e12'
.meas tran td8_ps param='spacing8 / 3 * 1e12'
.meas tran td15_ps param='spacing15 / 3 * 1e12'
.meas tran range_fast_pct param='100 * (1 - spacing15 / spacing8)'
.meas tran range_slow_pct param='100 * (spacing0 / spacing8 - 1)'

* each bit taking over from the bits below it must still shorten the delay
.meas tran step1_pct param='100 * (1 - spacing1 / spacing0)'
.meas tran step2_pct param='100 * (1 - spacing2 / spacing1)'
.meas tran step4_pct param='100 * (1 - spacing4 / spacing3)'
.meas tran step8_pct param='100 * (1 - spacing8 / spacing7)'
.meas tran carry_step_min_pct param='min(min(step1_pct, step2_pct), min(step4_pct, step8_pct))'
.end
