if {[catch {
    drc off
    snap internal
    load switch_driver -silent
    select top cell
    edit

    # half is +1 for the odd path above the vss_tx rail and -1 for the even path below it;
    # every y below is local to a half and mirrored by rect
    set half 1

    proc um {value} { return [format %.3fum $value] }

    proc rect {layer x1 y1 x2 y2} {
        global half
        set ya [expr {$half * $y1}]
        set yb [expr {$half * $y2}]
        box [um [expr {min($x1, $x2)}]] [um [expr {min($ya, $yb)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($ya, $yb)}]]
        paint $layer
    }

    proc segment {layer width x1 y1 x2 y2} {
        set h [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }

    # wires as point lists
    proc route {layer width points} {
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            if {$x2 ne ""} { segment $layer $width $x1 $y1 $x2 $y2 }
        }
    }
    proc m1 {args} { route metal1 0.2 $args }
    proc m2 {args} { route metal2 0.2 $args }
    proc m3 {args} { route metal3 0.3 $args }

    # via on a strip
    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }

    # via on a pad or a wire
    proc pad_via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }

    proc via2 {x y} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }

    proc stack {x y} {
        pad_via1 $x $y
        via2 $x $y
    }

    # strip contact to a metal2 stub, set out sideways on a short strip
    proc tie {x y {shift 0}} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        set xv [expr {$x + $shift}]
        rect metal1 [expr {min($x - 0.115, $xv - 0.13)}] [expr {$y - 0.16}] \
            [expr {max($x + 0.115, $xv + 0.13)}] [expr {$y + 0.16}]
        via1 $xv $y
        return $xv
    }

    # rows about the gate channel
    set ntop 6.0
    set pbot 8.3
    set track [expr {$ntop + 1.9}]
    set npad [expr {$ntop + 0.275}]
    set ppad [expr {$pbot - 0.32}]
    set rail_vdd [expr {$pbot + 9.05}]
    set rail_vss 0.45
    set rail_vdd_low [expr {$rail_vdd - 0.4}]

    # generated cell names repeat between runs and between blocks, so each device cell is renamed
    # to a name of this block's own
    proc device {kind name w x {middle full} {outer full}} {
        global half ntop pbot
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name \
            w $w l 0.15 nf 2 guard 0 full_metal 0 viasrc 0 viadrn 0
        set def [instance list celldef $name]
        if {$def eq ""} {
            error "$name was not placed"
        }
        cellname rename $def switch_driver_$name
        set y [expr {$kind eq "n" ? $ntop - $w / 2.0 : $pbot + $w / 2.0}]
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set dx [expr {$x - ($x1 + $x2) * 0.0025}]
        set dy [expr {$half * $y - ($y1 + $y2) * 0.0025}]
        move to [um [expr {$x1 * 0.005 + $dx}]] [um [expr {$y1 * 0.005 + $dy}]]
        if {$half < 0} {
            upsidedown
        }
        lassign [box values] x1 y1 x2 y2
        if {abs(($x1 + $x2) * 0.0025 - $x) > 0.003 || abs(($y1 + $y2) * 0.0025 - $half * $y) > 0.003} {
            error "$name is off its place"
        }
        select clear

        # gate strap, idle pad area
        if {$kind eq "n"} {
            rect poly [expr {$x - 0.315}] [expr {$ntop + 0.11}] [expr {$x + 0.405}] [expr {$ntop + 0.44}]
            set bottom [expr {$ntop - $w}]
            rect metal1 [expr {$x - 0.44}] [expr {$bottom - 0.39}] [expr {$x - 0.04}] [expr {$bottom - 0.16}]
        } else {
            rect poly [expr {$x - 0.405}] [expr {$pbot - 0.485}] [expr {$x + 0.315}] [expr {$pbot - 0.1}]
            set top [expr {$pbot + $w}]
            rect metal1 [expr {$x + 0.04}] [expr {$top + 0.205}] [expr {$x + 0.44}] [expr {$top + 0.435}]
        }

        # a strip of local interconnect alone puts a few hundred ohms in series with the device, which
        # a capacitance extraction does not show; metal over 70% of each strip keeps that to a few ohms
        # while signal and supply metal overlap on 40% of the length only
        if {$kind eq "n"} {
            set low [expr {$ntop - $w}]
            set high $ntop
            set ends {channel high rail low}
        } else {
            set low $pbot
            set high [expr {$pbot + $w}]
            set ends {channel low rail high}
        }
        set reach [expr {0.7 * $w}]
        foreach {strips role} [list [list $x] $middle [list [expr {$x - 0.48}] [expr {$x + 0.48}]] $outer] {
            if {$role eq "full" || $w < 1.0} {
                set y1 $low
                set y2 $high
            } elseif {[dict get $ends $role] eq "high"} {
                set y1 [expr {$high - $reach}]
                set y2 $high
            } else {
                set y1 $low
                set y2 [expr {$low + $reach}]
            }
            foreach xs $strips {
                rect viali [expr {$xs - 0.085}] [expr {$y1 + 0.06}] [expr {$xs + 0.085}] [expr {$y2 - 0.06}]
                rect metal1 [expr {$xs - 0.115}] $y1 [expr {$xs + 0.115}] $y2
            }
        }
    }

    # outer strips to the rail
    proc supply {kind w x {shift 0}} {
        global ntop pbot rail_vss rail_vdd_low
        foreach side {-1 1} {
            set xs [expr {$x + 0.48 * $side}]
            if {$kind eq "n"} {
                set y [expr {$ntop - $w + 0.3}]
                set xv [tie $xs $y [expr {$shift * $side}]]
                m2 $xv $y $xv $rail_vss
            } else {
                set y [expr {$pbot + $w - 0.3}]
                set xv [tie $xs $y [expr {$shift * $side}]]
                m2 $xv $y $xv $rail_vdd_low
            }
        }
    }

    # stack node
    proc foot {upper lower y} {
        foreach x [list [expr {$upper - 0.48}] [expr {$upper + 0.48}]] {
            tie $x $y
        }
        via1 $lower $y
        m2 [expr {min($upper - 0.48, $lower)}] $y [expr {max($upper + 0.48, $lower)}] $y
    }

    # gate comb
    proc comb {xp xs} {
        global npad ppad
        set pad [expr {$xp - 0.24}]
        m1 $pad $ppad $pad $npad
        set left $pad
        set right $pad
        foreach x $xs {
            set left [expr {min($left, $x + 0.24)}]
            set right [expr {max($right, $x + 0.24)}]
        }
        rect metal1 [expr {$left - 0.145}] [expr {$npad - 0.115}] [expr {$right + 0.145}] [expr {$npad + 0.115}]
    }

    # columns, in signal order
    set x1 1.8
    set x2 3.4
    set x3 5.0
    set x4 6.6
    set kick 8.2
    set kick_out 9.0
    set c1 10.6
    set c2 12.2
    set e1 13.8
    set e2 15.4
    set xs 17.6
    set east [expr {$xs + 1.77}]
    set strap [expr {$east + 1.0}]
    set riser_gate 16.3

    proc draw_half {names own_cross} {
        global half ntop pbot track npad ppad x1 x2 x3 x4 c1 c2 e1 e2 xs riser_gate
        lassign $names na3 na6 na4 na5 pa1 pa2 nc3 nc4 pc1 pc2 ne_low ne_up pe1

        # merge nand
        device n $na3 3 $x1 channel rail
        device n $na6 3 $x2
        device n $na4 3 $x3
        device n $na5 3 $x4 channel rail
        device p $pa1 8 $x2 channel rail
        device p $pa2 8 $x3 channel rail
        supply n 3 $x2
        supply n 3 $x3
        supply p 8 $x2
        supply p 8 $x3
        foot $x1 $x3 4.0
        foot $x4 $x2 5.0
        comb $x2 [list $x1 $x2]
        comb $x3 [list $x3 $x4]
        foreach x [list $x1 $x4] {
            via1 $x [expr {$ntop - 0.2}]
            m2 $x [expr {$ntop - 0.2}] $x $track
        }
        foreach x [list $x2 $x3] {
            via1 $x [expr {$pbot + 0.2}]
            m2 $x [expr {$pbot + 0.2}] $x $track
        }
        set merged_end [expr {$c1 - 0.8}]
        m2 $x1 $track $merged_end $track

        # inputs, equal in length
        set first [expr {$ntop + 0.75}]
        set second [expr {$ntop + 1.45}]
        stack [expr {$x2 - 0.24}] $first
        stack [expr {$x3 - 0.24}] $second
        m3 0 [expr {$first - 1.6}] 0.6 [expr {$first - 1.6}] 0.6 $first [expr {$x2 - 0.24}] $first
        m3 0 $second [expr {$x3 - 0.24}] $second

        # predriver nand
        device n $nc3 5 $c1 channel rail
        device n $nc4 5 $c2
        device p $pc1 7 $c1 channel rail
        device p $pc2 7 $c2 channel rail
        supply n 5 $c2
        supply p 7 $c1
        supply p 7 $c2
        foot $c1 $c2 3.5
        comb $c1 [list $c1]
        comb $c2 [list $c2]
        m1 [expr {$c1 - 0.24}] $track $merged_end $track
        pad_via1 $merged_end $track
        via1 $c1 [expr {$ntop - 0.2}]
        via1 $c1 [expr {$pbot + 0.2}]
        m2 $c1 [expr {$ntop - 0.2}] $c1 [expr {$pbot + 0.2}]
        via1 $c2 [expr {$pbot + 0.2}]
        m2 $c2 [expr {$pbot + 0.2}] $c2 $track
        set predriven_end [expr {$e2 - 0.8}]
        m2 $c1 $track $predriven_end $track

        # final nand, this half's side
        device n $ne_low 3.5 $e1
        device n $ne_up 3.5 $e2 full rail
        device p $pe1 8 $e2 channel rail
        supply n 3.5 $e1
        supply p 8 $e2
        comb $e2 [list $e1 $e2]
        m1 [expr {$e2 - 0.24}] $track $predriven_end $track
        pad_via1 $predriven_end $track

        # stack node across the rail
        set foot_y 4.6
        set land_y 3.6
        foreach x [list [expr {$e2 - 0.48}] [expr {$e2 + 0.48}]] {
            tie $x $foot_y
        }
        m2 $own_cross $foot_y [expr {$e2 + 0.48}] $foot_y
        via2 $own_cross $foot_y
        m3 $own_cross $foot_y $own_cross -$land_y
        via2 $own_cross -$land_y
        rect metal2 $e1 [expr {-$land_y - 0.13}] $own_cross [expr {-$land_y + 0.13}]
        via1 $e1 -$land_y

        # switch gate
        via1 $e2 [expr {$ntop - 0.2}]
        via1 $e2 [expr {$pbot + 0.2}]
        m2 $e2 [expr {$ntop - 0.2}] $e2 [expr {$pbot + 0.2}]
        set low [expr {$ntop - 3.5 + 0.2}]
        via1 $e2 $low
        if {$half > 0} {
            set pads [list [expr {$xs - 0.24}] [expr {$xs + 0.72}]]
        } else {
            set pads [list [expr {$xs - 0.72}] [expr {$xs + 0.24}]]
        }
        m2 $e2 $low [lindex $pads 0] $low [lindex $pads 0] 2.525 [lindex $pads 1] 2.525
        foreach x $pads { pad_via1 $x 2.525 }
        via2 $riser_gate $low
        m3 $riser_gate 0 $riser_gate $low
    }

    # the stack nodes cross 0.7 um apart: the half with the longer foot has the shorter landing,
    # so both crossings are equally long
    set half 1
    draw_half {ma3 ma6 ma4 ma5 ma1 ma2 mc3 mc4 mc1 mc2 me6 me3 me1} [expr {$e1 + 0.45}]
    set half -1
    draw_half {mb3 mb6 mb4 mb5 mb1 mb2 md3 md4 md1 md2 me4 me5 me2} [expr {$e1 + 1.15}]

    # kick_en buffer, first inverter
    set half 1
    device n mk2 0.5 $kick
    device p mk1 1 $kick channel rail
    supply n 0.5 $kick 0.12
    supply p 1 $kick
    comb $kick [list $kick]
    set kick_in [expr {$kick - 0.9}]
    set kick_via [expr {$pbot + 0.2}]
    m1 [expr {$kick - 0.24}] $ppad $kick_in $ppad $kick_in $kick_via
    stack $kick_in $kick_via
    m3 0 $rail_vdd $kick_in $rail_vdd $kick_in $kick_via
    stack $kick [expr {$ntop - 0.2}]
    stack $kick [expr {$pbot + 0.2}]
    m3 $kick [expr {$pbot + 0.2}] $kick [expr {-$ntop - 0.75}]

    # second inverter
    set half -1
    device n mk4 2 $kick_out channel rail
    device p mk3 4 $kick_out channel rail
    supply n 2 $kick_out
    supply p 4 $kick_out
    comb $kick_out [list $kick_out]
    m1 [expr {$kick_out - 0.24}] [expr {$ntop + 0.75}] $kick [expr {$ntop + 0.75}]
    stack $kick [expr {$ntop + 0.75}]
    stack $kick_out [expr {$ntop - 0.2}]
    stack $kick_out [expr {$pbot + 0.2}]
    set kick_bus [expr {$c2 + 0.9}]
    m3 $kick_out [expr {$pbot + 0.2}] $kick_out 0 $kick_bus 0
    m3 $kick_bus [expr {-$ntop - 0.75}] $kick_bus [expr {$ntop + 0.75}]
    foreach side {1 -1} {
        set half $side
        m1 [expr {$c2 - 0.24}] [expr {$ntop + 0.75}] $kick_bus [expr {$ntop + 0.75}]
        stack $kick_bus [expr {$ntop + 0.75}]
    }

    # switch
    set half 1
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 msw w 4.5 l 0.15 nf 4 guard 0 full_metal 1
    set def [instance list celldef msw]
    if {$def eq ""} {
        error "msw was not placed"
    }
    cellname rename $def switch_driver_msw
    select cell msw
    lassign [box values] sx1 sy1 sx2 sy2
    move to [um [expr {$xs - ($sx2 - $sx1) * 0.0025}]] [um [expr {-($sy2 - $sy1) * 0.0025}]]
    lassign [box values] sx1 sy1 sx2 sy2
    if {abs(($sx1 + $sx2) * 0.0025 - $xs) > 0.003 || abs($sy1 + $sy2) > 1} {
        error "msw is off its place"
    }
    select clear
    rect poly [expr {$xs - 0.795}] 2.36 [expr {$xs + 0.885}] 2.69
    rect poly [expr {$xs - 0.885}] -2.69 [expr {$xs + 0.795}] -2.36
    foreach k {-2 0 2} {
        set x [expr {$xs + 0.48 * $k}]
        rect via1 [expr {$x - 0.13}] -0.5 [expr {$x + 0.13}] 0.5
        rect metal1 [expr {$x - 0.13}] -0.53 [expr {$x + 0.13}] 0.53
    }
    foreach k {-1 1} {
        set x [expr {$xs + 0.48 * $k}]
        foreach {y1 y2} {1.0 1.9 -1.9 -1.0} {
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        }
    }
    rect metal2 [expr {$xs - 1.2}] -0.6 [expr {$xs + 1.12}] 0.6
    rect metal2 [expr {$xs - 0.64}] 0.9 [expr {$east + 0.6}] 2.0
    rect metal2 [expr {$xs - 0.64}] -2.0 [expr {$east + 0.6}] -0.9
    rect metal2 $east -2.0 [expr {$east + 0.6}] 2.0
    rect metal3 $east -2.0 [expr {$east + 0.6}] 2.0
    rect via2 [expr {$east + 0.16}] -1.8 [expr {$east + 0.44}] 1.8

    # substrate taps and vss_tx rail
    set tap_end [expr {$xs - 1.6}]
    rect psd 0.88 -0.085 [expr {$tap_end + 0.12}] 0.085
    rect psc 1.0 -0.085 $tap_end 0.085
    rect locali 0.92 -0.085 [expr {$tap_end + 0.08}] 0.085
    rect viali 1.0 -0.085 $tap_end 0.085
    rect metal1 0.8 -0.45 [expr {$xs - 1.3}] 0.45
    rect metal2 0.8 -0.45 [expr {$xs - 1.2}] 0.45
    rect via1 1.0 -0.13 [expr {$xs - 1.7}] 0.13

    # wells, well taps and vdd_tx rails
    foreach side {1 -1} {
        set half $side
        set left [expr {$x2 - 1.1}]
        set right [expr {$e2 + 1.1}]
        rect nwell $left [expr {$pbot - 0.6}] $right [expr {$rail_vdd + 0.4}]
        rect nsd [expr {$left + 0.18}] [expr {$rail_vdd - 0.085}] [expr {$right - 0.18}] [expr {$rail_vdd + 0.085}]
        rect nsc [expr {$left + 0.3}] [expr {$rail_vdd - 0.085}] [expr {$right - 0.3}] [expr {$rail_vdd + 0.085}]
        rect locali [expr {$left + 0.22}] [expr {$rail_vdd - 0.085}] [expr {$right - 0.22}] [expr {$rail_vdd + 0.085}]
        rect viali [expr {$left + 0.3}] [expr {$rail_vdd - 0.085}] [expr {$right - 0.3}] [expr {$rail_vdd + 0.085}]
        rect metal1 0.8 [expr {$rail_vdd - 0.4}] [expr {$right + 0.1}] [expr {$rail_vdd + 0.4}]
        rect metal2 0.8 [expr {$rail_vdd - 0.4}] [expr {$strap + 0.6}] [expr {$rail_vdd + 0.4}]
        rect via1 1.0 [expr {$rail_vdd - 0.13}] $right [expr {$rail_vdd + 0.13}]
        rect via2 [expr {$strap + 0.16}] [expr {$rail_vdd - 0.14}] [expr {$strap + 0.44}] [expr {$rail_vdd + 0.14}]
    }
    set half 1
    rect metal3 $strap [expr {-$rail_vdd - 0.4}] [expr {$strap + 0.6}] [expr {$rail_vdd + 0.4}]

    # ports
    set first [expr {$ntop + 0.75 - 1.6}]
    set second [expr {$ntop + 1.45}]
    set index 0
    foreach {name layer x1 y1 x2 y2} [list \
        p1_n metal3 0 [expr {$first - 0.15}] 0.3 [expr {$first + 0.15}] \
        p2_n metal3 0 [expr {-$first - 0.15}] 0.3 [expr {-$first + 0.15}] \
        p3_n metal3 0 [expr {$second - 0.15}] 0.3 [expr {$second + 0.15}] \
        p4_n metal3 0 [expr {-$second - 0.15}] 0.3 [expr {-$second + 0.15}] \
        kick_en metal3 0 [expr {$rail_vdd - 0.15}] 0.3 [expr {$rail_vdd + 0.15}] \
        out metal3 $east -0.3 [expr {$east + 0.6}] 0.3 \
        vdd_tx metal2 0.8 [expr {$rail_vdd - 0.4}] 1.6 [expr {$rail_vdd + 0.4}] \
        vss_tx metal2 0.8 -0.45 1.6 0.45] {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr index]
    }
    box [um [expr {$e2 - 0.1}]] [um 6.6] [um [expr {$e2 + 0.1}]] [um 6.8]
    label gate c metal2

    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "magic drc: $why: [llength $boxes]"
        foreach b [lrange $boxes 0 9] {
            puts "    at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
        }
        incr errors [llength $boxes]
    }
    puts "magic drc: $errors"
    gds write switch_driver
} err]} {
    puts stderr "switch_driver: $err"
    exit 1
}
quit -noprompt
