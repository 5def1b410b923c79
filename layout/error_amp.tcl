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
set cc_w 25
set cc_l 25
set cc_units 99
set cc_columns 9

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
    # body through the left ring bar
    set ring [expr {$x0 - $l / 2.0 - 0.815}]
    error_amp_drop $ring $low [dict get $drain_buses $rail]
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

proc error_amp_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc draw_error_amp {} {
    global bias_w bias_l input_w input_l source_w source_l cascode_w cascode_l
    global cascode_diode_nf cascode_nf load_w load_l sink_w sink_l
    global rz_w rz_l rz_segments cc_w cc_l cc_units cc_columns
    global bias_order input_order source_order load_order sink_order
    global error_amp_bus_x

    # metal3 buses as wide as their via pads, 1 um apart, in four channels:
    # above row 1, between the rows and below row 3
    set row1 0.0
    set row2 -20.0
    set row3 -36.0
    set top {ibias ss fb pa}
    set upper {vin ibias tail da db pa pc dc}
    # ea keeps an empty track to its neighbours and a short run to rz
    set lower {ea - pa dc pc da db}
    set bottom {vss da dc db - ea}
    foreach {channel nets start} [list top $top 9.0 upper $upper -8.0 lower $lower -26.5 bottom $bottom -42.0] {
        set k 0
        foreach net $nets {
            dict set buses $channel $net [expr {$start - $k}]
            incr k
        }
    }

    # row 1: bias mirror, input pair, source mirror, all on one vin well
    set x 0.0
    foreach {order w l} [list $bias_order $bias_w $bias_l $input_order $input_w $input_l \
            $source_order $source_w $source_l] {
        set width [expr {[llength $order] * [error_amp_pitch pfet $l]}]
        error_amp_row pfet $w $l $order [expr {$x + $width / 2.0}] $row1 \
            [dict get $buses top] [dict get $buses upper] vin
        # taps 0.3 um apart, so that the wells and thick-oxide areas merge
        set x [expr {$x + $width + 0.59}]
    }
    set right $x

    # row 2: cascode diode on the pa well, output cascode on the pc well
    set pitch [expr {$cascode_l + 0.29}]
    set half [expr {$cascode_diode_nf * $pitch / 2.0 + 0.815}]
    error_amp_fingers M10 $cascode_w $cascode_l $cascode_diode_nf [expr {2.0 + $half}] $row2 \
        [dict get $buses upper dc] [dict get $buses lower pa] [dict get $buses lower dc] \
        [dict get $buses lower pa]
    set half [expr {$cascode_nf * $pitch / 2.0 + 0.815}]
    error_amp_fingers M12 $cascode_w $cascode_l $cascode_nf [expr {$right - $half}] $row2 \
        [dict get $buses upper dc] [dict get $buses lower pc] [dict get $buses lower ea] \
        [dict get $buses lower pc]

    # row 3: nmos mirrors, each diode interdigitated with its copy
    set x 0.0
    foreach {order w l} [list $load_order $load_w $load_l $sink_order $sink_w $sink_l] {
        set width [expr {[llength $order] * [error_amp_pitch nfet $l]}]
        error_amp_row nfet $w $l $order [expr {$x + $width / 2.0}] $row3 \
            [dict get $buses lower] [dict get $buses bottom] vss
        set x [expr {$x + $width + 1.0}]
    }
    set right [expr {max($right, $x)}]

    # trunks on metal2 right of the rows join a net's buses across channels
    set trunk_x [expr {$right + 1.0}]
    set trunks {ibias pa pc dc da db - ea}
    foreach net $trunks {
        if {$net eq "-"} {
            set trunk_x [expr {$trunk_x + 1.0}]
            continue
        }
        set ys {}
        foreach channel {top upper lower bottom} {
            if {[dict exists $buses $channel $net]} {
                set y [dict get $buses $channel $net]
                lappend ys $y
                error_amp_via $trunk_x $y m2 m3
                lappend error_amp_bus_x($y) $trunk_x
            }
        }
        error_amp_vline m2 $trunk_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        dict set trunk $net $trunk_x
        set trunk_x [expr {$trunk_x + 1.0}]
    }

    # rz: a snake of equal segments beside the trunks, both ends at the bottom
    # on the level of the ea bus, ea at the end nearest the trunks; magic takes
    # w off the extracted length at every bend and adds 0.16 um
    set ea_y [dict get $buses bottom ea]
    set segment [expr {($rz_l - 0.16 + ($rz_segments - 1) * $rz_w) / $rz_segments}]
    set rz_pitch [expr {$rz_w + 0.48}]
    set rz_x [expr {$trunk_x + 1.5 + ($rz_segments - 1) * $rz_pitch / 2.0}]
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

    # cc: both halves as arrays on one pitch, square units assumed. Each unit
    # has its end contact on its right, so the upper half is turned a quarter
    # and the two end contacts never meet. The lower half's end contact (vin on
    # metal 4) stands 1.6 um off to keep 1.34 um from the upper cap (cap2m.11).
    # The generator's unit is w + 0.66 (lower) or w + 1.49 (upper) plus twice
    # its end spacing long and l + 0.4 or l + 0.8 wide, with the cap 0.13 plus
    # half the end spacing off its middle
    set lower_end 1.6
    set rows [expr {int(ceil(double($cc_units) / $cc_columns))}]
    set pitch_x [expr {$cc_w + 0.66 + 2 * $lower_end}]
    set pitch_y [expr {$cc_l + 1.49 + 2 * 2.0}]
    set cc_x [expr {$rc_x + 4.0 + $cc_columns * $pitch_x / 2.0}]
    set cc_y [expr {[dict get $buses upper vin] - 6.0 - $rows * $pitch_y / 2.0}]
    error_amp_device C1 cap_mim_m3_1 [expr {$cc_x + 0.13 + $lower_end / 2.0}] $cc_y w $cc_w l $cc_l \
        nx $cc_columns ny $rows end_spacing $lower_end cap_spacing [expr {$pitch_y - $cc_l - 0.4}] \
        bconnect 1 tconnect 1
    error_amp_device C2 cap_mim_m3_2 $cc_x $cc_y w $cc_w l $cc_l \
        nx $rows ny $cc_columns cap_spacing [expr {$pitch_x - $cc_l - 0.8}] bconnect 1 tconnect 1
    select cell C2
    rotate 90
    error_amp_center C2 $cc_x [expr {$cc_y - 1.4}]

    # the lower plates (vin) join along the top on metal 3; the upper plates
    # (vin) join on metal 5 at the left, then down to metal 3; rc enters the
    # first column on metal 4 at the middle of a row
    set first_x [expr {$cc_x - ($cc_columns - 1) * $pitch_x / 2.0}]
    set first_y [expr {$cc_y - ($rows - 1) * $pitch_y / 2.0}]
    set last_x [expr {$first_x + ($cc_columns - 1) * $pitch_x}]
    set high [expr {$first_y + ($rows - 1) * $pitch_y + $cc_l / 2.0}]
    error_amp_paint m3 [expr {$first_x - $cc_w / 2.0 - 6.0}] [expr {$high - 0.5}] \
        [expr {$last_x + $cc_w / 2.0}] [expr {$high + 1.0}]
    set vx [expr {$first_x - $cc_w / 2.0 - 5.0}]
    set vy [expr {$high + 0.25}]
    error_amp_paint m5 [expr {$vx - 1.0}] [expr {$first_y - 1.0}] [expr {$vx + 1.0}] [expr {$vy + 1.0}]
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$first_y + $j * $pitch_y}]
        error_amp_paint m5 $vx [expr {$y - 1.0}] [expr {$first_x - $cc_w / 2.0 + 2.0}] [expr {$y + 1.0}]
    }
    error_amp_paint m4 [expr {$vx - 1.0}] [expr {$vy - 1.0}] [expr {$vx + 1.0}] [expr {$vy + 1.0}]
    error_amp_paint via4 [expr {$vx - 0.8}] [expr {$vy - 0.8}] [expr {$vx + 0.8}] [expr {$vy + 0.8}]
    error_amp_paint via3 [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
    error_amp_paint m3 [expr {$vx - 0.2}] [dict get $buses upper vin] [expr {$vx + 0.2}] $vy
    lappend error_amp_bus_x([dict get $buses upper vin]) $vx

    set row [expr {max(0, min($rows - 1, round(($ea_y - $first_y) / $pitch_y)))}]
    set ry [expr {$first_y + $row * $pitch_y}]
    set jog [expr {$first_x - $cc_w / 2.0 - 3.0}]
    error_amp_hline m4 $ea_y $rc_x $jog 0.3
    error_amp_vline m4 $jog $ea_y $ry 0.3
    error_amp_hline m4 $ry $jog [expr {$first_x - $cc_w / 2.0 + 1.0}] 0.3

    # buses span their drops
    foreach y [array names error_amp_bus_x] {
        error_amp_hline m3 $y [tcl::mathfunc::min {*}$error_amp_bus_x($y)] \
            [tcl::mathfunc::max {*}$error_amp_bus_x($y)]
    }

    # ports on the buses, at their left ends
    foreach {name channel} {ss top fb top vin upper ibias top vss bottom ea bottom} {
        set y [dict get $buses $channel $name]
        error_amp_label $name m3 [expr {[tcl::mathfunc::min {*}$error_amp_bus_x($y)] - 0.17}] $y
    }
    error_amp_label rc m4 [expr {$rc_x + 0.5}] $ea_y
}

cellname rename (UNNAMED) error_amp
load error_amp
snap internal
draw_error_amp
gds write build/layout/error_amp.gds
quit -noprompt
