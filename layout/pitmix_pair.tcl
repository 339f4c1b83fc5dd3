source ../../../layout/netlist.tcl
set devices [netlist_devices ../../xschem/pitmix_pair.spice]

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# instance with its lower-left corner at x y
proc place {cell name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell
    identify $name
    select clear
}

# generate a device once and return its cell with width and height in um
proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    select cell scratch
    lassign [box values] x0 y0 x1 y1
    set cell [instance list celldef scratch]
    delete
    select clear
    return [list $cell [magic::i2u [expr {$x1 - $x0}]] [magic::i2u [expr {$y1 - $y0}]]]
}

proc via1_track {x0 x1 track} {
    lassign $track y0 y1
    rect via1 $x0 [expr {$y0 + 0.07}] $x1 [expr {$y1 - 0.07}]
}

proc port_label {name layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}

load pitmix_pair -silent
cellname delete (UNNAMED)

# switch sizes
set switches {XM2 XM3}
foreach name $switches {
    set multiplier 1
    if {[dict exists [dict get $devices $name params] m]} {
        set multiplier [device_param $devices $name m]
    }
    set length($name) [device_param $devices $name l]
    set fingers($name) [expr {[device_param $devices $name nf] * $multiplier}]
    set finger($name) [expr {double([device_param $devices $name w]) / [device_param $devices $name nf]}]
}

# Each switch is cut into units of one even finger count, so that the two
# interleave and every unit ends in drains on both sides. Units near eight
# fingers in two or more rows of an even length, as near square as they go.
set unit 0
set best 1e9
set finger_pitch [expr {max($length(XM2), 0.19) + 0.29}]
foreach candidate {8 6 10 4 12 2} {
    if {$fingers(XM2) % $candidate != 0 || $fingers(XM3) % $candidate != 0} {
        continue
    }
    set count [expr {($fingers(XM2) + $fingers(XM3)) / $candidate}]
    foreach candidate_rows {2 4 6 8} {
        set across [expr {$count / $candidate_rows}]
        if {$count % $candidate_rows != 0 || $across % 2 != 0} {
            continue
        }
        set score [expr {abs(log($across * ($candidate * $finger_pitch + 1.7)
            / ($candidate_rows * ($finger(XM2) + 2.2)))) + 0.05 * abs($candidate - 8)}]
        if {$score < $best} {
            set best $score
            set unit $candidate
            set rows $candidate_rows
        }
    }
}
if {$unit == 0} {
    error "no even unit fills even rows with $fingers(XM2) and $fingers(XM3) fingers"
}
foreach name $switches {
    set units($name) [expr {$fingers($name) / $unit}]
}
set count [expr {$units(XM2) + $units(XM3)}]
set columns [expr {$count / $rows}]

# unit and dummy cells
foreach name $switches {
    lassign [generate sky130_fd_pr__nfet_01v8 \
        w $finger($name) l $length($name) nf $unit guard 0] \
        cell($name) width($name) height($name)
    set half($name) [expr {$width($name) / 2.0}]
    set pad($name) [expr {$height($name) / 2.0 - 0.165}]
    set pitch($name) [expr {($width($name) - 0.29) / $unit}]
}
lassign [generate sky130_fd_pr__nfet_01v8 \
    w $finger(XM2) l $length(XM2) nf 2 guard 0] dummy_cell dummy_width dummy_height
set dummy_half [expr {$dummy_width / 2.0}]
set dummy_pad [expr {$dummy_height / 2.0 - 0.165}]

# row geometry about the channel centre
set narrow [expr {min($finger(XM2), $finger(XM3))}]
set reach [expr {$narrow / 2.0 - 0.05}]
set track [expr {(2.0 * $reach - 0.6) / 3.0}]
if {$track < 0.42} {
    error "fingers of $narrow um leave no room for three tracks over the channel"
}
set pad_top [expr {max($pad(XM2), $pad(XM3), $dummy_pad)}]
set bar_top [expr {$pad_top - 0.115 + 1.2}]
set bar_bottom [expr {$pad_top + 0.215}]
set gate_track(0) [list [expr {$pad_top - 0.085}] [expr {$pad_top + 0.365}]]
set gate_track(1) [list [expr {$pad_top + 0.605}] [expr {$pad_top + 1.055}]]
set channel_track(0) [list [expr {-$reach}] [expr {-$reach + $track}]]
set channel_track(1) [list [expr {-$track / 2.0}] [expr {$track / 2.0}]]
set channel_track(2) [list [expr {$reach - $track}] $reach]
set row_pitch [expr {$bar_top + $bar_bottom + 0.3}]

# column geometry
set ring_unit [expr {max($half(XM2), $half(XM3)) + 0.47}]
set unit_pitch [expr {2.0 * $ring_unit + 0.4}]
set spine 2.0
set centre_gap [expr {$spine + 0.6}]

# ABBA along a row and its complement on the next, so that both switches
# share one centroid. Unequal switches (a patched netlist) are dealt out in
# proportion instead.
set dealt(XM2) 0
set dealt(XM3) 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$units(XM2) == $units(XM3)} {
            set side [expr {(($column + 1) / 2 + $row) % 2}]
        } else {
            set index [expr {$row * $columns + $column + 1}]
            set side [expr {$dealt(XM2) * $count < $index * $units(XM2) ? 0 : 1}]
            if {$dealt(XM2) == $units(XM2)} {set side 1}
            if {$dealt(XM3) == $units(XM3)} {set side 0}
        }
        set name [lindex $switches $side]
        set pattern($row,$column) $name
        incr dealt($name)
    }
}

# bias resistors and coupling capacitors
foreach name {XRBP XRBN} {
    lassign [generate sky130_fd_pr__res_high_po_1p41 \
        l [device_param $devices $name l] guard 0] \
        cell($name) width($name) height($name)
}
foreach name {XCCP XCCN} {
    set plate_width($name) [device_param $devices $name w]
    set plate_length($name) [device_param $devices $name l]
    lassign [generate sky130_fd_pr__cap_mim_m3_1 \
        w $plate_width($name) l $plate_length($name)] \
        cell($name) width($name) height($name)
}

# horizontal plan, offsets from the centre line
set unit_edge [expr {$centre_gap / 2.0 + $columns / 2 * $unit_pitch - 0.4}]
set dummy_offset [expr {$unit_edge + 0.4 + $dummy_half + 0.47}]
set ring_x [expr {$dummy_offset + $dummy_half + 0.47}]
set gate_bus [list [expr {$ring_x + 0.545}] [expr {$ring_x + 2.045}]]
set output_bus [list [expr {$ring_x + 2.445}] [expr {$ring_x + 3.645}]]
set resistor_offset [expr {max($width(XRBP), $width(XRBN)) / 2.0 + 0.8}]
set capacitor_inner [expr {$resistor_offset + max($width(XRBP), $width(XRBN)) / 2.0 + 1.0}]
set band_edge [expr {$capacitor_inner + max($width(XCCP), $width(XCCN)) + 0.9}]
set centre [grid [expr {max([lindex $output_bus 1] + 1.6, $band_edge + 1.2)}]]
set block_width [expr {2.0 * $centre}]

# vertical plan
set strap 1.0
set ring_bottom 1.6
set spine_bottom [expr {$ring_bottom + 0.545}]
set tail_top [expr {$spine_bottom + 1.0}]
set row_base [expr {max($ring_bottom + 0.445 + $bar_bottom, $tail_top + 0.3 + $reach)}]
for {set row 0} {$row < $rows} {incr row} {
    set row_y($row) [grid [expr {$row_base + $row * $row_pitch}]]
}
set top_row $row_y([expr {$rows - 1}])
set ring_top [grid [expr {$top_row + $bar_top + 0.445}]]
set gate_line [list [expr {$ring_top + 0.745}] [expr {$ring_top + 1.945}]]

# switch units
for {set row 0} {$row < $rows} {incr row} {
    set y $row_y($row)
    if {$row % 2 == 0} {
        set gate(XM2) $gate_track(1)
        set gate(XM3) $gate_track(0)
        set drain(XM2) $channel_track(2)
        set drain(XM3) $channel_track(0)
    } else {
        set gate(XM2) $gate_track(0)
        set gate(XM3) $gate_track(1)
        set drain(XM2) $channel_track(0)
        set drain(XM3) $channel_track(2)
    }
    foreach name $switches {
        set gate_y($name) [list [expr {$y + [lindex $gate($name) 0]}] [expr {$y + [lindex $gate($name) 1]}]]
        set drain_y($name) [list [expr {$y + [lindex $drain($name) 0]}] [expr {$y + [lindex $drain($name) 1]}]]
    }
    set tail_y [list [expr {$y + [lindex $channel_track(1) 0]}] [expr {$y + [lindex $channel_track(1) 1]}]]

    for {set column 0} {$column < $columns} {incr column} {
        set name $pattern($row,$column)
        set step [expr {$column < $columns / 2 ? $columns / 2 - 1 - $column : $column - $columns / 2}]
        set offset [expr {$centre_gap / 2.0 + $ring_unit + $step * $unit_pitch}]
        set x [expr {$column < $columns / 2 ? $centre - $offset : $centre + $offset}]
        place $cell($name) ${name}_${row}_${column} \
            [expr {$x - $half($name)}] [expr {$y - $height($name) / 2.0}]

        # gate ring: bars over the poly contacts, joined at both sides
        set outer [expr {$half($name) + 0.47}]
        set low [expr {$y - $pad($name) - 0.215}]
        rect metal1 [expr {$x - $outer}] [expr {$y + $pad($name) - 0.115}] [expr {$x + $outer}] [expr {$y + $bar_top}]
        rect metal1 [expr {$x - $outer}] $low [expr {$x + $outer}] [expr {$y - $pad($name) + 0.115}]
        rect metal1 [expr {$x - $outer}] $low [expr {$x - $half($name) - 0.17}] [expr {$y + $bar_top}]
        rect metal1 [expr {$x + $half($name) + 0.17}] $low [expr {$x + $outer}] [expr {$y + $bar_top}]
        via1_track [expr {$x - $half($name) + 0.2}] [expr {$x + $half($name) - 0.2}] $gate_y($name)

        # drains on even contacts, sources on odd
        for {set contact 0} {$contact <= $unit} {incr contact} {
            set cx [expr {$x - $half($name) + 0.145 + $contact * $pitch($name)}]
            set target [expr {$contact % 2 == 0 ? $drain_y($name) : $tail_y}]
            lassign $target t0 t1
            rect metal1 [expr {$cx - 0.13}] [expr {$t0 + 0.04}] [expr {$cx + 0.13}] [expr {$t1 - 0.04}]
            via1_track [expr {$cx - 0.13}] [expr {$cx + 0.13}] $target
        }
    }

    # Two-finger dummies end every row. Gate, source and drain go to VSS
    # through the guard ring, so that LVS drops them as shorted devices.
    foreach side {-1 1} suffix {left right} {
        set x [expr {$centre + $side * $dummy_offset}]
        place $dummy_cell XD_${row}_${suffix} [expr {$x - $dummy_half}] [expr {$y - $dummy_height / 2.0}]
        rect metal1 [expr {$x - $dummy_half - 0.47}] [expr {$y - $dummy_pad - 0.215}] \
            [expr {$x + $dummy_half + 0.47}] [expr {$y + $bar_top}]
    }

    # row tracks
    set left [expr {$centre - $unit_edge}]
    set right [expr {$centre + $unit_edge}]
    lassign $output_bus bus_in bus_out
    lassign $gate_bus gate_in gate_out
    rect metal2 $left [lindex $tail_y 0] $right [lindex $tail_y 1]
    rect metal2 [expr {$centre - $bus_out}] [lindex $drain_y(XM2) 0] $right [lindex $drain_y(XM2) 1]
    rect metal2 $left [lindex $drain_y(XM3) 0] [expr {$centre + $bus_out}] [lindex $drain_y(XM3) 1]
    rect metal2 [expr {$centre - $gate_out}] [lindex $gate_y(XM2) 0] $right [lindex $gate_y(XM2) 1]
    rect metal2 $left [lindex $gate_y(XM3) 0] [expr {$centre + $gate_out}] [lindex $gate_y(XM3) 1]
    via1_track [expr {$centre - $spine / 2.0 + 0.2}] [expr {$centre + $spine / 2.0 - 0.2}] $tail_y
    via1_track [expr {$centre - $bus_out + 0.1}] [expr {$centre - $bus_in - 0.1}] $drain_y(XM2)
    via1_track [expr {$centre + $bus_in + 0.1}] [expr {$centre + $bus_out - 0.1}] $drain_y(XM3)
    via1_track [expr {$centre - $gate_out + 0.1}] [expr {$centre - $gate_in - 0.1}] $gate_y(XM2)
    via1_track [expr {$centre + $gate_in + 0.1}] [expr {$centre + $gate_out - 0.1}] $gate_y(XM3)
}

# guard ring, metal1 all round
set ring_left [expr {$centre - $ring_x}]
set ring_right [expr {$centre + $ring_x}]
foreach {x0 y0 x1 y1} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    rect psd [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    if {$y0 == $y1} {
        rect psc [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        rect mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect psc [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
    }
}

# A tap column under the TAIL spine keeps every channel within the 15 um of
# a tap that LU.2 asks for. It is joined to the ring on li only, because the
# spine above it is TAIL.
rect psd [expr {$centre - 0.085}] $ring_bottom [expr {$centre + 0.085}] $ring_top
rect li [expr {$centre - 0.085}] $ring_bottom [expr {$centre + 0.085}] $ring_top
rect psc [expr {$centre - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$centre + 0.085}] [expr {$ring_top - 0.3}]

# VSS strap
rect metal1 0 0 $block_width $strap
rect metal1 [expr {$ring_left - 0.145}] 0 [expr {$ring_right + 0.145}] $ring_bottom

# TAIL spine and stub
rect metal1 [expr {$centre - $spine / 2.0}] $spine_bottom [expr {$centre + $spine / 2.0}] \
    [expr {$top_row + [lindex $channel_track(1) 1]}]
rect metal2 [expr {$centre - 1.5}] 0 [expr {$centre + 1.5}] $tail_top
rect via1 [expr {$centre - 0.8}] [expr {$spine_bottom + 0.15}] [expr {$centre + 0.8}] [expr {$spine_bottom + 0.85}]

# resistors, GP end at the bottom, VLO end at the top
set resistor_bottom [expr {[lindex $gate_line 0] - 0.13}]
set band_top 0
foreach name {XRBP XRBN} side {-1 1} {
    set x [expr {$centre + $side * $resistor_offset}]
    place $cell($name) $name [expr {$x - $width($name) / 2.0}] $resistor_bottom
    set resistor_x($name) $x
    set resistor_top($name) [expr {$resistor_bottom + $height($name)}]
    set band_top [expr {max($band_top, $resistor_top($name) - 0.8)}]
}

# capacitors, mirrored about the centre line
set capacitor_bottom [expr {[lindex $gate_line 1] + 0.4}]
foreach name {XCCP XCCN} side {-1 1} {
    if {$side < 0} {
        set x0 [expr {$centre - $capacitor_inner - $width($name)}]
    } else {
        set x0 [expr {$centre + $capacitor_inner}]
    }
    place $cell($name) $name $x0 $capacitor_bottom
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    set x1 [expr {$x0 + $width($name)}]
    set capacitor_x0($name) $x0
    set capacitor_x1($name) $x1
    set top [expr {$capacitor_bottom + $height($name)}]
    set mim_top($name) [expr {$top - 0.2}]
    if {$side < 0} {
        set mim_outer($name) [expr {$x0 + 0.2}]
    } else {
        set mim_outer($name) [expr {$x1 - 0.2}]
    }
    set band_top [expr {max($band_top, $top)}]
}

# Unrelated metal3 must keep 1.34 um from a MIM plate (capm.11), so the
# metal3 islands that bring the top plates down to metal2 sit that far above.
set lob_p [list [expr {$band_top + 1.2}] [expr {$band_top + 2.7}]]
set lob_n [list [expr {$band_top + 3.1}] [expr {$band_top + 4.6}]]
set vlo [list [lindex $lob_p 0] [expr {[lindex $lob_p 0] + 1.0}]]
set output_stub [expr {[lindex $lob_n 1] + 0.4}]
set block_height [grid [expr {$output_stub + 1.6}]]

# GP and GN lines: gate bus, bottom plate, resistor
lassign $gate_bus gate_in gate_out
foreach name {XRBP XRBN} capacitor {XCCP XCCN} side {-1 1} {
    set bus0 [expr {$centre + $side * $gate_in}]
    set bus1 [expr {$centre + $side * $gate_out}]
    rect metal1 [expr {min($bus0, $bus1)}] [expr {$row_y(0) + [lindex $gate_track(0) 0]}] \
        [expr {max($bus0, $bus1)}] [lindex $gate_line 1]
    rect via1 [expr {min($bus0, $bus1) + 0.15}] [expr {[lindex $gate_line 0] + 0.15}] \
        [expr {max($bus0, $bus1) - 0.15}] [expr {[lindex $gate_line 1] - 0.15}]
    set x $resistor_x($name)
    set end [expr {$x - $side * 0.655}]
    rect metal2 [expr {min($bus1, $end)}] [lindex $gate_line 0] [expr {max($bus1, $end)}] [lindex $gate_line 1]
    rect via1 [expr {$x - 0.5}] [expr {[lindex $gate_line 0] + 0.15}] \
        [expr {$x + 0.5}] [expr {[lindex $gate_line 1] - 0.15}]
    if {$side < 0} {
        set plate0 [expr {$capacitor_x1($capacitor) - 2.6}]
        set plate1 [expr {$capacitor_x1($capacitor) - 0.2}]
    } else {
        set plate0 [expr {$capacitor_x0($capacitor) + 0.2}]
        set plate1 [expr {$capacitor_x0($capacitor) + 2.6}]
    }
    rect metal3 $plate0 [lindex $gate_line 0] $plate1 [expr {$capacitor_bottom + 0.3}]
    rect via2 [expr {$plate0 + 0.2}] [expr {[lindex $gate_line 0] + 0.2}] \
        [expr {$plate1 - 0.2}] [expr {[lindex $gate_line 1] - 0.2}]
}

# VLO line
foreach name {XRBP XRBN} {
    set x $resistor_x($name)
    rect metal1 [expr {$x - 0.5}] [expr {$resistor_top($name) - 2.135}] [expr {$x + 0.5}] [lindex $vlo 1]
    rect via1 [expr {$x - 0.35}] [expr {[lindex $vlo 0] + 0.15}] [expr {$x + 0.35}] [expr {[lindex $vlo 1] - 0.15}]
}
rect metal2 [expr {$resistor_x(XRBP) - 0.655}] [lindex $vlo 0] $block_width [lindex $vlo 1]

# LOB lines: top plate up on metal4, down through a metal3 island to metal2
foreach name {XCCP XCCN} line [list $lob_p $lob_n] side {-1 1} {
    set m $mim_outer($name)
    lassign $line y0 y1
    if {$side < 0} {
        set plate0 [expr {$m + 0.5}]
        set plate1 [expr {$m + 1.9}]
        set island0 [expr {$m - 1.1}]
        set island1 $plate1
        set cut0 [expr {$m - 0.9}]
        set cut1 [expr {$m + 0.1}]
        set end $island1
    } else {
        set plate0 [expr {$m - 1.9}]
        set plate1 [expr {$m - 0.5}]
        set island0 $plate0
        set island1 [expr {$m + 1.1}]
        set cut0 [expr {$m - 0.1}]
        set cut1 [expr {$m + 0.9}]
        set end $island1
    }
    rect metal4 $plate0 [expr {$mim_top($name) - 0.6}] $plate1 $y1
    rect metal3 $island0 $y0 $island1 $y1
    rect via3 [expr {$plate0 + 0.1}] [expr {$y0 + 0.15}] [expr {$plate1 - 0.1}] [expr {$y1 - 0.15}]
    rect via2 $cut0 [expr {$y0 + 0.15}] $cut1 [expr {$y1 - 0.15}]
    rect metal2 0 $y0 $end $y1
}

# IF buses and stubs
lassign $output_bus bus_in bus_out
foreach side {-1 1} {
    set bus0 [expr {$centre + $side * $bus_in}]
    set bus1 [expr {$centre + $side * $bus_out}]
    set x0 [expr {min($bus0, $bus1)}]
    set x1 [expr {max($bus0, $bus1)}]
    set middle [expr {($x0 + $x1) / 2.0}]
    rect metal1 $x0 [expr {$row_y(0) - $reach}] $x1 [expr {$output_stub + 0.6}]
    rect via1 [expr {$x0 + 0.1}] [expr {$output_stub + 0.1}] [expr {$x1 - 0.1}] [expr {$output_stub + 0.5}]
    rect metal2 [expr {$middle - 1.0}] $output_stub [expr {$middle + 1.0}] $block_height
    set stub($side) [list [expr {$middle - 1.0}] [expr {$middle + 1.0}]]
}

# ports in netlist order
port_label TAIL metal2 [expr {$centre - 1.5}] 0 [expr {$centre + 1.5}] $strap
port_label LOB_P metal2 0 [lindex $lob_p 0] 1.0 [lindex $lob_p 1]
port_label LOB_N metal2 0 [lindex $lob_n 0] 1.0 [lindex $lob_n 1]
port_label VLO metal2 [expr {$block_width - 1.0}] [lindex $vlo 0] $block_width [lindex $vlo 1]
port_label IF_P metal2 [lindex $stub(-1) 0] [expr {$block_height - 1.0}] [lindex $stub(-1) 1] $block_height
port_label IF_N metal2 [lindex $stub(1) 0] [expr {$block_height - 1.0}] [lindex $stub(1) 1] $block_height
port_label VSS metal1 0 0 $block_width $strap

puts "pitmix_pair: $columns x $rows units of $unit fingers, [grid $block_width] x $block_height um"

select top cell
writeall force
gds write pitmix_pair.gds
quit -noprompt
