Kicks without a trigger across test toggles, trigger edges swept across the rise of kick_en, and triggers at the port limits

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8
.param code=8 start=0.3n high=1.9n period=12n test_on=1 test_off=2

vsup vdd_pin 0 {vdd}
vsuptx vdd_tx_pin 0 {vdd}
vdrv vdrv 0 {vdd}
xcase vdd_pin vdd_tx_pin vdrv rig vsup={vdd} code={code} ttrig={start} trigwidth={high} trigperiod={period}
+ tteston={test_on} ttestoff={test_off}

.control
set num_threads=1
save v(vdd_pin) v(xcase.test) v(xcase.trig) v(xcase.xdut.kick_en) v(xcase.xdut.xdrv.gate)
+ v(xcase.xdut.o1) v(xcase.xdut.o3)

* port limits, 2 ns high and 10 ns low
tran 100p 14.8n
if vecmax(time) lt 14.79n
  echo Error: the port limit run stopped early
  quit 1
end
let half = v(vdd_pin)[0] / 2
let points = length(time)
let later = time[1,points-1]

* each read starts at -1, so a measure that fails stops the deck
let trigger_rise = -1
let trigger_fall = -1
let two_units = -1
meas tran trigger_rise when v(xcase.trig)=half rise=1
meas tran trigger_fall when v(xcase.trig)=half fall=1
meas tran two_units trig v(xcase.xdut.o1) val=half rise=1 targ v(xcase.xdut.o3) val=half rise=1
let first = -1
let second = -1
let high = v(xcase.xdut.xdrv.gate) gt half
let rising = high[1,points-1] gt high[0,points-2]
let first = floor(mean(rising * (later lt 12n)) * (points - 1) + 0.5)
let second = floor(mean(rising * (later ge 12n)) * (points - 1) + 0.5)
if (trigger_rise le 0) or (trigger_fall le 0) or (two_units le 0) or (first lt 0) or (second lt 0)
  echo Error: the port limit run could not be read
  quit 1
end
echo port limits: $&first and $&second kicks
let limit_missed = (first ne 4) + (second ne 4)
set limit_missed = "$&limit_missed"
let stage_delay = two_units / 2
set stage_delay = "$&stage_delay"
let rise_lag = trigger_rise - 0.3n
let fall_lag = trigger_fall - 0.3n - 100p - 1.9n
set rise_lag = "$&rise_lag"
set fall_lag = "$&fall_lag"
destroy all

* test pulses of 0.5 to 8 ns, a burst cut at its middle, after its kicks and at its falling edge,
* and a trigger in test mode, at codes 8 and 0
compose starts values 1 1 1 1 1 0.3n 0.3n 0.3n 2n 1 1 1
compose highs values 1.9n 1.9n 1.9n 1.9n 1.9n 1.9n 2.9n 1.9n 1.9n 1.9n 1.9n 1.9n
compose rises values 0.2n 0.2n 0.2n 0.2n 0.2n 1.1n 2.4n 2.7n 0.2n 0.2n 0.2n 0.2n
compose falls values 0.7n 1.2n 2.2n 4.2n 8.2n 3.1n 4.4n 4.7n 5n 0.7n 2.2n 8.2n
compose codes values 8 8 8 8 8 8 8 8 8 0 0 0
let runs = length(codes)
let stage_delay = $stage_delay

* the first run waits 11 ns after test falls, longer than the hold-off at any corner
let hold_off = 11n
let stray = 0
let index = 0
while index lt runs
  let value = codes[index]
  alterparam code=$&value
  let value = starts[index]
  alterparam start=$&value
  let value = highs[index]
  alterparam high=$&value
  alterparam period=1
  let value = rises[index]
  alterparam test_on=$&value
  let value = falls[index]
  alterparam test_off=$&value
  reset
  let stop = falls[index] + hold_off + 1.2n
  tran 100p $&stop
  if vecmax(time) lt (stop - 10p)
    echo Error: toggle run $&index stopped early
    quit 1
  end
  let half = v(vdd_pin)[0] / 2
  let points = length(time)
  let later = time[1,points-1]

  * the first run sets the hold-off for the others
  if index eq 0
    let test_fall = -1
    let kick_en_rise = -1
    meas tran test_fall when v(xcase.test)=half fall=1
    meas tran kick_en_rise when v(xcase.xdut.kick_en)=half rise=1
    if (test_fall le 0) or (kick_en_rise le 0)
      echo Error: the rise of kick_en could not be read
      quit 1
    end
    let hold_off = kick_en_rise - test_fall
    set hold_off = "$&hold_off"
    set reference = "$&kick_en_rise"
  end

  * where a trigger came before test, count from one stage after kick_en falls
  let window = later ge 0
  if starts[index] lt rises[index]
    let kick_en_fall$&index = -1
    meas tran kick_en_fall$&index when v(xcase.xdut.kick_en)=half fall=1
    if kick_en_fall$&index le 0
      echo Error: the fall of kick_en in toggle run $&index could not be read
      quit 1
    end
    let window = later gt (kick_en_fall$&index + stage_delay)
  end
  unlet high rising
  let kicks = -1
  let high = v(xcase.xdut.xdrv.gate) gt half
  let rising = high[1,points-1] gt high[0,points-2]
  let kicks = floor(mean(rising * window) * (points - 1) + 0.5)
  if kicks lt 0
    echo Error: the kicks of toggle run $&index could not be read
    quit 1
  end
  echo toggle run $&index: $&kicks stray kicks
  let stray = stray + kicks
  let index = index + 1
  destroy all
end
set stray = "$&stray"

* both trigger edges swept from two stage delays before the rise of kick_en to two after
let partial = 0
let late_missed = 0
let cases = 0
foreach edge 1 2
  let step = 0
  while step le 16
    let offset = (step - 8) * $stage_delay / 4
    let value = $reference + offset - $rise_lag
    if $edge eq 2
      let value = $reference + offset - $fall_lag - 100p - 1.9n
    end
    alterparam code=8
    alterparam start=$&value
    alterparam high=1.9n
    alterparam period=1
    alterparam test_on=0.2n
    alterparam test_off=0.7n
    reset
    let stop = $reference + offset + 8 * $stage_delay
    tran 100p $&stop
    if vecmax(time) lt (stop - 10p)
      echo Error: sweep $edge step $&step stopped early
      quit 1
    end
    let half = v(vdd_pin)[0] / 2
    let points = length(time)
    unlet high rising
    let kicks = -1
    let high = v(xcase.xdut.xdrv.gate) gt half
    let rising = high[1,points-1] gt high[0,points-2]
    let kicks = floor(mean(rising) * (points - 1) + 0.5)
    if kicks lt 0
      echo Error: the kicks of sweep $edge step $&step could not be read
      quit 1
    end
    let offset_ps = offset * 1e12
    echo sweep $edge, edge $&offset_ps ps from the rise of kick_en: $&kicks kicks
    let partial = partial + ((kicks ne 0) and (kicks ne 4))
    if $edge eq 1
      let late_missed = late_missed + ((step ge 10) and (kicks eq 0))
    end
    let cases = cases + 1
    let step = step + 1
    destroy all
  end
end
if cases ne 34
  echo Error: only $&cases sweep runs were read
  quit 1
end

let stray = $stray
let limit_missed = $limit_missed
let delay_ns = $hold_off * 1e9
echo "stray_kicks = $&stray"
echo "partial_bursts = $&partial"
echo "late_bursts_missed = $&late_missed"
echo "limit_bursts_missed = $&limit_missed"
echo "kick_en_delay_ns = $&delay_ns"
.endc
.end
