# ---------------------------------------------------------------------------
# nowtune_core.tcl : Magic layout of the oscillator core
# ---------------------------------------------------------------------------
# Run by `make layout`; writes its cells and nowtune_core.raw.gds into
# build/layout.

# ---- device table -----------------------------------------------------------
# One line a device (a matched tp/tn pair shares its line), with the
# schematic's total width, length and finger count. A transistor is drawn
# as `pieces` equal devices of ng/pieces fingers each, which LVS merges; a
# resistor as `pieces` equal segments in series.
#      name                generator      schematic size          pieces
set device_table {
    pair_cross         sg13_lv_pmos   {w 560  l 0.13 ng 280}    4
    pair_tail_low      sg13_lv_nmos   {w 96   l 0.5  ng 48}     1
    pair_tail_high     sg13_lv_nmos   {w 48   l 0.5  ng 24}     1
    pair_foot_low      sg13_lv_nmos   {w 96   l 0.13 ng 48}     1
    pair_foot_high     sg13_lv_nmos   {w 48   l 0.13 ng 24}     1
    pair_diode         sg13_lv_nmos   {w 2    l 0.5  ng 1}      1
    pair_foot_diode    sg13_lv_nmos   {w 2    l 0.13 ng 1}      1
    pair_sink_buf      sg13_lv_nmos   {w 2    l 0.5  ng 1}      1
    pair_sink_div      sg13_lv_nmos   {w 2    l 0.5  ng 1}      1
    pair_sink_var      sg13_lv_nmos   {w 1    l 0.5  ng 1}      1
    pair_sink_ref      sg13_lv_nmos   {w 1    l 0.5  ng 1}      1
    pair_foot_sink     sg13_lv_nmos   {w 6    l 0.13 ng 3}      1
    pair_bypass_n      sg13_lv_nmos   {w 8    l 0.13 ng 4}      1
    pair_bypass_p      sg13_lv_pmos   {w 8    l 0.13 ng 4}      1
    pair_inv0_n        sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    pair_inv0_p        sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    pair_inv1_n        sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    pair_inv1_p        sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    pair_on_low_n      sg13_lv_nmos   {w 2    l 0.13 ng 1}      1
    pair_on_low_p      sg13_lv_pmos   {w 4    l 0.13 ng 2}      1
    pair_on_high_n1    sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    pair_on_high_n2    sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    pair_on_high_p1    sg13_lv_pmos   {w 2    l 0.13 ng 1}      1
    pair_on_high_p2    sg13_lv_pmos   {w 2    l 0.13 ng 1}      1
    pair_late_n        sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    pair_late_p        sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    pair_xor_n         sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    pair_xor_p         sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    pair_nor_n         sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    pair_nor_p         sg13_lv_pmos   {w 2    l 0.13 ng 1}      1
    pair_drive_n       sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    pair_drive_p       sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    pair_filter_res    rhigh          {w 0.5  l 620}            20
    pair_filter_mim    cap_cmim       {w 40   l 41.5}           1
    pair_timer_res     rhigh          {w 0.5  l 270}            10
    pair_timer_mim     cap_cmim       {w 20   l 20}             1
    bank_switch        sg13_lv_nmos   {w 12   l 0.13 ng 4}      1
    bank_mim           cap_cmim       {w 8    l 8}              1
    bank_bias          rhigh          {w 0.5  l 34}             6
    bank_fix_mim       cap_cmim       {w 27.0 l 27.0}           1
    bank_line_p0       sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    bank_line_n0       sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    bank_line_p1       sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    bank_line_n1       sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    bank_line_p2       sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    bank_line_n2       sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    bank_line_p3       sg13_lv_pmos   {w 2    l 0.13 ng 1}      1
    bank_line_n3       sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    bank_line_p4       sg13_lv_pmos   {w 4    l 0.13 ng 2}      1
    bank_line_n4       sg13_lv_nmos   {w 2    l 0.13 ng 1}      1
    bank_line_p5       sg13_lv_pmos   {w 8    l 0.13 ng 4}      1
    bank_line_n5       sg13_lv_nmos   {w 4    l 0.13 ng 2}      1
    bank_ref_top       rhigh          {w 0.5  l 10}             1
    bank_ref_bot       rhigh          {w 0.5  l 2.85}           1
    bank_ref_en        sg13_lv_nmos   {w 4    l 0.13 ng 2}      1
    bank_ref_mim       cap_cmim       {w 10   l 10}             1
    bank_ref_follow    sg13_lv_pmos   {w 96   l 0.13 ng 24}     1
    bank_ref_source    sg13_lv_pmos   {w 24   l 0.5  ng 6}      1
    bank_ref_diode     sg13_lv_pmos   {w 4    l 0.5  ng 2}      1
    bank_ref_pullup    sg13_lv_pmos   {w 4    l 0.13 ng 2}      1
    var_couple         cap_cmim       {w 36   l 36}             1
    var_narrow         sg13_lv_nmos   {w 156  l 0.5  ng 39}     1
    var_wide           sg13_lv_nmos   {w 200  l 0.5  ng 50}     1
    var_bias_res       rppd           {w 1    l 4.7}            4
    var_tune_n         sg13_lv_nmos   {w 32   l 0.13 ng 8}      1
    var_tune_p         sg13_lv_pmos   {w 64   l 0.13 ng 16}     1
    var_park_n         sg13_lv_nmos   {w 32   l 0.13 ng 8}      1
    var_park_p         sg13_lv_pmos   {w 64   l 0.13 ng 16}     1
    var_inv_n          sg13_lv_nmos   {w 2    l 0.13 ng 1}      1
    var_inv_p          sg13_lv_pmos   {w 4    l 0.13 ng 1}      1
    var_park_source    sg13_lv_pmos   {w 16   l 1    ng 4}      1
    var_reference      sg13_lv_pmos   {w 20   l 1    ng 5}      1
    var_feed           sg13_lv_pmos   {w 64   l 1    ng 16}     1
    var_replica        sg13_lv_nmos   {w 56   l 0.5  ng 14}     1
    var_sink_reference sg13_lv_nmos   {w 80   l 1    ng 16}     1
    var_sink_replica   sg13_lv_nmos   {w 160  l 1    ng 32}     2
    var_park_res       rppd           {w 0.5  l 60}             10
    var_park_mim       cap_cmim       {w 40   l 40}             1
    var_bias_mim       cap_cmim       {w 30   l 30}             1
    var_line_source    sg13_lv_pmos   {w 48   l 1    ng 12}     1
    var_line_res       rppd           {w 0.5  l 60}             10
    var_filter_res     rhigh          {w 0.5  l 1360}           40
    var_bypass_p       sg13_lv_pmos   {w 8    l 0.13 ng 2}      1
    var_bypass_n       sg13_lv_nmos   {w 4    l 0.13 ng 1}      1
    var_filter_mim     cap_cmim       {w 60   l 60}             1
    var_sink_res       rhigh          {w 0.5  l 1360}           40
    var_bypass_sink    sg13_lv_nmos   {w 2    l 0.13 ng 1}      1
    var_sink_mim       cap_cmim       {w 60   l 60}             1
    var_en_p           sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    var_en_n           sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
    var_reset          sg13_lv_nmos   {w 1    l 0.13 ng 1}      1
    var_ramp           sg13_lv_pmos   {w 1    l 4    ng 1}      1
    var_ramp_cap       sg13_lv_pmos   {w 15   l 5    ng 3}      1
    var_timer_p        sg13_lv_pmos   {w 1    l 0.5  ng 1}      1
    var_timer_n        sg13_lv_nmos   {w 0.5  l 0.5  ng 1}      1
    var_bypass_buf_p   sg13_lv_pmos   {w 1    l 0.13 ng 1}      1
    var_bypass_buf_n   sg13_lv_nmos   {w 0.5  l 0.13 ng 1}      1
}
set devices [dict create]
foreach {name generator size pieces} $device_table {
    dict set devices $name [list $generator $size $pieces]
}

proc pieces {key} {
    return [lindex [dict get $::devices $key] 2]
}

# Generator and parameters of one drawn piece of a device
proc drawn {key} {
    lassign [dict get $::devices $key] generator size pieces
    set w [dict get $size w]
    set l [dict get $size l]
    switch -glob $generator {
        sg13_* {
            set ng [dict get $size ng]
            if {$ng % $pieces} {
                error "$key: $ng fingers do not split into $pieces pieces"
            }
            return [list $generator [list w [expr {double($w) / $ng}] l $l nf [expr {$ng / $pieces}]]]
        }
        rhigh -
        rppd {
            return [list $generator [list w $w l [expr {round(1000.0 * $l / $pieces) / 1000.0}]]]
        }
        default {
            return [list $generator [list w $w l $l]]
        }
    }
}

# ---- drawing procedures -----------------------------------------------------
set build [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $build
cd $build

# Cells are drawn afresh: a .mag left by an earlier run would be loaded and
# drawn over.
foreach stale [glob -nocomplain *.mag] { file delete $stale }

proc device {key} {
    global generated
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    lassign [drawn $key] generator params
    if {[dict exists $params nf] && [dict get $params nf] == 1} {
        # Single fingers: no Metal2 on the gate pads and no contacts on the
        # ring's bottom side, so the gate leaves downwards on Metal1.
        set generator_extra {m 1 guard 1 viagate 0 gbc 0 full_metal 0}
    } else {
        set generator_extra {m 1 conn_gates 1 guard 1 viasrc 80 viadrn 80}
    }
    switch -glob $generator {
        sg13_* {set extra $generator_extra}
        rhigh -
        rppd   {set extra {m 1 nx 1 guard 0 bar 0 vias 0}}
        default {set extra {m 1}}
    }
    set generated($key) [magic::gencell_makecell sg13g2::$generator {*}$params {*}$extra]
    return $generated($key)
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Metal-to-metal via: the cut area, with both metals 0.01 wider and 0.05
# longer than it, for the enclosure and endcap rules.
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {type x y {across 0.2} {endcap 0.05}} {
    global via_metals
    set h [expr {$across / 2.0}]
    foreach metal $via_metals($type) {
        rect $metal [expr {$x - $h - 0.01}] [expr {$y - $h - $endcap}] [expr {$x + $h + 0.01}] [expr {$y + $h + $endcap}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# TopMetal1 down to Metal5: TopVia1 with its 1.64 um TopMetal1 pad
proc topvia {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Staircase of vias from Metal `from` down to Metal `to`, one step of dx a
# level; returns the last point.
proc stair {x y from to dx} {
    for {set level $from} {$level > $to} {incr level -1} {
        via via[expr {$level - 1}] $x $y 0.22
        set next [expr {$x + $dx}]
        if {$level - 1 > $to} {
            rect metal[expr {$level - 1}] $x [expr {$y - 0.16}] $next [expr {$y + 0.16}]
        }
        set x $next
    }
    return [list [expr {$x - $dx}] $y]
}

# Tab from a MIM's top plate out past its right (side 1) or left (side -1)
# edge to a Metal5 island; returns the island's point for a stair down.
proc top_plate_tap {x y size side} {
    set edge [expr {$x + $side * ($size / 2.0 + 0.6)}]
    set island [expr {$edge + $side * 1.2}]
    topvia $island $y
    rect metal6 [expr {$x + $side * ($size / 2.0 - 0.5)}] [expr {$y - 0.82}] $island [expr {$y + 0.82}]
    rect metal5 [expr {$island - 0.31}] [expr {$y - 0.31}] [expr {$island + $side * 1.0}] [expr {$y + 0.31}]
    return [list [expr {$island + $side * 0.7}] $y]
}

# Port label on a patch of metal drawn in the top cell itself, since Magic
# moves a label off paint that lies only in a subcell.
proc port_label {name layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Series chain of resistor segments side by side at a pitch that merges
# their implants. Returns the two ends {x y} of the chain; both ends sit on
# the bottom heads when the count is even.
proc resistor_chain {key x0 y0 step {flip 0}} {
    set cell [device $key]
    set count [pieces $key]
    set sign [expr {$flip ? -1 : 1}]
    set half [expr {[dict get [lindex [drawn $key] 1] l] / 2.0 + 0.28}]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x0 + $i * $step}] $y0
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [expr {$x0 + $i * $step}]
        set xb [expr {$xa + $step}]
        set yj [expr {$y0 + (($i % 2) ? -1 : 1) * $sign * $half}]
        rect metal1 [expr {min($xa, $xb) - 0.23}] [expr {$yj - 0.1}] [expr {max($xa, $xb) + 0.23}] [expr {$yj + 0.1}]
    }
    set last [expr {$x0 + ($count - 1) * $step}]
    set yend [expr {$y0 + (($count % 2) ? $sign : -$sign) * $half}]
    return [list [list $x0 [expr {$y0 - $sign * $half}]] [list $last $yend]]
}

# Finger geometry of a placed transistor: the x of every source/drain
# column, the ring's half width and half height, and the gate bar's offset.
# Source and drain columns carry Metal2 over 80 % of the finger, which
# keeps them clear of the gate bars at lengths above the minimum.
proc mos_at {key x y} {
    lassign [drawn $key] generator params
    set w [dict get $params w]
    set nf [dict get $params nf]
    set pitch [expr {[dict get $params l] + 0.38}]
    place [device $key] $x $y
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    return [list $columns [expr {$nf / 2.0 * $pitch + 0.59}] [expr {$w / 2.0 + 0.67}] [expr {$w / 2.0 + 0.22}]]
}

# Metal3 strap over the even (0) or odd (1) columns at height y
proc strap {columns parity y} {
    set picked {}
    for {set j $parity} {$j < [llength $columns]} {incr j 2} {
        lappend picked [lindex $columns $j]
        via via2 [lindex $columns $j] $y 0.22
    }
    rect metal3 [expr {[lindex $picked 0] - 0.12}] [expr {$y - 0.15}] [expr {[lindex $picked end] + 0.12}] [expr {$y + 0.15}]
    return $picked
}

# Via2 on a gate contact pad, which is Metal2 enough for it
proc gate_via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
}

# Metal1 from the outer columns to the ring, for a source on the body
proc tie_outer {columns y ring_half x} {
    set band [expr {$ring_half - 0.08}]
    rect metal1 [expr {$x - $band}] [expr {$y - 0.13}] [lindex $columns 0] [expr {$y + 0.13}]
    rect metal1 [lindex $columns end] [expr {$y - 0.13}] [expr {$x + $band}] [expr {$y + 0.13}]
}

# ---- bank -------------------------------------------------------------------
# Unit: tp MIM above tn MIM, the switch between them, each bias resistor a
# chain of segments under its own MIM. Its MIMs, islands, switch and
# resistor chains are point-symmetric about its centre; the row bus runs
# under the upper MIM. Its Metal5 plates abut those of its row neighbours to
# form the two strips of the row.
set unit_width  10.6
set unit_height 22.4
set unit_mim_y  6.3
set plate_low   1.7
set plate_high  10.9
set island_x    2.4
set island_y    0.45
set bus_bottom  3.4
set bus_pitch   0.52

proc draw_bank_unit {} {
    global unit_width unit_mim_y plate_low plate_high island_x island_y
    load nowtune_bank_unit
    set half [expr {$unit_width / 2.0}]

    # MIMs and their strips
    foreach sign {1 -1} {
        place [device bank_mim] 0 [expr {$sign * $unit_mim_y}]
        if {$sign > 0} {
            rect metal5 -$half $plate_low $half $plate_high
        } else {
            rect metal5 -$half -$plate_high $half -$plate_low
        }
    }

    # Switch: drains (even columns) on sp, sources (odd) on sn
    lassign [mos_at bank_switch 0 0] columns ring_half ring_top
    set reach [expr {[lindex $columns end] + 0.1}]
    for {set j 0} {$j < [llength $columns]} {incr j} {
        via via2 [lindex $columns $j] [expr {$j % 2 ? -$island_y : $island_y}]
    }

    # Top plates down to Metal3 through islands in the plate gap, and
    # Metal3 straps from the islands over the switch
    foreach sign {1 -1} {
        set x [expr {$sign * $island_x}]
        set y [expr {$sign * $island_y}]
        rect metal5 [expr {$x - $sign * 0.31}] [expr {$y - 0.31}] [expr {$x + $sign * 1.1}] [expr {$y + 0.31}]
        topvia $x $y
        rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$sign * 2.6}]
        via via4 [expr {$x + $sign * 0.8}] $y
        via via3 [expr {$x + $sign * 1.3}] $y
        rect metal4 [expr {$x + $sign * 0.69}] [expr {$y - 0.145}] [expr {$x + $sign * 1.41}] [expr {$y + 0.145}]
        rect metal3 [expr {$sign * -$reach}] [expr {$y - 0.15}] [expr {$sign * 4.85}] [expr {$y + 0.15}]
    }

    # Bias resistors, point-symmetric chains with their ends one implant
    # space beyond the switch's ring
    set w [dict get [lindex [drawn bank_switch] 1] w]
    set ::chain_end [expr {max(2.935, $w / 2.0 + 1.41)}]
    set centre [expr {$::chain_end + [dict get [lindex [drawn bank_bias] 1] l] / 2.0 + 0.28}]
    set ends_p [resistor_chain bank_bias 4.7 $centre -0.86]
    set ends_n [resistor_chain bank_bias -4.7 -$centre 0.86 1]
    foreach {ends sign} [list $ends_p 1 $ends_n -1] {
        lassign [lindex $ends 0] x y
        via via1 $x $y 0.22
        rect metal2 [expr {$x - 0.12}] [expr {$sign * $island_y}] [expr {$x + 0.12}] $y
        via via2 $x [expr {$sign * $island_y}] 0.22
    }

    # Line ends: the tp side on Metal2, the tn side up to Metal4
    lassign [lindex $ends_p 1] x y
    via via1 $x $y 0.22
    lassign [lindex $ends_n 1] x y
    via via1 $x $y 0.22
    rect metal2 [expr {$x - 0.12}] $y [expr {$x + 0.12}] [expr {$y + 0.5}]
    via via2 $x [expr {$y + 0.5}] 0.22
    rect metal3 [expr {$x - 0.12}] [expr {$y + 0.5}] [expr {$x + 0.12}] [expr {$y + 0.95}]
    via via3 $x [expr {$y + 0.95}] 0.22

    # Ring tap at its upper left corner, up to the vss line of the row bus
    set tap_x [expr {0.08 - $ring_half}]
    set tap_y [expr {$ring_top - 0.07}]
    via via1 $tap_x $tap_y 0.22
    rect metal2 [expr {$tap_x - 0.12}] $tap_y [expr {$tap_x + 0.12}] $::bus_bottom
    via via2 $tap_x $::bus_bottom 0.22
}

# Bit of each of the 64 places, point-symmetric pairs: pair i (from 1) goes to
# bit 5 - (trailing zeros of i), so the bits interleave across the array.
# The last pair holds bit 0 and the empty place.
proc bank_bits {} {
    set bits [lrepeat 64 -1]
    for {set i 1} {$i <= 32} {incr i} {
        set zeros 0
        while {($i >> $zeros) % 2 == 0} { incr zeros }
        set place [expr {$i - 1}]
        set row [expr {$place / 8}]
        set col [expr {$place % 8}]
        set mirror [expr {(7 - $row) * 8 + (7 - $col)}]
        if {$zeros == 5} {
            lset bits $place 0
        } else {
            lset bits $place [expr {5 - $zeros}]
            lset bits $mirror [expr {5 - $zeros}]
        }
    }
    return $bits
}

# Array: 8 x 8 places, row buses of Metal3 (vss, then gate and line of each
# bit), tp strips to a Metal5 spine on the left, tn strips to one on the right.
proc bus_y {net} {
    global bus_bottom bus_pitch
    if {$net eq "vss"} { return $bus_bottom }
    regexp {([a-z]+)(\d)} $net -> kind bit
    set index [expr {1 + 2 * $bit + ($kind eq "line")}]
    return [expr {$bus_bottom + $index * $bus_pitch}]
}

set bus_nets {vss b0 line0 b1 line1 b2 line2 b3 line3 b4 line4 b5 line5}

proc draw_bank_array {} {
    global unit_width unit_height plate_low plate_high bus_nets chain_end
    draw_bank_unit
    load nowtune_bank_array
    set gate_bar [expr {[dict get [lindex [drawn bank_switch] 1] w] / 2.0 + 0.12}]
    set bits [bank_bits]
    set left [expr {-4 * $unit_width}]
    set right [expr {4 * $unit_width}]

    for {set row 0} {$row < 8} {incr row} {
        set yc [expr {($row - 3.5) * $unit_height}]
        # Odd rows are mirrored about their centre line
        set s [expr {$row % 2 ? -1 : 1}]
        set orient [expr {$row % 2 ? "v" : "0"}]
        for {set col 0} {$col < 8} {incr col} {
            set xc [expr {($col - 3.5) * $unit_width}]
            set bit [lindex $bits [expr {$row * 8 + $col}]]
            if {$bit < 0} {
                # Empty place: strips only
                rect metal5 [expr {$xc - $unit_width / 2.0}] [expr {$yc + $plate_low}] [expr {$xc + $unit_width / 2.0}] [expr {$yc + $plate_high}]
                rect metal5 [expr {$xc - $unit_width / 2.0}] [expr {$yc - $plate_high}] [expr {$xc + $unit_width / 2.0}] [expr {$yc - $plate_low}]
                continue
            }
            place nowtune_bank_unit $xc $yc $orient

            # Gate, tp-side line and tn-side line to the row bus
            set yb [expr {$yc + $s * [bus_y b$bit]}]
            set yl [expr {$yc + $s * [bus_y line$bit]}]
            rect metal2 [expr {$xc - 0.97}] [expr {$yc + $s * $gate_bar}] [expr {$xc - 0.73}] $yb
            via via2 [expr {$xc - 0.85}] $yb 0.22
            rect metal2 [expr {$xc + 0.28}] [expr {$yc + $s * $chain_end}] [expr {$xc + 0.52}] $yl
            via via2 [expr {$xc + 0.4}] $yl 0.22
            rect metal4 [expr {$xc - 0.52}] [expr {$yc - $s * ($chain_end - 0.95)}] [expr {$xc - 0.28}] $yl
            via via3 [expr {$xc - 0.4}] $yl 0.22
        }

        # Row bus, out to the spines on the left
        foreach net $bus_nets {
            set y [expr {$yc + $s * [bus_y $net]}]
            set x [spine_x $net]
            rect metal3 [expr {$x - 0.12}] [expr {$y - 0.13}] $right [expr {$y + 0.13}]
            via via2 $x $y 0.22
        }

        # Strips out to the tank spines. The unit is the same seen from tp or
        # from tn, so the strip over the row bus goes to tp in rows 0, 1, 4
        # and 5 and to tn in the others, and the buses load both nodes alike.
        # Facing strips of rows 0 and 1 (and so on in pairs) share a net; at
        # the three boundaries between pairs a tp strip faces a tn strip.
        if {($row / 2) % 2 == 0} {
            set bus_side [list [expr {$left - 0.8}] $left]
            set far_side [list $right [expr {$right + 0.8}]]
        } else {
            set bus_side [list $right [expr {$right + 0.8}]]
            set far_side [list [expr {$left - 0.8}] $left]
        }
        rect metal5 [lindex $bus_side 0] [expr {$yc + $s * $plate_low}] [lindex $bus_side 1] [expr {$yc + $s * $plate_high}]
        rect metal5 [lindex $far_side 0] [expr {$yc - $s * $plate_low}] [lindex $far_side 1] [expr {$yc - $s * $plate_high}]
    }
    set bottom [expr {-4 * $unit_height + 0.3}]
    set top [expr {4 * $unit_height - 0.3}]
    rect metal5 [expr {$left - 3.8}] $bottom [expr {$left - 0.8}] $top
    rect metal5 [expr {$right + 0.8}] $bottom [expr {$right + 3.8}] $top
}

# Metal2 spine of each row-bus net, left of the tp spine
proc spine_x {net} {
    global unit_width bus_nets
    set index [lsearch $bus_nets $net]
    return [expr {-4 * $unit_width - 4.4 - $index * 0.5}]
}

# Line drivers and reference divider, left of the bus spines. Each driver is
# a PMOS from ref and an NMOS to vss side by side, placed where no row bus
# runs; gates and drains run right to their spines on Metal3. The divider
# and its filter MIM sit on the gate line ref_gate_x, and the follower that
# drives ref, with its current source and mirror, sits above the drivers.
set driver_x   -56.0
set driver_y   {-52.0 -40.0 -7.0 5.0 37.0 49.0}
set ref_gate_x -63.0
set ref_x      -62.3
set ref_line_x -62.9
set left_vss_x -74.4
set left_vdd_x -75.0
set follow_y   57.0
set mirror_y   66.0
set iref_x     -77.2
set iref_y     65.55

proc draw_bank_drivers {} {
    global driver_x driver_y ref_x ref_gate_x left_vss_x left_vdd_x unit_height
    set xn $driver_x
    set xp [expr {$driver_x - 4.2}]
    for {set bit 0} {$bit < 6} {incr bit} {
        set y [lindex $driver_y $bit]
        set w_p [dict get [lindex [drawn bank_line_p$bit] 1] w]
        set w_n [dict get [lindex [drawn bank_line_n$bit] 1] w]
        set gate_line [expr {$y - max($w_p, $w_n) / 2.0 - 1.6}]
        set x_b [spine_x b$bit]
        set x_l [spine_x line$bit]
        set x_v [spine_x vss]

        # Sources (even columns) on the rings, drains (odd) on one Metal3
        # line to the spine, gates on one Metal3 line under the pair
        foreach key [list bank_line_p$bit bank_line_n$bit] x [list $xp $xn] w [list $w_p $w_n] {
            lassign [mos_at $key $x $y] columns ring_half - gate_dy
            set nf [expr {[llength $columns] - 1}]
            if {$nf == 1} {
                set band [expr {$x - $ring_half + 0.08}]
                rect metal1 $band [expr {$y - 0.13}] [lindex $columns 0] [expr {$y + 0.13}]
            } else {
                tie_outer $columns $y $ring_half $x
                strap $columns 0 [expr {$y + 0.45}]
            }
            strap $columns 1 [expr {$y - 0.45}]
            if {$x == $xp} {
                set drain_start [lindex $columns 1]
                set half_p $ring_half
            } else {
                set half_n $ring_half
            }
            set gate_x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
            if {$nf == 1} {
                set pad_y [expr {$y - $gate_dy}]
                set via_y [expr {$y - $w / 2.0 - 1.1}]
                rect metal1 [expr {$gate_x - 0.11}] $via_y [expr {$gate_x + 0.11}] $pad_y
                via via1 $gate_x $via_y 0.22
                rect metal2 [expr {$gate_x - 0.12}] $gate_line [expr {$gate_x + 0.12}] $via_y
                via via2 $gate_x $gate_line 0.22
                rect metal1 [expr {$x - 0.3}] [expr {$y + $gate_dy - 0.08}] [expr {$x + 0.3}] [expr {$y + $gate_dy + 0.08}]
            } else {
                gate_via $gate_x [expr {$y - $gate_dy}]
                rect metal3 [expr {$gate_x - 0.11}] $gate_line [expr {$gate_x + 0.11}] [expr {$y - $gate_dy}]
            }
            if {$x == $xp} { set gate_start $gate_x }
        }
        rect metal3 $drain_start [expr {$y - 0.58}] [expr {$x_l + 0.12}] [expr {$y - 0.32}]
        via via2 $x_l [expr {$y - 0.45}] 0.22
        rect metal3 [expr {$gate_start - 0.12}] [expr {$gate_line - 0.13}] [expr {$x_b + 0.12}] [expr {$gate_line + 0.13}]
        via via2 $x_b $gate_line 0.22

        # PMOS ring to ref, NMOS ring to the vss spine
        set band_p [expr {$xp - $half_p + 0.08}]
        via via1 $band_p $y 0.22
        rect metal2 $ref_x [expr {$y - 0.12}] $band_p [expr {$y + 0.12}]
        via via2 $ref_x $y 0.22
        rect metal3 $::ref_line_x [expr {$y - 0.15}] $ref_x [expr {$y + 0.15}]
        via via3 $::ref_line_x $y 0.22
        set band_n [expr {$xn + $half_n - 0.08}]
        set vss_line [expr {$gate_line - 0.8}]
        via via1 $band_n [expr {$y - 0.6}] 0.22
        rect metal2 [expr {$band_n - 0.12}] $vss_line [expr {$band_n + 0.12}] [expr {$y - 0.6}]
        via via2 $band_n $vss_line 0.22
        rect metal3 $band_n [expr {$vss_line - 0.13}] [expr {$x_v + 0.12}] [expr {$vss_line + 0.13}]
        via via2 $x_v $vss_line 0.22
    }

    # Bus spines through every row
    set top [expr {3.5 * $unit_height + $::bus_bottom + 12 * $::bus_pitch + 0.2}]
    foreach net $::bus_nets {
        set x [spine_x $net]
        rect metal2 [expr {$x - 0.12}] [expr {-$top}] [expr {$x + 0.12}] $top
    }

    # Divider: vdd to ref_gate, ref_gate to ref_low, and the enable switch
    # to vss, in the gaps between the drivers
    set ref_top [resistor_chain bank_ref_top -66.0 13.0 1]
    set ref_bot [resistor_chain bank_ref_bot -66.0 -24.0 1]
    foreach end [list [lindex $ref_top 1] [lindex $ref_bot 0]] {
        lassign $end x y
        via via1 $x $y 0.22
        rect metal2 $x [expr {$y - 0.12}] $ref_gate_x [expr {$y + 0.12}]
    }

    # The vdd rail is Metal3, to cross the vss rail of Metal2
    lassign [lindex $ref_top 0] x y
    via via1 $x $y 0.22
    rect metal2 [expr {$x - 0.12}] [expr {$y - 0.6}] [expr {$x + 0.12}] $y
    via via2 $x [expr {$y - 0.6}] 0.22
    rect metal3 $left_vdd_x [expr {$y - 0.73}] $x [expr {$y - 0.47}]
    set en_y -13.5
    lassign [mos_at bank_ref_en -66.0 $en_y] columns half - gate_dy
    tie_outer $columns $en_y $half -66.0
    lassign [lindex $ref_bot 1] x y
    via via1 $x $y 0.22
    rect metal2 [expr {$x - 0.12}] $y [expr {$x + 0.12}] [expr {$y + 0.45}]
    via via2 $x [expr {$y + 0.45}] 0.22
    rect metal3 [expr {$x - 0.12}] [expr {$y + 0.45}] [expr {$x + 0.12}] [expr {$en_y - 0.45}]
    via via2 $x [expr {$en_y - 0.45}] 0.22
    set band [expr {-66.0 - $half + 0.08}]
    via via1 $band $en_y 0.22
    rect metal2 $left_vss_x [expr {$en_y - 0.12}] $band [expr {$en_y + 0.12}]
    set gate_x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    gate_via $gate_x [expr {$en_y + $gate_dy}]

    # Filter MIM from ref_gate to vss
    set mim_x -68.0
    set mim_y 27.0
    place [device bank_ref_mim] $mim_x $mim_y
    lassign [top_plate_tap $mim_x $mim_y 10.0 1] x y
    lassign [stair $x $y 5 2 0.6] x y
    rect metal2 $x [expr {$y - 0.12}] $ref_gate_x [expr {$y + 0.12}]
    rect metal5 [expr {$mim_x - 6.3}] [expr {$mim_y - 4.3}] [expr {$mim_x - 5.5}] [expr {$mim_y - 3.7}]
    lassign [stair [expr {$mim_x - 6.0}] [expr {$mim_y - 4.0}] 5 2 0.6] x y
    rect metal2 $x [expr {$y - 0.12}] $left_vss_x [expr {$y + 0.12}]

    # Gate line on Metal2 up to the follower; the ref line beside it is
    # Metal4, to cross the Metal3 that joins the vss spine to its rail
    set gate_jog [expr {$::follow_y - 3.5}]
    rect metal2 [expr {$ref_gate_x - 0.12}] [expr {[lindex $driver_y 0] - 0.5}] [expr {$ref_gate_x + 0.12}] [expr {$gate_jog + 0.12}]
    draw_line_reference $gate_jog [lindex $driver_y 0] [expr {$en_y + $gate_dy}]
    return [list $gate_x [expr {$en_y + $gate_dy}]]
}

# Follower row: the follower from ref to vss with its well on ref, and above
# it the current source from vdd to ref, its mirror diode on iref and the
# pull-up that holds the mirror off at en0 = 0. Sources sit on the even
# columns, tied to the rings; drains on the odd ones.
proc draw_line_reference {gate_jog ref_bottom en0_y} {
    global ref_line_x ref_gate_x left_vss_x left_vdd_x follow_y mirror_y iref_x iref_y

    # Follower: even columns and ring on ref, odd ones on vss, gate from
    # the gate line
    set x -66.0
    lassign [mos_at bank_ref_follow $x $follow_y] columns ring_half - gate_dy
    tie_outer $columns $follow_y $ring_half $x
    strap $columns 0 [expr {$follow_y + 0.45}]
    strap $columns 1 [expr {$follow_y - 0.45}]
    set low [expr {$follow_y - 0.45}]
    rect metal3 $left_vss_x [expr {$low - 0.15}] [lindex $columns 1] [expr {$low + 0.15}]
    via via2 $left_vss_x $low 0.22
    set gate_x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    set pad_y [expr {$follow_y - $gate_dy}]
    gate_via $gate_x $pad_y
    rect metal2 $gate_x [expr {$gate_jog - 0.12}] $ref_gate_x [expr {$gate_jog + 0.12}]
    via via2 $gate_x $gate_jog 0.22
    rect metal3 [expr {$gate_x - 0.11}] $gate_jog [expr {$gate_x + 0.11}] $pad_y

    # ref on Metal4 from the drivers to the follower and the source
    set high [expr {$mirror_y - 0.45}]
    rect metal4 [expr {$ref_line_x - 0.15}] [expr {$ref_bottom - 0.16}] [expr {$ref_line_x + 0.15}] [expr {$high + 0.16}]
    via via3 $ref_line_x [expr {$follow_y + 0.45}] 0.22

    # Pull-up, diode and source in one row on vdd
    set vdd_y [expr {$mirror_y + 0.45}]
    set placed {}
    foreach key {bank_ref_pullup bank_ref_diode bank_ref_source} x {-71.4 -66.6 -59.0} {
        lassign [mos_at $key $x $mirror_y] columns ring_half - gate_dy
        tie_outer $columns $mirror_y $ring_half $x
        strap $columns 0 $vdd_y
        strap $columns 1 $high
        set gate_x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
        set pad_y [expr {$mirror_y - $gate_dy}]
        gate_via $gate_x $pad_y
        dict set placed $key [list $columns $gate_x $pad_y]
    }
    lassign [dict get $placed bank_ref_source] columns_s gate_s pad_s
    lassign [dict get $placed bank_ref_diode] columns_d gate_d pad_d
    lassign [dict get $placed bank_ref_pullup] columns_u gate_u pad_u
    rect metal3 $left_vdd_x [expr {$vdd_y - 0.15}] [lindex $columns_s end] [expr {$vdd_y + 0.15}]

    # iref: pull-up and diode drains, the diode's gate and the source's gate
    rect metal3 [lindex $columns_u 1] [expr {$high - 0.15}] [lindex $columns_d 1] [expr {$high + 0.15}]
    rect metal3 [expr {$gate_d - 0.11}] $pad_d [expr {$gate_d + 0.11}] $high
    rect metal3 [expr {$gate_d - 0.11}] [expr {$pad_d - 0.15}] [expr {$gate_s + 0.11}] [expr {$pad_d + 0.15}]
    rect metal3 [expr {$gate_s - 0.11}] $pad_s [expr {$gate_s + 0.11}] $pad_d

    # Source drains to ref
    rect metal3 [expr {$ref_line_x - 0.12}] [expr {$high - 0.15}] [lindex $columns_s 1] [expr {$high + 0.15}]
    via via3 $ref_line_x $high 0.22

    # iref in from the bias row on the left edge, en0 to the pull-up's gate
    set link [expr {([lindex $columns_u end] + [lindex $columns_d 0]) / 2.0}]
    via via3 $link $iref_y 0.22
    via via4 $iref_x $iref_y 0.22
    rect metal4 $iref_x [expr {$iref_y - 0.15}] $link [expr {$iref_y + 0.15}]
    set en0_x [expr {$left_vdd_x - 1.0}]
    set en0_row [expr {$follow_y + 5.5}]
    rect metal5 [expr {$en0_x - 0.15}] $en0_y [expr {$en0_x + 0.15}] $en0_row
    via via4 $en0_x $en0_row 0.22
    rect metal4 $en0_x [expr {$en0_row - 0.15}] $gate_u [expr {$en0_row + 0.15}]
    via via3 $gate_u $en0_row 0.22
    rect metal3 [expr {$gate_u - 0.11}] $en0_row [expr {$gate_u + 0.11}] $pad_u
}

# ---- routed rows ------------------------------------------------------------
# True when x is at least gap from every x in the list
proc clear_of {x list gap} {
    foreach other $list {
        if {abs($x - $other) < $gap} { return 0 }
    }
    return 1
}

# Metal3 riser from y up to the net's track, with its via. Its x is
# recorded, so that the varactors' gate risers can keep clear of a row's.
proc riser {x y channel net} {
    lappend ::riser_x $x
    set track [dict get $channel $net]
    rect metal3 [expr {$x - 0.12}] [expr {min($y, $track) - 0.16}] [expr {$x + 0.12}] [expr {max($y, $track) + 0.16}]
    via via3 $x $track 0.22
}

# Ring to its body track through a stub right of the device
proc ring_stub {x y ring_half upper body} {
    set band [expr {$x + $ring_half - 0.08}]
    set stub [expr {$x + $ring_half + 0.95}]
    set low [expr {$y - 0.45}]
    via via1 $band $low 0.22
    rect metal2 $band [expr {$low - 0.12}] $stub [expr {$low + 0.12}]
    via via2 $stub $low 0.22
    riser $stub $low $upper $body
}

# Single finger: the columns leave sideways on Metal2, clear of the gate
# pads, and rise on Metal3 outside the ring; the gate leaves downwards on
# Metal1 through the ring's open side, and the unused top pad is widened to
# the Metal1 minimum area.
proc single_finger {x y columns ring_half gate_dy params entry upper lower} {
    lassign $entry key left right gate body
    foreach column $columns net [list $left $right] side {-1 1} {
        set exit [expr {$x + $side * ($ring_half + 0.45)}]
        set exit_y [expr {$y + 0.08}]
        rect metal2 $column [expr {$exit_y - 0.1}] $exit [expr {$exit_y + 0.1}]
        via via2 $exit $exit_y 0.22
        riser $exit $exit_y $upper $net
        if {$net eq $body} {
            set band [expr {$x + $side * ($ring_half - 0.08)}]
            rect metal1 [expr {min($column, $band)}] [expr {$y - 0.13}] [expr {max($column, $band)}] [expr {$y + 0.13}]
        }
    }
    if {$body ne $left && $body ne $right} {
        ring_stub $x $y $ring_half $upper $body
    }
    set w [dict get $params w]
    set pad_y [expr {$y - $gate_dy}]
    rect metal1 [expr {$x - 0.3}] [expr {$y + $gate_dy - 0.08}] [expr {$x + 0.3}] [expr {$y + $gate_dy + 0.08}]
    set via_y [expr {$y - $w / 2.0 - 1.1}]
    rect metal1 [expr {$x - 0.11}] $via_y [expr {$x + 0.11}] $pad_y
    via via1 $x $via_y 0.22
    rect metal2 [expr {$x - 0.12}] [expr {$via_y - 0.45}] [expr {$x + 0.12}] $via_y
    via via2 $x [expr {$via_y - 0.45}] 0.22
    riser $x [expr {$via_y - 0.45}] $lower $gate
}

# Several fingers: even columns on a Metal3 strap led out left, odd ones on
# a strap led out right, each rising outside the ring; the left net may be
# the body. The gate leaves from the bottom gate bar.
proc fingers {x y columns ring_half gate_dy entry upper lower} {
    lassign $entry key left right gate body
    set nf [expr {[llength $columns] - 1}]
    set high [expr {$y + 0.45}]
    set low [expr {$y - 0.45}]
    strap $columns 0 $high
    strap $columns 1 $low
    set exit_left [expr {$x - $ring_half - 0.45}]
    set exit_right [expr {$x + $ring_half + 0.45}]
    rect metal3 $exit_left [expr {$high - 0.15}] [lindex $columns 0] [expr {$high + 0.15}]
    rect metal3 [lindex $columns end-[expr {$nf % 2 ? 0 : 1}]] [expr {$low - 0.15}] $exit_right [expr {$low + 0.15}]
    riser $exit_left $high $upper $left
    riser $exit_right $low $upper $right
    if {$left eq $body} {
        set band [expr {$ring_half - 0.08}]
        rect metal1 [expr {$x - $band}] [expr {$y - 0.13}] [lindex $columns 0] [expr {$y + 0.13}]
        if {$nf % 2 == 0} {
            rect metal1 [lindex $columns end] [expr {$y - 0.13}] [expr {$x + $band}] [expr {$y + 0.13}]
        }
    } else {
        ring_stub $x $y $ring_half $upper $body
    }
    set gate_x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    set gate_y [expr {$y - $gate_dy}]
    gate_via $gate_x $gate_y
    riser $gate_x $gate_y $lower $gate
}

# A row of transistors between two channels of Metal4 tracks: the upper one
# carries the nets of the columns and bodies, the lower one the gates.
# Entry: device key, left column, right column, gate, body; a device of
# several pieces is drawn as that many copies. Returns the left and right x
# of the row.
proc device_row {entries x0 y upper lower} {
    set x $x0
    set previous 0.0
    set copies {}
    foreach entry $entries {
        lappend copies {*}[lrepeat [pieces [lindex $entry 0]] $entry]
    }
    foreach entry $copies {
        lassign $entry key left right gate body
        lassign [drawn $key] generator params
        set nf [dict get $params nf]
        set pitch [expr {[dict get $params l] + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.59 + 1.1}]
        set x [expr {$x + $previous + $half + 0.3}]
        set previous $half
        lassign [mos_at $key $x $y] columns ring_half - gate_dy
        if {$nf == 1} {
            single_finger $x $y $columns $ring_half $gate_dy $params $entry $upper $lower
        } else {
            fingers $x $y $columns $ring_half $gate_dy $entry $upper $lower
        }
    }
    return [list $x0 [expr {$x + $previous}]]
}

# Metal4 tracks of a channel from x1 to x2
proc tracks {channel x1 x2} {
    dict for {net y} $channel {
        rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Metal3 links between the tracks of nets found in both channels, left of x
proc link_channels {upper lower x} {
    set step 0
    dict for {net y} $upper {
        if {![dict exists $lower $net]} { continue }
        set link [expr {$x - 0.6 * $step}]
        via via3 $link $y 0.22
        via via3 $link [dict get $lower $net] 0.22
        rect metal3 [expr {$link - 0.12}] [dict get $lower $net] [expr {$link + 0.12}] $y
        incr step
    }
    return [expr {$x - 0.6 * $step}]
}

# ---- pair and bias ----------------------------------------------------------
# Cross-coupled pair below the bank: the tp side (drain tp, gate tn) on the
# left, the tn side on the right, each side's pieces stacked in rows,
# point-symmetric about the pair's centre. Sources share one Metal3 strap a
# row and a Metal2 trunk at x = 0; drains run out to the tank spines on
# Metal3, gates cross over on Metal4 (top gate bars of the tp side to the
# right, bottom ones of the tn side to the left).
set pair_y     -98.8
set pair_pitch 4.1
set spine_in   44.1
set spine_mid  44.7

proc draw_pair {} {
    global pair_y pair_pitch spine_in spine_mid
    set count [pieces pair_cross]
    set params [lindex [drawn pair_cross] 1]
    # Wells of the two sides overlap at the axis, one vdd well
    set offset [expr {[dict get $params nf] * ([dict get $params l] + 0.38) / 2.0 + 0.87}]
    for {set row 0} {$row < $count} {incr row} {
        set y [expr {$pair_y + ($row - ($count - 1) / 2.0) * $pair_pitch}]
        foreach side {-1 1} {
            set x [expr {$side * $offset}]
            lassign [mos_at pair_cross $x $y] columns ring_half - gate_dy
            tie_outer $columns $y $ring_half $x
            strap $columns 0 [expr {$y + 0.45}]
            strap $columns 1 [expr {$y - 0.45}]

            # Drain out to its own spine
            set edge [expr {$side < 0 ? [lindex $columns 1] : [lindex $columns end-1]}]
            rect metal3 $edge [expr {$y - 0.6}] [expr {$side * $spine_in}] [expr {$y - 0.3}]
            via via3 [expr {$side * $spine_in}] [expr {$y - 0.45}] 0.22
            rect metal4 [expr {$side * $spine_in}] [expr {$y - 0.61}] [expr {$side * $spine_mid}] [expr {$y - 0.29}]
            via via4 [expr {$side * $spine_mid}] [expr {$y - 0.45}] 0.22

            # Gate over to the other spine, from every eighth gate
            set gate_y [expr {$y - $side * $gate_dy}]
            set far [expr {-$side * $spine_mid}]
            for {set j 0} {$j + 1 < [llength $columns]} {incr j 8} {
                set gate_x [expr {([lindex $columns $j] + [lindex $columns [expr {$j + 1}]]) / 2.0}]
                gate_via $gate_x $gate_y
                rect metal3 [expr {$gate_x - 0.11}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.62}] [expr {$gate_y + 0.15}]
                via via3 [expr {$gate_x + 0.51}] $gate_y 0.22
            }
            set near [expr {$side < 0 ? [lindex $columns 0] : [lindex $columns end]}]
            rect metal4 $near [expr {$gate_y - 0.16}] $far [expr {$gate_y + 0.16}]
            via via4 $far $gate_y 0.22
        }

        # Sources: one strap across both sides, down to the trunk
        rect metal3 [expr {-$offset}] [expr {$y + 0.3}] $offset [expr {$y + 0.6}]
        via via2 0 [expr {$y + 0.45}] 0.22
    }
    set bottom [expr {$pair_y - ($count + 1) / 2.0 * $pair_pitch}]
    set top [expr {$pair_y + ($count - 1) / 2.0 * $pair_pitch + 0.6}]
    rect metal2 -0.12 $bottom 0.12 $top
    return $bottom
}

# Bias row: mirror diode and its footer, the filter's bypass gate, sinks and
# their footer, enable inverters and footer drives, between the channel under
# the pair and the channel over the tails.
set bias_entries {
    {pair_diode       ibias     diode_s   ibias     vss}
    {pair_foot_diode  diode_s   vss       vdd       vss}
    {pair_bypass_n    ibias     gate_tail bypass    vss}
    {pair_bypass_p    ibias     gate_tail bypass_b  vdd}
    {pair_sink_buf    ibuf      sink_s    gate_tail vss}
    {pair_sink_div    idiv      sink_s    gate_tail vss}
    {pair_sink_var    ivar      sink_s    gate_tail vss}
    {pair_sink_ref    iref      sink_s    gate_tail vss}
    {pair_foot_sink   vss       sink_s    on_low    vss}
    {pair_inv0_n      en0_b     vss       en0       vss}
    {pair_inv0_p      en0_b     vdd       en0       vdd}
    {pair_on_low_n    on_low    vss       en0_b     vss}
    {pair_on_low_p    vdd       on_low    en0_b     vdd}
    {pair_inv1_n      en1_b     vss       en1       vss}
    {pair_inv1_p      en1_b     vdd       en1       vdd}
    {pair_on_high_n1  on_high   vss       en0_b     vss}
    {pair_on_high_n2  on_high   vss       en1_b     vss}
    {pair_on_high_p1  on_high_m vdd       en0_b     vdd}
    {pair_on_high_p2  on_high   on_high_m en1_b     vdd}
}
set bias_upper_nets {vdd vss gate_tail ibias ibuf idiv ivar iref diode_s sink_s en0_b en1_b on_low on_high on_high_m ramp0 ramp1}
set bias_lower_nets {en0 en1 en0_b en1_b ibias bypass bypass_b on_low vdd gate_tail}

# Timer row under the footers: each enable's delayed copy and the XOR that
# holds the bypass closed while the copy lags, then the bypass drive.
set timer_entries {
    {pair_late_n      late0     vss       ramp0     vss}
    {pair_late_p      late0     vdd       ramp0     vdd}
    {pair_late_n      late0_b   vss       late0     vss}
    {pair_late_p      late0_b   vdd       late0     vdd}
    {pair_xor_n       late0_b   edge0     en0       vss}
    {pair_xor_p       late0_b   edge0     en0_b     vdd}
    {pair_xor_n       late0     edge0     en0_b     vss}
    {pair_xor_p       late0     edge0     en0       vdd}
    {pair_late_n      late1     vss       ramp1     vss}
    {pair_late_p      late1     vdd       ramp1     vdd}
    {pair_late_n      late1_b   vss       late1     vss}
    {pair_late_p      late1_b   vdd       late1     vdd}
    {pair_xor_n       late1_b   edge1     en1       vss}
    {pair_xor_p       late1_b   edge1     en1_b     vdd}
    {pair_xor_n       late1     edge1     en1_b     vss}
    {pair_xor_p       late1     edge1     en1       vdd}
    {pair_nor_n       bypass_b  vss       edge0     vss}
    {pair_nor_n       bypass_b  vss       edge1     vss}
    {pair_nor_p       bypass_m  vdd       edge0     vdd}
    {pair_nor_p       bypass_b  bypass_m  edge1     vdd}
    {pair_drive_n     bypass    vss       bypass_b  vss}
    {pair_drive_p     bypass    vdd       bypass_b  vdd}
}
set timer_upper_nets {on_low on_high vdd vss late0 late0_b late1 late1_b edge0 edge1 bypass_m bypass_b bypass}
set timer_lower_nets {ramp0 ramp1 late0 late1 en0 en0_b en1 en1_b edge0 edge1 bypass_b}

# Nets joined between the bias row's channels and the timer row's
set cross_nets {en0 en1 en0_b en1_b on_low on_high bypass bypass_b ramp0 ramp1}
set track_pitch 0.7
set rows_x    -40.0
set cross_x   -45.5
set tracks_x  -52.0

proc channel {nets top} {
    set channel [dict create]
    set y $top
    foreach net $nets {
        dict set channel $net $y
        set y [expr {$y - $::track_pitch}]
    }
    return $channel
}

# Metal3 links of the cross nets between two pairs of channels, one x a net
proc link_rows {first second x} {
    foreach net $::cross_nets {
        set from [expr {[dict exists [lindex $first 1] $net] ? [dict get [lindex $first 1] $net] : [dict get [lindex $first 0] $net]}]
        set to [expr {[dict exists [lindex $second 0] $net] ? [dict get [lindex $second 0] $net] : [dict get [lindex $second 1] $net]}]
        via via3 $x $from 0.22
        via via3 $x $to 0.22
        rect metal3 [expr {$x - 0.12}] $to [expr {$x + 0.12}] $from
        set x [expr {$x - 0.6}]
    }
}

# Supply tracks of a channel to the left rails
proc supply_tracks {channel} {
    global left_vdd_x left_vss_x tracks_x
    set y [dict get $channel vdd]
    rect metal4 $left_vdd_x [expr {$y - 0.15}] $tracks_x [expr {$y + 0.15}]
    via via3 $left_vdd_x $y 0.22
    set y [dict get $channel vss]
    rect metal4 [expr {$left_vss_x + 0.5}] [expr {$y - 0.15}] $tracks_x [expr {$y + 0.15}]
    via via3 [expr {$left_vss_x + 0.5}] $y 0.22
    rect metal3 $left_vss_x [expr {$y - 0.16}] [expr {$left_vss_x + 0.5}] [expr {$y + 0.16}]
    via via2 $left_vss_x $y 0.22
}

proc draw_bias {top} {
    global bias_entries bias_upper_nets bias_lower_nets timer_entries timer_upper_nets timer_lower_nets
    global left_vss_x left_vdd_x rows_x cross_x tracks_x
    set upper [channel $bias_upper_nets [expr {$top - 0.9}]]
    set row_y [expr {[dict get $upper [lindex $bias_upper_nets end]] - 3.2}]
    set lower [channel $bias_lower_nets [expr {$row_y - 3.4}]]
    lassign [device_row $bias_entries $rows_x $row_y $upper $lower] left right
    link_channels $upper $lower [expr {$left - 0.8}]
    set track_end [expr {max($right + 1.0, 33.0)}]
    tracks $upper $tracks_x $track_end
    tracks $lower $tracks_x $track_end

    # Tails: drains on ct, sources down to their footers, gates up to the
    # lower channel. Their rings reach vss through the substrate.
    set tail_y [expr {[dict get $lower [lindex $bias_lower_nets end]] - 2.4}]
    set foot_y [expr {$tail_y - 4.0}]
    set x -12.0
    set tail_x {}
    set foot_ends {}
    set foot_gates {}
    foreach key {pair_tail_low pair_tail_high} footer {pair_foot_low pair_foot_high} gate {on_low on_high} {
        set nf [dict get [lindex [drawn $key] 1] nf]
        set half [expr {$nf * 0.88 / 2.0 + 0.7}]
        if {$key eq "pair_tail_high"} { set x [expr {$x + $half + 0.3}] }
        lassign [mos_at $key $x $tail_y] columns ring_half - gate_dy
        strap $columns 0 [expr {$tail_y - 0.45}]
        strap $columns 1 [expr {$tail_y + 0.45}]
        set gate_y [expr {$tail_y + $gate_dy}]
        set track [dict get $lower gate_tail]
        for {set j 0} {$j + 1 < [llength $columns]} {incr j 8} {
            set gate_x [expr {([lindex $columns $j] + [lindex $columns [expr {$j + 1}]]) / 2.0}]
            gate_via $gate_x $gate_y
            rect metal3 [expr {$gate_x - 0.11}] $gate_y [expr {$gate_x + 0.11}] [expr {$track + 0.16}]
            via via3 $gate_x $track 0.22
        }
        lappend tail_x [lindex $columns 0] [lindex $columns end]

        # Footer under its tail: drains up to the tail's sources on every
        # drain column, sources on a strap to vss, gates down to their track
        lassign [mos_at $footer $x $foot_y] foot_columns foot_ring - foot_dy
        tie_outer $foot_columns $foot_y $foot_ring $x
        strap $foot_columns 0 [expr {$foot_y - 0.45}]
        strap $foot_columns 1 [expr {$foot_y + 0.45}]
        for {set j 1} {$j < [llength $foot_columns]} {incr j 2} {
            set column [lindex $foot_columns $j]
            rect metal3 [expr {$column - 0.12}] [expr {$foot_y + 0.45}] [expr {$column + 0.12}] [expr {$tail_y - 0.45}]
        }
        rect metal3 [expr {[lindex $foot_columns 1] - 0.12}] [expr {$tail_y - 0.8}] [expr {[lindex $foot_columns end-1] + 0.12}] [expr {$tail_y - 0.3}]
        lappend foot_ends [lindex $foot_columns 0] [lindex $foot_columns end]
        set gate_y [expr {$foot_y - $foot_dy}]
        for {set j 0} {$j + 1 < [llength $foot_columns]} {incr j 8} {
            lappend foot_gates [list [expr {([lindex $foot_columns $j] + [lindex $foot_columns [expr {$j + 1}]]) / 2.0}] $gate_y $gate]
        }
        set x [expr {$x + $half}]
    }
    rect metal3 [lindex $tail_x 0] [expr {$tail_y + 0.3}] [lindex $tail_x end] [expr {$tail_y + 0.6}]

    # Footers' sources to the vss rail on Metal2, under the row links
    set y [expr {$foot_y - 0.45}]
    rect metal3 [expr {$rows_x + 3.0}] [expr {$y - 0.15}] [lindex $foot_ends end] [expr {$y + 0.15}]
    via via2 [expr {$rows_x + 3.0}] $y 0.22
    rect metal2 $left_vss_x [expr {$y - 0.3}] [expr {$rows_x + 3.0}] [expr {$y + 0.3}]

    # Timer row and its channels under the footers
    set timer_upper [channel $timer_upper_nets [expr {$foot_y - 2.9}]]
    set timer_y [expr {[dict get $timer_upper [lindex $timer_upper_nets end]] - 3.2}]
    set timer_lower [channel $timer_lower_nets [expr {$timer_y - 3.4}]]
    lassign [device_row $timer_entries $rows_x $timer_y $timer_upper $timer_lower] timer_left timer_right
    link_channels $timer_upper $timer_lower [expr {$timer_left - 0.8}]
    set timer_end [expr {$timer_right + 1.0}]
    tracks $timer_upper $tracks_x $timer_end
    tracks $timer_lower $tracks_x $timer_end
    foreach gate $foot_gates {
        lassign $gate gate_x gate_y net
        gate_via $gate_x $gate_y
        set track [dict get $timer_upper $net]
        rect metal3 [expr {$gate_x - 0.11}] [expr {$track - 0.16}] [expr {$gate_x + 0.11}] $gate_y
        via via3 $gate_x $track 0.22
    }
    link_rows [list $upper $lower] [list $timer_upper $timer_lower] $cross_x

    # Supplies to the left rails, which reach down to the timer row
    supply_tracks $upper
    supply_tracks $timer_upper
    set bottom [dict get $timer_upper vss]
    rect metal2 [expr {$left_vss_x - 0.12}] [expr {$bottom - 0.16}] [expr {$left_vss_x + 0.12}] [expr {$tail_y + 1.05}]
    rect metal3 [expr {$left_vdd_x - 0.12}] [expr {[dict get $timer_upper vdd] - 0.16}] [expr {$left_vdd_x + 0.12}] [dict get $upper vdd]

    # iref out to the left edge and up to the follower row on Metal5
    set y [dict get $upper iref]
    rect metal4 $::iref_x [expr {$y - 0.15}] -30.0 [expr {$y + 0.15}]
    via via4 $::iref_x $y 0.22
    rect metal5 [expr {$::iref_x - 0.15}] $y [expr {$::iref_x + 0.15}] $::iref_y

    # Pair trunk down to the vdd track
    set y [dict get $upper vdd]
    rect metal2 -0.12 $y 0.12 [expr {$top + 0.2}]
    via via2 0 [expr {$y + 0.5}] 0.22
    rect metal3 -0.12 $y 0.12 [expr {$y + 0.5}]
    via via3 0 $y 0.22

    draw_filter $top $upper

    return [list $upper $lower $track_end [expr {$tail_y + 0.45}]]
}

# Filter and timers right of the pair: three filter MIMs in a column beside
# the tn spine, the filter and timer resistors under them, the timer MIMs
# side by side under the column. Every MIM's bottom plate is on vss.
proc draw_filter {top upper} {
    set column 47.0
    set size [dict get [lindex [drawn pair_filter_mim] 1] w]
    set length [dict get [lindex [drawn pair_filter_mim] 1] l]
    set half_x [expr {$size / 2.0 + 0.6}]
    set half_y [expr {$length / 2.0 + 0.6}]
    set x [expr {$column + $half_x}]
    set base [expr {$top + 0.05}]
    for {set k 0} {$k < 3} {incr k} {
        place [device pair_filter_mim] $x [expr {$base + (2 * $k + 1) * $half_y}]
    }
    # Top plates joined across the gaps by TopMetal1 as wide as the plates
    for {set k 1} {$k < 3} {incr k} {
        set gap [expr {$base + 2 * $k * $half_y}]
        rect metal6 [expr {$x - $size / 2.0}] [expr {$gap - 1.6}] [expr {$x + $size / 2.0}] [expr {$gap + 1.6}]
    }

    # Top plates down to the gate_tail track, bottom plates to vss
    set tap_x 60.0
    set y [dict get $upper gate_tail]
    rect metal6 [expr {$tap_x - 0.82}] $y [expr {$tap_x + 0.82}] [expr {$base + 2.0}]
    topvia $tap_x $y
    rect metal5 [expr {$tap_x - 0.42}] [expr {$y - 0.42}] [expr {$tap_x + 0.42}] [expr {$y + 0.42}]
    via via4 $tap_x $y 0.22
    set vss_y [dict get $upper vss]
    rect metal5 79.7 [expr {$vss_y - 0.3}] 80.3 [expr {$base + 0.6}]
    via via4 80.0 $vss_y 0.22

    # Filter resistor, ends down to ibias and gate_tail
    set step 0.86
    set res_half [expr {[dict get [lindex [drawn pair_filter_res] 1] l] / 2.0 + 0.28}]
    set ends [resistor_chain pair_filter_res 53.5 [expr {$top + 2.0 + $res_half}] $step]
    foreach end $ends net {ibias gate_tail} {
        lassign $end ex ey
        via via1 $ex $ey 0.22
        rect metal2 [expr {$ex - 0.12}] [expr {$ey - 0.45}] [expr {$ex + 0.12}] $ey
        via via2 $ex [expr {$ey - 0.45}] 0.22
        riser $ex [expr {$ey - 0.45}] $upper $net
    }
    set res_top [expr {$top + 2.0 + 2 * $res_half}]

    # Timer resistors above it, from each inverted enable to its ramp
    set timer_half [expr {[dict get [lindex [drawn pair_timer_res] 1] l] / 2.0 + 0.28}]
    foreach x0 {55.0 63.6} nets {{en0_b ramp0} {en1_b ramp1}} {
        set ends [resistor_chain pair_timer_res $x0 [expr {$res_top + 2.0 + $timer_half}] $step]
        foreach end $ends net $nets {
            lassign $end ex ey
            via via1 $ex $ey 0.22
            rect metal2 [expr {$ex - 0.12}] [expr {$ey - 0.45}] [expr {$ex + 0.12}] $ey
            via via2 $ex [expr {$ey - 0.45}] 0.22
            riser $ex [expr {$ey - 0.45}] $upper $net
        }
    }
    set track_right 72.0
    tracks $upper 33.0 $track_right

    # Timer MIMs under the column, each top plate tapped onto its ramp track
    set timer [dict get [lindex [drawn pair_timer_mim] 1] w]
    set timer_half [expr {$timer / 2.0 + 0.6}]
    set timer_y [expr {$vss_y - 3.3 - $timer_half}]
    foreach mx [list [expr {$column - 0.2 + $timer_half}] [expr {$column + 0.0 + 3 * $timer_half}]] net {ramp0 ramp1} side {-1 1} {
        place [device pair_timer_mim] $mx $timer_y
        lassign [top_plate_tap $mx [dict get $upper $net] $timer $side] tx ty
        via via4 $tx $ty 0.22
        if {$side > 0} {
            rect metal4 $track_right [expr {$ty - 0.15}] [expr {$tx + 0.3}] [expr {$ty + 0.15}]
        }
        set tongue [expr {$mx + $side * ($timer_half - 1.5)}]
        rect metal5 [expr {$tongue - 0.3}] [expr {$vss_y + 0.3}] [expr {$tongue + 0.3}] [expr {$timer_y + $timer_half - 0.5}]
        via via4 $tongue $vss_y 0.22
    }
    set y [dict get $upper vss]
    rect metal4 $track_right [expr {$y - 0.15}] [expr {$column + 4 * $timer_half}] [expr {$y + 0.15}]
    set seam [expr {$column - 0.2 + 2 * $timer_half}]
    rect metal5 [expr {$seam - 0.5}] [expr {$timer_y - $timer_half}] [expr {$seam + 0.5}] [expr {$timer_y + $timer_half}]
}

# ---- varactors --------------------------------------------------------------
# Above the bank, from the bottom: the switch, park and replica row between
# its two channels, then the varactors (all fingers on the coupled node,
# gates on vtune and ctrl_wide) and their bias resistors, mirror-symmetric
# about x = 0, under the coupling MIMs (tp one left, tn one right). The park
# resistor and the park MIM sit right of the row, the bias MIM in the right
# column below the tn centring MIM.
set var_entries {
    {var_tune_n         vtune     ctrl_wide mode      vss}
    {var_tune_p         ctrl_wide vtune     mode_b    vdd}
    {var_park_n         ctrl_wide vfilt     mode_b    vss}
    {var_park_p         vfilt     ctrl_wide mode      vdd}
    {var_inv_p          mode_b    vdd       mode      vdd}
    {var_inv_n          mode_b    vss       mode      vss}
    {var_park_source    vdd       vpark     ivar      vdd}
    {var_reference      vdd       ivar      ivar      vdd}
    {var_feed           vdd       nref      ivar      vdd}
    {var_replica        vdd       vbias     vfilt     vss}
    {var_sink_reference vss       nref      nref      vss}
    {var_sink_replica   vss       vbias     nsink     vss}
}
set var_upper_nets {vtune ctrl_wide vbias vpark vdd vss ivar nref mode_b vfilt nsink}
set var_lower_nets {mode mode_b ivar vpark nref vfilt nsink vdd vss}

# Filter and start timer: a second row above the coupling MIMs, its nets
# joined to the first row's by Metal3 links left of the varactors
set filter_entries {
    {var_line_source    vdd       vline     ivar      vdd}
    {var_bypass_p       vline     vfilt     byp_b     vline}
    {var_bypass_n       vline     vfilt     byp       vss}
    {var_bypass_sink    nref      nsink     byp       vss}
    {var_en_p           en0_b     vdd       en0       vdd}
    {var_en_n           en0_b     vss       en0       vss}
    {var_reset          ramp      vss       en0_b     vss}
    {var_ramp           vdd       ramp      ivar      vdd}
    {var_ramp_cap       vdd       vdd       ramp      vdd}
    {var_timer_p        byp       vdd       ramp      vdd}
    {var_timer_n        byp       vss       ramp      vss}
    {var_bypass_buf_p   byp_b     vdd       byp       vdd}
    {var_bypass_buf_n   byp_b     vss       byp       vss}
}
set filter_upper_nets {vss vdd vline vfilt nref nsink en0_b ramp byp byp_b}
set filter_lower_nets {en0 en0_b ramp byp byp_b ivar vpark vline vfilt nsink nref vdd vss}
set filter_bottom 133.5
set var_bottom 90.5
set var_end    86.5
set row_link_x -89.5

proc draw_var {} {
    global var_entries var_upper_nets var_lower_nets var_bottom var_end
    set lower [channel $var_lower_nets [expr {$var_bottom + $::track_pitch * ([llength $var_lower_nets] - 1)}]]
    set row_y [expr {[dict get $lower mode] + 4.5}]
    set upper [channel $var_upper_nets [expr {$row_y + 4.2 + $::track_pitch * ([llength $var_upper_nets] - 1)}]]
    set varactor_y [expr {[dict get $upper vtune] + 3.5}]

    # Row and channels; the upper channel reaches past the outer varactors
    set half_n [expr {[dict get [lindex [drawn var_narrow] 1] nf] * 0.44 + 0.59}]
    set half_w [expr {[dict get [lindex [drawn var_wide] 1] nf] * 0.44 + 0.59}]
    set outer_edge [expr {7.2 + 2 * $half_n + 2 * $half_w}]
    set ::riser_x {}
    lassign [device_row $var_entries -69.0 $row_y $upper $lower] left right
    set var_end [expr {max($var_end, $right + 14.0)}]
    set row_risers $::riser_x
    set link_end [link_channels $upper $lower [expr {$left - 0.8}]]
    tracks $upper [expr {min($link_end - 0.3, $::left_vdd_x - 0.8, -$outer_edge - 0.3, $::row_link_x - 0.6 * 7)}] [expr {max($var_end, $outer_edge + 0.3)}]
    tracks $lower [expr {$link_end - 0.3}] $var_end

    # Coupling MIMs, each joined to its tank spine on Metal5
    set couple [dict get [lindex [drawn var_couple] 1] w]
    set plate [expr {$couple / 2.0 + 0.6}]
    set couple_y [expr {$var_bottom - 0.5 + $plate}]
    foreach side {-1 1} {
        set couple_x [expr {$side * (0.3 + $plate)}]
        place [device var_couple] $couple_x $couple_y
        rect metal5 [expr {$side * 46.2}] [expr {$var_bottom - 0.5}] [expr {$couple_x + $side * ($plate - 1.0)}] [expr {$var_bottom + 1.5}]

        # Varactors: both column sets on the coupled node
        set ends {}
        foreach key {var_wide var_narrow} x [list [expr {$side * (7.2 + 2 * $half_n + $half_w)}] [expr {$side * (6.6 + $half_n)}]] gate {ctrl_wide vtune} {
            lassign [mos_at $key $x $varactor_y] columns ring_half - gate_dy
            strap $columns 0 [expr {$varactor_y + 0.45}]
            strap $columns 1 [expr {$varactor_y - 0.45}]
            set joint [lindex $columns 2]
            rect metal3 [expr {$joint - 0.12}] [expr {$varactor_y - 0.45}] [expr {$joint + 0.12}] [expr {$varactor_y + 0.45}]
            # Every eighth gate down to its track, moved along by a finger
            # where a riser of the row already stands close by
            set gate_y [expr {$varactor_y - $gate_dy}]
            for {set j 0} {$j + 1 < [llength $columns]} {incr j 8} {
                for {set k $j} {$k < $j + 4 && $k + 1 < [llength $columns]} {incr k} {
                    set gate_x [expr {([lindex $columns $k] + [lindex $columns [expr {$k + 1}]]) / 2.0}]
                    if {[clear_of $gate_x $row_risers 0.6]} { break }
                }
                gate_via $gate_x $gate_y
                riser $gate_x $gate_y $upper $gate
            }
            lappend ends $columns
        }
        lassign $ends wide narrow
        set res_x [expr {$side * 5.5}]
        rect metal3 [lindex $wide 0] [expr {$varactor_y + 0.3}] [expr {$res_x + $side * 0.12}] [expr {$varactor_y + 0.6}]

        # Top plate tab over the MIM's upper edge, down to the narrow varactor
        set outer [expr {$side < 0 ? [lindex $narrow 8] : [lindex $narrow end-8]}]
        set tab_x [expr {$outer + $side * 1.6}]
        set tab_y [expr {$couple_y + $plate + 0.61}]
        topvia $tab_x $tab_y
        rect metal6 [expr {$tab_x - 0.82}] [expr {$couple_y + $plate - 2.0}] [expr {$tab_x + 0.82}] $tab_y
        rect metal5 [expr {$tab_x + $side * 0.31}] [expr {$tab_y - 0.31}] [expr {$tab_x - $side * 1.9}] [expr {$tab_y + 0.31}]
        via via4 [expr {$tab_x - $side * 1.0}] $tab_y 0.22
        rect metal4 [expr {$tab_x - $side * 1.0}] [expr {$tab_y - 0.16}] $outer [expr {$tab_y + 0.16}]
        via via3 $outer $tab_y 0.22
        rect metal3 [expr {$outer - 0.12}] [expr {$varactor_y - 0.45}] [expr {$outer + 0.12}] $tab_y

        # Bias resistor from the coupled node to vbias, a chain of segments
        # between the narrow varactor and the axis, its ends at the bottom
        set res_y [expr {[dict get $upper vtune] + 0.55 + [dict get [lindex [drawn var_bias_res] 1] l] / 2.0 + 0.28}]
        set ends_r [resistor_chain var_bias_res $res_x $res_y [expr {-$side * 1.36}]]
        foreach end $ends_r net {sd vbias} {
            lassign $end x y
            via via1 $x $y 0.22
            rect metal2 [expr {$x - 0.12}] [expr {$y - 0.45}] [expr {$x + 0.12}] $y
            via via2 $x [expr {$y - 0.45}] 0.22
            if {$net eq "sd"} {
                rect metal3 [expr {$x - 0.12}] [expr {$y - 0.45}] [expr {$x + 0.12}] [expr {$varactor_y + 0.6}]
            } else {
                riser $x [expr {$y - 0.45}] $upper vbias
            }
        }
    }

    # The varactor rings reach vss through the substrate, which every ring
    # of the core ties to vss.

    # Park resistor right of the row
    set park_x [expr {$right + 3.0}]
    set park [resistor_chain var_park_res $park_x [expr {$row_y - 1.0}] 0.86]
    foreach end $park net {vpark vss} {
        lassign $end x y
        via via1 $x $y 0.22
        rect metal2 [expr {$x - 0.12}] [expr {$y - 0.45}] [expr {$x + 0.12}] $y
        via via2 $x [expr {$y - 0.45}] 0.22
        riser $x [expr {$y - 0.45}] $lower $net
    }

    # Park MIM over the right end of the row, its top plate down through a
    # tab below its plate to the vpark track, its bottom plate to the tn
    # centring MIM's shield on Metal4
    set park_size [dict get [lindex [drawn var_park_mim] 1] w]
    set park_half [expr {$park_size / 2.0 + 0.6}]
    set park_mim_x [expr {46.8 + $park_half}]
    set park_mim_y [expr {$var_bottom - 0.5 + $park_half}]
    place [device var_park_mim] $park_mim_x $park_mim_y
    set tab_x [expr {$park_mim_x + $park_half - 4.0}]
    set tab_y [expr {$var_bottom - 0.5 - 0.61}]
    topvia $tab_x $tab_y
    rect metal6 [expr {$tab_x - 0.82}] $tab_y [expr {$tab_x + 0.82}] [expr {$tab_y + 2.5}]
    rect metal5 [expr {$tab_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$tab_x + 1.3}] [expr {$tab_y + 0.31}]
    via via4 [expr {$tab_x + 0.9}] $tab_y 0.22
    rect metal4 [expr {$tab_x + 0.9}] [expr {$tab_y - 0.16}] [expr {$tab_x + 1.5}] [expr {$tab_y + 0.16}]
    via via3 [expr {$tab_x + 1.5}] $tab_y 0.22
    riser [expr {$tab_x + 1.5}] $tab_y $lower vpark
    # The bottom plate sits on the lower channel's vss track
    set edge [expr {$park_mim_x + $park_half - 0.3}]
    via via4 $edge [dict get $lower vss] 0.22

    # Bias MIM in the right column under the tn centring MIM, its top plate
    # down through a tab at its left end and right to a riser beside the row
    set column 46.8
    set bias_size [dict get [lindex [drawn var_bias_mim] 1] w]
    set bias_x [expr {$column + $bias_size / 2.0 + 0.6}]
    set bias_y [expr {54.9 - $bias_size / 2.0 - 0.6}]
    place [device var_bias_mim] $bias_x $bias_y
    set plate_bottom [expr {$bias_y - $bias_size / 2.0 - 0.6}]
    set tab_x [expr {$column + 2.2}]
    set tab_y [expr {$plate_bottom - 0.61}]
    set rise_x [expr {$right + 1.5}]
    topvia $tab_x $tab_y
    rect metal6 [expr {$tab_x - 0.82}] $tab_y [expr {$tab_x + 0.82}] [expr {$plate_bottom + 1.6}]
    rect metal5 [expr {$tab_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$tab_x + 1.3}] [expr {$tab_y + 0.31}]
    via via4 [expr {$tab_x + 0.9}] $tab_y 0.22
    rect metal4 [expr {$tab_x + 0.9}] [expr {$tab_y - 0.16}] $rise_x [expr {$tab_y + 0.16}]
    via via3 $rise_x $tab_y 0.22
    riser $rise_x $tab_y $upper vbias
    set x [expr {$bias_x + $bias_size / 2.0 + 0.3}]
    set y [expr {$bias_y + $bias_size / 2.0 + 0.3}]
    via via4 [expr {$x - 6.0}] $y 0.22
    rect metal4 [expr {$x - 6.16}] $y [expr {$x - 5.84}] 55.8

    # Supplies to the left rails, from the lower channel
    set y [dict get $lower vdd]
    rect metal4 $::left_vdd_x [expr {$y - 0.15}] $link_end [expr {$y + 0.15}]
    via via3 $::left_vdd_x $y 0.22
    set y [dict get $lower vss]
    rect metal4 [expr {$::left_vss_x + 0.5}] [expr {$y - 0.15}] $link_end [expr {$y + 0.15}]
    via via3 [expr {$::left_vss_x + 0.5}] $y 0.22
    rect metal3 $::left_vss_x [expr {$y - 0.16}] [expr {$::left_vss_x + 0.5}] [expr {$y + 0.16}]
    via via2 $::left_vss_x $y 0.22

    return [list $upper $lower $var_end [dict get $lower vss]]
}

# Second row: line reference, filter bypasses and start timer. The filter
# MIMs sit above its upper channel on the vss track, each over its rhigh
# chain, each top plate tapped on its right edge; taps and chain ends come
# down to their tracks clear of the row's risers. Nets shared with the
# first row rise on Metal3 left of the varactors.
proc draw_filter_row {var_upper} {
    global filter_entries filter_upper_nets filter_lower_nets filter_bottom row_link_x
    set lower [channel $filter_lower_nets [expr {$filter_bottom + $::track_pitch * ([llength $filter_lower_nets] - 1)}]]
    set row_y [expr {[dict get $lower en0] + 4.5}]
    set upper [channel $filter_upper_nets [expr {$row_y + 4.2 + $::track_pitch * ([llength $filter_upper_nets] - 1)}]]
    set ::riser_x {}
    lassign [device_row $filter_entries -62.0 $row_y $upper $lower] left right
    set link_end [link_channels $upper $lower [expr {$left - 0.8}]]

    # Line resistors: three chains like the park resistor, right of the row
    for {set k 0} {$k < 3} {incr k} {
        set chain [resistor_chain var_line_res [expr {$right + 3.0 + 10.0 * $k}] [expr {$row_y - 1.0}] 0.86]
        foreach end $chain net {vline vss} {
            lassign $end x y
            via via1 $x $y 0.22
            rect metal2 [expr {$x - 0.12}] [expr {$y - 0.45}] [expr {$x + 0.12}] $y
            via via2 $x [expr {$y - 0.45}] 0.22
            riser $x [expr {$y - 0.45}] $lower $net
        }
    }
    set row_risers $::riser_x

    # Filter MIMs and their resistor chains over the row, moved right until
    # the taps and chain ends clear the risers
    set size [dict get [lindex [drawn var_filter_mim] 1] w]
    set half [expr {$size / 2.0 + 0.6}]
    set top_y [dict get $upper vss]
    set mim_y [expr {$top_y - 0.5 + $half}]
    set chain_half [expr {[dict get [lindex [drawn var_filter_res] 1] l] / 2.0 + 0.28}]
    set chain_y [expr {$top_y + 2.0 + $chain_half}]
    set chain_width [expr {0.86 * ([pieces var_filter_res] - 1)}]
    set shift 0.0
    for {set tries 0} {$tries < 80} {incr tries} {
        set xs [list [expr {-62.0 + $half + $shift}] [expr {-62.0 + 3.0 * $half + 4.0 + $shift}]]
        set ok 1
        foreach mim_x $xs {
            set x0 [expr {$mim_x - $half + 4.0}]
            foreach x [list [expr {$mim_x + $half + 2.5}] $x0 [expr {$x0 + $chain_width}]] {
                if {![clear_of $x $row_risers 0.7]} { set ok 0 }
            }
        }
        if {$ok} { break }
        set shift [expr {$shift + 0.25}]
    }
    foreach key {var_filter_mim var_sink_mim} res {var_filter_res var_sink_res} nets {{vline vfilt} {nref nsink}} mim_x $xs {
        place [device $key] $mim_x $mim_y
        lassign [top_plate_tap $mim_x $mim_y $size 1] x y
        lassign [stair $x $y 5 3 0.6] x y
        riser $x $y $upper [lindex $nets 1]
        via via4 [expr {$mim_x - $half + 1.0}] $top_y 0.22
        set chain [resistor_chain $res [expr {$mim_x - $half + 4.0}] $chain_y 0.86]
        foreach end $chain net $nets {
            lassign $end x y
            via via1 $x $y 0.22
            rect metal2 [expr {$x - 0.12}] [expr {$y - 0.45}] [expr {$x + 0.12}] $y
            via via2 $x [expr {$y - 0.45}] 0.22
            riser $x [expr {$y - 0.45}] $upper $net
        }
    }

    set track_start [expr {min($link_end - 0.3, $row_link_x - 0.6 * 7)}]
    set track_end [expr {max($right + 36.0, [lindex $xs end] + $half + 4.0)}]
    tracks $upper $track_start $track_end
    tracks $lower $track_start $track_end

    # Links to the first row's upper channel
    set k 0
    foreach net {vdd vss ivar vpark nref vfilt nsink} {
        set x [expr {$row_link_x - 0.6 * $k}]
        set y1 [dict get $var_upper $net]
        set y2 [dict get $lower $net]
        via via3 $x $y1 0.22
        via via3 $x $y2 0.22
        rect metal3 [expr {$x - 0.12}] $y1 [expr {$x + 0.12}] $y2
        incr k
    }
    return [list $upper $lower]
}

# ---- core -------------------------------------------------------------------
# TopMetal2 to TopMetal1 with TopVia2, pads at the TopMetal2 minimum width
proc topvia2 {x y} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6   [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# Centring MIMs: each beside its bottom plate's spine, its top plate across
# the bank on TopMetal2 to the other spine; the two are point-symmetric.
# Each sits over a Metal4 sheet on vss, which keeps the bus spines and the
# line drivers under the tp one from loading tp alone.
proc draw_fixed_mims {} {
    global spine_mid
    foreach side {-1 1} {
        set x [expr {$side * 60.5}]
        set y [expr {$side * 70.0}]
        rect metal4 [expr {$x - 14.5}] [expr {$y - 14.5}] [expr {$x + 14.5}] [expr {$y + 14.5}]
        place [device bank_fix_mim] $x $y
        rect metal5 [expr {$side * 46.0}] [expr {$y - 14.5}] [expr {$side * 47.0}] [expr {$y + 14.5}]
        topvia2 $x $y
        set far [expr {-$side * $spine_mid}]
        rect metal7 $x [expr {$y - 1.0}] $far [expr {$y + 1.0}]
        topvia2 $far $y
        rect via5 [expr {$far - 0.31}] [expr {$y - 0.31}] [expr {$far + 0.31}] [expr {$y + 0.31}]
    }
}

proc draw_core {} {
    global spine_mid left_vdd_x left_vss_x unit_height
    draw_bank_array
    load nowtune_core
    place nowtune_bank_array 0 0
    set en0_gate [draw_bank_drivers]
    draw_fixed_mims
    set pair_bottom [draw_pair]
    lassign [draw_bias $pair_bottom] upper lower track_end ct_y
    set bottom [expr {$ct_y - 3.0}]
    lassign [draw_var] var_upper var_lower var_end top
    lassign [draw_filter_row $var_upper] filter_upper filter_lower

    # Tank spines from the pair to the varactor MIMs
    foreach side {-1 1} {
        rect metal5 [expr {$side * 43.2}] [expr {$pair_bottom - 0.5}] [expr {$side * 46.2}] 90.6
    }

    # Left rails
    rect metal3 [expr {$left_vdd_x - 0.12}] [dict get $upper vdd] [expr {$left_vdd_x + 0.12}] [dict get $var_lower vdd]
    rect metal2 [expr {$left_vss_x - 0.12}] [expr {$ct_y + 0.6}] [expr {$left_vss_x + 0.12}] $top
    # The bank's vss spine joins the vss rail between the two lowest drivers
    set x_v [spine_x vss]
    set y [expr {([lindex $::driver_y 0] + [lindex $::driver_y 1]) / 2.0}]
    rect metal3 $left_vss_x [expr {$y - 0.13}] $x_v [expr {$y + 0.13}]
    via via2 $left_vss_x $y 0.22
    via via2 $x_v $y 0.22

    # Shields under the centring MIMs to vss: the left one down to the vss
    # rail, the right one up to the lowest track of the varactor row
    set y -70.0
    via via3 [expr {$left_vss_x + 0.5}] $y 0.22
    rect metal3 $left_vss_x [expr {$y - 0.16}] [expr {$left_vss_x + 0.5}] [expr {$y + 0.16}]
    via via2 $left_vss_x $y 0.22
    set y [dict get $var_lower vss]
    rect metal4 52.85 84.0 53.15 $y

    # en0 from the bias channel up the left edge to the reference switch,
    # and ivar from the bias row's sink up to the varactor bias, both on
    # Metal5 where they run past the Metal4 tracks.
    set en0_x [expr {$left_vdd_x - 1.0}]
    set y [dict get $lower en0]
    rect metal4 $en0_x [expr {$y - 0.15}] -30.0 [expr {$y + 0.15}]
    lassign $en0_gate gate_x gate_y
    via via4 $en0_x $y 0.22
    rect metal5 [expr {$en0_x - 0.15}] $y [expr {$en0_x + 0.15}] $gate_y
    via via4 $en0_x $gate_y 0.22
    rect metal4 $en0_x [expr {$gate_y - 0.15}] $gate_x [expr {$gate_y + 0.15}]
    set en0_top [dict get $filter_lower en0]
    rect metal5 [expr {$en0_x - 0.15}] $gate_y [expr {$en0_x + 0.15}] $en0_top
    via via4 $en0_x $en0_top 0.22
    set ivar_x [expr {$left_vdd_x - 1.6}]
    set y [dict get $upper ivar]
    set y_var [dict get $var_upper ivar]
    rect metal4 $ivar_x [expr {$y - 0.15}] -30.0 [expr {$y + 0.15}]
    rect metal4 $ivar_x [expr {$y_var - 0.15}] -58.0 [expr {$y_var + 0.15}]
    via via4 $ivar_x $y 0.22
    via via4 $ivar_x $y_var 0.22
    rect metal5 [expr {$ivar_x - 0.15}] $y [expr {$ivar_x + 0.15}] $y_var
    via via3 $gate_x $gate_y 0.22
    rect metal3 [expr {$gate_x - 0.5}] [expr {$gate_y - 0.16}] [expr {$gate_x + 0.12}] [expr {$gate_y + 0.16}]

    return [list $upper $lower $track_end $ct_y $var_upper $var_lower $var_end]
}

# ---- top --------------------------------------------------------------------
lassign [draw_core] upper lower track_end ct_y var_upper var_lower var_end

# Ports
port_label tp    metal5 -44.7 0.0
port_label tn    metal5 44.7 0.0
port_label ct    metal3 0.0 $ct_y 0.3
foreach bit {0 1 2 3 4 5} {
    port_label b$bit metal2 [spine_x b$bit] -80.0 0.24
}
foreach net {ibias ibuf idiv en1 en0} {
    set channel [expr {[dict exists $lower $net] ? $lower : $upper}]
    port_label $net metal4 [expr {$track_end - 0.3}] [dict get $channel $net] 0.3
}
foreach net {vtune mode vpark} {
    set channel [expr {[dict exists $var_lower $net] ? $var_lower : $var_upper}]
    port_label $net metal4 [expr {$var_end - 0.3}] [dict get $channel $net] 0.3
}
port_label vdd   metal3 $left_vdd_x 0.0 0.24
port_label vss   metal2 $left_vss_x 0.0 0.24

select top cell
puts "nowtune_core bounding box (um): [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write nowtune_core.raw.gds
quit -noprompt
