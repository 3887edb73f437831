Stage delay across the trim codes, from the spacing of the first and last kicks

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8 code=0

vsup vdd_pin 0 {vdd}
vsuptx vdd_tx_pin 0 {vdd}
vdrv vdrv 0 {vdd}
xrig vdd_pin vdd_tx_pin vdrv rig vsup={vdd} code={code} pwext=1 ttrig=2n

* one code a run: eight chips in one transient held about 6 GB of device models
* three stage delays from the fall of p1_n to the fall of p4_n, as the kicks are spaced;
* each is kept in a list variable because the next tran starts a plot of its own
.control
set spacings = ( )
foreach trim_code 0 1 2 3 4 7 8 15
  alterparam code=$trim_code
  reset
  save vdd_pin xrig.xdut.p1_n xrig.xdut.p4_n
  tran 10p 8n
  let half = vdd_pin[0] / 2
  meas tran spacing trig v(xrig.xdut.p1_n) val=$&half fall=1 targ v(xrig.xdut.p4_n) val=$&half fall=1
  set spacings = ( $spacings $&spacing )
end
* a failed measure leaves the list short, and every later code would take the wrong place
if $#spacings ne 8
  echo Error: only $#spacings of 8 code spacings were measured
  quit 1
end

let spacing0 = $spacings[1]
let spacing1 = $spacings[2]
let spacing2 = $spacings[3]
let spacing3 = $spacings[4]
let spacing4 = $spacings[5]
let spacing7 = $spacings[6]
let spacing8 = $spacings[7]
let spacing15 = $spacings[8]
let td0_ps = spacing0 / 3 * 1e12
let td8_ps = spacing8 / 3 * 1e12
let td15_ps = spacing15 / 3 * 1e12
let range_fast_pct = 100 * (1 - spacing15 / spacing8)
let range_slow_pct = 100 * (spacing0 / spacing8 - 1)

* each bit taking over from the bits below it must still shorten the delay
let steps = vector(4)
let steps[0] = 100 * (1 - spacing1 / spacing0)
let steps[1] = 100 * (1 - spacing2 / spacing1)
let steps[2] = 100 * (1 - spacing4 / spacing3)
let steps[3] = 100 * (1 - spacing8 / spacing7)
let step1_pct = steps[0]
let step2_pct = steps[1]
let step4_pct = steps[2]
let step8_pct = steps[3]
let carry_step_min_pct = vecmin(steps)
print spacing0 spacing1 spacing2 spacing3 spacing4 spacing7 spacing8 spacing15
print td0_ps td8_ps td15_ps range_fast_pct range_slow_pct
print step1_pct step2_pct step4_pct step8_pct carry_step_min_pct
.endc
.end
