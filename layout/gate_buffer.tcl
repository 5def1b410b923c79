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

# an error in the drawing must not leave the last GDS behind
file delete -force build/layout/gate_buffer.gds
units microns
snap internal
cellname create gate_buffer
load gate_buffer
draw_gate_buffer
select top cell
file mkdir build/layout
gds write build/layout/gate_buffer.gds
quit -noprompt
