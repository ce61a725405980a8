# Every shape goes through rect, which applies the current mirror (mirror_x, mirror_y), so a cell
# that mirrors its halves mirrors these too.
set mirror_x 1
set mirror_y 1

# CELL
proc begin_cell {name} {
    drc off
    snap internal
    cellname create $name
    load $name
}

proc write_cell {name} {
    file mkdir build/layout
    select top cell
    gds write build/layout/$name.gds
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    global mirror_x mirror_y
    set xa [expr {$mirror_x * $x1}]
    set xb [expr {$mirror_x * $x2}]
    set ya [expr {$mirror_y * $y1}]
    set yb [expr {$mirror_y * $y2}]
    box values [expr {min($xa, $xb)}]um [expr {min($ya, $yb)}]um [expr {max($xa, $xb)}]um [expr {max($ya, $yb)}]um
    paint $layer
}

# Straight wire of the given width between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# CONTACTS
# Contact column on a diffusion strip, centered at x
proc strip {type x y1 y2} {
    rect $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Metal 1 landing for a lone contact, long enough for the minimum area, laid along y or x
proc landing {x y {along y}} {
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
    } else {
        rect m1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
    }
}

# VIAS
# A 0.2 um cut between two metals, each with a pad of half width wx and half height wy
proc via_cut {lower cut upper x y wx wy} {
    rect $lower [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
    rect $upper [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} { via_cut m1 via1 m2 $x $y 0.105 0.15 }
proc via2 {x y} { via_cut m2 via2 m3 $x $y 0.105 0.15 }

# Metal 1 to metal 3, with a metal 2 landing large enough for its minimum area
proc via_stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via2 $x $y
}

# Metal 3 to metal 5, and metal 1 up to metal 5, with landings large enough for the minimum area
proc via3 {x y} { via_cut m3 via3 m4 $x $y 0.15 0.25 }
proc via4 {x y} { via_cut m4 via4 m5 $x $y 0.15 0.25 }

proc via_tower {x y} {
    via_stack $x $y
    via3 $x $y
    via4 $x $y
}

# LABELS
# A label on a contact is moved by Magic from metal 1 to the contact, so ports sit beside them.
proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# MARKER LAYERS
# Magic leaves EXTBlock (111/0) out of its GDS for rppd and rhigh, and nSD (7/0) for rhigh. Such a
# layer is written here as a GDS cell of its own, read back with 'gds readonly true' and placed at
# the origin, so that gds write copies it unchanged. Boxes are in um, x1 y1 x2 y2 each, unmirrored.
proc gds_record {type {data ""}} {
    return [binary format SH4 [expr {4 + [string length $data]}] $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc gds_marker {name layer datatype boxes} {
    set stamp [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp] [gds_record 0206 [gds_string $name]]
    # 1e-3 um user unit and 1e-9 m database unit, as GDS reals
    append data [gds_record 0305 [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]]
    append data [gds_record 0502 $stamp] [gds_record 0606 [gds_string $name]]
    foreach {x1 y1 x2 y2} $boxes {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [gds_record 0800] [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S $datatype]] [gds_record 1003 [binary format I* $points]]
        append data [gds_record 1100]
    }
    append data [gds_record 0700] [gds_record 0400]

    file mkdir build/layout
    set path build/layout/${name}.gds
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel

    set parent [cellname list self]
    gds readonly true
    gds read $path
    load $parent
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    gds readonly false
}
