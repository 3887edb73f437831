if {[catch {

# kick window sizes in um, retuned after extraction; the fingers follow from them
set mn14_width 89.6
set mp15_width 120.4
set mn15_width 20.4
set mp16_width 20.4
set r1_length 1

snap internal
drc off

# start from empty cells, not from the last run's saved views
file delete -force delay_unit.mag delay_line.mag

# internal units of 5 nm
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

# an even count of fingers no longer than limit, so both outer strips carry one node
proc fingers {width limit} {
    set count [expr {2 * int(ceil($width / $limit / 2.0 - 1e-6))}]
    return [list w [expr {round(200.0 * $width / $count) / 200.0}] nf $count]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 28}] [expr {$y - 32}] [expr {$x + 28}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# via1 turned on its side, for gate bars
proc via1h {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect metal2 [expr {$x - 32}] [expr {$y - 28}] [expr {$x + 32}] [expr {$y + 28}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc riser {x y1 y2} {
    rect metal2 [expr {$x - 28}] $y1 [expr {$x + 28}] $y2
}

proc bar {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 28}] [expr {$y - 28}] [expr {max($x1, $x2) + 28}] [expr {$y + 28}]
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# supply rail on metal1 over a row of substrate or well contacts
proc rail {kind x1 x2 y {inset 60}} {
    rect metal1 $x1 [expr {$y - 48}] $x2 [expr {$y + 48}]
    set t1 [expr {$x1 + $inset}]
    set t2 [expr {$x2 - 60}]
    rect ${kind}subdiff [expr {$t1 - 24}] [expr {$y - 17}] [expr {$t2 + 24}] [expr {$y + 17}]
    rect locali [expr {$t1 - 16}] [expr {$y - 17}] [expr {$t2 + 16}] [expr {$y + 17}]
    rect ${kind}subdiffcont $t1 [expr {$y - 17}] $t2 [expr {$y + 17}]
    rect viali [expr {$t1 + 20}] [expr {$y - 17}] [expr {$t2 - 20}] [expr {$y + 17}]
}

# device geometry, read back from the generated cell
proc mag_rects {file} {
    set rects [dict create]
    set scale 2
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {2 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    return $rects
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc shifted {rects dx dy} {
    set out {}
    foreach r $rects {
        lassign $r a b c d
        lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return [lsort -integer -index 0 $out]
}

# place one kit device without guard ring, its diffusion's left edge at x and
# its bottom (or top) edge at y
proc device {name x y edge model args} {
    global devices
    box 0 0 0 0
    magic::gencell sky130::$model $name guard 0 {*}$args
    set def [instance list celldef $name]

    # the generator's cell names repeat from one magic run to the next, so other drawn
    # blocks get the same names for other devices; keep ours apart in files and in GDS
    set ours delay_line_$def
    if {$ours in [cellname list allcells]} {
        select cell $name
        delete
        getcell $ours
        identify $name
        select clear
        cellname delete $def
    } else {
        cellname rename $def $ours
    }
    set def $ours
    writeall force $def
    set rects [mag_rects $def.mag]
    set all {}
    set body {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} {set all [concat $all $list]}
        if {[regexp {^(n|p)(diff|diffc|mos|moslvt)$} $layer] || $layer in {xpolycontact ppolyres}} {
            set body [concat $body $list]
        }
    }
    lassign [extent $all] bx1 by1 bx2 by2
    lassign [extent $body] dx1 dy1 dx2 dy2
    set dx [expr {$x - $dx1}]
    set dy [expr {$edge eq "top" ? $y - $dy2 : $y - $dy1}]
    select cell $name
    move to [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
    select clear

    # each strip spans its metal1, which may cover only part of the contact
    set cuts {}
    if {[dict exists $rects viali]} {set cuts [shifted [dict get $rects viali] $dx $dy]}
    set strips {}
    foreach layer {pdiffc ndiffc} {
        if {[dict exists $rects $layer]} {
            foreach r [shifted [dict get $rects $layer] $dx $dy] {
                lassign $r a b c d
                foreach cut $cuts {
                    lassign $cut ca cb cc cd
                    if {$ca >= $a && $cc <= $c && $cb >= $b && $cd <= $d} {
                        set b $cb
                        set d $cd
                    }
                }
                lappend strips [list [expr {($a + $c) / 2}] [expr {$b - 12}] [expr {$d + 12}]]
            }
        }
    }
    set pads {}
    if {[dict exists $rects polycont]} {
        foreach r [shifted [dict get $rects polycont] $dx $dy] {
            lassign $r a b c d
            lappend pads [list [expr {$a - 12}] [expr {$b - 6}] [expr {$c + 12}] [expr {$d + 6}]]
        }
    }
    set polys {}
    if {[dict exists $rects polycont]} {set polys [shifted [dict get $rects polycont] $dx $dy]}
    dict set devices $name [dict create strips $strips pads $pads polys $polys \
        box [list [expr {$dx1 + $dx}] [expr {$dy1 + $dy}] [expr {$dx2 + $dx}] [expr {$dy2 + $dy}]]]
}

proc box_of {name} {
    global devices
    return [dict get $devices $name box]
}

proc strip {name index} {
    global devices
    return [lindex [dict get $devices $name strips] $index]
}

# x of the gate strap, just left of the diffusion
proc strap_x {name} {
    return [expr {[lindex [box_of $name] 0] - 60}]
}

# gate bars over the heads, run left to the strap; returns the bar's y on one side.
# a poly tie joins the far heads in poly instead, so a fast gate carries no metal1 strap
proc gate {name side {tie strap}} {
    global devices
    lassign [box_of $name] x1 y1 x2 y2
    set gx [strap_x $name]
    set middle [expr {($y1 + $y2) / 2}]
    set bars [dict create]
    foreach side_name {top bottom} {
        set pads {}
        foreach p [dict get $devices $name pads] {
            if {($side_name eq "top") == ([lindex $p 1] > $middle)} {lappend pads $p}
        }
        if {[llength $pads] == 0} continue
        if {$tie eq "poly" && $side_name ne $side} {
            lassign [extent [dict get $devices $name polys]] cx1 cy1 cx2 cy2
            set far {}
            foreach p [dict get $devices $name polys] {
                if {($side_name eq "top") == ([lindex $p 1] > $middle)} {lappend far $p}
            }
            lassign [extent $far] fx1 fy1 fx2 fy2
            if {$side_name eq "top"} {
                rect poly [expr {$cx1 - 16}] [expr {$y2 + 16}] [expr {$cx2 + 16}] [expr {$fy2 + 16}]
            } else {
                rect poly [expr {$cx1 - 16}] [expr {$fy1 - 16}] [expr {$cx2 + 16}] [expr {$y1 - 16}]
            }

            # the far heads keep their metal1, grown to the minimum area
            foreach p $pads {
                lassign $p px1 py1 px2 py2
                if {$side_name eq "top"} {
                    rect metal1 $px1 $py1 $px2 [expr {$py1 + 60}]
                } else {
                    rect metal1 $px1 [expr {$py2 - 60}] $px2 $py2
                }
            }
            continue
        }
        lassign [extent $pads] px1 py1 px2 py2
        rect metal1 [expr {$gx - 26}] $py1 $px2 $py2
        dict set bars $side_name [expr {($py1 + $py2) / 2}]
    }
    if {[dict size $bars] == 2} {
        rect metal1 [expr {$gx - 26}] [dict get $bars bottom] [expr {$gx + 26}] [dict get $bars top]
    }
    if {[dict exists $bars $side]} {return [dict get $bars $side]}
    error "$name has no gate bar on its $side side"
}

# metal2 levels over the strips, counted from the channel side of a row
# a p and n pair whose gates share one strap column, joined by a riser
proc gate_pair {p n} {
    set x [strap_x $p]
    set top [gate $p top poly]
    set bottom [gate $n bottom poly]
    via1h $x $top
    via1h $x $bottom
    riser $x $top $bottom
    return $x
}

proc level_y {name end {level 0}} {
    lassign [strip $name 0] x y1 y2
    set inset [expr {32 + $level * 92}]
    return [expr {$end eq "top" ? $y2 - $inset : $y1 + $inset}]
}

proc tap_strip {name index y} {
    lassign [strip $name $index] x y1 y2
    if {$y - 32 < $y1 || $y + 32 > $y2} {error "via off strip $index of $name"}
    via1 $x $y
    return $x
}

# join strips of one net with a metal2 bar
proc join_strips {y items} {
    set xs {}
    foreach {name indices} $items {
        foreach i $indices {lappend xs [tap_strip $name $i $y]}
    }
    bar $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $xs
}

# strips to a rail: straight metal1 where no gate head is in the way, else up on metal2
proc to_rail {name indices rail_y direct} {
    global drops
    foreach i $indices {
        lassign [strip $name $i] x y1 y2
        if {$direct} {
            if {$rail_y > $y2} {
                rect metal1 [expr {$x - 23}] $y2 [expr {$x + 23}] $rail_y
            } else {
                rect metal1 [expr {$x - 23}] $rail_y [expr {$x + 23}] $y1
            }
        } else {
            set y [level_y $name [expr {$rail_y > $y2 ? "top" : "bottom"}]]
            tap_strip $name $i $y
            riser $x $y $rail_y
            dict lappend drops $rail_y $x
        }
    }
}

# risers that reach a rail from both sides too close to stand apart share one landing
proc land_drops {columns} {
    global drops
    dict for {rail_y xs} $drops {
        set xs [lsort -integer -unique $xs]
        set last -100000
        foreach x $xs {
            if {$x - $last >= 76} {
                via1 $x $rail_y
                set last $x
            }
        }
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a >= 84} continue
            foreach column $columns {
                if {$column > $a - 60 && $column < $b + 60} {error "rail drops at $a and $b straddle a column"}
            }
            rect metal2 [expr {$a - 28}] [expr {$rail_y - 64}] [expr {$b + 28}] [expr {$rail_y + 64}]
        }
    }
    set drops [dict create]
}

# pulse inverter: gate column at the strap, output column on the first drain
proc pulse_gate {p n} {
    set x [strap_x $p]
    set top [gate $n top]
    set bottom [gate $p bottom]
    via1h $x $top
    via1h $x $bottom
    riser $x $top $bottom
    return $x
}

proc pulse_out {p p_strips n n_strips} {
    set x [lindex [strip $p [lindex $p_strips 0]] 0]
    set y_p [level_y $p bottom 0]
    join_strips $y_p [list $p $p_strips]
    set y_n [level_y $n top 0]
    join_strips $y_n [list $n $n_strips]
    riser $x $y_p $y_n
    return $x
}

proc strip_count {name} {
    global devices
    return [llength [dict get $devices $name strips]]
}

proc evens {count} {
    set out {}
    for {set i 0} {$i < $count} {incr i 2} {lappend out $i}
    return $out
}

proc odds {count} {
    set out {}
    for {set i 1} {$i < $count} {incr i 2} {lappend out $i}
    return $out
}

# pulse column, p over n; returns the next free x
proc pulse_column {p p_args n n_args x} {
    global pulse_p_top pulse_n_top gap
    device $p $x $pulse_p_top top sky130_fd_pr__pfet_01v8 l 0.15 {*}$p_args
    device $n $x $pulse_n_top top sky130_fd_pr__nfet_01v8 l 0.15 {*}$n_args
    return [expr {max([lindex [box_of $p] 2], [lindex [box_of $n] 2]) + $gap}]
}

# window column, p on the pulse p row's bottom edge over n on the window n row's top edge
proc window_column {p p_spec n n_spec x} {
    global pulse_p_bottom window_n_top gap
    device $p $x $pulse_p_bottom bottom sky130_fd_pr__[lindex $p_spec 0] {*}[lrange $p_spec 1 end]
    device $n $x $window_n_top top sky130_fd_pr__[lindex $n_spec 0] {*}[lrange $n_spec 1 end]
    return [expr {max([lindex [box_of $p] 2], [lindex [box_of $n] 2]) + $gap}]
}

# gate bar carried on sideways to a riser at x; returns the bar's y
proc gate_to {name side x} {
    set y [gate $name $side]
    rect metal1 [expr {[lindex [box_of $name] 2] - 100}] [expr {$y - 23}] $x [expr {$y + 23}]
    via1h $x $y
    return $y
}

# delay unit
load delay_unit
set devices [dict create]
set drops [dict create]

set gap [um 0.6]
set rail_clear [um 0.7]
set res_clear [um 0.8]

# window fingers: the bias n row must end 1.8 um under the pulse p row, and the
# switches keep short gates
set bias_n_finger 6.4
set bias_p_finger 8.8
set switch_finger 4
set mn14 [fingers $mn14_width $bias_n_finger]
set mp15 [fingers $mp15_width $bias_p_finger]
set mn15 [fingers $mn15_width $switch_finger]
set mp16 [fingers $mp16_width $switch_finger]

# rows from the bottom: vss rail, pulse n row, pulse channel, pulse p row, vdd rail,
# stage p row, stage channel, stage n row, vss rail. the window pair sits right of the pulse
# columns in taller rows of its own, and XMP15 sets the height of the vdd rail
set vss_low_y 48
set pulse_n_bottom [um 2.6]
set pulse_n_top [expr {$pulse_n_bottom + [um 3.5]}]
set pulse_p_bottom [expr {$pulse_n_top + [um 3.3]}]
set pulse_p_top [expr {$pulse_p_bottom + [um 3.5]}]
set window_n_bottom [expr {$vss_low_y + 48 + $rail_clear}]
set window_n_top [expr {$window_n_bottom + [um $bias_n_finger]}]
set window_p_top [expr {$pulse_p_bottom + [um [dict get $mp15 w]]}]
set vdd_y [expr {max($pulse_p_top, $window_p_top) + $rail_clear + 48}]
set stage_p_bottom [expr {$vdd_y + 48 + $rail_clear}]
set stage_p_top [expr {$stage_p_bottom + [um 5.0]}]
set stage_n_bottom [expr {$stage_p_top + [um 1.5]}]
set stage_n_top [expr {$stage_n_bottom + [um 5.0]}]
set vss_high_y [expr {$stage_n_top + $rail_clear + 48}]
set unit_height [expr {$vss_high_y + 48}]

# stage columns, p under n, left edges aligned. the switches and gates sit against the
# channel and the starving devices keep to the rails: their gate ends right under the
# in and out track cost about as much as a micron of wire each.
# the switches contact only the middle half of each finger, which shortens the
# strips beside mid and out at the price of a few ohms of diffusion
set stage {
    XMP7 {pfet_01v8 w 2 l 0.15 nf 1 topc 1 botc 0} XMN7 {nfet_01v8 w 2 l 0.15 nf 1 topc 0 botc 1}
    XMP6 {pfet_01v8 w 2 l 0.15 nf 1 topc 1 botc 0} XMN6 {nfet_01v8 w 2 l 0.15 nf 1 topc 0 botc 1 diffcov 50 viasrc 50 viadrn 50}
    XMP1 {pfet_01v8_lvt w 4.5 l 0.35 nf 8 topc 0 botc 1} XMN2 {nfet_01v8 w 4.5 l 0.35 nf 8 topc 1 botc 0}
    XMP2 {pfet_01v8 w 4 l 0.15 nf 4 diffcov 50 viasrc 24 viadrn 24} XMN1 {nfet_01v8 w 4 l 0.15 nf 2 diffcov 50 viasrc 24 viadrn 24}
    XMP5 {pfet_01v8 w 2.66 l 0.15 nf 1 topc 1 botc 0 diffcov 40 viasrc 40 viadrn 40} XMN5 {nfet_01v8 w 1.34 l 0.15 nf 1 topc 0 botc 1}
    XMP4 {pfet_01v8 w 4 l 0.15 nf 4 diffcov 50 viasrc 24 viadrn 24} XMN3 {nfet_01v8 w 4 l 0.15 nf 2 diffcov 50 viasrc 24 viadrn 24}
    XMP3 {pfet_01v8_lvt w 4.5 l 0.35 nf 8 topc 0 botc 1} XMN4 {nfet_01v8 w 4.5 l 0.35 nf 8 topc 1 botc 0}
}
set x [um 1.0]
foreach {p p_args n n_args} $stage {
    if {$p in {XMP1 XMP3}} {
        device $p $x $stage_p_bottom bottom sky130_fd_pr__[lindex $p_args 0] {*}[lrange $p_args 1 end]
        device $n $x $stage_n_top top sky130_fd_pr__[lindex $n_args 0] {*}[lrange $n_args 1 end]
    } else {
        device $p $x $stage_p_top top sky130_fd_pr__[lindex $p_args 0] {*}[lrange $p_args 1 end]
        device $n $x $stage_n_bottom bottom sky130_fd_pr__[lindex $n_args 0] {*}[lrange $n_args 1 end]
    }
    set x [expr {max([lindex [box_of $p] 2], [lindex [box_of $n] 2]) + $gap}]
}
set stage_right [expr {$x - $gap}]

# pulse columns: the open inverter under the in_n column, the nand right beside it
set in_n_x [lindex [strip XMP6 1] 0]
set x [expr {$in_n_x + 60}]
set x [pulse_column XMP8 {w 3 nf 2} XMN8 {w 1.5 nf 2} $x]
set x [pulse_column XMP12 {w 1 nf 2} XMN12 {w 2.5 nf 4} $x]
set x [pulse_column XMP13 {w 3.33 nf 6} XMN13 {w 2.5 nf 4} $x]
set x [pulse_column XMP11 {w 3.5 nf 4} XMN11 {w 3.5 nf 2} $x]

# window resistor beside XMN11, its lower head level with XMN11's gate bar,
# then the wfall, open and bias columns. res_clear holds the resistor off n+ diffusion
device XR1 [expr {[lindex [box_of XMN11] 2] + $res_clear}] $window_n_bottom bottom \
    sky130_fd_pr__res_high_po_0p69 l $r1_length
lassign [box_of XR1] rx1 ry1 rx2 ry2
if {$ry2 > $pulse_p_bottom - [um 1.0]} {error "window resistor runs into the pulse p row"}
set x [expr {max($x, $rx2 + $res_clear)}]
set x [window_column XMP16 [list pfet_01v8 l 0.15 {*}$mp16 topc 0 botc 1] \
    XMN16 {nfet_01v8 w 3 l 0.15 nf 1 topc 1 botc 0} $x]
set x [window_column XMP14 {pfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1} \
    XMN15 [list nfet_01v8 l 0.15 {*}$mn15 topc 1 botc 0] $x]
set x [window_column XMP15 [list pfet_01v8_lvt l 0.35 {*}$mp15 topc 1 botc 0] \
    XMN14 [list nfet_01v8 l 0.35 {*}$mn14 topc 1 botc 0] $x]

# bias columns right of the window pair and of the stage, clear of unit 5's end drop
set vbp_x [expr {max($x - $gap, $stage_right) + [um 0.45]}]
set vbn_x [expr {$vbp_x + [um 0.5]}]
set unit_width [expr {$vbn_x + [um 0.6]}]

# rails and well; the contact rows stop short of the en column, where the line
# may drop a via onto the vdd rail
rect nwell 0 [expr {$pulse_p_bottom - [um 0.6]}] $unit_width [expr {$stage_p_top + [um 0.9]}]
rail p 0 $unit_width $vss_low_y [um 1.2]
rail n 0 $unit_width $vdd_y [um 1.2]
rail p 0 $unit_width $vss_high_y [um 1.2]

# stage supplies
to_rail XMP1 [evens 9] $vdd_y 0
to_rail XMP3 [evens 9] $vdd_y 0
to_rail XMN2 [evens 9] $vss_high_y 0
to_rail XMN4 [evens 9] $vss_high_y 0
to_rail XMP7 {0} $vdd_y 1
to_rail XMP6 {0} $vdd_y 1
to_rail XMP5 {0 1} $vdd_y 1
to_rail XMN7 {0} $vss_high_y 0
to_rail XMN5 {0 1} $vss_high_y 1

# in and out track in the channel, bias tracks over the rows
set io_y [expr {$stage_p_top + [um 0.75]}]
set vbp_y [expr {$stage_p_bottom + [um 1.0]}]
set vbn_y [expr {$stage_n_top - [um 1.0]}]

# starving gates to the bias tracks; their heads face the rails, which keeps the
# bias bars out from under the in and out track
foreach {name side track} {XMP1 bottom vbp XMP3 bottom vbp XMN2 top vbn XMN4 top vbn} {
    set y [gate $name $side]
    set x [strap_x $name]
    via1h $x $y
    set ty [set ${track}_y]
    riser $x $y $ty
    via2 $x $ty
}
track $vbp_y 0 $unit_width
track $vbn_y 0 $unit_width

# nodes between the starving devices and the switches
set p_level [level_y XMP2 top 1]
join_strips $p_level [list XMP1 [odds 9] XMP2 {0 2 4}]
join_strips $p_level [list XMP4 {0 2 4} XMP3 [odds 9]]
set n_level [level_y XMN1 bottom 1]
join_strips $n_level [list XMN2 [odds 9] XMN1 {0 2}]
join_strips $n_level [list XMN3 {0 2} XMN4 [odds 9]]

# enable gate pair
set x [strap_x XMP7]
set top [gate XMP7 top]
set bottom [gate XMN7 bottom]
via1h $x $top
via1h $x $bottom
riser $x $vdd_y $bottom
set en_x $x

# en_foot between the nand pull-downs
join_strips [level_y XMN6 bottom 1] {XMN7 1 XMN6 0}

# in to the nand and the first switch pair
foreach {p n} {XMP6 XMN6 XMP2 XMN1} {
    via2 [gate_pair $p $n] $io_y
}
set in_x [strap_x XMP2]
track $io_y 0 [expr {$in_x + 40}]

# in_n from the nand down to the pulse gate
join_strips [level_y XMP7 top] {XMP7 1 XMP6 1}
set y_n [level_y XMN6 bottom]
tap_strip XMN6 1 $y_n
riser $in_n_x [level_y XMP6 top] $y_n

# mid: switch drains to the second pair's gates
set mid_x [lindex [strip XMP2 1] 0]
join_strips [level_y XMP2 top] {XMP2 {1 3}}
set y_n [level_y XMN1 bottom]
tap_strip XMN1 1 $y_n
riser $mid_x [level_y XMP2 top] $y_n
set mid_y $io_y
set xs [list $mid_x]
foreach {p n} {XMP5 XMN5 XMP4 XMN3} {
    lappend xs [gate_pair $p $n]
}
bar $mid_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

# out: second pair's drains to the right edge
set out_x [lindex [strip XMP4 1] 0]
join_strips [level_y XMP4 top] {XMP4 {1 3}}
set y_n [level_y XMN3 bottom]
tap_strip XMN3 1 $y_n
riser $out_x [level_y XMP4 top] $y_n
via2 $out_x $io_y
track $io_y [expr {$out_x - 40}] $unit_width

# pulse supplies
foreach name {XMP8 XMP12} {to_rail $name {0 2} $vdd_y 0}
to_rail XMP11 {0 2 4} $vdd_y 0
to_rail XMP13 [evens 7] $vdd_y 0
foreach name {XMN8 XMN11} {to_rail $name {0 2} $vss_low_y 0}
to_rail XMN13 {0 2 4} $vss_low_y 0

# pulse channel tracks
set t1 [expr {$pulse_p_bottom - [um 0.95]}]
set t2 [expr {$pulse_p_bottom - [um 2.35]}]

# in_n runs straight down through the first column's gate
set x [strap_x XMP8]
via1h $x [gate XMP8 top]
via1h $x [gate XMP8 bottom]
via1h $x [gate XMN8 top]
gate XMN8 bottom
riser $x [level_y XMP6 top] [gate XMN8 top]

# open crosses to the nand on metal2; close_n runs back over the nand on metal3
set open_x [pulse_out XMP8 {1} XMN8 {1}]
set open_gate [pulse_gate XMP12 XMN12]
bar $t1 $open_x $open_gate
set close_n_gate [pulse_gate XMP13 XMN13]
pulse_gate XMP11 XMN11
set close_n_x [pulse_out XMP11 {1 3} XMN11 {1}]
via2 $close_n_x $t2
via2 $close_n_gate $t2
track $t2 [expr {$close_n_gate - 40}] [expr {$close_n_x + 40}]

# output nand: p_n on the drains, dropping from the last one to the bottom edge;
# stack between the pull-downs
set y_p [level_y XMP12 bottom 0]
join_strips $y_p {XMP12 1 XMP13 {1 3 5}}
set y_n [level_y XMN12 top 0]
join_strips $y_n {XMN12 {1 3}}
riser [lindex [strip XMP12 1] 0] $y_p $y_n
set pn_x [lindex [strip XMP13 5] 0]
riser $pn_x 0 $y_p
join_strips [level_y XMN12 top 1] {XMN12 {0 2 4} XMN13 {1 3}}

# window supplies
to_rail XMN16 {1} $vss_low_y 1
to_rail XMN14 [evens [strip_count XMN14]] $vss_low_y 1
to_rail XMP14 {0} $vdd_y 1
to_rail XMP15 [evens [strip_count XMP15]] $vdd_y 0

# window columns: wpair on XMP16's outer strips, wfall on the inner strips of XMN15
set wfall_gate [pulse_gate XMP16 XMN16]
set open_window [pulse_gate XMP14 XMN15]
pulse_out XMP16 [evens [strip_count XMP16]] XMN16 {0}
set wfall_x [pulse_out XMP14 {1} XMN15 [odds [strip_count XMN15]]]
join_strips [level_y XMN15 top 1] [list XMN15 [evens [strip_count XMN15]] XMN14 [odds [strip_count XMN14]]]
join_strips [level_y XMP16 top] [list XMP16 [odds [strip_count XMP16]] XMP15 [odds [strip_count XMP15]]]

# open comes over from the open inverter and wfall goes back to XMP16 and XMN16 on
# metal3, one above the other in the window channel
set wfall_y [expr {[gate XMN15 top] + 70}]
set open_y [expr {$wfall_y + 140}]
if {$open_y > [gate XMP14 bottom]} {error "window channel too low for open and wfall"}
via2 $open_x $open_y
via2 $open_window $open_y
track $open_y [expr {$open_x - 40}] [expr {$open_window + 40}]
via2 $wfall_gate $wfall_y
via2 $wfall_x $wfall_y
track $wfall_y [expr {$wfall_gate - 40}] [expr {$wfall_x + 40}]

# window: XMN11's lower gate bar runs on into the resistor's lower head
set r1_x [expr {($rx1 + $rx2) / 2}]
set pads {}
foreach pad [dict get $devices XMN11 pads] {
    if {[lindex $pad 3] < [lindex [box_of XMN11] 1]} {lappend pads $pad}
}
lassign [extent $pads] px1 py1 px2 py2
rect metal1 $px1 $py1 $r1_x $py2

# wpair: the middle of the 2.16 um upper head to XMN16's drain
set head_y [expr {$ry2 - [um 1.08]}]
lassign [strip XMN16 0] sx sy1 sy2
if {$head_y - 30 < $sy1} {error "window resistor head below XMN16"}
rect metal1 $r1_x [expr {$head_y - 30}] $sx [expr {$head_y + 30}]

# bias gates out to their columns
set y [gate_to XMP15 top $vbp_x]
riser $vbp_x $y $vbp_y
via2 $vbp_x $vbp_y
set y [gate_to XMN14 top $vbn_x]
riser $vbn_x $y $vbn_y
via2 $vbn_x $vbn_y

land_drops [list $en_x $in_n_x]

# unit ports
pin in metal3 0 [expr {$io_y - 40}] 80 [expr {$io_y + 40}]
pin out metal3 [expr {$unit_width - 80}] [expr {$io_y - 40}] $unit_width [expr {$io_y + 40}]
pin p_n metal2 [expr {$pn_x - 28}] 0 [expr {$pn_x + 28}] 80
pin en metal2 [expr {$en_x - 28}] [expr {$vdd_y - 28}] [expr {$en_x + 28}] [expr {$vdd_y + 28}]
pin vbn metal3 0 [expr {$vbn_y - 40}] 80 [expr {$vbn_y + 40}]
pin vbp metal3 0 [expr {$vbp_y - 40}] 80 [expr {$vbp_y + 40}]
pin vdd metal1 0 [expr {$vdd_y - 48}] 80 [expr {$vdd_y + 48}]
pin vss metal1 0 [expr {$vss_low_y - 48}] 80 [expr {$vss_low_y + 48}]
save delay_unit

# delay line
load delay_line
set devices [dict create]

foreach k {0 1 2 3 4 5} {
    box [expr {$k * $unit_width}] 0 [expr {$k * $unit_width}] 0
    getcell delay_unit
    identify xunit$k
    select clear
}
set line_width [expr {6 * $unit_width}]
set frame [um 1.2]

# enables: the end units tied on, the inner pairs joined over the vdd rail
foreach k {0 5} {
    via1 [expr {$k * $unit_width + $en_x}] $vdd_y
}
foreach {net first} {en12 1 en34 3} {
    set x1 [expr {$first * $unit_width + $en_x}]
    set x2 [expr {$x1 + $unit_width}]
    via2 $x1 $vdd_y
    via2 $x2 $vdd_y
    pin $net metal3 [expr {$x1 - 40}] [expr {$vdd_y - 40}] [expr {$x2 + 40}] [expr {$vdd_y + 40}]
}

# loads of line_start and line_end sit right above the line, their gate heads in one
# metal1 bar on the drop, so line_start carries little more wire than o1 to o4, which
# are labelled on the track itself
set drop_x [expr {$unit_width + [um 0.25]}]
set end_drop_x [expr {$unit_width - [um 0.1]}]
set load_bottom [expr {$unit_height + [um 0.9]}]
set vss_load_y [expr {$load_bottom + [um 1.8] + $rail_clear + 48}]
set vdd_high_y [expr {$vss_load_y + [um 1.0]}]

# left edge of each load from its drop; the middle one's head sits on the drop
set loads {
    0 XM11 {nfet_01v8 w 1.8 l 1 nf 1 topc 0 botc 1}    -0.81
    0 XM7  {nfet_01v8 w 0.5 l 0.15 nf 1 topc 0 botc 1} -1.88
    0 XM8  {pfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1}   1.46
    5 XM9  {nfet_01v8 w 0.5 l 0.15 nf 1 topc 0 botc 1} -0.385
    5 XM10 {pfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1}   1.04
}
set reach [dict create]
foreach {k name spec offset} $loads {
    set model [lindex $spec 0]
    set x [expr {$k * $unit_width + ($k ? $end_drop_x : $drop_x) + [um $offset]}]
    device $name $x $load_bottom bottom sky130_fd_pr__$model {*}[lrange $spec 1 end]
    lassign [box_of $name] x1 y1 x2 y2
    if {[string match n* $model]} {
        to_rail $name {0 1} $vss_load_y 1
        dict lappend reach $k/vss $x1 $x2
    } else {
        to_rail $name {0 1} $vdd_high_y 1
        rect nwell [expr {$x1 - [um 0.25]}] [expr {$y1 - [um 0.2]}] [expr {$x2 + [um 0.25]}] $vdd_high_y
    }
    foreach pad [dict get $devices $name pads] {
        lassign $pad px1 py1 px2 py2
        dict lappend reach $k $px1 $px2
        dict set reach $k/y1 $py1
        dict set reach $k/y2 $py2
    }
}

# vss rail of the n loads, strapped down to the line's
foreach k {0 5} {
    set xs [dict get $reach $k/vss]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - [um 0.9]}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + [um 0.1]}]
    rect metal1 $x1 [expr {$vss_load_y - 48}] $x2 [expr {$vss_load_y + 48}]
    rect metal1 $x1 [expr {$vss_high_y - 48}] [expr {$x1 + 60}] $vss_load_y
}

# drops to the load heads
foreach k {0 5} {
    set x [expr {$k * $unit_width + ($k ? $end_drop_x : $drop_x)}]
    set xs [dict get $reach $k]
    set y1 [dict get $reach $k/y1]
    set y2 [dict get $reach $k/y2]
    rect metal1 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    set y [expr {($y1 + $y2) / 2}]
    via2 $x $io_y
    riser $x $io_y $y
    via1h $x $y
}
foreach k {1 2 3 4} {
    set x [expr {$k * $unit_width + $drop_x}]
    pin o$k metal3 [expr {$x - 40}] [expr {$io_y - 40}] [expr {$x + 40}] [expr {$io_y + 40}]
}

set high_end [expr {$line_width + [um 2.5]}]
rect nwell [expr {-2 * $frame}] [expr {$vdd_high_y - [um 0.6]}] $high_end [expr {$vdd_high_y + [um 0.6]}]
rail n [expr {-2 * $frame}] $high_end $vdd_high_y

# pulse loads below the line on p0_n and p5_n; p1_n to p4_n run to the bottom edge alike
set n_load_top [um -1.2]
set n_load_bottom [expr {$n_load_top - [um 3.0]}]
set pulse_load_y [expr {$n_load_bottom - [um 1.0]}]
set p_load_top [expr {$pulse_load_y - [um 1.0]}]
set vdd_low_y [expr {$p_load_top - [um 4.0] - $rail_clear - 48}]
set reach [dict create]
set load_rail_y [um -0.25]
rect metal1 [expr {$pn_x - [um 6.5]}] [um -0.5] [expr {$pn_x + [um 0.3]}] 0
rect metal1 [expr {5 * $unit_width + $pn_x - [um 6.5]}] [um -0.5] [expr {5 * $unit_width + $pn_x + [um 0.3]}] 0
set loads {
    0 XM1 {nfet_01v8 w 3 nf 2}
    0 XM2 {nfet_01v8 w 3 nf 2}
    0 XM3 {pfet_01v8 w 4 nf 4}
    5 XM4 {nfet_01v8 w 3 nf 2}
    5 XM5 {nfet_01v8 w 3 nf 2}
    5 XM6 {pfet_01v8 w 4 nf 4}
}
set x_next [dict create]
foreach {k name spec} $loads {
    set model [lindex $spec 0]
    set side [expr {[string match n* $model] ? "n" : "p"}]
    if {![dict exists $x_next $k$side]} {dict set x_next $k$side [expr {$k * $unit_width + $pn_x - [um 6.0]}]}
    set x [dict get $x_next $k$side]
    if {$side eq "n"} {
        device $name $x $n_load_top top sky130_fd_pr__$model l 0.15 {*}[lrange $spec 1 end]
        to_rail $name {0 1 2} $load_rail_y 0
        set y [gate $name bottom]
    } else {
        device $name $x $p_load_top top sky130_fd_pr__$model l 0.15 {*}[lrange $spec 1 end]
        to_rail $name {0 1 2 3 4} $vdd_low_y 0
        set y [gate $name top]
    }
    dict set x_next $k$side [expr {[lindex [box_of $name] 2] + $gap}]
    set gx [strap_x $name]
    via1h $gx $y
    riser $gx $y $pulse_load_y
    via2 $gx $pulse_load_y
    dict lappend reach $k $gx
}
rect nwell [expr {-2 * $frame}] [expr {$vdd_low_y - [um 0.6]}] $line_width [expr {$p_load_top + [um 0.5]}]
rail n [expr {-2 * $frame}] $line_width $vdd_low_y
set cell_bottom [expr {$vdd_low_y - 48}]
foreach k {0 1 2 3 4 5} {
    set x [expr {$k * $unit_width + $pn_x}]
    if {$k in {0 5}} {
        riser $x $pulse_load_y 40
        via2 $x $pulse_load_y
        track $pulse_load_y [expr {[tcl::mathfunc::min {*}[dict get $reach $k]] - 40}] [expr {$x + 40}]
    } else {
        riser $x $cell_bottom 40
        pin p${k}_n metal2 [expr {$x - 28}] $cell_bottom [expr {$x + 28}] [expr {$cell_bottom + 80}]
    }
}

# supply frame: vdd rails joined on the left, vss rails on the right
rect metal1 [expr {-2 * $frame}] [expr {$vdd_low_y - 48}] [expr {-$frame}] [expr {$vdd_high_y + 48}]
rect metal1 [expr {-$frame}] [expr {$vdd_y - 48}] 0 [expr {$vdd_y + 48}]
rect metal1 [expr {$line_width + $frame}] [expr {$vss_low_y - 48}] [expr {$line_width + 2 * $frame}] [expr {$vss_high_y + 48}]
rect metal1 $line_width [expr {$vss_low_y - 48}] [expr {$line_width + $frame}] [expr {$vss_low_y + 48}]
rect metal1 $line_width [expr {$vss_high_y - 48}] [expr {$line_width + $frame}] [expr {$vss_high_y + 48}]

# line ports
pin in0 metal3 0 [expr {$io_y - 40}] 80 [expr {$io_y + 40}]
pin vbn metal3 0 [expr {$vbn_y - 40}] 80 [expr {$vbn_y + 40}]
pin vbp metal3 0 [expr {$vbp_y - 40}] 80 [expr {$vbp_y + 40}]
pin vdd metal1 [expr {-$frame}] [expr {$vdd_y - 48}] 0 [expr {$vdd_y + 48}]
pin vss metal1 $line_width [expr {$vss_low_y - 48}] [expr {$line_width + $frame}] [expr {$vss_low_y + 48}]

land_drops {}

save delay_line
gds write delay_line

} message]} {
    puts stderr "delay_line.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
