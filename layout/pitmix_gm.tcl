source ../../../layout/netlist.tcl
source ../../../layout/draw.tcl
open_block pitmix_gm

proc multiplier {name} {
    global devices
    if {[dict exists $devices $name params m]} {
        return [value $name m]
    }
    return 1
}

# sizes

foreach name {XCADD XC1 XRA} {
    if {[multiplier $name] != 1} {
        error "$name: m other than 1 is not drawn"
    }
}
set m1_fingers [expr {int([value XM1 nf] * [multiplier XM1])}]
set finger_width [expr {[value XM1 w] / [value XM1 nf]}]
set m1_length [value XM1 l]

# devices

box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM1 \
    w $finger_width l $m1_length nf $m1_fingers guard 1 viagr 100

# the generator clamps plates to 30 um unless its limits are raised, and C1 is larger
foreach name {XC1 XCADD} {
    set width [value $name w]
    set length [value $name l]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length \
        wmax [expr {max(30, $width)}] lmax [expr {max(30, $length)}]
}

box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRA l [value XRA l] viagb 100

# floorplan

set margin 1.0
set vss_top 1.0
set plate_gap 1.5
set pad_width 1.6

lassign [size XM1] m1_w m1_h
lassign [size XC1] c1_w c1_h
lassign [size XCADD] cadd_w cadd_h
lassign [size XRA] ra_w ra_h

set bottom [expr {$vss_top + $margin}]
set top_gap 1.5
set c1_x [expr {$margin + $pad_width + $plate_gap}]
set cadd_x [expr {$c1_x + $c1_w + $plate_gap}]
set ra_x [expr {$cadd_x + $cadd_w + 1.0}]

# M1's ring takes its VSS riser down its right side, past R_A
set width [expr {max($ra_x + $ra_w + 1.0, $cadd_x + $m1_w) + $margin}]
set height [expr {$bottom + $top_gap + max($c1_h, $m1_h + 1.6 + $ra_h, $m1_h + 1.5 + $cadd_h)}]

# C1 is aligned to M1's top, so that its G1 tab faces the gate bar and its
# contact column runs beside Cadd whatever the two plates measure
set m1_x [expr {$width - $margin - $m1_w}]
set m1_y [expr {$height - $top_gap - $m1_h}]
set c1_y [expr {$height - $top_gap - $c1_h}]
set ra_y [expr {$m1_y - 1.6 - $ra_h}]
set cadd_y [expr {$m1_y - 1.5 - $cadd_h}]

place XM1 $m1_x $m1_y
place XC1 $c1_x $c1_y
place XCADD $cadd_x $cadd_y
place XRA $ra_x $ra_y

# M1 geometry

set stripes [lsort -real -index 0 [shapes XM1 ndiffc]]
set gates [shapes XM1 polycont]
set m1_ring [shapes XM1 psubdiffcont]
set m1_center [expr {$m1_y + $m1_h / 2.0}]
set top_gates {}
set bottom_gates {}
foreach item $gates {
    if {[lindex $item 1] > $m1_center} {
        lappend top_gates $item
    } else {
        lappend bottom_gates $item
    }
}
set ring_right [lindex [lsort -real -index 0 $m1_ring] end]

# drain and source stripes

# drains take their vias on the upper half of each finger and sources on the
# lower half, so that no drain and source met2 run side by side (TAIL to RF_LS)
set index 0
set sources {}
set drains {}
foreach item $stripes {
    lassign $item x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2.0}]
    set left [expr {$middle - 0.13}]
    set right [expr {$middle + 0.13}]
    set half [expr {($y0 + $y1) / 2.0}]
    rect metal1 $left [expr {$y0 - 0.06}] $right [expr {$y1 + 0.06}]
    if {$index % 2 == 0} {
        rect via1 $left $y0 $right [expr {$half - 0.2}]
        rect metal2 $left [expr {$m1_y - 0.6}] $right [expr {$half - 0.14}]
        lappend sources $left $right
    } else {
        rect via1 $left [expr {$half + 0.2}] $right $y1
        rect metal2 $left [expr {$half + 0.14}] $right [expr {$m1_y + $m1_h + 0.3}]
        lappend drains $left $right
    }
    incr index
}
set sources [lsort -real $sources]
set drains [lsort -real $drains]

# gate straps

set bar_x0 [expr {$m1_x - 0.7}]
set bar_x1 [expr {$m1_x - 0.2}]
lassign [bounds $top_gates] x0 y0 x1 y1
rect metal1 $bar_x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
set bar_top [expr {$y1 + 0.03}]
lassign [bounds $bottom_gates] x0 y0 x1 y1
rect metal1 $bar_x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]

# G1 to R_A
set g1_y0 [expr {$m1_y - 1.2}]
set g1_y1 [expr {$m1_y - 0.7}]
rect metal1 $bar_x0 $g1_y0 $bar_x1 $bar_top

set terminals [lsort -real -index 1 [shapes XRA xpolycontact]]
lassign [lindex $terminals end] x0 y0 x1 y1
set ra_middle [expr {($x0 + $x1) / 2.0}]
rect metal1 [expr {$ra_middle - 0.25}] [expr {$y0 + 0.05}] [expr {$ra_middle + 0.25}] $g1_y1
rect metal1 $bar_x0 $g1_y0 [expr {$ra_middle + 0.25}] $g1_y1

# G1 to C1, on a met3 tab off its bottom plate
lassign [bounds [shapes XC1 metal3]] c1_x0 c1_y0 c1_x1 c1_y1
set g1_y [expr {(max($c1_y0, $m1_y) + min($c1_y1, $m1_y + $m1_h)) / 2.0}]
rect metal3 [expr {$c1_x1 - 0.2}] [expr {$g1_y - 0.4}] [expr {$c1_x1 + 1.0}] [expr {$g1_y + 0.4}]
rect via2 [expr {$c1_x1 + 0.2}] [expr {$g1_y - 0.3}] [expr {$c1_x1 + 0.9}] [expr {$g1_y + 0.3}]
rect metal2 [expr {$c1_x1 + 0.1}] [expr {$g1_y - 0.4}] $bar_x1 [expr {$g1_y + 0.4}]
rect via1 $bar_x0 [expr {$g1_y - 0.25}] $bar_x1 [expr {$g1_y + 0.25}]

# Cadd top plate to C1 bottom plate contact
lassign [bounds [shapes XC1 via3]] strap_x0 strap_y0 strap_x1 strap_y1
lassign [bounds [concat [shapes XCADD mimcap] [shapes XCADD mimcapcontact]]] plate_x0 plate_y0 plate_x1 plate_y1
set bridge_y0 [expr {$plate_y0 + 0.5}]
set bridge_y1 [expr {$plate_y1 - 0.5}]
rect metal4 $strap_x0 $bridge_y0 [expr {$plate_x0 + 1.0}] $bridge_y1
rect metal4 $strap_x0 [expr {min($strap_y0, $bridge_y0)}] $strap_x1 [expr {max($strap_y1, $bridge_y1)}]

# RF_LS
set source_x0 [lindex $sources 0]
set source_x1 [lindex $sources end]
set trunk_x1 [expr {$ra_x - 0.5}]

# where source stripes continue past the trunk, its corner goes midway between
# two of them, so that they keep 0.28 um from the strap in met2.3a's wide-metal halo
if {$trunk_x1 < $source_x1} {
    set corner $trunk_x1
    foreach {right left} [lrange $sources 1 end-1] {
        set middle [expr {($right + $left) / 2.0}]
        if {$middle <= $trunk_x1} {
            set corner $middle
        }
    }
    set trunk_x1 $corner
}
set trunk_x0 [expr {min($source_x0, $trunk_x1 - 3.0, $plate_x1 + 0.2)}]
rect metal2 [expr {min($source_x0, $trunk_x0)}] [expr {$m1_y - 1.6}] $source_x1 [expr {$m1_y - 0.4}]
rect metal2 $trunk_x0 0 $trunk_x1 [expr {$m1_y - 1.3}]

# Cadd's bottom plate drops to the trunk between its plate and its own via3 column
set cadd_contact [lindex [bounds [shapes XCADD via3]] 0]
rect via2 [expr {$plate_x1 + 0.25}] [expr {$plate_y0 + 0.3}] \
    [expr {min($cadd_contact - 0.25, $trunk_x1 - 0.1)}] [expr {$plate_y1 - 0.3}]
pin RF_LS metal2 $trunk_x0 0 $trunk_x1 $margin

# TAIL
set tail_x0 [lindex $drains 0]
set tail_x1 [lindex $drains end]
rect metal2 $tail_x0 [expr {$m1_y + $m1_h}] $tail_x1 $height
pin TAIL metal2 $tail_x0 [expr {$height - $margin}] $tail_x1 $height

# RF_IN, through a via stack to C1's top plate
lassign [bounds [shapes XC1 mimcapcontact]] x0 y0 x1 y1
set rf_y [expr {($y0 + $y1) / 2.0}]
set pad_x0 $margin
set pad_x1 [expr {$margin + $pad_width}]
rect metal3 $pad_x0 [expr {$rf_y - 0.8}] $pad_x1 [expr {$rf_y + 0.8}]
rect via3 [expr {$pad_x0 + 0.2}] [expr {$rf_y - 0.6}] [expr {$pad_x1 - 0.2}] [expr {$rf_y + 0.6}]
rect via2 [expr {$pad_x0 + 0.2}] [expr {$rf_y - 0.6}] [expr {$pad_x1 - 0.2}] [expr {$rf_y + 0.6}]
rect metal4 $pad_x0 [expr {$rf_y - 0.8}] [expr {$x0 + 1.0}] [expr {$rf_y + 0.8}]
rect metal2 0 [expr {$rf_y - 0.8}] $pad_x1 [expr {$rf_y + 0.8}]
pin RF_IN metal2 0 [expr {$rf_y - 0.8}] $margin [expr {$rf_y + 0.8}]

# VG
lassign [lindex $terminals 0] x0 y0 x1 y1
set vg_y [expr {($y0 + $y1) / 2.0}]
rect via1 [expr {$ra_middle - 0.2}] [expr {$vg_y - 0.4}] [expr {$ra_middle + 0.2}] [expr {$vg_y + 0.4}]
rect metal2 [expr {$ra_middle - 0.25}] [expr {$vg_y - 0.45}] $width [expr {$vg_y + 0.45}]
pin VG metal2 [expr {$width - $margin}] [expr {$vg_y - 0.45}] $width [expr {$vg_y + 0.45}]

# VSS
rect metal1 0 0 $width $vss_top
pin VSS metal1 0 0 $width $vss_top

lassign $ring_right x0 y0 x1 y1
rect metal1 [expr {$x0 - 0.03}] 0 [expr {$x1 + 0.03}] [expr {$y0 + 1.0}]

lassign [lindex [lsort -real -index 1 [shapes XRA psubdiffcont]] 0] x0 y0 x1 y1
rect metal1 $x0 0 $x1 $y1

finish pitmix_gm
quit -noprompt
