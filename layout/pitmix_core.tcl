source ../../../layout/draw.tcl
set blocks {pitmix_gm pitmix_pair pitmix_load pitmix_bias}
foreach block $blocks {
    addpath ../$block
}
foreach file [glob -nocomplain *.mag pitmix_core.gds] {
    file delete $file
}
units microns
load pitmix_core -silent
cellname delete (UNNAMED)

proc label_port {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

# port rectangles of a block, read from the labels of its own .mag file
proc ports {block} {
    set handle [open ../$block/$block.mag r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer a b c d name]} {
            dict set found $name [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    return $found
}

# a block's instance with its lower-left corner at x y, its ports moved with it
proc place {block instance x y} {
    global port size
    box [um $x] [um $y] [um $x] [um $y]
    getcell $block
    identify $instance
    select cell $instance
    lassign [box values] a b c d
    set size($block) [list [expr {$c - $a}] [expr {$d - $b}]]
    select clear
    dict for {name shape} [ports $block] {
        lassign $shape layer p q r s
        set port($block,$name) [list [expr {$p + $x}] [expr {$q + $y}] [expr {$r + $x}] [expr {$s + $y}]]
    }
}

proc pin {block name index} {
    global port
    if {![info exists port($block,$name)]} {
        error "$block has no port $name"
    }
    return [lindex $port($block,$name) $index]
}

proc center {block name} {
    return [expr {([pin $block $name 0] + [pin $block $name 2]) / 2.0}]
}

# met1 to met5 through every via, a square of the given side centred at x y
proc stack {x y side} {
    set h [expr {$side / 2.0}]
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set v [expr {$h - 0.3}]
    foreach cut {via1 via2 via3 via4} {
        rect $cut [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

# sizes of the blocks, for the floorplan
# the left edge keeps the VSS rail's via stacks clear of every block; the pair
# and the load hang off M1's TAIL, so a narrower transconductor moves them left
proc offset {block name} {
    lassign [dict get [ports $block] $name] layer x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}
set pair_left [expr {[offset pitmix_gm TAIL] - [offset pitmix_pair TAIL]}]
set load_left [expr {$pair_left + ([offset pitmix_pair IF_P] + [offset pitmix_pair IF_N]) / 2.0
    - ([offset pitmix_load IF_P] + [offset pitmix_load IF_N]) / 2.0}]
set origin [expr {max(8.0, 8.0 - $pair_left, 8.0 - $load_left)}]
place pitmix_gm xgm $origin 0
lassign $size(pitmix_gm) gm_w gm_h
set tail_x [center pitmix_gm TAIL]

# bias beside M1, whose replica finger sits at the bias block's left edge
place pitmix_bias xbias [expr {$origin + $gm_w + 6.0}] 0
lassign $size(pitmix_bias) bias_w bias_h

# the pair sits over M1 with the two TAIL stubs on one vertical line, so that TAIL is
# one straight run of met2 between M1's drains and the pair's common source; it clears
# the bias block's VDD strap, which runs under its right part
set pair_y [expr {max($gm_h + 4.0, $bias_h + 2.0)}]
place pitmix_pair xpair 0 0
set pair_x [expr {$tail_x - [center pitmix_pair TAIL]}]
select cell xpair
delete
place pitmix_pair xpair $pair_x $pair_y
lassign $size(pitmix_pair) pair_w pair_h

# load over the pair, both centre lines on one vertical
set if_channel 5.0
place pitmix_load xload 0 0
set load_center [expr {([center pitmix_load IF_P] + [center pitmix_load IF_N]) / 2.0}]
set pair_center [expr {([center pitmix_pair IF_P] + [center pitmix_pair IF_N]) / 2.0}]
select cell xload
delete
set load_y [expr {$pair_y + $pair_h + $if_channel}]
place pitmix_load xload [expr {$pair_center - $load_center}] $load_y
lassign $size(pitmix_load) load_w load_h

set right [expr {max($origin + $gm_w + 6.0 + $bias_w, [pin pitmix_load TRIM0 2]) + 2.0}]
set top [expr {$load_y + $load_h}]
set width [expr {$right + 4.0}]

# TAIL
set x0 [pin pitmix_pair TAIL 0]
set x1 [pin pitmix_pair TAIL 2]
rect metal2 $x0 [pin pitmix_gm TAIL 1] $x1 [pin pitmix_pair TAIL 3]
label_port TAIL metal2 $x0 [expr {$gm_h + 1.0}] $x1 [expr {$gm_h + 2.0}]

# VG, from the bias block's left edge to the gm block's right edge
set vg_x [expr {$origin + $gm_w + 3.0}]
rect metal2 [pin pitmix_gm VG 0] [pin pitmix_gm VG 1] [expr {$vg_x + 0.3}] [pin pitmix_gm VG 3]
rect metal2 [expr {$vg_x - 0.3}] [pin pitmix_gm VG 1] [expr {$vg_x + 0.3}] [pin pitmix_bias VG 3]
rect metal2 [expr {$vg_x - 0.3}] [pin pitmix_bias VG 1] [pin pitmix_bias VG 2] [pin pitmix_bias VG 3]
label_port VG metal2 [expr {$vg_x - 0.3}] 10.0 [expr {$vg_x + 0.3}] 11.0

# VLO, up from the bias block to the pair's right edge
set vlo_x0 [pin pitmix_bias VLO 0]
set vlo_x1 [pin pitmix_bias VLO 2]
set vlo_y0 [pin pitmix_pair VLO 1]
set vlo_y1 [pin pitmix_pair VLO 3]
rect metal2 $vlo_x0 [pin pitmix_bias VLO 1] $vlo_x1 $vlo_y1
rect metal2 [pin pitmix_pair VLO 0] $vlo_y0 $vlo_x1 $vlo_y1
label_port VLO metal2 $vlo_x0 [expr {$bias_h + 1.0}] $vlo_x1 [expr {$bias_h + 2.0}]

# IF_P and IF_N, mirror images of each other across the channel under the load
set if_y [expr {$pair_y + $pair_h + $if_channel / 2.0}]
foreach name {IF_P IF_N} {
    set a0 [pin pitmix_pair $name 0]
    set a1 [pin pitmix_pair $name 2]
    set b0 [pin pitmix_load $name 0]
    set b1 [pin pitmix_load $name 2]
    rect metal2 $a0 [pin pitmix_pair $name 1] $a1 [expr {$if_y + 1.0}]
    rect metal2 [expr {min($a0, $b0)}] [expr {$if_y - 1.0}] [expr {max($a1, $b1)}] [expr {$if_y + 1.0}]
    rect metal2 $b0 [expr {$if_y - 1.0}] $b1 [pin pitmix_load $name 3]
    set route($name) [list metal2 [expr {min($a0, $b0)}] [expr {$if_y - 1.0}] [expr {max($a1, $b1)}] [expr {$if_y + 1.0}]]
}
set port_shape(IF_P) $route(IF_P)
set port_shape(IF_N) $route(IF_N)

# signal pins at the core's edges
rect metal2 0 [pin pitmix_gm RF_IN 1] [pin pitmix_gm RF_IN 2] [pin pitmix_gm RF_IN 3]
set port_shape(RF_IN) [list metal2 0 [pin pitmix_gm RF_IN 1] 1.0 [pin pitmix_gm RF_IN 3]]
set port_shape(RF_LS) [concat metal2 $port(pitmix_gm,RF_LS)]
foreach name {LOB_P LOB_N} {
    rect metal2 0 [pin pitmix_pair $name 1] [pin pitmix_pair $name 2] [pin pitmix_pair $name 3]
    set port_shape($name) [list metal2 0 [pin pitmix_pair $name 1] 1.0 [pin pitmix_pair $name 3]]
}
set port_shape(IREF) [concat metal2 $port(pitmix_bias,IREF)]
foreach name {TRIM0 TRIM1 TRIM2 TRIM3} {
    rect metal2 [pin pitmix_load $name 0] [pin pitmix_load $name 1] $width [pin pitmix_load $name 3]
    set port_shape($name) [list metal2 [expr {$width - 1.0}] [pin pitmix_load $name 1] $width [pin pitmix_load $name 3]]
}

# VSS: the block straps out to a met5 rail along the left edge
set rail 1.0
foreach block {pitmix_gm pitmix_pair pitmix_load} {
    set y0 [pin $block VSS 1]
    rect metal1 $rail $y0 [pin $block VSS 0] [pin $block VSS 3]
    stack [expr {$rail + 1.5}] [expr {$y0 + 1.5}] 3.0
}
rect metal1 [pin pitmix_gm VSS 2] 0 [pin pitmix_bias VSS 0] [pin pitmix_bias VSS 3]
rect metal5 $rail 0 [expr {$rail + 3.0}] [expr {[pin pitmix_load VSS 1] + 3.0}]
set port_shape(VSS) [list metal1 $rail 0 [pin pitmix_bias VSS 2] 1.0]

# VDD: the block straps out to a met5 rail along the right edge
set vdd_x [expr {$width - 3.5}]
foreach block {pitmix_bias pitmix_load} {
    set y1 [pin $block VDD 3]
    rect metal1 [pin $block VDD 2] [pin $block VDD 1] [expr {$vdd_x + 3.0}] $y1
    stack [expr {$vdd_x + 1.5}] [expr {$y1 - 1.5}] 3.0
}
rect metal5 $vdd_x [expr {[pin pitmix_bias VDD 3] - 3.0}] [expr {$vdd_x + 3.0}] [pin pitmix_load VDD 3]
set port_shape(VDD) [concat metal1 $port(pitmix_load,VDD)]

# ports, in the order of the core's subcircuit
set order {RF_IN RF_LS LOB_P LOB_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS}
foreach name $order {
    lassign $port_shape($name) layer x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

select clear
gds write pitmix_core.gds
writeall force pitmix_core
quit -noprompt
