# error amplifier: ota, Rz and the stacked Cc array

# device sizes from cells/error_amp.sch, w per finger
set bias_w 4
set bias_l 4
set input_w 10
set input_l 1
set source_w 4
set source_l 2
set cascode_w 4
set cascode_l 1
set cascode_diode_nf 16
set cascode_nf 4
set load_w 4
set load_l 4
set sink_w 5
set sink_l 6
set rz_w 0.35
set rz_l 235
set rz_segments 10
set cc_w 30
set cc_l 30
set cc_units 69
set cc_columns 7
set cc_rows 9
set cc_beside 3

# unit order in each row, d is a dummy
set bias_order {d M2 M1 M2 d}
set input_order {d M3 M4 M4 M3 M3 M4 M4 M3 d}
set source_order {d M9 M11 M11 M9 M9 M11 M11 M9 d}
set load_order {d M7 M5 M7 M5 M7 d}
set sink_order {d M8 M6 M8 M6 M8 d}

# gate, drain and source of each unit
set error_amp_units 0
array set error_amp_pins {
    M1 {ibias ibias vin}  M2 {ibias tail vin}
    M3 {ss da tail}       M4 {fb db tail}
    M5 {da da vss}        M6 {db db vss}
    M7 {da dc vss}        M8 {db ea vss}
    M9 {pa pa vin}        M11 {pa pc vin}
}

proc error_amp_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a device from the kit's generator, centred on (x, y)
proc error_amp_device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    error_amp_center $name $x $y
}

proc error_amp_center {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}

# via stacks with their metal pads, from layer bottom to layer top
proc error_amp_via {x y from to} {
    set pads {m1 0.19 m2 0.19 m3 0.25 m4 0.25}
    set cuts {via1 0.13 via2 0.14 via3 0.16}
    set layers {m1 m2 m3 m4}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        set cut [lindex $cuts [expr {2 * $i}]]
        set h [lindex $cuts [expr {2 * $i + 1}]]
        foreach layer [lrange $layers $i [expr {$i + 1}]] {
            set p [dict get $pads $layer]
            error_amp_paint $layer [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        error_amp_paint $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc error_amp_vline {layer x y1 y2 {half 0.15}} {
    error_amp_paint $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc error_amp_hline {layer y x1 x2 {half 0.25}} {
    error_amp_paint $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# metal2 from a metal1 point down or up to a metal3 bus
proc error_amp_drop {x y bus} {
    global error_amp_bus_x
    error_amp_via $x $y m1 m2
    error_amp_vline m2 $x $y $bus
    error_amp_via $x $bus m2 m3
    lappend error_amp_bus_x($bus) $x
}

# pmos units share their ring bars; nmos rings stand 0.3 um apart so that the
# tip implants of neighbours keep 0.7 um (hvntm.2)
proc error_amp_pitch {model l} {
    expr {$l + ([string match p* $model] ? 1.63 : 2.22)}
}

# a row of single-finger units with their guard rings, centred on (x, y);
# pmos gate pads sit 0.32 um above the diffusion, nmos 0.275 um
proc error_amp_row {model w l order x y gate_buses drain_buses rail} {
    global error_amp_pins error_amp_units
    set pitch [error_amp_pitch $model $l]
    set n [llength $order]
    set pad [expr {$w / 2.0 + ([string match p* $model] ? 0.32 : 0.275)}]
    set x0 [expr {$x - ($n - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set unit [lindex $order $i]
        set cx [expr {$x0 + $i * $pitch}]
        error_amp_device ${unit}_[incr error_amp_units] ${model}_g5v0d10v5 $cx $y w $w l $l nf 1 \
            guard 1 viagl 100 viagr 100
        set left [expr {$cx - $l / 2.0 - 0.145}]
        set right [expr {$cx + $l / 2.0 + 0.145}]
        set low [expr {$y - $w / 2.0 + 0.3}]
        if {$unit eq "d"} {
            # dummy: gate and both sides on the rail
            error_amp_paint m1 [expr {$left - 0.115}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$right + 0.115}] [expr {$y + $pad + 0.115}]
            error_amp_drop $left $low [dict get $drain_buses $rail]
            continue
        }
        lassign $error_amp_pins($unit) gate drain source
        error_amp_drop $cx [expr {$y + $pad}] [dict get $gate_buses $gate]
        error_amp_drop $left $low [dict get $drain_buses $source]
        error_amp_drop $right $low [dict get $drain_buses $drain]
    }
    # body through the left ring bar; nmos units each have a ring of their own
    set rings [expr {[string match p* $model] ? 1 : $n}]
    for {set i 0} {$i < $rings} {incr i} {
        set ring [expr {$x0 + $i * $pitch - $l / 2.0 - 0.815}]
        error_amp_drop $ring $low [dict get $drain_buses $rail]
    }
}

# a multi-finger device with shared diffusion, gate bar over its top pads;
# even strips are the source, odd strips the drain
proc error_amp_fingers {name w l nf x y gate_bus source_bus drain_bus body_bus} {
    error_amp_device $name pfet_g5v0d10v5 $x $y w $w l $l nf $nf \
        guard 1 viagl 100 viagr 100
    set pitch [expr {$l + 0.29}]
    set pad [expr {$y + $w / 2.0 + 0.32}]
    set low [expr {$y - $w / 2.0 + 0.3}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    error_amp_hline m1 $pad [expr {$first + 0.145}] [expr {$first + $nf * $pitch - 0.145}] 0.115
    error_amp_drop [expr {$first + $pitch / 2.0}] $pad $gate_bus
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        error_amp_drop $sx $low [expr {$k % 2 ? $drain_bus : $source_bus}]
    }
    error_amp_drop [expr {$first - 0.67}] $low $body_bus
}

# metal3 up to a metal4 trunk
proc error_amp_via3 {x y} {
    foreach {layer half} {m3 0.25 m4 0.25 via3 0.16} {
        error_amp_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# the trunk of a net: in the middle of the overlap of its buses' spans, or
# where they do not overlap, at the span end that needs the least bus
proc error_amp_trunk_x {spans} {
    set lows {}
    set highs {}
    foreach span $spans {
        lappend lows [lindex $span 0]
        lappend highs [lindex $span 1]
    }
    set lo [tcl::mathfunc::max {*}$lows]
    set hi [tcl::mathfunc::min {*}$highs]
    if {$lo < $hi} {
        return [expr {($lo + $hi) / 2.0}]
    }
    set best {}
    foreach t [concat $lows $highs] {
        set cost 0
        foreach span $spans {
            lassign $span low high
            set cost [expr {$cost + max($high, $t) - min($low, $t)}]
        }
        if {$best eq "" || $cost < [lindex $best 0] - 1e-6} {
            set best [list $cost $t]
        }
    }
    return [lindex $best 1]
}

# cc as one stacked tile: metal 3 and metal 5 on vin, metal 4 on rc. The
# upper plates sit 0.56 um right of the lower ones, so that each lower plate's
# via3 strip along its left edge lies in the gap between upper plates
# (cap2m.8); units given as column and row on a pitch of the plate plus 0.84
proc error_amp_cc_tile {units x0 y0} {
    global cc_w cc_l
    set pitch_x [expr {$cc_w + 0.84}]
    set pitch_y [expr {$cc_l + 0.84}]
    foreach unit $units {
        lassign $unit i j
        set x [expr {$x0 + $i * $pitch_x}]
        set y [expr {$y0 + $j * $pitch_y}]
        error_amp_paint m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $pitch_x - 0.14}] [expr {$y + $pitch_y - 0.14}]
        # an inner corner of the plate is filled, so that the plates' spacing
        # is not judged across it (capm.2b)
        if {[lsearch $units [list [expr {$i - 1}] $j]] < 0 && [lsearch $units [list [expr {$i - 1}] [expr {$j - 1}]]] >= 0} {
            error_amp_paint m3 [expr {$x - 1.14}] [expr {$y - 0.14}] $x [expr {$y + 1.0}]
        }
        error_amp_paint m4 $x [expr {$y - 0.14}] [expr {$x + $pitch_x}] [expr {$y + $pitch_y - 0.14}]
        error_amp_paint m5 $x [expr {$y - 0.14}] [expr {$x + $pitch_x}] [expr {$y + $pitch_y - 0.14}]
    }
    foreach unit $units {
        lassign $unit i j
        set x [expr {$x0 + $i * $pitch_x}]
        set y [expr {$y0 + $j * $pitch_y}]
        error_amp_paint mimcap $x $y [expr {$x + $cc_w}] [expr {$y + $cc_l}]
        error_amp_paint mimcc [expr {$x + 0.14}] [expr {$y + 0.14}] [expr {$x + 0.46}] [expr {$y + $cc_l - 0.14}]
        set x [expr {$x + 0.56}]
        error_amp_paint mimcap2 $x $y [expr {$x + $cc_w}] [expr {$y + $cc_l}]
        error_amp_paint mim2cc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.38}] [expr {$y + $cc_l - 0.2}]
    }
}

proc error_amp_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc draw_error_amp {} {
    global bias_w bias_l input_w input_l source_w source_l cascode_w cascode_l
    global cascode_diode_nf cascode_nf load_w load_l sink_w sink_l
    global rz_w rz_l rz_segments cc_w cc_l cc_units cc_columns cc_rows cc_beside
    global bias_order input_order source_order load_order sink_order
    global error_amp_bus_x

    # metal3 buses as wide as their via pads, 1 um apart, in four channels:
    # above row 1, between the rows and below row 3
    set row1 0.0
    set row2 -20.0
    set row3 -36.0
    set top {ibias ss fb pa}
    set upper {vin ibias tail da db pa pc dc}
    # ea keeps an empty track to its neighbours
    set lower {ea - pa dc pc da db}
    set bottom {vss da dc db - ea}
    foreach {channel nets start} [list top $top 9.0 upper $upper -8.0 lower $lower -26.5 bottom $bottom -42.0] {
        set k 0
        foreach net $nets {
            dict set buses $channel $net [expr {$start - $k}]
            incr k
        }
    }

    # row 1: source mirror, input pair and bias mirror on one vin well; the
    # input pair stands over the boundary of the two nmos mirrors of row 3
    set x 0.0
    foreach {order w l} [list $source_order $source_w $source_l $input_order $input_w $input_l \
            $bias_order $bias_w $bias_l] {
        set width [expr {[llength $order] * [error_amp_pitch pfet $l]}]
        error_amp_row pfet $w $l $order [expr {$x + $width / 2.0}] $row1 \
            [dict get $buses top] [dict get $buses upper] vin
        # taps 0.3 um apart, so that the wells and thick-oxide areas merge
        set x [expr {$x + $width + 0.59}]
    }

    # row 2, under the source mirror: cascode diode on the pa well, output
    # cascode on the pc well beside it, the wells 2.5 um apart
    set pitch [expr {$cascode_l + 0.29}]
    set half [expr {$cascode_diode_nf * $pitch / 2.0 + 0.815}]
    set x [expr {1.0 + $half}]
    error_amp_fingers M10 $cascode_w $cascode_l $cascode_diode_nf $x $row2 \
        [dict get $buses upper dc] [dict get $buses lower pa] [dict get $buses lower dc] \
        [dict get $buses lower pa]
    set x [expr {$x + $half + 3.5}]
    set half [expr {$cascode_nf * $pitch / 2.0 + 0.815}]
    error_amp_fingers M12 $cascode_w $cascode_l $cascode_nf [expr {$x + $half}] $row2 \
        [dict get $buses upper dc] [dict get $buses lower pc] [dict get $buses lower ea] \
        [dict get $buses lower pc]

    # row 3: nmos mirrors, each diode interdigitated with its copy, the da
    # mirror under the input pair's left half and the db mirror under its right
    set x 0.0
    foreach {order w l} [list $load_order $load_w $load_l $sink_order $sink_w $sink_l] {
        set width [expr {[llength $order] * [error_amp_pitch nfet $l]}]
        error_amp_row nfet $w $l $order [expr {$x + $width / 2.0}] $row3 \
            [dict get $buses lower] [dict get $buses bottom] vss
        set x [expr {$x + $width + 1.0}]
    }
    set right $x

    # rz: a snake of equal segments right of row 3, both ends at the bottom on
    # the level of the ea bus; magic takes w off the extracted length at every
    # bend and adds 0.16 um
    set ea_y [dict get $buses bottom ea]
    set segment [expr {($rz_l - 0.16 + ($rz_segments - 1) * $rz_w) / $rz_segments}]
    set rz_pitch [expr {$rz_w + 0.48}]
    set rz_x [expr {$right + 4.0 + ($rz_segments - 1) * $rz_pitch / 2.0}]
    set rz_y [expr {$ea_y + $segment / 2.0 - 0.6}]
    error_amp_device R1 res_high_po_0p35 $rz_x $rz_y w $rz_w l $segment nx $rz_segments snake 1 guard 1
    set ends [list [expr {$rz_x - ($rz_segments - 1) * $rz_pitch / 2.0}] \
        [expr {$rz_x + ($rz_segments - 1) * $rz_pitch / 2.0}]]
    foreach x $ends {
        error_amp_paint mcon [expr {$x - 0.085}] [expr {$ea_y - 0.085}] [expr {$x + 0.085}] [expr {$ea_y + 0.085}]
    }
    error_amp_via [lindex $ends 0] $ea_y m1 m3
    lappend error_amp_bus_x($ea_y) [lindex $ends 0]
    set rc_x [lindex $ends 1]
    error_amp_via $rc_x $ea_y m1 m4

    # rz's guard ring to vss through metal1 on its left bar
    set ring_x [expr {$rz_x - ($rz_segments - 1) * $rz_pitch / 2.0 - 0.74}]
    set vss_y [dict get $buses bottom vss]
    set ring_low [expr {$rz_y - $segment / 2.0 + 0.2}]
    error_amp_paint mcon [expr {$ring_x - 0.085}] $ring_low [expr {$ring_x + 0.085}] [expr {$vss_y + 2.0}]
    error_amp_paint m1 [expr {$ring_x - 0.115}] [expr {$ring_low - 0.06}] [expr {$ring_x + 0.115}] [expr {$vss_y + 2.06}]
    error_amp_via $ring_x $vss_y m1 m3
    lappend error_amp_bus_x($vss_y) $ring_x

    # trunks on metal 4 join a net's buses across channels, each in the middle
    # of its drops and at least 1.5 um from the last
    set taken {}
    foreach net {ibias pa pc dc da db ea} {
        set spans {}
        set ys {}
        foreach channel {top upper lower bottom} {
            if {![dict exists $buses $channel $net]} continue
            set y [dict get $buses $channel $net]
            if {![info exists error_amp_bus_x($y)]} continue
            lappend ys $y
            lappend spans [list [tcl::mathfunc::min {*}$error_amp_bus_x($y)] \
                [tcl::mathfunc::max {*}$error_amp_bus_x($y)]]
        }
        if {[llength $ys] < 2} continue
        set t [error_amp_trunk_x $spans]
        foreach other [lsort -real $taken] {
            if {abs($t - $other) < 1.5} {
                set t [expr {$other + 1.5}]
            }
        }
        lappend taken $t
        foreach y $ys {
            error_amp_via3 $t $y
            lappend error_amp_bus_x($y) $t
        }
        error_amp_vline m4 $t [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # buses span their drops, the vin bus on to a strap down the left side
    set vin_y [dict get $buses upper vin]
    set left [expr {-2.5}]
    lappend error_amp_bus_x($vin_y) $left
    foreach y [array names error_amp_bus_x] {
        error_amp_hline m3 $y [tcl::mathfunc::min {*}$error_amp_bus_x($y)] \
            [tcl::mathfunc::max {*}$error_amp_bus_x($y)]
    }

    # cc below and beside the amplifier: full rows under it, and cc_beside
    # columns in two rows at its right
    set pitch [expr {$cc_w + 0.84}]
    set amp_low [expr {$ea_y - 1.6}]
    set units {}
    for {set j 0} {$j < $cc_rows} {incr j} {
        for {set i 0} {$i < $cc_columns} {incr i} {
            lappend units [list $i $j]
        }
    }
    for {set j $cc_rows} {$j < $cc_rows + 2} {incr j} {
        for {set i [expr {$cc_columns - $cc_beside}]} {$i < $cc_columns} {incr i} {
            lappend units [list $i $j]
        }
    }
    if {[llength $units] != $cc_units} {
        error "cc: [llength $units] units drawn, $cc_units in the schematic"
    }
    set x0 [expr {$left - 0.8}]
    set y0 [expr {$amp_low - 1.5 - $cc_rows * $pitch + 0.14}]
    set side [expr {$x0 + ($cc_columns - $cc_beside) * $pitch - 0.14}]
    if {$rz_x + 6.0 > $side} {
        error "cc: the amplifier reaches [expr {$rz_x + 6.0}] um, the units beside it start at $side um"
    }
    error_amp_cc_tile $units $x0 $y0
    set tile_top [expr {$y0 + $cc_rows * $pitch - 0.14}]

    # vin: strap down the left side onto the metal 3 plate, and a stack up to
    # metal 5 well clear of the rc plate
    error_amp_vline m3 $left $vin_y $tile_top 0.25
    set stack_y [expr {$tile_top + 4.0}]
    error_amp_paint m3 [expr {$left - 0.5}] [expr {$stack_y - 0.5}] [expr {$left + 0.5}] [expr {$stack_y + 0.5}]
    error_amp_paint m4 [expr {$left - 0.6}] [expr {$stack_y - 0.6}] [expr {$left + 0.6}] [expr {$stack_y + 0.6}]
    error_amp_paint m5 [expr {$left - 0.8}] $tile_top [expr {$left + 0.8}] [expr {$stack_y + 0.8}]
    error_amp_paint via3 [expr {$left - 0.16}] [expr {$stack_y - 0.16}] [expr {$left + 0.16}] [expr {$stack_y + 0.16}]
    error_amp_paint via4 [expr {$left - 0.59}] [expr {$stack_y - 0.59}] [expr {$left + 0.59}] [expr {$stack_y + 0.59}]

    # rc drops from rz straight onto the metal 4 plate
    error_amp_vline m4 $rc_x $ea_y $tile_top 0.3

    # ports on the buses, at their left ends
    foreach {name channel} {ss top fb top vin upper ibias top vss bottom ea bottom} {
        set y [dict get $buses $channel $name]
        error_amp_label $name m3 [expr {[tcl::mathfunc::min {*}$error_amp_bus_x($y)] - 0.17}] $y
    }
    error_amp_label rc m4 $rc_x [expr {$ea_y - 1.0}]

    # the cascodes' wells are named for probing and for the tap test
    foreach name {pa pc} {
        set y [dict get $buses lower $name]
        set x [tcl::mathfunc::min {*}$error_amp_bus_x($y)]
        box values ${x}um ${y}um ${x}um ${y}um
        label $name FreeSans 0.3um 0 0 0 c m3
    }
}

# gate buffer: follower, its pull-up mirror and the hold switches

# device sizes as in the schematic, w per finger
set mirror_w 5
set mirror_l 2
set follower_w 10
set follower_nf 7
set pullup_w 10
set pullup_nf 2
set switch_w 10
set switch_nf 2
set inverter_p_w 2
set inverter_n_w 1
set short_l 0.5

# mirror row from left to right: M1 diode, M2 pull-up, M8 copy for the hold inverter
set mirror_order {dummy M2 M2 M2 M2 M2 M1 M2 M8 M2 M2 M2 M2 M2 dummy}

proc gate_buffer_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a device from the kit's generator, centred on (x, y)
proc gate_buffer_device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    select cell $name
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}

# x of the diffusion strips: two per finger when each finger has its own diffusion
proc gate_buffer_strips {x l nf shared} {
    set strips {}
    if {$shared} {
        set pitch [expr {$l + 0.29}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
    } else {
        set pitch [expr {$l + 0.89}]
        for {set i 0} {$i < $nf} {incr i} {
            set finger [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
            lappend strips [expr {$finger - $l / 2.0 - 0.145}] [expr {$finger + $l / 2.0 + 0.145}]
        }
    }
    return $strips
}

# half width and half height of the guard ring, to the middle of its bars
proc gate_buffer_ring {w l nf shared gate_gap} {
    set pitch [expr {$shared ? $l + 0.29 : $l + 0.89}]
    set core_x [expr {($nf - 1) * $pitch + $l + 0.58}]
    set core_y [expr {$w + 2 * $gate_gap + 0.33}]
    return [list [expr {($core_x + 1.05) / 2.0}] [expr {($core_y + 1.05) / 2.0}]]
}

# via1 from a vertical metal1 strip to a metal2 track spanning y1..y2
proc gate_buffer_via1 {x y1 y2} {
    gate_buffer_paint metal1 [expr {$x - 0.13}] [expr {$y1 + 0.07}] [expr {$x + 0.13}] [expr {$y2 - 0.07}]
    gate_buffer_paint via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
}

# via1 on a horizontal metal1 gate bar, with a metal2 stub to y
proc gate_buffer_gate_via {x bar y} {
    gate_buffer_paint metal1 [expr {$x - 0.16}] [expr {$bar - 0.13}] [expr {$x + 0.16}] [expr {$bar + 0.13}]
    gate_buffer_paint via1 [expr {$x - 0.13}] [expr {$bar - 0.13}] [expr {$x + 0.13}] [expr {$bar + 0.13}]
    set y1 [expr {min($bar - 0.17, $y)}]
    set y2 [expr {max($bar + 0.17, $y)}]
    gate_buffer_paint metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# vias from the shared strips of a row of fingers: even strips to one track, odd to the other
proc gate_buffer_row_vias {strips even odd} {
    set k 0
    foreach x $strips {
        gate_buffer_via1 $x {*}[lindex [list $even $odd] [expr {$k % 2}]]
        incr k
    }
}

# metal1 bar over the top or bottom gate contacts of a row of fingers
proc gate_buffer_gate_bar {strips y} {
    gate_buffer_paint metal1 [expr {[lindex $strips 0] + 0.145}] [expr {$y - 0.115}] \
        [expr {[lindex $strips end] - 0.145}] [expr {$y + 0.115}]
}

# metal3 strap between two metal2 tracks, with via2 at both ends
proc gate_buffer_strap {x1 x2 span1 span2} {
    lassign $span1 a1 a2
    lassign $span2 b1 b2
    gate_buffer_paint metal3 $x1 [expr {min($a1, $b1)}] $x2 [expr {max($a2, $b2)}]
    foreach {y1 y2} [list $a1 $a2 $b1 $b2] {
        gate_buffer_paint via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

proc gate_buffer_label {name layer x1 y1 x2 y2 {port 0}} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$port > 0} {port make $port}
}

proc draw_gate_buffer {} {
    global mirror_w mirror_l follower_w follower_nf pullup_w pullup_nf switch_w switch_nf
    global inverter_p_w inverter_n_w short_l mirror_order

    # placement: the mirror row with M6 on the vin well, the follower in its own
    # well below, M5 beside it on a vin well joined to the mirror's, then M4 and M7
    set nf [llength $mirror_order]
    lassign [gate_buffer_ring $mirror_w $mirror_l $nf 0 0.32] mirror_rx mirror_ry
    lassign [gate_buffer_ring $follower_w $short_l $follower_nf 1 0.32] follower_rx follower_ry
    lassign [gate_buffer_ring $pullup_w $short_l $pullup_nf 1 0.32] pullup_rx pullup_ry
    lassign [gate_buffer_ring $switch_w $short_l $switch_nf 1 0.275] switch_rx switch_ry
    lassign [gate_buffer_ring $inverter_p_w $short_l 1 1 0.32] invp_rx invp_ry
    lassign [gate_buffer_ring $inverter_n_w $short_l 1 1 0.275] invn_rx invn_ry

    # wells are 2 um apart (nwell.8), taps 0.4 um
    set row_y [expr {-($mirror_ry + $follower_ry + 2 * 0.475 + 2.13)}]
    set pullup_x [expr {-($follower_rx + $pullup_rx + 2 * 0.475 + 2.155)}]
    set switch_x [expr {$follower_rx + 0.475 + 0.435 + 0.145 + $switch_rx}]
    set invn_x [expr {$switch_x + $switch_rx + 0.825 + $invn_rx}]
    set invp_x [expr {$mirror_rx + 0.69 + $invp_rx}]
    set h [expr {$mirror_w / 2.0}]
    set invp_y [expr {-0.4 * $h}]
    set hf [expr {$follower_w / 2.0}]
    set invn_y [expr {$row_y - 0.76 * $hf}]

    gate_buffer_device mirror pfet_g5v0d10v5 0 0 w $mirror_w l $mirror_l nf $nf \
        doverlap 0 viagl 100 viagr 100
    gate_buffer_device follower pfet_g5v0d10v5 0 $row_y w $follower_w l $short_l nf $follower_nf \
        viagl 100 viagr 100
    gate_buffer_device pullup pfet_g5v0d10v5 $pullup_x $row_y w $pullup_w l $short_l nf $pullup_nf \
        viagl 100 viagr 100
    gate_buffer_device switch nfet_g5v0d10v5 $switch_x $row_y w $switch_w l $short_l nf $switch_nf \
        viagl 100 viagr 100
    gate_buffer_device inverter_p pfet_g5v0d10v5 $invp_x $invp_y w $inverter_p_w l $short_l nf 1 \
        viagl 100
    gate_buffer_device inverter_n nfet_g5v0d10v5 $invn_x $invn_y w $inverter_n_w l $short_l nf 1 \
        viagl 100 viagr 100

    # vin well bridge from the mirror to M5
    gate_buffer_paint nwell [expr {$pullup_x - $pullup_rx - 0.475}] [expr {$row_y + $pullup_ry}] \
        [expr {$pullup_x + $pullup_rx + 0.475}] [expr {-$mirror_ry}]

    # mirror tracks
    set left [expr {-$mirror_rx - 0.475}]
    set ibias [list [expr {0.6 * $h}] [expr {0.84 * $h}]]
    set vin [list [expr {0.12 * $h}] [expr {0.36 * $h}]]
    set pg [list [expr {-0.36 * $h}] [expr {-0.12 * $h}]]
    set runsup [list [expr {-0.84 * $h}] [expr {-0.6 * $h}]]

    # mirror fingers: the drain is on the left of even fingers
    set strips [gate_buffer_strips 0 $mirror_l $nf 0]
    set nets {M1 ibias M2 pg M8 runsup dummy vin}
    set pg_x {}
    set runsup_x {}
    for {set i 0} {$i < $nf} {incr i} {
        set role [lindex $mirror_order $i]
        lassign [lrange $strips [expr {2 * $i}] [expr {2 * $i + 1}]] west east
        if {$i % 2 == 0} {
            set drain $west
            set source $east
        } else {
            set drain $east
            set source $west
        }
        set net [dict get $nets $role]
        gate_buffer_via1 $source {*}$vin
        gate_buffer_via1 $drain {*}[set $net]
        if {$net eq "pg"} {lappend pg_x $drain}
        if {$net eq "runsup"} {lappend runsup_x $drain}
    }

    # mirror gates on ibias, dummy gates on their outer strip
    set gate_y [expr {$h + 0.32}]
    set active [lrange $strips 2 end-2]
    gate_buffer_gate_bar $active $gate_y
    foreach i {3 7 11} {
        set x [expr {([lindex $strips [expr {2 * $i}]] + [lindex $strips [expr {2 * $i + 1}]]) / 2.0}]
        gate_buffer_gate_via $x $gate_y [lindex $ibias 0]
    }
    set ibias_end [expr {$x + 0.16}]
    set outer [lindex $strips 0]
    gate_buffer_paint metal1 [expr {$outer - 0.115}] [expr {$h - 0.2}] [expr {$outer + 0.265}] [expr {$gate_y + 0.115}]
    set outer [lindex $strips end]
    gate_buffer_paint metal1 [expr {$outer - 0.265}] [expr {$h - 0.2}] [expr {$outer + 0.115}] [expr {$gate_y + 0.115}]

    # mirror and M6 rings on vin
    gate_buffer_via1 [expr {-$mirror_rx}] {*}$vin
    gate_buffer_via1 $mirror_rx {*}$vin
    gate_buffer_via1 [expr {$invp_x - $invp_rx}] {*}$vin

    # M6: source on runsup, drain on run, gate on hold
    lassign [gate_buffer_strips $invp_x $short_l 1 1] invp_drain invp_source
    gate_buffer_via1 $invp_source {*}$runsup
    set run_top [list $invp_y [expr {$invp_y + 0.24 * $h}]]
    gate_buffer_via1 $invp_drain {*}$run_top
    set invp_gate [expr {$invp_y + $inverter_p_w / 2.0 + 0.32}]

    # mirror metal2
    gate_buffer_paint metal2 $left [lindex $ibias 0] $ibias_end [lindex $ibias 1]
    gate_buffer_paint metal2 $left [lindex $vin 0] [expr {$invp_x - $invp_rx + 0.2}] [lindex $vin 1]
    gate_buffer_paint metal2 [expr {[lindex $pg_x 0] - 0.2}] [lindex $pg 0] [expr {[lindex $pg_x end] + 0.2}] [lindex $pg 1]
    gate_buffer_paint metal2 [expr {[lindex $runsup_x 0] - 0.2}] [lindex $runsup 0] [expr {$invp_source + 0.2}] [lindex $runsup 1]

    # follower row tracks
    set row_pg [list [expr {$row_y + 0.3 * $hf}] [expr {$row_y + 0.9 * $hf}]]
    set row_sink [list [expr {$row_y - 0.4 * $hf}] [expr {$row_y + 0.1 * $hf}]]
    set row_vss [list [expr {$row_y - 0.92 * $hf}] [expr {$row_y - 0.6 * $hf}]]
    set row_run [list [expr {$row_y - $follower_ry - 0.34}] [expr {$row_y - $follower_ry + 0.06}]]

    # M3: odd strips on pg, even on sink, ring on pg, gate on ea
    set follower_strips [gate_buffer_strips 0 $short_l $follower_nf 1]
    gate_buffer_row_vias $follower_strips $row_sink $row_pg
    gate_buffer_via1 [expr {-$follower_rx}] {*}$row_pg
    gate_buffer_via1 $follower_rx {*}$row_pg
    set follower_gate [expr {$row_y + $hf + 0.32}]
    gate_buffer_gate_bar $follower_strips $follower_gate
    set ea [list [expr {$follower_gate + 0.4}] [expr {$follower_gate + 2.2}]]
    for {set k 1} {$k < $follower_nf - 1} {incr k 2} {
        set x [expr {([lindex $follower_strips $k] + [lindex $follower_strips [expr {$k + 1}]]) / 2.0}]
        gate_buffer_gate_via $x $follower_gate [lindex $ea 0]
    }
    gate_buffer_paint metal2 [expr {[lindex $follower_strips 0] + 0.1}] [lindex $ea 0] \
        [expr {[lindex $follower_strips end] - 0.1}] [lindex $ea 1]

    # M5: drains on pg, source and ring on vin, gate on run from below
    # the vin piece shares the height of the sink track
    set pullup_strips [gate_buffer_strips $pullup_x $short_l $pullup_nf 1]
    gate_buffer_row_vias $pullup_strips $row_pg $row_sink
    gate_buffer_via1 [expr {$pullup_x - $pullup_rx}] {*}$row_sink
    gate_buffer_via1 [expr {$pullup_x + $pullup_rx}] {*}$row_sink
    gate_buffer_paint metal2 [expr {$pullup_x - $pullup_rx - 0.2}] [lindex $row_sink 0] \
        [expr {$pullup_x + $pullup_rx + 0.2}] [lindex $row_sink 1]
    set pullup_gate [expr {$row_y - $pullup_w / 2.0 - 0.32}]
    gate_buffer_gate_bar $pullup_strips $pullup_gate
    foreach x [lrange $pullup_strips 1 end-1] {
        gate_buffer_gate_via $x $pullup_gate [lindex $row_run 0]
    }

    # M4: drains on sink, source and ring on vss, gate on run from below
    set switch_strips [gate_buffer_strips $switch_x $short_l $switch_nf 1]
    gate_buffer_row_vias $switch_strips $row_sink $row_vss
    gate_buffer_via1 [expr {$switch_x - $switch_rx}] {*}$row_vss
    gate_buffer_via1 [expr {$switch_x + $switch_rx}] {*}$row_vss
    set switch_gate [expr {$row_y - $switch_w / 2.0 - 0.275}]
    gate_buffer_gate_bar $switch_strips $switch_gate
    foreach x [lrange $switch_strips 1 end-1] {
        gate_buffer_gate_via $x $switch_gate [lindex $row_run 0]
    }

    # M7: drain on run, source to its ring on vss, gate on hold
    lassign [gate_buffer_strips $invn_x $short_l 1 1] invn_drain invn_source
    set invn_span [list [expr {$invn_y - 0.3}] [expr {$invn_y + 0.3}]]
    gate_buffer_via1 [expr {$invn_x - $invn_rx}] {*}$row_vss
    gate_buffer_via1 $invn_source {*}$invn_span
    gate_buffer_via1 [expr {$invn_x + $invn_rx}] {*}$invn_span
    gate_buffer_paint metal2 [expr {$invn_source - 0.2}] [lindex $invn_span 0] \
        [expr {$invn_x + $invn_rx + 0.2}] [lindex $invn_span 1]
    gate_buffer_via1 $invn_drain {*}$invn_span
    gate_buffer_paint metal2 [expr {$invn_drain - 0.16}] [lindex $row_run 0] \
        [expr {$invn_drain + 0.16}] [lindex $invn_span 1]
    set invn_gate [expr {$invn_y + $inverter_n_w / 2.0 + 0.275}]

    # follower row metal2
    set right_edge [expr {$invp_x + $invp_rx + 1.9}]
    gate_buffer_paint metal2 $left [lindex $row_pg 0] [expr {$follower_rx + 0.2}] [lindex $row_pg 1]
    gate_buffer_paint metal2 [expr {[lindex $follower_strips 0] - 0.2}] [lindex $row_sink 0] \
        [expr {[lindex $switch_strips end] + 0.2}] [lindex $row_sink 1]
    gate_buffer_paint metal2 [expr {$switch_x - $switch_rx - 0.2}] [lindex $row_vss 0] \
        [expr {$invn_x - $invn_rx + 0.2}] [lindex $row_vss 1]
    gate_buffer_paint metal2 [expr {[lindex $pullup_strips 1] - 0.16}] [lindex $row_run 0] [expr {$right_edge - 1.0}] [lindex $row_run 1]

    # run up the right side to M6, hold from M7 to M6
    set strap_x [expr {$right_edge - 1.6}]
    gate_buffer_paint metal2 [expr {$invp_drain - 0.2}] [lindex $run_top 0] [expr {$strap_x + 0.6}] [lindex $run_top 1]
    gate_buffer_strap $strap_x [expr {$strap_x + 0.6}] $row_run $run_top
    set hold_y [expr {[lindex $ea 1] + 0.6}]
    gate_buffer_gate_via $invn_x $invn_gate $hold_y
    gate_buffer_gate_via $invp_x $invp_gate $invp_gate
    gate_buffer_paint metal2 [expr {$invn_x - 0.16}] [expr {$hold_y - 0.4}] $right_edge $hold_y
    gate_buffer_paint metal2 [expr {$right_edge - 0.4}] [expr {$hold_y - 0.4}] $right_edge [expr {$invp_gate + 0.16}]
    gate_buffer_paint metal2 [expr {$invp_x - 0.16}] [expr {$invp_gate - 0.16}] $right_edge [expr {$invp_gate + 0.16}]

    # metal3 straps: pg from the mirror to the follower row, vin down to M5
    set pg_strap [expr {-$follower_rx - 2.6}]
    gate_buffer_strap $pg_strap [expr {$pg_strap + 1.0}] $pg $row_pg
    gate_buffer_strap [expr {$pg_strap + 1.5}] [expr {$pg_strap + 2.5}] $pg $row_pg
    gate_buffer_strap [expr {$pullup_x - 0.5}] [expr {$pullup_x + 0.5}] $vin $row_sink

    # ports in the schematic's order, and the inner nets named for probing
    gate_buffer_label vin metal2 $left [lindex $vin 0] [expr {$left + 0.4}] [lindex $vin 1] 1
    gate_buffer_label vss metal2 [expr {$switch_x - $switch_rx - 0.2}] [lindex $row_vss 0] \
        [expr {$switch_x - $switch_rx + 0.2}] [lindex $row_vss 1] 2
    gate_buffer_label ea metal2 -0.5 [lindex $ea 0] 0.5 [lindex $ea 1] 3
    gate_buffer_label pg metal2 $left [lindex $row_pg 0] [expr {$left + 0.4}] [lindex $row_pg 1] 4
    gate_buffer_label ibias metal2 $left [lindex $ibias 0] [expr {$left + 0.4}] [lindex $ibias 1] 5
    gate_buffer_label hold metal2 [expr {$right_edge - 0.4}] [expr {$hold_y - 0.4}] $right_edge $hold_y 6
    set x [lindex $switch_strips 0]
    gate_buffer_label sink metal2 [expr {$x - 0.1}] [lindex $row_sink 0] [expr {$x + 0.1}] [lindex $row_sink 1]
    gate_buffer_label run metal2 [expr {$right_edge - 1.4}] [lindex $row_run 0] [expr {$right_edge - 1.0}] [lindex $row_run 1]
    gate_buffer_label runsup metal2 [expr {$invp_source - 0.1}] [lindex $runsup 0] [expr {$invp_source + 0.1}] [lindex $runsup 1]
}

# pass array: ten devices of 35 fingers with the gate bus fed from both ends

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

    # the n-well ring's outer sides widened outward into a contacted band
    # with a metal1 ring on vin, clear of the pg bars and the edge gate buses
    set side_gap 1.9
    set end_gap 1.4
    set low [expr {-$end_gap}]
    set high [expr {$height + $end_gap}]
    set west [expr {-$side_gap}]
    set east [expr {$width + $side_gap}]
    set out_west [expr {$west - 0.4}]
    set out_east [expr {$east + 0.4}]
    set out_low [expr {$low - 0.4}]
    set out_high [expr {$high + 0.4}]
    foreach {x1 y1 x2 y2} [list $out_west $out_low $out_east 0.1  $out_west [expr {$height - 0.1}] $out_east $out_high \
            $out_west $out_low 0.1 $out_high  [expr {$width - 0.1}] $out_low $out_east $out_high] {
        pass_array_paint mvnsd $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list $west $low $east $low  $west $high $east $high \
            $west $low $west $high  $east $low $east $high] {
        pass_array_paint mvnsc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        pass_array_paint li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
        pass_array_paint mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        pass_array_paint m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    }
    pass_array_paint nwell [expr {$west - 0.9}] [expr {$low - 0.9}] [expr {$east + 0.9}] [expr {$high + 0.9}]

    # the vin straps reach the band on both sides
    foreach span $straps(vin) {
        lassign $span y1 y2
        pass_array_paint m2 [expr {$west - 0.25}] $y1 [expr {$east + 0.25}] $y2
        foreach x [list $west $east] {
            pass_array_paint via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
        }
    }

    # met3 stripes across the rows, vin and vout in turn, via2 onto the straps
    # of their net; the vin stripes run on to the band at both ends
    set stripe [expr {round(($width - ($pass_stripes - 1) * $pass_stripe_gap) / $pass_stripes * 100) / 100.0}]
    for {set i 0} {$i < $pass_stripes} {incr i} {
        set net [expr {$i % 2 ? "vout" : "vin"}]
        set x1 [expr {$i * ($stripe + $pass_stripe_gap)}]
        set x2 [expr {$x1 + $stripe}]
        if {$net eq "vin"} {
            pass_array_paint m3 $x1 [expr {$low - 0.25}] $x2 [expr {$high + 0.25}]
            foreach y [list $low $high] {
                pass_array_paint m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
                pass_array_paint via1 [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
                pass_array_paint via2 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
            }
        } else {
            pass_array_paint m3 $x1 [expr {-$bus}] $x2 [expr {$height + $bus}]
        }
        foreach span $straps($net) {
            lassign $span y1 y2
            pass_array_paint via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
        if {$i < 2} {
            box values ${x1}um [expr {$height / 2}]um ${x2}um [expr {$height / 2 + 1}]um
            label $net c m3
        }
    }

    # p+ ring on vss outside the well, metal1 all round
    set ring [expr {$side_gap + 0.9 + 1.6}]
    set ring_end [expr {$end_gap + 0.9 + 1.6}]
    set west [expr {-$ring}]
    set east [expr {$width + $ring}]
    set low [expr {-$ring_end}]
    set high [expr {$height + $ring_end}]
    foreach {x1 y1 x2 y2} [list $west $low $east $low  $west $high $east $high \
            $west $low $west $high  $east $low $east $high] {
        pass_array_paint mvpsd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
        pass_array_paint mvpsc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        pass_array_paint li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
        pass_array_paint mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        pass_array_paint m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    }

    # ports
    box values ${bar_out}um [expr {$height / 2}]um ${bar_in}um [expr {$height / 2 + 1}]um
    label pg c m1
    pass_array_paint m1 [expr {$west - 0.25}] [expr {$height / 2}] [expr {$west + 0.25}] [expr {$height / 2 + 1}]
    box values [expr {$west - 0.25}]um [expr {$height / 2}]um [expr {$west + 0.25}]um [expr {$height / 2 + 1}]um
    label vss c m1
}

# one cell a run, named by CELL; a drawing error must not leave the last
# GDS behind
set cell $env(CELL)
file delete -force build/layout/$cell.gds
file mkdir build/layout
switch $cell {
    error_amp {
        cellname rename (UNNAMED) error_amp
        load error_amp
        snap internal
    }
    gate_buffer {
        units microns
        snap internal
        cellname create gate_buffer
        load gate_buffer
    }
    pass_array {}
    default {
        puts stderr "no such drawn cell: $cell"
        quit -noprompt
    }
}
draw_$cell
select top cell
gds write build/layout/$cell.gds
quit -noprompt
