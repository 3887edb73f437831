if {[catch {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set gds [file join $root build layout tank_cap.gds]
    file delete -force $gds

    drc off
    load tank_cap -silent

    proc um {value} { return [format %.3fum $value] }
    proc rect {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }

    # the units are trimmed below the schematic's first 13.9 um, so that with the
    # extracted wiring the tank stays on the trim target
    set side 13.54

    # generator cell and its metal4 top plate, from the cell centre
    set cell_w [expr {$side + 1.86}]
    set cell_h [expr {$side + 0.4}]
    set plate_near [expr {$side / 2 - 0.925}]
    set plate_half_h [expr {$side / 2 - 0.195}]

    # pitches leave more than the generator's own 1.2 um between capm edges
    set pitch_x [expr {$side + 2.9}]
    set pitch_y [expr {$side + 1.4}]
    set width [expr {$pitch_x + $cell_w}]
    set height [expr {$pitch_y + $cell_h}]

    # 2 x 2 array
    # the west column is flipped, so both columns keep their bottom-plate straps on the
    # outside and their top plates face each other across the middle
    foreach row {0 1} {
        foreach column {0 1} {
            set name xc[expr {1 + 2 * $row + $column}]
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            rect $x $y $x $y
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
            if {[instance list celldef $name] eq ""} {
                error "$name was not placed"
            }
            if {$column == 0} {
                select cell $name
                sideways
            }
            select clear
        }
    }

    # vdd_tx: one metal3 sheet under all bottom plates, with a strip to the north
    rect 0 0 $width [expr {$height + 2.0}]
    paint metal3

    # out: one metal4 sheet over all top plates, with a strip to the south
    set plate_x [expr {$cell_w / 2 - $plate_near}]
    set plate_y [expr {$cell_h / 2 - $plate_half_h}]
    rect $plate_x -2.0 [expr {$width - $plate_x}] [expr {$height - $plate_y}]
    paint metal4

    # ports
    rect $plate_x -2.0 [expr {$width - $plate_x}] -1.0
    label out c metal4
    port out make 1
    rect 0 $height $width [expr {$height + 2.0}]
    label vdd_tx c metal3
    port vdd_tx make 2

    select top cell
    gds write $gds

    # magic reports a failed write without raising an error
    if {![file exists $gds]} {
        error "$gds was not written"
    }
} message]} {
    puts stderr "tank_cap: $message"
    exit 1
}
quit -noprompt
