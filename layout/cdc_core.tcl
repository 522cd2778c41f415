# run by make layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdc_core.tcl
# all sizes are in um; magic's grid is 5 nm

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# wiring
set track_pitch 0.8
set trunk_pitch 1.0
set well_gap 1.3        ;# between device wells, above the 1.27 um nwell spacing

# mirror and trim array
set unit_w 0.56
set unit_l 10
set unit_pitch_x 11.0   ;# 10.58 um of diffusion plus room for the pads at both ends
set unit_pitch_y 1.8
set array_rows 16
set mirror_units 144
set trim_units {1 2 4 8 16}
set trim_switches {{0.5 1} {1 1} {2 1} {4 2} {8 4}}  ;# width and fingers, 0.5 um per unit

# reference
set cref_side 31.5

proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

# drawing is recorded row by row and placed once every channel is known

proc record {args} { lappend ::drawing($::row) $args }
proc shape {layer x1 y1 x2 y2} {
    record shape $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
proc cut {kind x y} { record cut $kind $x $y }
proc stub {net x y {layer m2}} { lappend ::stubs($::row) [list $net $x $y $layer] }
proc grow {top} { if {$top > $::height($::row)} { set ::height($::row) $top } }

proc start_row {name} {
    set ::row $name
    lappend ::rows $name
    set ::drawing($name) {}
    set ::stubs($name) {}
    set ::height($name) 0
    set ::keepout($name) {}
    set ::cursor 0
}

# nets of a block, with its ports mapped onto the core's nets
proc block {prefix ports} {
    set ::prefix $prefix
    set ::ports $ports
    set ::items {}
}
proc net {name} {
    if {[dict exists $::ports $name]} { return [dict get $::ports $name] }
    return $::prefix/$name
}

proc generator {device args} {
    set key [list $device {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $::cells($key)
}
proc frame {cell} {
    lmap value [cellname list property $cell FIXED_BBOX] { expr {$value / 200.0} }
}

# devices

# a transistor of nf fingers: strips lists the nf+1 diffusion nets from the left, gates the nf gate nets
proc fingers {device w l strips gates body} {
    lappend ::items [list fingers $device $w $l [lmap n $strips {net $n}] [lmap n $gates {net $n}] [net $body]]
}
proc mos {device W L nf drain gate source body} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $drain : $source}] }
    fingers $device [expr {$W / double($nf)}] $L $strips [lrepeat $nf $gate] $body
}
proc capacitor {w l top bottom} {
    lappend ::items [list capacitor $w $l [net $top] [net $bottom]]
}

# the generator centres a device on its origin, with a guard ring on the frame and the well 0.265 um outside it
proc draw_fingers {left device w l strips gates body} {
    set nf [llength $gates]
    set cell [generator $device w $w l $l nf $nf viagb 100]
    lassign [frame $cell] xlo ylo xhi yhi
    set x [expr {$left - $xlo + 0.265}]
    set y [expr {-$ylo + 0.265}]
    record instance $cell $x $y
    set pitch [expr {$l + 0.29}]

    set k 0
    foreach net $strips {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        cut via1 $xs $y
        stub $net $xs $y
        incr k
    }

    # gate contacts sit on the top row; 0.205 to 0.39 um above the diffusion is common to every device type
    # the bottom row is strapped too, which also gives its small contacts their first-metal area
    set yg [expr {$y + $w / 2.0 + 0.2975}]
    if {[llength [lsort -unique $gates]] == 1} {
        set lane [expr {$x + $nf / 2.0 * $pitch + 0.55}]
        foreach yc [list $yg [expr {2 * $y - $yg}]] {
            shape m1 [expr {$x + (0.5 - $nf / 2.0) * $pitch - 0.1}] [expr {$yc - 0.0925}] $lane [expr {$yc + 0.0925}]
        }
        cut via1 $lane $yg
        stub [lindex $gates 0] $lane $yg
    } else {
        set k 0
        foreach net $gates {
            set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            cut via1 $xg $yg
            stub $net $xg $yg
            incr k
        }
    }

    set xb [expr {$x + $xlo + 0.12}]
    cut via1 $xb [expr {$y + $ylo}]
    stub $body $xb [expr {$y + $ylo}]

    grow [expr {$y + $yhi + 0.265}]
    return [expr {$xhi - $xlo + 0.53}]
}

# the bottom plate leaves through the generator's via3 strip on the right; the plate stands 1 um
# above the row so that the channel's tracks keep 1.34 um from the capacitor (capm.11)
proc draw_capacitor {left w l top bottom} {
    set cell [generator cap_mim_m3_1 w $w l $l]
    set x [expr {$left + $w / 2.0 + 0.93}]
    set y [expr {$l / 2.0 + 1.2}]
    record instance $cell $x $y
    lappend ::keepout($::row) [list [expr {$left - 1.0}] [expr {$left + $w + 2.86}]]
    stub $top [expr {$x - 0.73}] $y m4
    stub $bottom [expr {$x + $w / 2.0 + 0.67}] $y m4
    grow [expr {2 * $y - 1.0}]
    return [expr {$w + 1.86}]
}

proc place_items {{order forward}} {
    set items [expr {$order eq "reverse" ? [lreverse $::items] : $::items}]
    foreach item $items {
        set width [draw_[lindex $item 0] $::cursor {*}[lrange $item 1 end]]
        set ::cursor [expr {$::cursor + $width + $::well_gap}]
        set ::width($::row) $::cursor
    }
    set ::items {}
}

# blocks

proc oscillator {side} {
    block osc_$side [dict create vdd vdd vss vss vpb vpb vpt vpt vth vth vcas vcas \
        en en_$side isum isum_$side chg chg_$side sns sns_$side rst rst_$side out out_$side]

    # enable
    mos pfet_01v8_lvt 0.84 0.35 1 disable en vdd vdd
    mos nfet_01v8_lvt 0.42 0.35 1 disable en vss vss
    mos pfet_01v8_lvt 0.84 0.35 1 enable disable vdd vdd
    mos nfet_01v8_lvt 0.42 0.35 1 enable disable vss vss

    # output stretch and driver
    mos pfet_01v8_lvt 1.26 0.35 1 out_stack disable vdd vdd
    mos pfet_01v8_lvt 1.26 0.35 1 out stretched_n out_stack vdd
    mos nfet_01v8_lvt 0.42 0.35 1 out stretched_n vss vss
    mos nfet_01v8_lvt 0.42 0.35 1 out disable vss vss
    mos pfet_01v8_lvt 0.84 0.35 1 stretched_n stretched vdd vdd
    mos nfet_01v8_lvt 0.42 0.35 1 stretched_n stretched vss vss
    mos pfet_01v8_lvt 0.42 2 1 stretched stretch vdd vdd
    mos nfet_01v8_lvt 0.42 2 1 stretched stretch vss vss
    mos nfet_01v8 1 0.35 1 stretch rst vss vss
    mos pfet_01v8_lvt 1 1 1 stretch vpt vdd vdd
    capacitor 16 16 stretch vss

    # reset pulse
    capacitor 2.7 2.7 timer vss
    mos pfet_01v8_lvt 2 1 2 timer vpt vdd vdd
    mos nfet_01v8_lvt 0.42 0.35 1 timer fire vss vss
    mos pfet_01v8_lvt 0.42 2 1 pulse timer vdd vdd
    mos nfet_01v8_lvt 1 0.35 1 pulse timer vss vss
    mos pfet_01v8_lvt 0.84 0.35 1 rst_stack disable vdd vdd
    mos pfet_01v8_lvt 0.84 0.35 1 rst_n pulse rst_stack vdd
    mos nfet_01v8_lvt 0.42 0.35 1 rst_n disable vss vss
    mos nfet_01v8_lvt 0.42 0.35 1 rst_n pulse vss vss
    mos pfet_01v8_lvt 4 0.35 2 rst rst_n vdd vdd
    mos nfet_01v8_lvt 2 0.35 1 rst rst_n vss vss

    # decision buffer
    mos pfet_01v8_lvt 0.84 0.35 1 fire_n fire vdd vdd
    mos nfet_01v8_lvt 0.42 0.35 1 fire_n fire vss vss
    mos pfet_01v8_lvt 0.84 0.35 1 fire decision_n vdd vdd
    mos nfet_01v8_lvt 0.42 0.35 1 fire decision_n vss vss
    mos pfet_01v8_lvt 1 1 1 decision_n vpt vdd vdd
    mos nfet_01v8_lvt 8 0.5 2 decision_n decision vss vss

    # charge path
    mos pfet_01v8_lvt 1 0.35 1 feed disable isum vdd
    mos pfet_01v8_lvt 2 0.5 2 chg vcas feed vdd

    # comparator: tail, then both pairs interdigitated abba on shared source strips
    mos pfet_01v8_lvt 24 1 24 tail vpt vdd vdd
    fingers nfet_01v8_lvt 8 0.5 {vss mirror vss decision vss decision vss mirror vss} [lrepeat 8 mirror] vss
    fingers pfet_01v8_lvt 7 1.4 {decision tail mirror tail decision} {vth sns sns vth} tail
}

proc trim {side bits} {
    block trim_$side [dict create vdd vdd vss vss isum isum_$side \
        t0 [lindex $bits 0] t1 [lindex $bits 1] t2 [lindex $bits 2] t3 [lindex $bits 3] t4 [lindex $bits 4]]

    # bit k: three inverters from its code line, then a switch as wide as 0.5 um per unit
    foreach k {0 1 2 3 4} size $::trim_switches {
        foreach {stage input output} [list A t$k inverted$k B inverted$k restored$k C restored$k gate$k] {
            mos pfet_01v8 0.42 0.35 1 $output $input vdd vdd
            mos nfet_01v8 0.42 0.35 1 $output $input vss vss
        }
        lassign $size width nf
        mos pfet_01v8 $width 0.35 $nf isum gate$k units$k units$k
    }
}

# each swap select line: inverted, on and off
proc selector {name} {
    mos pfet_01v8 0.42 0.35 1 ${name}_inverted s_$name vdd vdd
    mos nfet_01v8 0.42 0.35 1 ${name}_inverted s_$name vss vss
    mos pfet_01v8 0.42 0.35 1 ${name}_on ${name}_inverted vdd vdd
    mos nfet_01v8 0.42 0.35 1 ${name}_on ${name}_inverted vss vss
    mos pfet_01v8 0.42 0.35 1 ${name}_off ${name}_on vdd vdd
    mos nfet_01v8 0.42 0.35 1 ${name}_off ${name}_on vss vss
}
proc gate_pair {node line name} {
    mos nfet_01v8_lvt 0.42 0.35 1 $node ${name}_on $line vss
    mos pfet_01v8 0.42 0.35 1 $node ${name}_off $line vdd
}

# reset of one capacitor node: either oscillator's reset, gated by its select, releases through a slow driver
proc reset {node release_l switch_w switch_nf} {
    mos nfet_01v8 0.84 0.35 1 ${node}_run rst_a ${node}_stack_a vss
    mos nfet_01v8 0.84 0.35 1 ${node}_stack_a a${node}_on vss vss
    mos nfet_01v8 0.84 0.35 1 ${node}_run rst_b ${node}_stack_b vss
    mos nfet_01v8 0.84 0.35 1 ${node}_stack_b b${node}_on vss vss
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_pull rst_a vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_pull a${node}_on vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_run rst_b ${node}_pull vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_run b${node}_on ${node}_pull vdd
    mos nfet_01v8 0.84 0.35 1 ${node}_reset ${node}_run ${node}_either vss
    mos nfet_01v8 0.84 0.35 1 ${node}_either a${node}_on vss vss
    mos nfet_01v8 0.84 0.35 1 ${node}_either b${node}_on vss vss
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_reset ${node}_run vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_neither a${node}_on vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_reset b${node}_on ${node}_neither vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_release ${node}_reset vdd vdd
    mos nfet_01v8 0.84 0.35 1 ${node}_release ${node}_reset vss vss
    mos pfet_01v8_lvt 4 0.5 2 ${node}_drive ${node}_release vdd vdd
    mos nfet_01v8 0.42 $release_l 1 ${node}_drive ${node}_release vss vss
    mos nfet_01v8 $switch_w 0.35 $switch_nf $node ${node}_drive vss vss
}

# the cref and cx halves are drawn by the same procedure and mirrored about cref, so both nodes see the
# same switches and wiring, with the gates and reset switches of both next to cref; the gates of a and b
# trade places between the halves, so that a's lines mirror b's
proc swap_half {node release_l switch_w switch_nf order sides} {
    block swap [dict create vdd vdd vss vss cref cref cx cx chg_a chg_a sns_a sns_a rst_a rst_a \
        chg_b chg_b sns_b sns_b rst_b rst_b s_acref s_acref s_acx s_acx s_bcref s_bcref s_bcx s_bcx]
    selector a$node
    selector b$node
    reset $node $release_l $switch_w $switch_nf
    foreach side $sides {
        gate_pair $node chg_$side $side$node
        gate_pair $node sns_$side $side$node
    }
    place_items $order
}

# mirror and trim units share one array: every net takes pairs of places turned through 180 degrees
# about the centre, so each centroid is the array's centre; the two single units of bit 0 share the inner pair
proc unit_plan {} {
    set columns [expr {int(ceil(($::mirror_units * 2 + 2 * [tcl::mathop::+ {*}$::trim_units]) / double($::array_rows)))}]
    if {$columns % 2} { incr columns }
    set places {}
    for {set r 0} {$r < $::array_rows / 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dx [expr {($c - ($columns - 1) / 2.0) * $::unit_pitch_x}]
            set dy [expr {($r - ($::array_rows - 1) / 2.0) * $::unit_pitch_y}]
            lappend places [list [expr {hypot($dx, $dy)}] $r $c]
        }
    }
    set places [lsort -real -index 0 $places]

    set pairs {}
    foreach {label count} [list A [expr {$::mirror_units / 2}] B [expr {$::mirror_units / 2}]] {
        for {set k 0} {$k < $count} {incr k} { lappend pairs [list [expr {($k + 0.5) / $count}] $label $label] }
    }
    foreach side {a b} {
        foreach bit {1 2 3 4} units [lrange $::trim_units 1 end] {
            set count [expr {$units / 2}]
            for {set k 0} {$k < $count} {incr k} { lappend pairs [list [expr {($k + 0.5) / $count}] $side$bit $side$bit] }
        }
    }
    set pairs [concat [list {0 a0 b0}] [lsort -real -index 0 $pairs]]

    set plan [dict create columns $columns]
    foreach place $places pair $pairs {
        lassign $place distance r c
        if {$pair eq ""} { set pair {0 dummy dummy} }
        lassign $pair phase first second
        dict set plan $r,$c $first
        dict set plan [expr {$::array_rows - 1 - $r}],[expr {$columns - 1 - $c}] $second
    }
    return $plan
}

proc unit_net {label} {
    switch -glob $label {
        A { return isum_a }
        B { return isum_b }
        dummy { return vdd }
        default { return trim_[string index $label 0]/units[string index $label 1] }
    }
}

# units in columns with a dummy column at each end; each column carries vdd on its source strips,
# vpb over the gates and one line per drain net over the gate, reached by a first-metal run from the drain
proc unit_array {} {
    set plan [unit_plan]
    set columns [expr {[dict get $plan columns] + 2}]
    set cell [generator pfet_01v8_lvt w $::unit_w l $::unit_l nf 1 guard 0]
    set half [expr {($::unit_l + 0.29) / 2}]
    set margin 2.0
    set top [expr {$margin + ($::array_rows - 1) * $::unit_pitch_y}]

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$margin + $column * $::unit_pitch_x + $::unit_pitch_x / 2}]
        set drains {}
        for {set r 0} {$r < $::array_rows} {incr r} {
            set y [expr {$margin + $r * $::unit_pitch_y}]
            set label dummy
            if {$column > 0 && $column < $columns - 1} { set label [dict get $plan $r,[expr {$column - 1}]] }
            record instance $cell $x $y
            cut via1 [expr {$x - $half}] $y
            if {$label eq "dummy"} {
                # gate and drain tied to the source
                shape m1 [expr {$x - $half - 0.115}] $y [expr {$x - $half + 0.25}] [expr {$y + 0.715}]
                shape m1 [expr {$x + $half - 0.25}] $y [expr {$x + $half + 0.115}] [expr {$y + 0.715}]
                continue
            }
            cut via1 [expr {$x - 4.5}] [expr {$y + 0.6}]
            set drain [unit_net $label]
            if {$drain ni $drains} { lappend drains $drain }
            set line [expr {$x + $half - 0.6 * [lsearch $drains $drain]}]
            shape m1 [expr {$x + $half}] [expr {$y - 0.1}] $line [expr {$y + 0.1}]
            cut via1 $line $y
        }
        stub vdd [expr {$x - $half}] $top
        if {$drains ne {}} { stub vpb [expr {$x - 4.5}] [expr {$top + 0.6}] }
        foreach drain $drains k [lsearch -all $drains *] { stub $drain [expr {$x + $half - 0.6 * $k}] $top }

        # the ring's bottom side meets every source line
        cut via1 [expr {$x - $half}] 0.6
    }

    # n-tap ring on vdd around the array, in the kit's own guard ring procedure
    set right [expr {2 * $margin + $columns * $::unit_pitch_x}]
    set upper [expr {$top + $margin}]
    record ring nsc nsd 0.6 0.6 [expr {$right - 0.6}] [expr {$upper - 0.6}]
    shape viali 1.2 0.515 [expr {$right - 1.2}] 0.685
    shape m1 1.14 0.485 [expr {$right - 1.14}] 0.715
    shape nwell 0 0 $right $upper
    grow $upper
    set ::cursor [expr {$right + $::well_gap}]
    set ::width($::row) $right
}

# channels: one third-metal track per net below each row, packed left edge first; nets that reach
# more than one row or a port climb a fourth-metal trunk across the rows

proc spans {row} {
    set spans [dict create]
    foreach s $::stubs($row) {
        lassign $s net x
        if {[info exists ::trunk($net)]} { dict lappend spans $net $::trunk($net) }
        dict lappend spans $net $x
    }
    dict map {net xs} $spans { list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] }
}

proc assign_tracks {row} {
    set spans [spans $row]
    set ends {}
    foreach net [lsort -command [list compare_spans $spans] [dict keys $spans]] {
        lassign [dict get $spans $net] left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $left - 1.0} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        set ::track($row,$net) $track
    }
    set ::tracks($row) [llength $ends]
    return $spans
}
proc compare_spans {spans a b} {
    expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# cuts go in last, over their pads: metal painted across a cut would replace it
proc paint_cut {kind x y} { lappend ::cuts [list $kind $x $y] }
proc paint_cuts {} {
    foreach pass {pads cuts} {
        foreach cut $::cuts {
            lassign $cut kind x y
            set x [expr {round($x * 200) / 200.0}]
            set y [expr {round($y * 200) / 200.0}]
            lassign [dict get {via1 {m1 m2 0.26} via2 {m2 m3 0.32} via3 {m3 m4 0.32}} $kind] lower upper size
            if {$pass eq "pads"} {
                foreach layer [list $lower $upper] {
                    paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                }
            } else {
                paint_box $kind [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
            }
        }
    }
}

proc render {row base} {
    set dx $::shift($row)
    foreach command $::drawing($row) {
        set arguments [lassign $command kind]
        switch $kind {
            shape {
                lassign $arguments layer x1 y1 x2 y2
                paint_box $layer [expr {$x1 + $dx}] [expr {$y1 + $base}] [expr {$x2 + $dx}] [expr {$y2 + $base}]
            }
            cut {
                lassign $arguments via x y
                paint_cut $via [expr {$x + $dx}] [expr {$y + $base}]
            }
            instance {
                lassign $arguments cell x y
                getcell $cell child 0 0 parent [um [expr {$x + $dx}]] [um [expr {$y + $base}]]
            }
            ring {
                lassign $arguments contact diffusion x1 y1 x2 y2
                box values [um [expr {$x1 + $dx}]] [um [expr {$y1 + $base}]] [um [expr {$x2 + $dx}]] [um [expr {$y2 + $base}]]
                sky130::guard_ring_draw $contact $diffusion
            }
        }
    }
}

proc route {row base spans} {
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] left right
        set y [track_y $row $net $base]
        paint_box m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
        if {[info exists ::trunk($net)]} {
            paint_cut via3 $::trunk($net) $y
            lappend ::trunk_ys($net) $y
        }
    }
    foreach s [lsort -real -index 1 $::stubs($row)] {
        lassign $s net x y layer
        set bottom [track_y $row $net $base]
        set width [expr {$layer eq "m4" ? 0.4 : 0.2}]
        paint_box $layer [expr {$x - $width / 2}] $bottom [expr {$x + $width / 2}] [expr {$y + $base}]
        paint_cut [expr {$layer eq "m4" ? "via3" : "via2"}] $x $bottom

        # pads of one net closer than their spacing are joined
        if {[info exists last($net,$layer)] && $x - $last($net,$layer) < 0.7} {
            paint_box $layer $last($net,$layer) [expr {$bottom - 0.2}] $x [expr {$bottom + 0.2}]
        }
        set last($net,$layer) $x
    }
}
proc track_y {row net base} { expr {$base - 1.0 - $::track($row,$net) * $::track_pitch} }

# floorplan, top to bottom: array, trim logic, oscillators with both comparators side by side, swap and cref

load cdc_core

start_row array
unit_array

start_row trim
trim a {vss vss vss vss vdd}
place_items
trim b {t0 t1 t2 t3 t4}
place_items

start_row oscillators
oscillator a
place_items
oscillator b
place_items reverse

start_row swap
swap_half cref 12 2 1 forward {a b}
block core {vss vss cref cref}
capacitor $cref_side $cref_side cref vss
place_items
swap_half cx 6 24 6 reverse {b a}

# rows centred on the widest
foreach row $rows { lappend widths $width($row) }
set widest [tcl::mathfunc::max {*}$widths]
foreach row $rows {
    set shift($row) [expr {round(($widest - $width($row)) / 2 * 200) / 200.0}]
    set stubs($row) [lmap s $stubs($row) { lset s 1 [expr {[lindex $s 1] + $shift($row)}] }]
    foreach range $keepout($row) { lappend keepouts [lmap x $range { expr {$x + $shift($row)} }] }
}

# trunks for ports and for nets that span rows
set ports {vdd vss vpb vpt vth vcas cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 out_a out_b}
foreach row $rows {
    foreach s $stubs($row) { dict set seen [lindex $s 0] $row 1 }
}
set globals $ports
dict for {net found} $seen {
    if {[dict size $found] > 1 && $net ni $globals} { lappend globals $net }
}

# each trunk stands near the middle of its net's stubs, a pitch from the next and clear of every capacitor
foreach row $rows {
    foreach s $stubs($row) { dict lappend stub_xs [lindex $s 0] [lindex $s 1] }
}
set wanted {}
foreach net $globals {
    set xs [dict get $stub_xs $net]
    lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}
# trunks spread out from the centre both ways, so that the nets of a and b stay mirror images
set centre [expr {$widest / 2.0}]
foreach side {1 -1} {
    set next [expr {$centre + $side * $trunk_pitch / 2}]
    set items [lsort -real -index 1 [lmap item $wanted {
        if {([lindex $item 1] >= $centre) != ($side > 0)} continue
        set item
    }]]
    set ranges [lsort -real -index 0 $keepouts]
    if {$side < 0} {
        set items [lreverse $items]
        set ranges [lreverse $ranges]
    }
    foreach item $items {
        lassign $item net x
        set x [expr {$side > 0 ? max($x, $next) : min($x, $next)}]
        foreach range $ranges {
            lassign $range left right
            if {$x > $left && $x < $right} { set x [expr {$side > 0 ? $right : $left}] }
        }
        set trunk($net) [expr {round($x * 200) / 200.0}]
        set next [expr {$x + $side * $trunk_pitch}]
    }
}

set base 0
foreach row [lreverse $rows] {
    set spans($row) [assign_tracks $row]
    set base [expr {$base + 1.0 + $tracks($row) * $track_pitch + 0.6}]
    set bases($row) $base
    set base [expr {$base + $height($row) + 2.0}]
}

load cdc_core
tech unlock *
set cuts {}
foreach row $rows {
    render $row $bases($row)
    route $row $bases($row) $spans($row)
}

foreach net $globals {
    set ys [lsort -real $trunk_ys($net)]
    paint_box m4 [expr {$trunk($net) - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$trunk($net) + 0.2}] [expr {[lindex $ys end] + 0.4}]
}
paint_cuts

# ports on their trunks, in the schematic's order
foreach net $ports index [lsearch -all $ports *] {
    set ys [lsort -real $trunk_ys($net)]
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    box values [um [expr {$trunk($net) - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$trunk($net) + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c metal4
    port make [expr {$index + 1}]
}

select top cell
puts "cdc_core bounding box [box values]"
file mkdir $output
gds write $output/cdc_core.gds
quit -noprompt
