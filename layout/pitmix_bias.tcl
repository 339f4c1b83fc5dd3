source ../../../layout/netlist.tcl
source ../../../layout/draw.tcl
open_block pitmix_bias

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# vertical met2 from y0 to a met3 track at y1
proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    via2 $x $y1
}

# devices, each generated at its own spot because magic refuses a cell placed
# on an exact copy of itself

set staging 200
proc stage {} {
    global staging
    box [um $staging] 0um [um $staging] 0um
    set staging [expr {$staging + 40}]
}

set transistors {XM1R XM1C XMSR XMSC XMSD XMST XMPD XMPM}
foreach name $transistors {
    set model [dict get $devices $name model]
    set fingers [expr {int([value $name nf])}]
    stage
    # a single narrow finger takes its gate contact at the top only, clear of the source via
    set contacts [expr {$fingers == 1 && [value $name w] < 2 ? {botc 0} : {}}]
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w [expr {[value $name w] / $fingers}] l [value $name l] nf $fingers guard 1 {*}$contacts
}
foreach name {XCVG XCVLO} {
    stage
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w [value $name w] l [value $name l]
}

# RF is drawn as two series halves so that it fits under the device row
stage
magic::gencell sky130::sky130_fd_pr__[dict get $devices XRX model] XRX l [value XRX l]
foreach half {XRFA XRFB} {
    stage
    magic::gencell sky130::sky130_fd_pr__[dict get $devices XRF model] $half l [expr {[value XRF l] / 2.0}]
}

# floorplan: one device row with met3 tracks above (gates, drains) and below
# (sources, rings), the resistors under the row, the capacitors to the right

set margin 1.0
set pitch 0.9
set gap 2.2
set above {IREF VLO PD TR TC VDD}
set below {VSS VDD TR TC X VLO IREF VG}

set row_h 0
foreach name $transistors {
    set row_h [expr {max($row_h, [lindex [size $name] 1])}]
}
lassign [size XRFA] res_w res_h
lassign [size XRX] rx_w rx_h

set below_top [expr {$margin + 1.0 + max($res_h, $rx_h) + 1.6 + ([llength $below] - 1) * $pitch}]
set row_y [expr {$below_top + 1.6}]
set above_y0 [expr {$row_y + $row_h + 1.6}]
set height [expr {$above_y0 + ([llength $above] - 1) * $pitch + 1.2 + $margin}]

set k 0
foreach net $below {
    set track_below($net) [expr {$below_top - $k * $pitch}]
    incr k
}
set k 0
foreach net $above {
    set track_above($net) [expr {$above_y0 + $k * $pitch}]
    incr k
}

# device row, M1's replicas at the left edge beside M1
set x [expr {$margin + 1.0}]
foreach name $transistors {
    lassign [size $name] w h
    place $name $x [expr {$row_y + ($row_h - $h) / 2.0}]
    set x [expr {$x + $w + $gap}]
}
set row_end $x

# transistor wiring: gates on met1 joined at the left, drains up and sources
# down on met2 to buses, the guard ring out to the right on met1
proc wire {name} {
    lassign [extent $name] x0 y0 x1 y1
    set diffusion [expr {[string match *pfet* [instance list celldef]] ? "pdiffc" : "ndiffc"}]
    set tap [expr {$diffusion eq "pdiffc" ? "nsubdiffcont" : "psubdiffcont"}]
    set stripes [lsort -real -index 0 [shapes $name $diffusion]]
    set middle [expr {($y0 + $y1) / 2.0}]

    set top {}
    set bottom {}
    foreach item [shapes $name polycont] {
        if {[lindex $item 1] > $middle} {
            lappend top $item
        } else {
            lappend bottom $item
        }
    }
    set bar_x0 [expr {$x0 - 0.7}]
    set bar_x1 [expr {$x0 - 0.2}]
    set bar_y0 $middle
    set bar_y1 $middle

    # a finger with contacts at both ends is strapped at the top only, because a
    # bottom bar would cross the source stripes where their vias are
    set bottom_needed {}
    foreach item $bottom {
        set center [expr {([lindex $item 0] + [lindex $item 2]) / 2.0}]
        set paired 0
        foreach other $top {
            if {abs(([lindex $other 0] + [lindex $other 2]) / 2.0 - $center) < 0.05} {
                set paired 1
            }
        }
        if {!$paired} {
            lappend bottom_needed $item
        }
    }
    foreach item $bottom {
        lassign $item p q r t
        rect metal1 $p [expr {$q - 0.3}] $r $t
    }
    foreach {group side} [list $top 1 $bottom_needed -1] {
        if {$group eq {}} {
            continue
        }
        lassign [bounds $group] a b c d
        set y0b [expr {$b - 0.03}]
        set y1b [expr {$d + 0.03}]
        rect metal1 $bar_x0 $y0b [expr {$c + 0.03}] $y1b
        set bar_y0 [expr {min($bar_y0, $y0b)}]
        set bar_y1 [expr {max($bar_y1, $y1b)}]
    }
    rect metal1 $bar_x0 $bar_y0 $bar_x1 $bar_y1

    set index 0
    set drains {}
    set sources {}
    foreach item $stripes {
        lassign $item a b c d
        set center [expr {($a + $c) / 2.0}]
        set half [expr {($b + $d) / 2.0}]
        rect metal1 [expr {$center - 0.13}] [expr {$b - 0.06}] [expr {$center + 0.13}] [expr {$d + 0.06}]
        # a short stripe takes its via along its whole length
        if {$d - $b > 2.0} {
            set low [expr {$half - 0.2}]
            set high [expr {$half + 0.2}]
        } else {
            set low $d
            set high $b
        }
        if {$index % 2 == 0} {
            rect via1 [expr {$center - 0.13}] $b [expr {$center + 0.13}] $low
            rect metal2 [expr {$center - 0.13}] [expr {$y0 - 0.9}] [expr {$center + 0.13}] [expr {$low + 0.06}]
            lappend sources $center
        } else {
            rect via1 [expr {$center - 0.13}] $high [expr {$center + 0.13}] $d
            rect metal2 [expr {$center - 0.13}] [expr {$high - 0.06}] [expr {$center + 0.13}] [expr {$y1 + 0.9}]
            lappend drains $center
        }
        incr index
    }
    set sources [lsort -real $sources]
    set drains [lsort -real $drains]
    rect metal2 [expr {[lindex $sources 0] - 0.13}] [expr {$y0 - 0.9}] [expr {[lindex $sources end] + 0.13}] [expr {$y0 - 0.4}]
    rect metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$y1 + 0.4}] [expr {[lindex $drains end] + 0.13}] [expr {$y1 + 0.9}]

    set ring [lindex [lsort -real -index 0 [shapes $name $tap]] end]
    lassign $ring a b c d
    rect mcon $a [expr {$b + 0.1}] $c [expr {$d - 0.1}]
    rect metal1 [expr {$a - 0.06}] [expr {$b + 0.04}] [expr {$c + 0.06}] [expr {$d - 0.04}]
    rect metal1 $a [expr {$b + 0.04}] [expr {$x1 + 0.75}] [expr {$b + 0.6}]
    via1 [expr {$x1 + 0.45}] [expr {$b + 0.32}]

    return [dict create gate [list [expr {($bar_x0 + $bar_x1) / 2.0}] $bar_y1] \
        drain [list [expr {([lindex $drains 0] + [lindex $drains end]) / 2.0}] [expr {$y1 + 0.9}]] \
        source [list [expr {([lindex $sources 0] + [lindex $sources end]) / 2.0}] [expr {$y0 - 0.9}]] \
        ring [list [expr {$x1 + 0.45}] [expr {$b + 0.32}]]]
}

# gate, drain, source and ring nets of each transistor, from the netlist
set used_above {}
set used_below {}
foreach name $transistors {
    set terminals [wire $name]
    lassign [dict get $devices $name nodes] drain gate source body

    lassign [dict get $terminals gate] x y
    via1 $x [expr {$y - 0.2}]
    riser $x [expr {$y - 0.2}] $track_above($gate)
    lappend used_above $gate $x

    lassign [dict get $terminals drain] x y
    if {$drain eq $gate} {
        rect metal2 [lindex [dict get $terminals gate] 0] [expr {$y - 0.5}] $x $y
    } else {
        riser $x [expr {$y - 0.5}] $track_above($drain)
        lappend used_above $drain $x
    }

    lassign [dict get $terminals source] x y
    riser $x [expr {$y + 0.5}] $track_below($source)
    lappend used_below $source $x

    lassign [dict get $terminals ring] x y
    riser $x $y $track_below($body)
    lappend used_below $body $x
}

# resistors under the row, pads up to the tracks below
set res_x [expr {$margin + 1.5}]
set res_y [expr {$margin + 1.8}]
place XRFA $res_x $res_y
place XRFB [expr {$res_x + $res_w + 1.5}] $res_y
place XRX [expr {$res_x + 2 * ($res_w + 1.5)}] $res_y

proc pads {name} {
    return [lsort -real -index 1 [shapes $name xpolycontact]]
}

proc pad_to_track {pad track} {
    lassign $pad a b c d
    set x [expr {($a + $c) / 2.0}]
    rect metal1 [expr {$x - 0.2}] [expr {$d - 0.4}] [expr {$x + 0.2}] [expr {$d + 0.3}]
    via1 $x [expr {$d + 0.1}]
    riser $x [expr {$d + 0.1}] $track
    return $x
}

lassign [lindex [pads XRFA] end] a b c d
set top_a $b
lassign [lindex [pads XRFA] 0] a b c d
set bottom_a [list $a $b $c $d]
lassign [lindex [pads XRFB] 0] a b c d
rect metal1 [lindex $bottom_a 0] [expr {$b + 0.05}] $c [expr {$b + 0.45}]

lassign [dict get $devices XRF nodes] rf_first rf_second
lappend used_below $rf_second [pad_to_track [lindex [pads XRFA] end] $track_below($rf_second)]
lappend used_below $rf_first [pad_to_track [lindex [pads XRFB] end] $track_below($rf_first)]

lassign [dict get $devices XRX nodes] rx_first rx_second
if {$rx_first ne "VSS"} {
    error "RX is drawn with its first node on VSS"
}
lappend used_below $rx_second [pad_to_track [lindex [pads XRX] end] $track_below($rx_second)]
lassign [lindex [pads XRX] 0] a b c d
rect metal1 [expr {($a + $c) / 2.0 - 0.3}] 0 [expr {($a + $c) / 2.0 + 0.3}] [expr {$b + 0.3}]

foreach name {XRFA XRFB XRX} {
    lassign [lindex [lsort -real -index 1 [shapes $name psubdiffcont]] 0] a b c d
    rect mcon [expr {$a + 0.1}] $b [expr {$c - 0.1}] $d
    rect metal1 [expr {$a + 0.04}] 0 [expr {$c - 0.04}] [expr {$d + 0.06}]
}

# nets on both sides of the row meet in risers at its right end
set x [expr {$row_end - $gap + 1.6}]
foreach net $below {
    if {[lsearch $above $net] < 0} {
        continue
    }
    set riser_x($net) $x
    rect metal2 [expr {$x - 0.25}] $track_below($net) [expr {$x + 0.25}] $track_above($net)
    via2 $x $track_below($net)
    via2 $x $track_above($net)
    lappend used_above $net $x
    lappend used_below $net $x
    set x [expr {$x + 0.9}]
}
set tracks_end [expr {$x + 0.5}]

# capacitors to the right, bottom plates down to VSS, top plates by met4 from their tracks
set cap_x [expr {$tracks_end + 3.2}]
foreach name {XCVG XCVLO} {
    place $name $cap_x [expr {$margin + 1.0}]
    set cap_x [expr {$cap_x + [lindex [size $name] 0] + 3.0}]
}
set width [expr {$cap_x - 2.0 + $margin + 1.0}]

# the left capacitor takes the lower jumper and the outer riser, so that the two never cross
set jumper [dict create XCVG [list [expr {$tracks_end + 0.8}] [expr {$height - $margin - 3.2}]] \
    XCVLO [list [expr {$tracks_end - 0.4}] [expr {$height - $margin - 1.8}]]]
foreach name {XCVG XCVLO} {
    lassign [dict get $devices $name nodes] top_plate bottom_plate
    lassign [bounds [shapes $name metal3]] a b c d
    set center [expr {($a + $c) / 2.0}]
    rect metal3 [expr {$center - 1.0}] 0.2 [expr {$center + 1.0}] $b
    rect via2 [expr {$center - 0.8}] 0.35 [expr {$center + 0.8}] 0.65
    rect metal2 [expr {$center - 1.0}] 0.2 [expr {$center + 1.0}] 0.8
    rect via1 [expr {$center - 0.8}] 0.35 [expr {$center + 0.8}] 0.65

    lassign [bounds [shapes $name mimcapcontact]] p q r s
    lassign [dict get $jumper $name] jx jy
    set track $track_below($top_plate)
    via3 $jx $track
    rect metal4 [expr {$jx - 0.3}] [expr {$track - 0.3}] [expr {$jx + 0.3}] $jy
    rect metal4 [expr {$jx - 0.3}] [expr {$jy - 0.6}] [expr {($p + $r) / 2.0 + 0.6}] $jy
    rect metal4 [expr {($p + $r) / 2.0 - 0.6}] [expr {$s - 0.5}] [expr {($p + $r) / 2.0 + 0.6}] $jy
    lappend used_below $top_plate $jx
}

# met3 tracks, each from its first to its last tap
foreach {side list} [list above $used_above below $used_below] {
    foreach net [set $side] {
        set xs {}
        foreach {n x} $list {
            if {$n eq $net} {
                lappend xs $x
            }
        }
        if {[llength $xs] == 0} {
            continue
        }
        set y [set track_${side}($net)]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    }
}

# supplies
rect metal1 0 0 $width $margin
pin VSS metal1 0 0 $width $margin
rect metal1 0 [expr {$height - $margin}] $width $height
pin VDD metal1 0 [expr {$height - $margin}] $width $height
set x $riser_x(VDD)
rect metal2 [expr {$x - 0.25}] $track_above(VDD) [expr {$x + 0.25}] [expr {$height - 0.5}]
via1 $x [expr {$height - 0.5}]

riser 1.5 0.5 $track_below(VSS)
via1 1.5 0.5
rect metal3 1.25 [expr {$track_below(VSS) - 0.25}] 3.0 [expr {$track_below(VSS) + 0.25}]

# ports
set x $riser_x(VLO)
rect metal2 [expr {$x - 0.25}] $track_above(VLO) [expr {$x + 0.25}] $height
pin VLO metal2 [expr {$x - 0.25}] [expr {$height - $margin}] [expr {$x + 0.25}] $height

set x [expr {$res_x + 3 * ($res_w + 1.5) + 0.5}]
riser $x 0 $track_below(IREF)
rect metal3 [expr {$x - 0.25}] [expr {$track_below(IREF) - 0.25}] $riser_x(IREF) [expr {$track_below(IREF) + 0.25}]
pin IREF metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $margin

set y $track_below(VG)
via2 0.6 $y
rect metal2 0 [expr {$y - 0.25}] 0.85 [expr {$y + 0.25}]
rect metal3 0.35 [expr {$y - 0.25}] [expr {$res_x + 2 * $res_w + 2.0}] [expr {$y + 0.25}]
pin VG metal2 0 [expr {$y - 0.25}] $margin [expr {$y + 0.25}]

finish pitmix_bias
quit -noprompt
