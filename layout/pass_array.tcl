# sizes as in the schematic: ten devices of 35 fingers, placed in 5 rows of 2
set pass_w 20
set pass_l 0.5
set pass_nf 35
set pass_columns 2
set pass_rows 5

# the kit's DC limits at Tj = 90 C are 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and 0.29 mA per via1 cut.
# at 100 mA each net has four 6.55 um met3 stripes (3.8 mA/um), a row's two 4.55 um met2 straps carry its
# 20 mA (2.2 mA/um), and a 0.23 um met1 column carries at most its two fingers' 0.57 mA (2.5 mA/um).
set pass_straps {vout vin vout vin}
set pass_strap_gap 0.6
set pass_stripes 8
set pass_stripe_gap 0.8
set pass_bar 1.5

# coordinates are snapped to the 5 nm grid
proc pass_array_paint {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

# via1 on a 0.23 um met1 column, met1 widened to the via
proc pass_array_via1 {x y1 y2} {
    pass_array_paint m1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    pass_array_paint via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc draw_pass_array {} {
    global pass_w pass_l pass_nf pass_columns pass_rows pass_straps pass_strap_gap
    global pass_stripes pass_stripe_gap pass_bar

    load pass_array -silent
    set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
        w $pass_w l $pass_l nf $pass_nf guard 1 full_metal 1]

    # guard ring pitch; neighbours share a ring side
    lassign [cellname list property $device FIXED_BBOX] left bottom right top
    set pitch_x [expr {($right - $left) * 0.005}]
    set pitch_y [expr {($top - $bottom) * 0.005}]
    set width [expr {$pass_columns * $pitch_x}]
    set height [expr {$pass_rows * $pitch_y}]

    # devices
    set index 0
    for {set row 0} {$row < $pass_rows} {incr row} {
        for {set column 0} {$column < $pass_columns} {incr column} {
            incr index
            box values [expr {$column * $pitch_x}]um [expr {$row * $pitch_y}]um \
                [expr {$column * $pitch_x}]um [expr {$row * $pitch_y}]um
            getcell $device
            identify M$index
        }
    }

    # source and drain columns: the generator's finger pitch is the gate plus one diffusion contact,
    # and the first column of each device is a drain
    set finger [expr {$pass_l + 0.29}]
    set first [expr {($pitch_x - $pass_nf * $finger) / 2.0}]
    set edge [expr {($pitch_y - $pass_w) / 2.0}]

    # gate bus, one met1 strip on every ring line joins the poly contacts on both sides of it
    set bar_in [expr {$first - 0.33}]
    set bar_out [expr {$bar_in - $pass_bar}]
    set bus [expr {$edge - 0.2}]
    for {set row 0} {$row <= $pass_rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        pass_array_paint m1 $bar_out [expr {$y - $bus}] [expr {$width - $bar_out}] [expr {$y + $bus}]
    }

    # pg bars at both ends of the bus
    pass_array_paint m1 $bar_out [expr {-$bus}] $bar_in [expr {$height + $bus}]
    pass_array_paint m1 [expr {$width - $bar_in}] [expr {-$bus}] [expr {$width - $bar_out}] [expr {$height + $bus}]

    # met2 straps over each row, each tied to every column of its net
    set count [llength $pass_straps]
    set strap [expr {($pass_w - ($count - 1) * $pass_strap_gap) / $count}]
    for {set row 0} {$row < $pass_rows} {incr row} {
        set y [expr {$row * $pitch_y + $edge}]
        foreach net $pass_straps {
            set y2 [expr {$y + $strap}]
            pass_array_paint m2 0 $y $width $y2
            lappend straps($net) [list $y $y2]
            for {set column 0} {$column < $pass_columns} {incr column} {
                set x0 [expr {$column * $pitch_x + $first}]
                for {set i [expr {$net eq "vin"}]} {$i <= $pass_nf} {incr i 2} {
                    pass_array_via1 [expr {$x0 + $i * $finger}] [expr {$y + 0.1}] [expr {$y2 - 0.1}]
                }
            }
            set y [expr {$y2 + $pass_strap_gap}]
        }
    }

    # n-well taps to vin on the inner ring sides, where the gate bus does not cross
    foreach span $straps(vin) {
        lassign $span y1 y2
        for {set column 1} {$column < $pass_columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            pass_array_paint mcon [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
            pass_array_via1 $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
        }
    }

    # met3 stripes across the rows, vin and vout in turn, via2 onto the straps of their net
    set stripe [expr {round(($width - ($pass_stripes - 1) * $pass_stripe_gap) / $pass_stripes * 100) / 100.0}]
    for {set i 0} {$i < $pass_stripes} {incr i} {
        set net [expr {$i % 2 ? "vout" : "vin"}]
        set x1 [expr {$i * ($stripe + $pass_stripe_gap)}]
        set x2 [expr {$x1 + $stripe}]
        pass_array_paint m3 $x1 [expr {-$bus}] $x2 [expr {$height + $bus}]
        foreach span $straps($net) {
            lassign $span y1 y2
            pass_array_paint via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
        if {$i < 2} {
            box values ${x1}um [expr {$height / 2}]um ${x2}um [expr {$height / 2 + 1}]um
            label $net c m3
        }
    }

    # ports
    box values ${bar_out}um [expr {$height / 2}]um ${bar_in}um [expr {$height / 2 + 1}]um
    label pg c m1
}

draw_pass_array
file mkdir build/layout
gds write build/layout/pass_array.gds
quit -noprompt
