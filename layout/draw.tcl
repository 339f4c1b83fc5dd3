# drawing helpers of the layout scripts, in um; pins collects port shapes by name

proc um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# the block's devices and ports from its netlist, and an empty cell to draw in; a
# stale .mag would be loaded and drawn over, so the folder's are deleted first
proc open_block {cell} {
    global devices ports pins
    set netlist ../../xschem/$cell.spice
    set devices [netlist_devices $netlist]
    set ports [netlist_ports $netlist $cell]
    set pins [dict create]
    foreach file [glob -nocomplain *.mag $cell.gds] {
        file delete $file
    }
    units microns
    load $cell -silent
    cellname delete (UNNAMED)
}

proc pin {name layer x0 y0 x1 y1} {
    global pins
    dict set pins $name [list $layer $x0 $y0 $x1 $y1]
}

proc extent {name} {
    select cell $name
    return [box values]
}

# width and height of a placed instance
proc size {name} {
    lassign [extent $name] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc place {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select clear
}

proc value {name key} {
    global devices
    return [magic::spice2float [device_param $devices $name $key]]
}

# rectangles of one layer of a placed generated cell, read back from its file,
# because magic has no query for the shapes inside a subcell
proc shapes {name layer} {
    lassign [extent $name] x0 y0 x1 y1
    set cell [instance list celldef]
    select clear
    writeall force $cell
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle
    set section ""
    set found {}
    set low_x Inf; set low_y Inf; set high_x -Inf; set high_y -Inf
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] || $section eq "checkpaint"} {
            continue
        }
        set low_x [expr {min($low_x, $a)}]
        set low_y [expr {min($low_y, $b)}]
        set high_x [expr {max($high_x, $c)}]
        set high_y [expr {max($high_y, $d)}]
        if {$section eq $layer} {
            lappend found [list $a $b $c $d]
        }
    }
    set scale [expr {($x1 - $x0) / double($high_x - $low_x)}]
    set placed {}
    foreach item $found {
        lassign $item a b c d
        lappend placed [list \
            [expr {$x0 + ($a - $low_x) * $scale}] [expr {$y0 + ($b - $low_y) * $scale}] \
            [expr {$x0 + ($c - $low_x) * $scale}] [expr {$y0 + ($d - $low_y) * $scale}]]
    }
    return $placed
}

proc bounds {rects} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach item $rects {
        lassign $item a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# label every port in the netlist's order, then write the cell and its GDS
proc finish {cell} {
    global pins ports
    foreach name $ports {
        if {![dict exists $pins $name]} {
            error "port $name is not drawn"
        }
        lassign [dict get $pins $name] layer x0 y0 x1 y1
        box [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
        port make
    }
    select clear
    gds write $cell.gds
    writeall force
}
