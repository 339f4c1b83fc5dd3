source ../../../layout/netlist.tcl
set devices [netlist_devices ../../xschem/pitmix_load.spice]

# clear the output folder first, because load would read a stale pitmix_load.mag and its device cells
foreach file [glob -nocomplain *.mag pitmix_load.gds] {
    file delete $file
}
load pitmix_load -silent
cellname delete (UNNAMED)

# drawing helpers, in um about the block's centre line
set x0 0.0

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2) + $::x0}]]
    set xb [grid [expr {max($x1, $x2) + $::x0}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# p-tap ring whose contact centre line is the given rectangle
proc tap_ring {x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2) + $::x0}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2) + $::x0}]]um [grid [expr {max($y1, $y2)}]]um
    sky130::subconn_guard_draw
}

# each new cell is staged apart, because magic refuses a cell placed on an exact copy of itself
set staging 0
proc make {name device args} {
    box [expr {1000 + 100 * $::staging}]um -1000um [expr {1000 + 100 * $::staging}]um -1000um
    incr ::staging
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] xa ya xb yb
    return [list [expr {($xb - $xa) / 400.0}] [expr {($yb - $ya) / 400.0}]]
}

# centre an instance on x y, with its half sizes from make
proc place {name size x y} {
    lassign $size hw hh
    select cell $name
    move to [grid [expr {$x - $hw + $::x0}]]um [grid [expr {$y - $hh}]]um
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc param {name key} {
    return [device_param $::devices $name $key]
}

# netlist reading
set bits 0
while {[dict exists $devices XMS$bits]} {
    incr bits
}

proc node_other {nodes node} {
    foreach other [lrange $nodes 0 1] {
        if {$other ne $node} {
            return $other
        }
    }
}

# trim units per side, outermost first, each with the nodes of its top and bottom ends
foreach side {P N} {
    set units($side) {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set direct {}
        set chain_if {}
        set chain_seg {}
        foreach name [lsort -dictionary [dict keys $devices XRU${bit}_*]] {
            set nodes [lrange [dict get $devices $name nodes] 0 1]
            if {"IF_$side" in $nodes && "SEG_$side$bit" in $nodes} {
                lappend direct [list $name IF_$side SEG_$side$bit]
            } elseif {"IF_$side" in $nodes} {
                lappend chain_if [list $name [node_other $nodes IF_$side] IF_$side]
            } elseif {"SEG_$side$bit" in $nodes} {
                lappend chain_seg [list $name [node_other $nodes SEG_$side$bit] SEG_$side$bit]
            }
        }
        if {[llength $chain_if] != [llength $chain_seg] || [llength $chain_if] > 1} {
            error "bit $bit side $side: only one series pair of trim units can be drawn"
        }
        if {[llength $chain_if] && $bit != 0} {
            error "bit $bit side $side: a series pair is only drawn for the outermost bit"
        }
        lappend units($side) {*}$chain_if {*}$chain_seg {*}$direct
    }
}

# device cells
set res_space 0.48
set end_length 2.16
set ring_gap 0.6

foreach side {P N} {
    set outer [lindex $units($side) 0 0]
    set inner [lindex $units($side) end 0]
    set row($side) [list [list D${side}0 [param $outer l] VSS VSS]]
    foreach unit $units($side) {
        lassign $unit name top bottom
        lappend row($side) [list [string range $name 1 end] [param $name l] $top $bottom]
    }
    lappend row($side) [list D${side}1 [param $inner l] VSS VSS]
    foreach entry $row($side) {
        lassign $entry name length
        set size($name) [make $name res_high_po_1p41 l $length guard 0]
    }
}
set unit_w [lindex $size([lindex $row(P) 0 0]) 0]
set unit_pitch [expr {2 * $unit_w + $res_space}]

set load_row [list [list DL0 [param XRLP l] VSS VSS [param XRLP w]] \
    [list RLP [param XRLP l] VDD IF_P [param XRLP w]] [list RLN [param XRLN l] VDD IF_N [param XRLN w]] \
    [list DL1 [param XRLN l] VSS VSS [param XRLN w]]]
foreach entry $load_row {
    lassign $entry name length top_node bottom_node width
    set size($name) [make $name res_generic_nd w $width l $length guard 0]
}

# end contact rows of the n-diffusion generator, from the cell edge
set load_head 0.46
set load_pitch [expr {2 * [lindex $size(RLP) 0] + $res_space}]

# RCP and RCN are drawn as two series halves, so that they fit the height of the trim rows
foreach side {P N} {
    set size(RC$side) [make RC$side res_high_po_0p35 l [expr {[param XRC$side l] / 2.0}] nx 2 guard 0]
}

foreach side {P N} {
    set size(C$side) [make C$side cap_mim_m3_1 w [param XC$side w] l [param XC$side l]]
}

for {set bit 0} {$bit < $bits} {incr bit} {
    set nf [param XMS$bit nf]
    set size(MS$bit) [make MS$bit nfet_01v8 w [expr {double([param XMS$bit w]) / $nf}] \
        l [param XMS$bit l] nf $nf guard 1]
    foreach stage {A B} {
        set size(MP$stage$bit) [make MP$stage$bit pfet_01v8 w [param XMP$stage$bit w] \
            l [param XMP$stage$bit l] nf 1 guard 1]
        set size(MN$stage$bit) [make MN$stage$bit nfet_01v8 w [param XMN$stage$bit w] \
            l [param XMN$stage$bit l] nf 1 guard 1]
    }
}

# generator offsets: ring edge inside a MOS cell, contact strip inside the ring
set well_edge 0.18
set strip_edge 0.835

# vertical plan
set strap 2.0
set vcm_bottom 2.4
set vcm_top 2.8
set track_base 3.3
set track_pitch 0.7
set track_top [expr {$track_base + ($bits - 1) * $track_pitch + 0.35}]
set trim_ring_bottom [expr {$track_top + 0.7}]

set trim_h 0.0
foreach side {P N} {
    foreach entry $row($side) {
        set trim_h [expr {max($trim_h, 2 * [lindex $size([lindex $entry 0]) 1])}]
    }
}
set rc_h [expr {max(2 * [lindex $size(RCP) 1], 2 * [lindex $size(RCN) 1])}]

# switch stack, bit 0 at the bottom; higher bits take the outer risers, so every riser clears the bars below it
set inv_hw 0.0
set inv_hh_p 0.0
set inv_hh_n 0.0
for {set bit 0} {$bit < $bits} {incr bit} {
    foreach stage {A B} {
        set inv_hw [expr {max($inv_hw, [lindex $size(MP$stage$bit) 0], [lindex $size(MN$stage$bit) 0])}]
        set inv_hh_p [expr {max($inv_hh_p, [lindex $size(MP$stage$bit) 1])}]
        set inv_hh_n [expr {max($inv_hh_n, [lindex $size(MN$stage$bit) 1])}]
    }
}
set inverter_d [expr {$inv_hh_n + $inv_hh_p + 0.1}]
set inverter_pitch [expr {$inverter_d + $inv_hh_n + $inv_hh_p + 0.8}]
set top_bit [expr {$bits - 1}]
set offset(0) 0.0
for {set bit 1} {$bit < $bits} {incr bit} {
    set below [expr {[lindex $size(MS[expr {$bit - 1}]) 1] - $well_edge}]
    set above [expr {[lindex $size(MS$bit) 1] - $well_edge}]
    set offset($bit) [grid [expr {$offset([expr {$bit - 1}]) + max($below + $above + 0.5, $inverter_pitch)}]]
}
set stack_span $offset($top_bit)

# the gate lines run right over the N rows, clear of their end pads;
# the stack slides within the deep n-well limits until every line is clear, else the rows grow taller
set units_top [expr {$trim_ring_bottom + $ring_gap + max($trim_h, $rc_h)}]
set dnw_margin [expr {0.5 + 1.03 + 0.4}]
set stack_y0 ""
for {set attempt 0} {$stack_y0 eq "" && $attempt < 100} {incr attempt} {
    set gap_y [expr {$units_top + $ring_gap}]
    set blocked [list [list -1e9 [expr {$track_top + 0.5}]] [list [expr {$units_top - $end_length - 0.5}] 1e9]]
    foreach entry $row(N) {
        set bottom [expr {$units_top - 2 * [lindex $size([lindex $entry 0]) 1]}]
        lappend blocked [list [expr {$bottom - 0.5}] [expr {$bottom + $end_length + 0.5}]]
    }
    set bottom [expr {$units_top - 2 * [lindex $size(RCN) 1]}]
    lappend blocked [list [expr {$bottom - 0.5}] [expr {$bottom + $end_length + 0.5}]]
    set first [expr {$vcm_top + 0.5 + $dnw_margin + [lindex $size(MS0) 1]}]
    set last [expr {$gap_y - 0.5 - $dnw_margin - [lindex $size(MS$top_bit) 1] - $stack_span}]
    set centre [expr {($first + $last) / 2.0}]
    for {set y [grid $first]} {$y <= $last} {set y [expr {$y + 0.05}]} {
        set clear 1
        for {set bit 0} {$bit < $bits} {incr bit} {
            foreach interval $blocked {
                lassign $interval lower upper
                if {$y + $offset($bit) > $lower && $y + $offset($bit) < $upper} {
                    set clear 0
                }
            }
        }
        if {$clear && ($stack_y0 eq "" || abs($y - $centre) < abs($stack_y0 - $centre))} {
            set stack_y0 $y
        }
    }
    set units_top [expr {$units_top + 1.0}]
}
if {$stack_y0 eq ""} {
    error "no room for the switch gate lines across the N trim and RC rows"
}
set units_top [expr {$units_top - 1.0}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set y_bit($bit) [grid [expr {$stack_y0 + $offset($bit)}]]
}

# horizontal plan, from the centre line outwards
set connector 0.3
set stack_hw 0.0
for {set bit 0} {$bit < $bits} {incr bit} {
    set stack_hw [expr {max($stack_hw, [lindex $size(MS$bit) 0])}]
}
set dnw_hw [expr {$stack_hw + $connector + 0.3 + 0.5 + 1.03}]
set dnw_bottom [expr {$y_bit(0) - [lindex $size(MS0) 1] - 0.5 - 1.03}]
set dnw_top [expr {$y_bit($top_bit) + [lindex $size(MS$top_bit) 1] + 0.5 + 1.03}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set riser($bit) [expr {$dnw_hw + 0.4 + 0.6 + $bit * 0.8}]
}
set load_w [expr {[llength $load_row] * $load_pitch - $res_space}]
set load_hw [expr {$load_w / 2.0 + $ring_gap}]

# the trim rows stay clear of the load row above them, whose ring shares their top edge
set trim_inner [expr {max($riser($top_bit) + 0.2 + 0.6, $load_hw + 1.5)}]
set trim_count [llength $row(P)]
set trim_outer [expr {$trim_inner + 2 * $ring_gap + $trim_count * $unit_pitch - $res_space}]
set trunk_w 2.0
set trunk_c [expr {$trim_outer + 0.7 + $trunk_w / 2.0}]
set rc_inner [expr {$trunk_c + $trunk_w / 2.0 + 0.7}]
set rc_w [expr {2 * [lindex $size(RCP) 0]}]
set rc_outer [expr {$rc_inner + 2 * $ring_gap + $rc_w}]
set cap_x [expr {$load_hw + 1.5 + 2 * max([lindex $size(CP) 0], [lindex $size(CN) 0])}]
set vss_spine [expr {max($rc_outer, $cap_x) + 0.85}]
set vdd_spine [expr {$vss_spine + 1.0}]
set column_b [expr {$vdd_spine + 0.25 + 0.4 + 0.45 + $inv_hw}]
set column_a [expr {$column_b + 2 * $inv_hw + 0.9}]
set half_width [expr {$column_a + $inv_hw + 1.5}]

set cap_bottom [expr {$gap_y + 2.6}]
set cap_top [expr {$cap_bottom + 2 * max([lindex $size(CP) 1], [lindex $size(CN) 1])}]
set load_units_top [expr {$gap_y + $ring_gap}]
foreach entry $load_row {
    set load_units_top [expr {max($load_units_top, $gap_y + $ring_gap + 2 * [lindex $size([lindex $entry 0]) 1])}]
}
set height [expr {max($cap_top, $load_units_top + $ring_gap) + 2.5}]
set half_width [expr {max($half_width, $cap_x + 1.5, $vss_spine + 1.5)}]
set x0 $half_width

# power straps
rect m1 -$half_width 0 $half_width $strap
rect m1 -$half_width [expr {$height - $strap}] $half_width $height

# trim rows, P mirrored to N about the centre line
foreach side {P N} {
    set mirror [expr {$side eq "P" ? -1 : 1}]
    set bottom_min $units_top
    for {set index 0} {$index < $trim_count} {incr index} {
        lassign [lindex $row($side) $index] name length top_node bottom_node
        set x [expr {$mirror * ($trim_inner + $ring_gap + $unit_w + ($trim_count - 1 - $index) * $unit_pitch)}]
        set hh [lindex $size($name) 1]
        place $name $size($name) $x [expr {$units_top - $hh}]
        set unit_x($name) $x
        set unit_bottom($name) [expr {$units_top - 2 * $hh}]
        set bottom_min [expr {min($bottom_min, $unit_bottom($name))}]
    }
    tap_ring [expr {$mirror * $trim_inner}] [expr {$bottom_min - $ring_gap}] \
        [expr {$mirror * $trim_outer}] $gap_y

    # unit ends
    set top_pad [expr {$units_top - 0.3}]
    set if_top {}
    set previous ""
    for {set index 0} {$index < $trim_count} {incr index} {
        lassign [lindex $row($side) $index] name length top_node bottom_node
        set x $unit_x($name)
        set bottom_pad [expr {$unit_bottom($name) + 0.3}]
        if {$top_node eq "VSS"} {
            rect li [expr {$x - 0.3}] [expr {$units_top - 0.3}] [expr {$x + 0.3}] [expr {$gap_y + 0.085}]
            rect li [expr {$x - 0.3}] [expr {$unit_bottom($name) + 0.3}] [expr {$x + 0.3}] [expr {$bottom_min - $ring_gap - 0.085}]
            set previous ""
            continue
        }
        if {$top_node eq $previous} {
            rect m1 [expr {$x + $mirror * $unit_pitch}] [expr {$units_top - 2.1}] $x [expr {$units_top - 0.03}]
        }
        set previous $top_node
        if {$top_node eq "IF_$side"} {
            via1 $x [expr {$top_pad - 0.3}]
            lappend if_top $x
        }
        if {$bottom_node eq "IF_$side"} {
            via1 $x [expr {$bottom_pad + 1.5}]
            rect m2 [expr {$mirror * $trunk_c}] [expr {$bottom_pad + 1.3}] $x [expr {$bottom_pad + 1.7}]
        } else {
            set bit [string index $bottom_node end]
            set y_track [expr {$track_base + $bit * $track_pitch + 0.175}]
            via1 $x $bottom_pad
            rect m2 [expr {$x - 0.2}] $y_track [expr {$x + 0.2}] $bottom_pad
            via1 $x $y_track
            lappend stubs($side$bit) $x
        }
    }
    set if_inner [lindex [lsort -real -increasing [lmap x $if_top {expr {abs($x)}}]] 0]
    rect m2 [expr {$mirror * $trunk_c}] [expr {$top_pad - 0.5}] [expr {$mirror * $if_inner}] [expr {$top_pad - 0.1}]

    # bit tracks
    for {set bit 0} {$bit < $bits} {incr bit} {
        set y_track [expr {$track_base + $bit * $track_pitch}]
        set far [lindex [lsort -real -increasing [lmap x $stubs($side$bit) {expr {abs($x)}}]] end]
        rect m1 [expr {$mirror * ($riser($bit) - 0.2)}] $y_track [expr {$mirror * ($far + 0.16)}] [expr {$y_track + 0.35}]
    }

    # common-mode halves: inner half to IF, outer half to VCM
    lassign $size(RC$side) rc_hw rc_hh
    set x [expr {$mirror * ($rc_inner + $ring_gap + $rc_hw)}]
    place RC$side $size(RC$side) $x [expr {$units_top - $rc_hh}]
    set rc_bottom [expr {$units_top - 2 * $rc_hh}]
    tap_ring [expr {$mirror * $rc_inner}] [expr {$rc_bottom - $ring_gap}] [expr {$mirror * $rc_outer}] $gap_y
    set half_pitch [expr {$rc_hw / 2.0 + $res_space / 4.0}]
    set x_in [expr {$x - $mirror * $half_pitch}]
    set x_out [expr {$x + $mirror * $half_pitch}]
    rect m1 [expr {$x - $half_pitch - 0.125}] [expr {$units_top - 2.1}] [expr {$x + $half_pitch + 0.125}] [expr {$units_top - 0.03}]
    via1 $x_in [expr {$rc_bottom + 0.6}]
    rect m2 $x_in [expr {$rc_bottom + 0.4}] [expr {$mirror * $trunk_c}] [expr {$rc_bottom + 0.8}]
    via1 $x_out [expr {$rc_bottom + 1.2}]
    rect m2 [expr {$x_out - 0.2}] [expr {$vcm_bottom + 0.2}] [expr {$x_out + 0.2}] [expr {$rc_bottom + 1.2}]
    via1 $x_out [expr {$vcm_bottom + 0.2}]

    # IF trunk and port stub
    rect m2 [expr {$mirror * ($trunk_c - $trunk_w / 2.0)}] 0 [expr {$mirror * ($trunk_c + $trunk_w / 2.0)}] [expr {$cap_bottom - 0.3}]
}

# gap line ties every resistor ring to VSS
rect m1 -[expr {$vss_spine + 0.25}] [expr {$gap_y - 0.2}] [expr {$vss_spine + 0.25}] [expr {$gap_y + 0.2}]
foreach side {P N} {
    set mirror [expr {$side eq "P" ? -1 : 1}]
    for {set x [expr {$trim_inner + 0.6}]} {$x < $trim_outer - 0.5} {set x [expr {$x + 1.0}]} {
        mcon [expr {$mirror * $x}] $gap_y
    }
    mcon [expr {$mirror * ($rc_inner + $rc_outer) / 2.0}] $gap_y
    via1 [expr {$mirror * $vss_spine}] $gap_y
}

# VCM line
rect m1 -$rc_outer $vcm_bottom $rc_outer $vcm_top

# load resistors with a dummy at each end
set index 0
foreach entry $load_row {
    lassign $entry name length top_node bottom_node
    lassign $size($name) hw hh
    set x [expr {-$load_w / 2.0 + $hw + $index * $load_pitch}]
    set top $load_units_top
    place $name $size($name) $x [expr {$top - $hh}]
    set bottom [expr {$top - 2 * $hh}]
    if {$top_node eq "VSS"} {
        rect li [expr {$x - 0.5}] [expr {$top - 0.3}] [expr {$x + 0.5}] [expr {$load_units_top + $ring_gap + 0.085}]
        rect li [expr {$x - 0.5}] [expr {$bottom + 0.3}] [expr {$x + 0.5}] [expr {$gap_y - 0.085}]
    } else {
        rect m1 [expr {$x - $hw + 0.04}] [expr {$top - $load_head}] [expr {$x + $hw - 0.04}] [expr {$height - 1.0}]
        set mirror [expr {$bottom_node eq "IF_P" ? -1 : 1}]
        set x_via [expr {$x + 0.5 * $mirror}]
        via1 $x_via [expr {$bottom + $load_head / 2.0}]
        rect m2 [expr {$x_via - 0.2}] [expr {$bottom + 0.1}] [expr {$x_via + 0.2}] [expr {$gap_y + 1.4}]
        rect m2 $x_via [expr {$gap_y + 1.0}] [expr {$mirror * $trunk_c}] [expr {$gap_y + 1.4}]
    }
    incr index
}
tap_ring [expr {-$load_hw}] $gap_y $load_hw [expr {$load_units_top + $ring_gap}]
for {set x [expr {-$load_hw + 0.6}]} {$x < $load_hw - 0.5} {set x [expr {$x + 1.0}]} {
    mcon $x $gap_y
}

# filter capacitors, N mirrored to P
foreach side {P N} {
    set mirror [expr {$side eq "P" ? -1 : 1}]
    lassign $size(C$side) hw hh
    if {$side eq "N"} {
        select cell C$side
        sideways
    }
    set x [expr {$mirror * ($cap_x - $hw)}]
    set y [expr {$cap_bottom + $hh}]
    place C$side $size(C$side) $x $y

    # bottom plate to the VSS spine
    rect m3 [expr {$mirror * ($cap_x - 0.5)}] [expr {$y - 0.5}] [expr {$mirror * ($vss_spine + 0.25)}] [expr {$y + 0.5}]
    via2 [expr {$mirror * $vss_spine}] $y

    # top plate down to the IF trunk
    set x_exit [expr {$mirror * ($cap_x - 1.0)}]
    set y_via [expr {$cap_bottom - 1.75}]
    rect m4 [expr {$x_exit - 0.3}] [expr {$y_via - 0.3}] [expr {$x_exit + 0.3}] [expr {$cap_bottom + 1.0}]
    via3 $x_exit $y_via
    via2 $x_exit $y_via
    rect m2 $x_exit [expr {$y_via - 0.3}] [expr {$mirror * $trunk_c}] [expr {$y_via + 0.3}]
}

# VSS spines
foreach mirror {-1 1} {
    set x [expr {$mirror * $vss_spine}]
    rect m2 [expr {$x - 0.25}] 1.3 [expr {$x + 0.25}] [expr {$cap_bottom + max([lindex $size(CP) 1], [lindex $size(CN) 1]) + 0.5}]
    via1 $x 1.5
}

# switch stack in deep n-well, rings and body on VCM
box [grid [expr {$x0 - $dnw_hw}]]um [grid $dnw_bottom]um [grid [expr {$x0 + $dnw_hw}]]um [grid $dnw_top]um
sky130::deep_nwell_draw

for {set bit 0} {$bit < $bits} {incr bit} {
    lassign $size(MS$bit) hw hh
    set y $y_bit($bit)
    place MS$bit $size(MS$bit) 0 $y
    set nf [param XMS$bit nf]
    set w [expr {double([param XMS$bit w]) / $nf}]
    set first [expr {-$hw + $strip_edge}]
    set strip_pitch [expr {2 * ($hw - $strip_edge) / $nf}]
    set y_bar [expr {max($w / 4.0, 0.23)}]
    if {$y_bar > $w / 2.0 - 0.14} {
        error "MS$bit: fingers narrower than 0.74 um leave no room for the source and drain bars"
    }

    # gate bars on both rows of poly contacts, joined outside the ring
    set gate_lo [expr {$w / 2.0 + 0.16}]
    set gate_hi [expr {$w / 2.0 + 0.39}]
    foreach sign {-1 1} {
        rect m1 [expr {-$hw - $connector - 0.3}] [expr {$y + $sign * $gate_lo}] \
            [expr {$hw + $connector + 0.3}] [expr {$y + $sign * $gate_hi}]
        rect m1 [expr {$sign * ($hw + $connector)}] [expr {$y - $gate_hi}] \
            [expr {$sign * ($hw + $connector + 0.3)}] [expr {$y + $gate_hi}]
    }

    # source and drain bars
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$first + $strip * $strip_pitch}]
        if {$strip % 2 == 0} {
            via1 $x [expr {$y + $y_bar}]
        } else {
            via1 $x [expr {$y - $y_bar}]
        }
    }
    rect m2 [expr {-$riser($bit) - 0.2}] [expr {$y + $y_bar - 0.15}] [expr {$first + $nf * $strip_pitch + 0.16}] [expr {$y + $y_bar + 0.15}]
    rect m2 [expr {$first - 0.16}] [expr {$y - $y_bar - 0.15}] [expr {$riser($bit) + 0.2}] [expr {$y - $y_bar + 0.15}]

    # risers down to the bit tracks
    set y_track [expr {$track_base + $bit * $track_pitch + 0.175}]
    foreach {mirror y_end} [list -1 [expr {$y + $y_bar}] 1 [expr {$y - $y_bar}]] {
        rect m2 [expr {$mirror * $riser($bit) - 0.2}] $y_track [expr {$mirror * $riser($bit) + 0.2}] [expr {$y_end + 0.2}]
        via1 [expr {$mirror * $riser($bit)}] $y_track
    }

    # ring bridges up the stack
    if {$bit > 0} {
        set below [expr {$y_bit([expr {$bit - 1}]) + [lindex $size(MS[expr {$bit - 1}]) 1] - $well_edge - 0.17}]
        rect li -0.3 $below 0.3 [expr {$y - $hh + $well_edge + 0.17}]
    }
}

# VCM into the bottom ring
set ring_low [expr {$y_bit(0) - [lindex $size(MS0) 1] + $well_edge + 0.085}]
foreach x {-0.6 0 0.6} {
    mcon $x $ring_low
}
rect m1 -0.8 $vcm_bottom 0.8 [expr {$ring_low + 0.145}]

# deep n-well ring to VDD down the centre line
set ring_top [expr {$dnw_top + 0.03}]
foreach x {-0.6 0 0.6} {
    mcon $x $ring_top
}
rect m1 -0.8 [expr {$ring_top - 0.145}] 0.8 [expr {$ring_top + 0.145}]
via1 0 $ring_top
rect m2 -0.25 $ring_top 0.25 [expr {$height - 1.3}]
via1 0 [expr {$height - 1.5}]

# trim inverters, one row per bit at its switch
rect m2 [expr {$vdd_spine - 0.25}] [expr {$y_bit(0) - $inverter_d}] [expr {$vdd_spine + 0.25}] [expr {$height - 1.3}]
via1 $vdd_spine [expr {$height - 1.5}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set y $y_bit($bit)
    set y_n [grid [expr {$y - $inverter_d / 2.0}]]
    set y_p [expr {$y_n + [grid $inverter_d]}]

    # supply rails along the tallest rings
    set rail_p [expr {$y_p + $inv_hh_p - $well_edge - 0.085}]
    set rail_n [expr {$y_n - $inv_hh_n + $well_edge + 0.085}]
    rect m1 [expr {$vdd_spine - 0.25}] [expr {$rail_p - 0.115}] [expr {$column_a + $inv_hw}] [expr {$rail_p + 0.3}]
    rect m1 [expr {$vss_spine - 0.25}] [expr {$rail_n - 0.3}] [expr {$column_a + $inv_hw}] [expr {$rail_n + 0.115}]
    via1 $vdd_spine [expr {$rail_p + 0.1}]
    via1 $vss_spine [expr {$rail_n - 0.1}]
    rect nwell [expr {$column_b - $inv_hw}] [expr {$y_p - $inv_hh_p}] [expr {$column_a + $inv_hw}] [expr {$y_p + $inv_hh_p}]

    foreach stage {B A} x [list $column_b $column_a] {
        place MP$stage$bit $size(MP$stage$bit) $x $y_p
        place MN$stage$bit $size(MN$stage$bit) $x $y_n
        foreach device [list MP$stage$bit MN$stage$bit] y_device [list $y_p $y_n] sign {1 -1} rail [list $rail_p $rail_n] {
            lassign $size($device) hw hh
            set strip [expr {$hw - $strip_edge}]

            # source to ring, ring to rail
            rect li [expr {$x + $strip - 0.085}] [expr {$y_device - 0.085}] [expr {$x + $hw - $well_edge}] [expr {$y_device + 0.085}]
            set ring_y [expr {$y_device + $sign * ($hh - $well_edge - 0.085)}]
            foreach dx {-0.45 0 0.45} {
                mcon [expr {$x + $dx}] $ring_y
            }
            rect m1 [expr {$x - 0.6}] [expr {$ring_y - $sign * 0.145}] [expr {$x + 0.6}] $rail

            # drain out to the left
            rect m1 [expr {$x - $inv_hw - 0.45}] [expr {$y_device - 0.115}] [expr {$x - $strip + 0.115}] [expr {$y_device + 0.115}]
        }
        rect m1 [expr {$x - $inv_hw - 0.45}] $y_n [expr {$x - $inv_hw - 0.15}] $y_p

        # gate between the two poly contacts
        set p_gate [expr {$y_p - [param XMP$stage$bit w] / 2.0 - 0.32}]
        set n_gate [expr {$y_n + [param XMN$stage$bit w] / 2.0 + 0.275}]
        rect m1 [expr {$x - 0.145}] [expr {$n_gate - 0.115}] [expr {$x + 0.145}] [expr {$p_gate + 0.115}]

        # the outer poly contacts stay unused, widened to the minimum metal area
        set p_top [expr {$y_p + [param XMP$stage$bit w] / 2.0 + 0.32}]
        set n_bottom [expr {$y_n - [param XMN$stage$bit w] / 2.0 - 0.275}]
        rect m1 [expr {$x - 0.3}] [expr {$p_top - 0.115}] [expr {$x + 0.3}] [expr {$p_top + 0.115}]
        rect m1 [expr {$x - 0.3}] [expr {$n_bottom - 0.115}] [expr {$x + 0.3}] [expr {$n_bottom + 0.115}]
    }

    # TRIMB from the first inverter to the second one's gate
    rect m1 $column_b [expr {$y - 0.15}] [expr {$column_a - $inv_hw - 0.3}] [expr {$y + 0.15}]

    # GATE back to the switch
    set switch_edge [expr {[lindex $size(MS$bit) 0] + $connector}]
    rect m1 $switch_edge [expr {$y - 0.15}] [expr {$column_b - $inv_hw - 0.3}] [expr {$y + 0.15}]

    # TRIM input
    via1 $column_a $y
    rect m2 $column_a [expr {$y - 0.25}] [expr {$half_width - 0.5}] [expr {$y + 0.25}]
}

# ports
foreach side {P N} {
    set mirror [expr {$side eq "P" ? -1 : 1}]
    port_label IF_$side m2 [expr {$mirror * ($trunk_c - $trunk_w / 2.0)}] 0 [expr {$mirror * ($trunk_c + $trunk_w / 2.0)}] 1.0
}
for {set bit 0} {$bit < $bits} {incr bit} {
    port_label TRIM$bit m2 [expr {$half_width - 0.5}] [expr {$y_bit($bit) - 0.25}] $half_width [expr {$y_bit($bit) + 0.25}]
}
port_label VDD m1 -$half_width [expr {$height - $strap}] $half_width $height
port_label VSS m1 -$half_width 0 $half_width $strap

select top cell
puts [format "pitmix_load: %.2f x %.2f um" [expr {2 * $half_width}] $height]
gds write pitmix_load.gds
writeall force
quit -noprompt
