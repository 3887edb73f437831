Least saturation margin of the starve_bias current paths at trim codes 0 and 15

.include ../netlist/haitone.spice
.include rig.spice
.param vdd=1.8

vsup0 vdd0 0 {vdd}
vsuptx0 vdd_tx0 0 {vdd}
vsup15 vdd15 0 {vdd}
vsuptx15 vdd_tx15 0 {vdd}
vdrv vdrv 0 {vdd}
xcode0 vdd0 vdd_tx0 vdrv rig vsup={vdd} code=0 pwext=1 ttrig=2n
xcode15 vdd15 vdd_tx15 vdrv rig vsup={vdd} code=15 pwext=1 ttrig=2n

* diodes are saturated by construction, the trim switches sit in triode by design and the
* decoupling carries no current, so only devices whose drain is set elsewhere are listed
.control
op
let least = @m.xcode0.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xcode0.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
set limit = "xmn3 at code 0"
let tried = 0
let read = 0

* reference, share copies, base leg and vbn leg at both codes
foreach code 0 15
  foreach dev xmn2 xmn3 xmn4 xmn5 xmn6
    unlet margin
    let margin = @m.xcode{$code}.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcode{$code}.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let tried = tried + 1
    let read = read + 1 + 0 * margin
    if margin < least
      let least = margin
      set limit = "$dev at code $code"
    end
  end
  foreach dev xmp2 xmp5
    unlet margin
    let margin = @m.xcode{$code}.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcode{$code}.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let tried = tried + 1
    let read = read + 1 + 0 * margin
    if margin < least
      let least = margin
      set limit = "$dev at code $code"
    end
  end
end

* bit legs carry current only at code 15
foreach dev xmn8 xmn9 xmn11 xmn12 xmn14 xmn15 xmn17 xmn18
  unlet margin
  let margin = @m.xcode15.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcode15.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let tried = tried + 1
  let read = read + 1 + 0 * margin
  if margin < least
    let least = margin
    set limit = "$dev at code 15"
  end
end

* a device that can't be read leaves read short of tried, and no figure is printed
if read = tried
  let margin_mv = least * 1000
  echo "least margin in $limit"
  print margin_mv
end
.endc
.end
