# run by make layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdc_core.tcl
# all sizes are in um; magic's grid is 5 nm
# the core is drawn about its axis x = 0, and b's half is the mirror image of a's

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# wiring
set track_pitch 0.8
set trunk_pitch 1.0
set well_gap 1.3        ;# between device wells, above the 1.27 um nwell spacing
set like_gap -0.08      ;# devices of one type on one body: rings 0.45 um apart, wells merged

# mirror and trim devices
set mirror_w 32.4
set mirror_l 6
set bit_w {2.21 6.48 13.32 26.2 47.29}
set bit_l {20 20 20 20 18.2}
set switch_w {0.5 1 2 4 8}
set switch_l 0.5

# reference
set cref_side 31.5

proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }
proc on_grid {value} { expr {round($value * 200) / 200.0} }

# an item is drawn in its own frame from x = 0, then placed into its row as it is or mirrored

proc record {args} { lappend ::buffer $args }
proc shape {layer x1 y1 x2 y2} { record shape $layer $x1 $y1 $x2 $y2 }
proc cut {kind x y} { record cut $kind $x $y }
proc stub {net x y {layer m2}} { record stub $net $x $y $layer }
proc grow {top} { record grow $top }

proc commit {offset mirror} {
    set sign [expr {$mirror ? -1 : 1}]
    foreach command $::buffer {
        set arguments [lassign $command kind]
        switch $kind {
            shape - ring {
                lassign $arguments layer x1 y1 x2 y2
                set u [expr {$offset + $sign * $x1}]
                set v [expr {$offset + $sign * $x2}]
                lappend ::drawing($::row) [list $kind $layer [expr {min($u, $v)}] $y1 [expr {max($u, $v)}] $y2]
            }
            keepout {
                set range [lmap x $arguments { expr {$offset + $sign * $x} }]
                lappend ::keepout($::row) [lsort -real $range]
            }
            cut {
                lassign $arguments via x y
                lappend ::drawing($::row) [list cut $via [expr {$offset + $sign * $x}] $y]
            }
            instance {
                lassign $arguments cell x y
                lappend ::drawing($::row) [list instance $cell [expr {$offset + $sign * $x}] $y $mirror]
            }
            stub {
                lassign $arguments net x y layer
                lappend ::stubs($::row) [list $net [expr {$offset + $sign * $x}] $y $layer]
            }
            label {
                lassign $arguments net x y layer
                set ::labels($net) [list $::row [expr {$offset + $sign * $x}] $y $layer]
            }
            grow {
                if {$arguments > $::height($::row)} { set ::height($::row) $arguments }
            }
        }
    }
    set ::buffer {}
}

proc start_row {name} {
    set ::row $name
    lappend ::rows $name
    foreach table {drawing stubs keepout} { set ::${table}($name) {} }
    set ::height($name) 0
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

# the net that mirrors a net of a or b
proc twin {net} {
    regsub -all {_a(/|$)} $net {_@\1} net
    regsub -all {_b(/|$)} $net {_a\1} net
    regsub -all {(^|/|_)a(cref|cx)} $net {\1@\2} net
    regsub -all {(^|/|_)b(cref|cx)} $net {\1a\2} net
    regsub -all {(^|/|_)@(cref|cx)} $net {\1b\2} net
    string map {_@ _b} $net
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

proc draw {item} { draw_[lindex $item 0] 0 {*}[lrange $item 1 end] }
proc measure {item} {
    set width [draw $item]
    set ::buffer {}
    return $width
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
    record keepout [expr {$left - 1.0}] [expr {$left + $w + 2.86}]
    stub $top [expr {$x - 0.73}] $y m4
    stub $bottom [expr {$x + $w / 2.0 + 0.67}] $y m4
    grow [expr {2 * $y - 1.0}]
    return [expr {$w + 1.86}]
}

proc gap {a b} {
    if {[lindex $a 0] eq "fingers" && [lindex $a 1] eq [lindex $b 1] && [lindex $a end] eq [lindex $b end]} {
        return $::like_gap
    }
    return $::well_gap
}

# a's items run from the left edge in to the axis, and b's are drawn as their mirror images
proc place_pair {left right inner} {
    set x [expr {-$inner}]
    set previous {}
    foreach a [lreverse $left] b [lreverse $right] {
        # where a has no twin, b's item is placed alone
        set own [expr {$a eq {} ? $b : $a}]
        if {$previous ne {}} { set x [expr {$x - [gap $own $previous]}] }
        set width [draw $own]
        if {$a ne {}} {
            commit [expr {$x - $width}] 0
            draw $b
        }
        commit [expr {$width - $x}] 1
        set x [expr {$x - $width}]
        set previous $own
    }
}
proc place_centre {item} {
    set width [draw $item]
    commit [expr {-$width / 2.0}] 0
    return [expr {$width / 2.0}]
}

# blocks

proc oscillator {side} {
    set ports [dict create vdd vdd vss vss vpb vpb vpt vpt vth vth vcas vcas \
        en en_$side isum isum_$side chg chg_$side sns sns_$side rst rst_$side out out_$side cx cx cref cref]
    foreach line {cx_on cx_off cref_on cref_off} { dict set ports $side$line swap/$side$line }
    block osc_$side $ports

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

    # comparator: tail, the threshold side's well follower, the loads, then the pair with each side
    # in its own well, the threshold side split about the sense side, and the sense side's follower
    mos pfet_01v8_lvt 96 2 48 tail vpt vdd vdd
    mos pfet_01v8_lvt 8 2 4 well_vth vpt vdd vdd
    mos pfet_01v8_lvt 6.2 3.1 1 vss vth well_vth well_vth
    fingers nfet_01v8_lvt 8 0.5 {vss mirror vss decision vss decision vss mirror vss} [lrepeat 8 mirror] vss
    fingers pfet_01v8_lvt 7 0.7 {decision tail decision} {vth vth} well_vth
    fingers pfet_01v8_lvt 7 0.7 {mirror tail mirror tail mirror} {sns sns sns sns} well_sns
    fingers pfet_01v8_lvt 7 0.7 {decision tail decision} {vth vth} well_vth
    mos pfet_01v8_lvt 6.2 3.1 1 vss sns well_sns well_sns
    mos pfet_01v8_lvt 8 2 4 well_sns vpt vdd vdd

    # the swap matrix's gates of this oscillator's lines stand between its comparator and its
    # charge path, so that the sense and charge lines are a few micrometres long and the wire to
    # the capacitors is on the cx and cref nets, which count in Cx and Cref and not in the node;
    # like devices sit together, so that the row crosses from one well to the other only twice
    foreach node {cx cref} { mos pfet_01v8 0.42 0.35 1 $node $side${node}_off sns vdd }
    foreach node {cx cref} { mos nfet_01v8_lvt 0.42 0.35 1 $node $side${node}_on sns vss }
    foreach node {cx cref} { mos nfet_01v8_lvt 0.42 0.35 1 $node $side${node}_on chg vss }
    foreach node {cx cref} { mos pfet_01v8 0.42 0.35 1 $node $side${node}_off chg vdd }

    # charge path, and the park path that carries the mirror current while the oscillator is off
    mos pfet_01v8_lvt 1 0.35 1 feed disable isum vdd
    mos pfet_01v8_lvt 2 3 2 chg vcas feed vdd
    mos pfet_01v8_lvt 1 0.35 1 park enable isum vdd
    mos pfet_01v8_lvt 2 3 2 vss vcas park vdd
    return $::items
}

# trim decoder: gates of minimum devices, each kept as its pull-up and its pull-down

proc gate {script} {
    set ::items {}
    uplevel 1 $script
    lappend ::gates [list [lsearch -all -inline -glob -index 1 $::items p*] [lsearch -all -inline -glob -index 1 $::items n*]]
}
proc device {type drain input source} {
    set body [dict get {p vdd n vss} $type]
    mos ${type}fet_01v8 0.42 0.35 1 $drain $input $source $body
}
# a series stack, its first input next to the output
proc series {type out inputs rail node} {
    set from $out
    set last [expr {[llength $inputs] - 1}]
    foreach input $inputs k [lsearch -all $inputs *] {
        set to [expr {$k == $last ? $rail : "${node}$k"}]
        device $type $from $input $to
        set from $to
    }
}
proc parallel {type out inputs rail} {
    foreach input $inputs { device $type $out $input $rail }
}
proc inverter {out in} { gate { device p $out $in vdd; device n $out $in vss } }
proc nand {out inputs} { gate { parallel p $out $inputs vdd; series n $out $inputs vss ${out}_n } }
proc nor {out inputs} { gate { series p $out $inputs vdd ${out}_p; parallel n $out $inputs vss } }
# not ((x and y) or z), and not ((x or y) and z)
proc and_or {out pair single} {
    gate {
        parallel p ${out}_p $pair vdd
        device p $out $single ${out}_p
        series n $out $pair vss ${out}_n
        device n $out $single vss
    }
}
proc or_and {out pair single} {
    gate {
        series p $out $pair vdd ${out}_p
        device p $out $single vdd
        parallel n $out $pair ${out}_n
        device n ${out}_n $single vss
    }
}

# bit buffers of b's trim, three inverters supplied from vdd
proc trim_logic {side bits} {
    block trim_$side [dict create vdd vdd vss vss t0 [lindex $bits 0] t1 [lindex $bits 1] \
        t2 [lindex $bits 2] t3 [lindex $bits 3] t4 [lindex $bits 4]]
    set ::gates {}
    foreach k {0 1 2 3 4} {
        inverter n$k t$k
        inverter b$k n$k
        inverter g$k b$k
    }
    return $::gates
}
# a's switches are pinned at code 16
proc switch_gate {side k} {
    if {$side eq "a"} { return [expr {$k == 4 ? "vss" : "vdd"}] }
    return g$k
}

# gates alternate pull-up and pull-down first, so that like devices meet; rows are filled up to limit
proc logic_rows {gates_a gates_b limit} {
    set rows {{}}
    set width 0
    foreach gate $gates_a twin $gates_b {
        set items [concat {*}$twin]
        set size [tcl::mathop::+ $::well_gap {*}[lmap item $items { expr {[measure $item] + $::like_gap} }]]
        if {$width + $size > $limit} {
            lappend rows {}
            set width 0
        }
        lset rows end [concat [lindex $rows end] [list [list $gate $twin]]]
        set width [expr {$width + $size}]
    }
    foreach gates $rows index [lsearch -all $rows *] {
        start_row logic$index
        set left {}
        set right {}
        foreach pair $gates k [lsearch -all $gates *] {
            foreach gate $pair list {left right} {
                lassign $gate up down
                lappend $list {*}[expr {$k % 2 ? [concat $down $up] : [concat $up $down]}]
            }
        }
        place_pair $left $right [expr {$::well_gap / 2}]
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
proc swap_block {} {
    block swap [dict create vdd vdd vss vss vpt vpt cref cref cx cx chg_a chg_a sns_a sns_a rst_a rst_a \
        chg_b chg_b sns_b sns_b rst_b rst_b s_acref s_acref s_acx s_acx s_bcref s_bcref s_bcx s_bcx]
}

# one side's share of the swap: the select and reset branch of both capacitor nodes, cx outside;
# the gates that join the lines to the capacitors are drawn with the oscillator
proc swap_side {side} {
    swap_block
    foreach node {cx cref} {
        mos nfet_01v8 0.84 0.35 1 ${node}_run rst_$side ${node}_stack_$side vss
        mos nfet_01v8 0.84 0.35 1 ${node}_stack_$side $side${node}_on vss vss
        mos nfet_01v8 0.84 0.35 1 ${node}_either $side${node}_on vss vss
        selector $side$node
    }
    return $::items
}

# reset of one capacitor node: either oscillator's reset, gated by its select, drives a wide switch
# that opens first and a hold switch that the delay node, charged by two vpt units, releases later
proc reset {node} {
    swap_block
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_pull rst_a vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_pull a${node}_on vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_run rst_b ${node}_pull vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_run b${node}_on ${node}_pull vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_reset ${node}_run vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_neither a${node}_on vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_reset b${node}_on ${node}_neither vdd
    mos nfet_01v8 0.84 0.35 1 ${node}_reset ${node}_run ${node}_either vss

    # driver and delay
    mos nfet_01v8 0.84 0.35 1 ${node}_release ${node}_reset vss vss
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_release ${node}_reset vdd vdd
    mos pfet_01v8_lvt 4 0.5 2 ${node}_drive ${node}_release vdd vdd
    mos pfet_01v8_lvt 2 1 2 ${node}_delay vpt vdd vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_hold_release ${node}_drive ${node}_delay vdd
    mos pfet_01v8_lvt 0.84 0.5 1 ${node}_hold ${node}_hold_release vdd vdd
    mos nfet_01v8 0.42 0.35 1 ${node}_hold ${node}_hold_release vss vss
    mos nfet_01v8 0.42 0.35 1 ${node}_hold_release ${node}_reset vss vss
    mos nfet_01v8 0.42 0.35 1 ${node}_hold_release ${node}_drive vss vss
    mos nfet_01v8 0.42 1 1 ${node}_drive ${node}_release vss vss

    # switches
    mos nfet_01v8_lvt 1 0.35 1 $node ${node}_hold vss vss
    mos nfet_01v8 20 0.35 5 $node ${node}_drive vss vss
    return $::items
}

# the mirrors form a cross-quad over two rows: a at (-3, top), (1, top), (-1, bottom) and (3, bottom)
# in device places, b at the mirror places, so both centroids are the quad's centre; a dummy ends each row
proc mirror_half {sides} {
    block mirror [dict create vdd vdd vpb vpb isum_a isum_a isum_b isum_b]
    mos pfet_01v8_lvt $::mirror_w $::mirror_l 1 vdd vdd vdd vdd
    foreach side $sides { mos pfet_01v8_lvt $::mirror_w $::mirror_l 1 isum_$side vpb vdd vdd }
    return $::items
}

# trim bits between the two mirror rows, bit 4 nearest the axis, and their switches outside them,
# each switch in its own well on its bit's node
proc trim_half {side} {
    block trim_$side [dict create vdd vdd vss vss vpb vpb isum isum_$side]
    foreach k {0 1 2 3 4} {
        mos pfet_01v8 [lindex $::switch_w $k] $::switch_l 1 isum [switch_gate $side $k] u$k u$k
    }
    foreach k {0 1 2 3 4} {
        mos pfet_01v8_lvt [lindex $::bit_w $k] [lindex $::bit_l $k] 1 u$k vpb vdd vdd
    }
    return $::items
}

# channels: one third-metal track per net below each row; a and b's nets share a track where their
# spans do not overlap, so that their lines stay mirror images. Nets that reach more than one row or a
# port climb fourth-metal trunks across the rows.

proc spans {row} {
    set spans [dict create]
    foreach s $::stubs($row) {
        lassign $s net x
        if {$net ni $::globals} continue
        if {[info exists ::trunk($net)]} { dict lappend spans $net {*}$::trunk($net) }
        dict lappend spans $net $x
    }
    # a track is at least 0.4 um long, for the third metal's area
    dict map {net xs} $spans {
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set short [expr {max(0, 0.4 - ($right - $left)) / 2}]
        list [expr {$left - $short}] [expr {$right + $short}]
    }
}

# the bias lines, which a kick would carry into every oscillator, run farthest from the row between
# the supplies, so that no switching line runs beside them
set quiet {vpb vpt vth vcas}

# a net of one row runs on a third-metal track inside the row, at the height of its own contacts where
# that is free, so that the slow nodes of the oscillators (ramp lines, comparator output, timer and
# delay nodes) get short wires; the ramp lines are placed first
set first_inside {chg_a sns_a}

proc span_of {xs} {
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set short [expr {max(0, 0.4 - ($right - $left)) / 2}]
    list [expr {$left - $short}] [expr {$right + $short}]
}

proc level_free {level spans placed} {
    foreach span $spans {
        lassign $span left right
        foreach track $placed {
            lassign $track y a b
            if {$left < $b + 1.0 && $right > $a - 1.0 && abs($level - $y) < $::track_pitch - 1e-6} { return 0 }
        }
    }
    return 1
}

# second-metal room: the pads at the level and the runs to it keep clear of every other net's run,
# pad and contact within 0.5 um, a run of a net inside the row being known once its level is
proc runs_free {row level group} {
    foreach s $::stubs($row) {
        lassign $s net x y
        if {$net ni $group} continue
        set low [expr {min($y, $level) - 0.35}]
        set high [expr {max($y, $level) + 0.35}]
        foreach other $::stubs($row) {
            lassign $other any u v
            if {$any in $group || abs($u - $x) >= 0.5} continue
            if {$any in $::globals} {
                set range [list -1e9 $v]
            } elseif {[dict exists $::inside($row) $any]} {
                set to [lindex [dict get $::inside($row) $any] 0]
                set range [list [expr {min($v, $to)}] [expr {max($v, $to)}]]
            } else {
                set range [list $v $v]
            }
            if {[lindex $range 0] < $high && [lindex $range 1] > $low} { return 0 }
        }
    }
    return 1
}

proc assign_inside {row} {
    set xs [dict create]
    set ys [dict create]
    foreach s $::stubs($row) {
        lassign $s net x y
        if {$net in $::globals} continue
        dict lappend xs $net $x
        dict lappend ys $net $y
    }
    set order {}
    dict for {net list} $xs {
        lassign [span_of $list] left right
        set rank [expr {$net in $::first_inside || [twin $net] in $::first_inside ? 0 : 1}]
        lappend order [list $net $rank [expr {$right - $left}]]
    }
    set placed {}
    set ::inside($row) {}
    set above [expr {$::height($row) + 1.6}]
    foreach entry [lsort -integer -index 1 [lsort -real -index 2 $order]] {
        set net [lindex $entry 0]
        if {[dict exists $::inside($row) $net]} continue
        set group [list $net]
        set other [twin $net]
        if {$other ne $net && [dict exists $xs $other]} { lappend group $other }

        # start from the middle of the net's contacts, or above the row where a capacitor is in the way
        set spans [lmap member $group { span_of [dict get $xs $member] }]
        set heights [lsort -real [dict get $ys $net]]
        set wanted [lindex $heights [expr {[llength $heights] / 2}]]
        set low 0.6
        foreach span $spans {
            lassign $span left right
            foreach range $::keepout($row) {
                if {$left < [lindex $range 1] + 0.5 && $right > [lindex $range 0] - 0.5} { set low $above }
            }
        }
        set wanted [expr {max($low, $wanted)}]
        for {set step 0} {$step < 400} {incr step} {
            set level [expr {$wanted + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * $::track_pitch}]
            if {$level >= $low && [level_free $level $spans $placed] && [runs_free $row $level $group]} break
        }
        foreach member $group span $spans {
            lappend placed [list $level {*}$span]
            dict set ::inside($row) $member [list $level {*}$span]
        }
    }
    set top $::height($row)
    foreach track $placed { set top [expr {max($top, [lindex $track 0] + 0.2)}] }
    return $top
}

proc assign_tracks {row} {
    set spans [spans $row]
    set outer {}
    if {[llength [lmap net $::quiet { if {![dict exists $spans $net]} continue; set net }]]} {
        set outer [lmap net [list vdd {*}$::quiet vss] { if {![dict exists $spans $net]} continue; set net }]
    }
    set groups {}
    set done {}
    foreach net [dict keys $spans] {
        if {$net in $done || $net in $outer} continue
        set twin [twin $net]
        set group [list $net]
        if {$twin ne $net && [dict exists $spans $twin]} {
            lassign [dict get $spans $net] left right
            lassign [dict get $spans $twin] twin_left twin_right
            if {$right < $twin_left - 1.0 || $twin_right < $left - 1.0} {
                lappend group $twin
                lappend done $twin
            }
        }
        set left [tcl::mathfunc::min {*}[lmap n $group { lindex [dict get $spans $n] 0 }]]
        if {[info exists ::first($row)] && $net in $::first($row)} { set left [expr {[lsearch $::first($row) $net] - 1e6}] }
        lappend groups [list $left $group]
    }
    set tracks {}
    foreach entry [lsort -real -index 0 $groups] {
        set group [lindex $entry 1]
        set track 0
        while {$track < [llength $tracks]} {
            set free 1
            foreach net $group {
                lassign [dict get $spans $net] left right
                foreach used [lindex $tracks $track] {
                    if {$left < [lindex $used 1] + 1.0 && $right > [lindex $used 0] - 1.0} { set free 0 }
                }
            }
            if {$free} break
            incr track
        }
        if {$track == [llength $tracks]} { lappend tracks {} }
        foreach net $group {
            lset tracks $track [concat [lindex $tracks $track] [list [dict get $spans $net]]]
            set ::track($row,$net) $track
        }
    }
    foreach net $outer {
        set ::track($row,$net) [llength $tracks]
        lappend tracks [list [dict get $spans $net]]
    }
    set ::tracks($row) [llength $tracks]
    return $spans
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
            set x [on_grid $x]
            set y [on_grid $y]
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
    foreach command $::drawing($row) {
        set arguments [lassign $command kind]
        switch $kind {
            shape {
                lassign $arguments layer x1 y1 x2 y2
                paint_box $layer $x1 [expr {$y1 + $base}] $x2 [expr {$y2 + $base}]
            }
            cut {
                lassign $arguments via x y
                paint_cut $via $x [expr {$y + $base}]
            }
            instance {
                lassign $arguments cell x y mirror
                set orientation [expr {$mirror ? "h" : "0"}]
                getcell $cell $orientation child 0 0 parent [um $x] [um [expr {$y + $base}]]
            }
            ring {
                lassign $arguments layers x1 y1 x2 y2
                box values [um $x1] [um [expr {$y1 + $base}]] [um $x2] [um [expr {$y2 + $base}]]
                sky130::guard_ring_draw {*}$layers
            }
        }
    }
}

proc route {row base spans} {
    dict for {net track} $::inside($row) {
        lassign $track level left right
        set y [expr {$base + $level}]
        paint_box m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    }
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] left right
        set y [track_y $row $net $base]
        paint_box m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
        if {[info exists ::trunk($net)]} {
            foreach x $::trunk($net) { paint_cut via3 $x $y }
            lappend ::trunk_ys($net) $y
        }
    }
    foreach s [lsort -real -index 1 $::stubs($row)] {
        lassign $s net x y layer
        if {[dict exists $::inside($row) $net]} {
            set top [expr {$base + [lindex [dict get $::inside($row) $net] 0]}]
            # a short run is as wide as its pads, which would otherwise leave a notch between them
            set width [expr {$layer eq "m4" || abs($top - $y - $base) < 0.8 ? 0.4 : 0.2}]
            paint_box $layer [expr {$x - $width / 2}] [expr {$y + $base}] [expr {$x + $width / 2}] $top
            paint_cut [expr {$layer eq "m4" ? "via3" : "via2"}] $x $top
            if {[info exists inside_last($net,$layer)] && $x - $inside_last($net,$layer) < 0.7} {
                paint_box $layer $inside_last($net,$layer) [expr {$top - 0.2}] $x [expr {$top + 0.2}]
            }
            set inside_last($net,$layer) $x
            continue
        }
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

# trunks: each stands at the middle of its net's stubs in the lowest row it reaches, clear of the trunks
# that share any of its rows and of the capacitors there; a and b's trunks are placed as mirror images,
# and the supplies and bias lines have one on each side
proc trunk_free {x first last} {
    foreach placed $::placed {
        lassign $placed other top bottom
        if {$top <= $last && $bottom >= $first && abs($x - $other) < $::trunk_pitch} { return 0 }
    }
    foreach row [lrange $::rows $first $last] {
        foreach range $::keepout($row) {
            if {$x > [lindex $range 0] && $x < [lindex $range 1]} { return 0 }
        }
    }
    return 1
}
proc place_trunk {net wanted mirrored} {
    set range $::reach($net)
    for {set step 0} {$step < 6000} {incr step} {
        set x [on_grid [expr {$wanted + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.1}]]
        if {$mirrored && $x > -$::trunk_pitch / 2} continue
        if {![trunk_free $x {*}$range]} continue
        if {$mirrored && ![trunk_free [expr {-$x}] {*}$range]} continue
        lappend ::placed [list $x {*}$range]
        if {$mirrored} { lappend ::placed [list [expr {-$x}] {*}$range] }
        return $x
    }
    error "no room for the trunk of $net"
}

# floorplan, top to bottom: b's bit buffers, the mirror quad with the trim bits between its rows, both oscillators with
# their comparators, swap gates and charge paths towards the axis, the selects and reset gating
# around cref, and the two reset paths

load cdc_core

# only b's trim bits need buffers; a's switches are tied to the rails
logic_rows {} [trim_logic b {t0 t1 t2 t3 t4}] 200

start_row mirror_top
place_pair [mirror_half {a b}] [mirror_half {b a}] [expr {$well_gap / 2}]
start_row trim
place_pair [trim_half a] [trim_half b] [expr {$well_gap / 2}]
start_row mirror_bottom
place_pair [mirror_half {b a}] [mirror_half {a b}] [expr {$well_gap / 2}]

start_row oscillators
place_pair [oscillator a] [oscillator b] [expr {$well_gap / 2}]

start_row swap
block core {vss vss cref cref}
capacitor $cref_side $cref_side cref vss
set inner [place_centre [lindex $items 0]]
place_pair [swap_side a] [swap_side b] [expr {$inner + $well_gap}]

start_row reset
place_pair [reset cref] [reset cx] [expr {$well_gap / 2}]

# trunks for ports and for nets that span rows
set ports {vdd vss vpb vpt vth vcas cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 out_a out_b}
foreach row $rows index [lsearch -all $rows *] {
    foreach s $stubs($row) {
        lassign $s net x
        dict set seen $net $index 1
        dict lappend xs $net,$index $x
    }
}
set globals [lmap net $ports { if {![dict exists $seen $net]} continue; set net }]
dict for {net found} $seen {
    set indices [lsort -integer [dict keys $found]]
    set reach($net) [list [lindex $indices 0] [lindex $indices end]]
    if {[llength $indices] > 1 && $net ni $globals} { lappend globals $net }
}

set order {}
foreach net $globals {
    set lowest [dict get $xs $net,[lindex $reach($net) 1]]
    if {$net in [list vdd vss {*}$quiet]} { set lowest [lmap x $lowest { if {$x >= 0} continue; set x }] }
    if {$lowest eq {}} { set lowest [expr {-$trunk_pitch}] }
    set wanted($net) [expr {[tcl::mathop::+ {*}$lowest] / [llength $lowest]}]
    lappend order [list $net [expr {abs($wanted($net))}]]
}
set placed {}
foreach item [lsort -real -index 1 $order] {
    set net [lindex $item 0]
    if {[info exists trunk($net)]} continue
    set other [twin $net]
    if {$net in [list vdd vss {*}$quiet]} {
        set x [place_trunk $net $wanted($net) 1]
        set trunk($net) [list $x [expr {-$x}]]
    } elseif {$other ne $net && $other in $globals} {
        set x [place_trunk $net [expr {-abs($wanted($net))}] 1]
        if {$wanted($net) > 0} { set x [expr {-$x}] }
        set trunk($net) $x
        set trunk($other) [expr {-$x}]
    } else {
        set trunk($net) [place_trunk $net $wanted($net) 0]
    }
}

set base 0
foreach row [lreverse $rows] {
    set spans($row) [assign_tracks $row]
    set top [assign_inside $row]
    set base [expr {$base + 1.0 + $tracks($row) * $track_pitch + 0.6}]
    set bases($row) $base
    set base [expr {$base + $top + 2.0}]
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
    foreach x $trunk($net) {
        paint_box m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.4}]
    }
}
paint_cuts

# ports on their trunks, or where the drawing labels them, in the schematic's order
foreach net $ports index [lsearch -all $ports *] {
    if {[info exists trunk($net)]} {
        set ys [lsort -real $trunk_ys($net)]
        set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
        set x [lindex $trunk($net) 0]
        set layer metal4
    } else {
        lassign $labels($net) row x y layer
        set y [expr {$y + $bases($row)}]
    }
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make [expr {$index + 1}]
}

select top cell
puts "cdc_core bounding box [box values]"
file mkdir $output
gds write $output/cdc_core.gds
quit -noprompt
