# LEF abstract of a GDS cell

proc say {message} {
    puts "write_lef: $message"
}

proc fail {message} {
    puts stderr "write_lef: $message"
    exit 1
}

# read the RECTs of every PIN, as {PIN,LAYER {x1 y1 x2 y2} ...} in internal units
# Magic writes the cell's own coordinates and puts any offset in ORIGIN alone.
proc read_pins {path per_um} {
    set handle [open $path]
    set shapes {}
    set pin ""
    set layer ""
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN { set pin [lindex $words 1] }
            OBS { set pin "" }
            END { if {[lindex $words 1] eq $pin} { set pin "" } }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$pin ne ""} {
                    dict lappend shapes $pin,$layer [lmap value [lrange $words 1 4] {expr {round($value * $per_um)}}]
                }
            }
        }
    }
    close $handle
    return $shapes
}

# whether two boxes share more than a corner
proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} {
        return 0
    }
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) || min($ay2, $by2) > max($ay1, $by1)}]
}

# the boxes that join up with the one under a point
proc piece {boxes x y} {
    set found {}
    set left {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
            lappend found $box
        } else {
            lappend left $box
        }
    }
    set queue $found
    while {[llength $queue]} {
        set queue [lassign $queue box]
        set rest {}
        foreach other $left {
            if {[touches $box $other]} {
                lappend found $other
                lappend queue $other
            } else {
                lappend rest $other
            }
        }
        set left $rest
    }
    return $found
}

proc wider {a b} {
    return [expr {([lindex $b 2] - [lindex $b 0]) - ([lindex $a 2] - [lindex $a 0])}]
}

# a unit box inside a box and clear of the others
proc free_point {box others} {
    lassign $box x1 y1 x2 y2
    foreach fx {0.5 0.25 0.75 0.1 0.9} {
        foreach fy {0.5 0.25 0.75 0.1 0.9} {
            set x [expr {$x1 + int(($x2 - $x1) * $fx)}]
            set y [expr {$y1 + int(($y2 - $y1) * $fy)}]
            set clear 1
            foreach other $others {
                lassign $other ox1 oy1 ox2 oy2
                if {$ox1 <= $x + 1 && $x <= $ox2 && $oy1 <= $y + 1 && $y <= $oy2} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return [list $x $y [expr {$x + 1}] [expr {$y + 1}]]
            }
        }
    }
    return {}
}

if {[catch {
    # settings from the environment
    foreach key {LEF_GDS LEF_CELL LEF_OUT LEF_PINS} {
        if {![info exists ::env($key)] || [string trim $::env($key)] eq ""} {
            fail "$key is not set"
        }
    }
    set gds [file normalize $::env(LEF_GDS)]
    set cell $::env(LEF_CELL)
    set out [file normalize $::env(LEF_OUT)]
    set pins {}
    foreach entry $::env(LEF_PINS) {
        lassign [split $entry :] name direction use
        if {[lsearch -exact {input output inout} $direction] < 0 ||
            [lsearch -exact {signal analog power ground clock} $use] < 0} {
            fail "'$entry' in LEF_PINS is not NAME:input|output|inout:signal|analog|power|ground|clock"
        }
        lappend pins $name $direction $use
    }
    set lef_layer {metal1 met1 metal2 met2 metal3 met3 metal4 met4 metal5 met5}

    if {[tech name] ne "sky130A"} {
        fail "Magic runs with the technology [tech name], not sky130A"
    }
    if {![file readable $gds]} {
        fail "$gds does not exist"
    }

    # read the layout
    say "reading $gds"
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        fail "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    units internal
    snap internal
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]

    # make each pin's label a port
    set top_labels [findlabel -glob *]
    set places {}
    foreach {name direction use} $pins {
        if {[lsearch -exact $top_labels $name] < 0} {
            fail "the top cell $cell has no label $name"
        }
        findlabel $name
        lassign [box values] x y
        select clear
        select area labels
        set types [setlabel layer]
        select clear
        if {[llength $types] != 1} {
            fail "the label $name shares its place with another label"
        }
        if {![dict exists $lef_layer $types]} {
            fail "the label $name is on $types, not on met1 to met5"
        }
        port make
        dict set places $name [list $x $y $types]
    }

    # write the pins with their whole nets
    set nets [file join [pwd] nets.lef]
    say "writing $nets"
    file delete $nets
    lef write $nets
    if {![file exists $nets]} {
        fail "Magic wrote no $nets"
    }
    set shapes [read_pins $nets $per_um]

    # find the metal under each label
    set pieces {}
    foreach {name direction use} $pins {
        lassign [dict get $places $name] x y type
        set layer [dict get $lef_layer $type]
        set boxes {}
        if {[dict exists $shapes $name,$layer]} {
            set boxes [piece [dict get $shapes $name,$layer] $x $y]
        }
        if {![llength $boxes]} {
            fail "Magic found no $layer of $name under its label (a label off its metal, or pins shorted together)"
        }
        dict set pieces $name $boxes
    }

    # flatten the cell under its own name, without labels
    # A label added over a subcell's paint is cut down to the top cell's own
    # paint, so the pins are labelled in a flat copy, with the size read from the GDS.
    set bbox [property FIXED_BBOX]
    cellname rename $cell ${cell}_hierarchy
    select top cell
    flatten -nolabels $cell
    load $cell
    select top cell
    if {$bbox ne ""} {
        property FIXED_BBOX $bbox
    }

    # label every rectangle of each piece as a port
    # With -hide, Magic writes each label as the largest rectangle of its layer
    # around it and takes that out of the cell before the next. Labelling the
    # widest rectangles first makes each one come out as itself. The box given
    # to port make must touch its own label alone.
    set taken {}
    set index 0
    foreach {name direction use} $pins {
        incr index
        lassign [dict get $places $name] x y type
        foreach box [lsort -command wider [dict get $pieces $name]] {
            box values {*}$box
            label $name c $type
            set point [free_point $box $taken]
            if {![llength $point]} {
                fail "no point of the $name rectangle $box is clear of other pins"
            }
            lappend taken $box
            box values {*}$point
            port make $index
            port class $direction
            port use $use
        }
        set count [llength [dict get $pieces $name]]
        say "pin $name on [dict get $lef_layer $type], $count [expr {$count == 1 ? "rectangle" : "rectangles"}]"
    }

    # write the abstract with everything else hidden
    say "writing $out"
    file delete $out
    lef write $out -hide
    if {![file exists $out]} {
        fail "Magic wrote no $out"
    }

    # check that each pin is exactly its piece
    set written [read_pins $out $per_um]
    foreach {name direction use} $pins {
        set layer [dict get $lef_layer [lindex [dict get $places $name] 2]]
        set found {}
        dict for {key boxes} $written {
            lassign [split $key ,] pin pin_layer
            if {$pin eq $name} {
                lappend found {*}[lmap box $boxes {list $pin_layer {*}$box}]
            }
        }
        set expected [lmap box [dict get $pieces $name] {list $layer {*}$box}]
        if {[lsort -unique $found] ne [lsort -unique $expected]} {
            file rename -force $out $out.bad
            fail "PIN $name in $out.bad differs from its $layer\n  written: [lsort -unique $found]\n  drawn: [lsort -unique $expected]"
        }
    }
    say "wrote [dict size $places] pins to $out"
} message]} {
    fail $message
}
quit -noprompt
