# device sizes from the netlist that xschem writes, so that a schematic change reaches the layout

proc netlist_devices {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match -nocase {x*} $line]} {
            continue
        }
        # quoted expressions hold spaces, so drop them before splitting
        regsub -all {'[^']*'} $line {0} line
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set model ""
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] >= 0} {
                lassign [split $word "="] key value
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [string match "sky130_fd_pr__*" $word]} {
                set model [string range $word 14 end]
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        if {$model eq ""} {
            error "$path: no kit model on line: $line"
        }
        dict set devices [lindex $words 0] [dict create model $model nodes $nodes params $params]
    }
    if {[dict size $devices] == 0} {
        error "$path: no devices"
    }
    return $devices
}

# one parameter of one device, an error when either is missing
proc device_param {devices name key} {
    if {![dict exists $devices $name]} {
        error "no device $name in the netlist"
    }
    set params [dict get $devices $name params]
    if {![dict exists $params $key]} {
        error "device $name has no parameter $key"
    }
    return [dict get $params $key]
}

# the port list of a cell's .subckt line
proc netlist_ports {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path: no .subckt $cell"
    }
    return [regexp -all -inline {[^\s=]+(?=\s|$)} [regsub -all {\S+=\S+} $ports ""]]
}
