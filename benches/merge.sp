Separate switch-gate pulses and merge skew at trim codes 0 and 15

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8

* one rig a code, each on its own supplies
vsup0 vdd0 0 {vdd}
vsuptx0 vdd_tx0 0 {vdd}
vsup15 vdd15 0 {vdd}
vsuptx15 vdd_tx15 0 {vdd}
vdrv vdrv 0 {vdd}
xcode0 vdd0 vdd_tx0 vdrv rig vsup={vdd} code=0 pwext=1 ttrig=5n
xcode15 vdd15 vdd_tx15 vdrv rig vsup={vdd} code=15 pwext=1 ttrig=5n

.control
set num_threads=1
option trtol=10
save v(xcode0.xdut.xdrv.gate) v(xcode0.xdut.p1_n) v(xcode0.xdut.p2_n) v(xcode0.xdut.p3_n) v(xcode0.xdut.p4_n) v(xcode15.xdut.xdrv.gate) v(xcode15.xdut.p1_n) v(xcode15.xdut.p2_n) v(xcode15.xdut.p3_n) v(xcode15.xdut.p4_n)
tran 5p 12n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata merge.data v(xcode0.xdut.xdrv.gate) v(xcode0.xdut.p1_n) v(xcode0.xdut.p2_n) v(xcode0.xdut.p3_n) v(xcode0.xdut.p4_n) v(xcode15.xdut.xdrv.gate) v(xcode15.xdut.p1_n) v(xcode15.xdut.p2_n) v(xcode15.xdut.p3_n) v(xcode15.xdut.p4_n)
.endc
.end
