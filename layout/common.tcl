# Drawing procedures shared by the quantizer's cells. They place one generated device or draw one
# shape at the coordinates they are given; none of them chooses a position or a route.

units microns
drc off
snap internal

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# one rectangle of a layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# one wire segment of width w from (x1, y1) to (x2, y2), horizontal or vertical, ends extended by w/2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# one via (Magic contact type via1 to via4) centred at x y; Magic draws the enclosing metals
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a label at x y on a layer; a port if is_port
proc label_at {name layer x y {is_port 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$is_port} {
        select area label
        port make
    }
}

# starts or returns to drawing in a cell; device needs it, since it measures in a scratch cell
proc begin_cell {name} {
    global edit_cell
    set edit_cell $name
    load $name
}

proc find_label {name} {
    box 9999um 9999um 9999um 9999um
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == 9999} { return {} }
    return [lrange $found 0 1]
}

# Places a generated device with the lower-left corner of its bounding box at x y, in the cell being
# begun with begin_cell, and returns a dict: bbox {x1 y1 x2 y2} and the absolute position of each terminal label that
# the generator wrote (D S G B, D0 S1 ... for fingers, R1 R2 for resistors, ...). generator is the kit's
# name (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos, sg13g2::rppd, sg13g2::cap_cmim) and args its
# parameters (w 1 l 0.13 nf 1 ...).
proc device {generator inst x y args} {
    global device_geometry edit_cell
    set key "$generator $args"
    if {![info exists device_geometry($key)]} {
        # measured once in a scratch cell: the use's offset from its bounding box and its labels
        load scratch_[array size device_geometry]
        box 0 0 0 0
        magic::gencell $generator probe {*}$args
        select cell probe
        lassign [box values] ux1 uy1 ux2 uy2
        set def [instance list celldef probe]
        load $def
        select top cell
        lassign [box values] dx1 dy1
        # labels in the scratch cell's coordinates: the use is the def moved by the corners' difference
        set labels {}
        foreach name {D S G B D0 D1 D2 D3 D4 D5 D6 S0 S1 S2 S3 S4 S5 S6 G0 G1 G2 R1 R2 C1 C2 PLUS MINUS} {
            set at [find_label $name]
            if {$at ne {}} {
                lappend labels $name [list [expr {[lindex $at 0] - $dx1 + $ux1}] [expr {[lindex $at 1] - $dy1 + $uy1}]]
            }
        }
        set device_geometry($key) [list [list $ux1 $uy1 $ux2 $uy2] $labels]
        load $edit_cell
    }
    lassign $device_geometry($key) bbox labels
    lassign $bbox ux1 uy1 ux2 uy2
    # placed with the box at 0 0, the use's bounding box started at ux1 uy1, so the box moves by x - ux1
    set ox [expr {$x - $ux1}]
    set oy [expr {$y - $uy1}]
    box [snap $ox]um [snap $oy]um [snap $ox]um [snap $oy]um
    magic::gencell $generator $inst {*}$args
    set result [dict create bbox [list [snap $x] [snap $y] [snap [expr {$x + $ux2 - $ux1}]] [snap [expr {$y + $uy2 - $uy1}]]]]
    foreach {name at} $labels {
        dict set result $name [list [snap [expr {[lindex $at 0] + $ox}]] [snap [expr {[lindex $at 1] + $oy}]]]
    }
    return $result
}
