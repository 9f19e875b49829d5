# device sizes, w and l in um, as in the schematics
array set size {
    preamp.XMP1   {60 0.13}
    preamp.XMP2   {60 0.13}
    preamp.dummy  {10 0.13}
    preamp.XMT    {8 0.5}
    preamp.XMR1   {1 0.13}
    preamp.XMR2   {1 0.13}
    preamp.XMC1   {12 0.2}
    preamp.XMC2   {12 0.2}
    preamp.XMEQ   {4 0.13}
    preamp.XMS    {1 0.13}
    preamp.XMB1N  {1 0.13}
    preamp.XMB1P  {2 0.13}
    preamp.XMB2N  {2 0.13}
    preamp.XMB2P  {4 0.13}

    latch.XMI1    {2 1}
    latch.XMI2    {2 1}
    latch.XMT     {3 0.13}
    latch.XMS1    {1 0.13}
    latch.XMS2    {1 0.13}
    latch.XMS3    {1 0.13}
    latch.XMS4    {1 0.13}
    latch.XMQ1    {0.5 0.13}
    latch.XMQ2    {0.5 0.13}
    latch.XMX1    {1 0.13}
    latch.XMX2    {1 0.13}
    latch.XMR1    {0.5 0.13}
    latch.XMR2    {0.5 0.13}
    latch.XMH1    {0.5 0.13}
    latch.XMH2    {0.5 0.13}
    latch.XMF1    {1 0.13}
    latch.XMF2    {1 0.13}
    latch.XMRIN   {0.5 0.13}
    latch.XMRIP   {1 0.13}
    latch.XMOPN   {1 0.13}
    latch.XMOPP   {2 0.13}
    latch.XMONN   {1 0.13}
    latch.XMONP   {2 0.13}
    latch.XMODN   {0.6 0.13}
    latch.XMODP   {1.2 0.13}
    latch.XMODNN  {0.6 0.13}
    latch.XMODNP  {1.2 0.13}
    latch.XMY1    {0.5 0.13}
    latch.XMY2    {0.5 0.13}
    latch.XMY3    {1 0.13}
    latch.XMY4    {1 0.13}
    latch.XMRDN   {0.5 0.13}
    latch.XMRDP   {1 0.13}
    latch.XMG1    {0.5 0.13}
    latch.XMG2    {0.5 0.13}
    latch.XMG3    {0.5 0.13}
    latch.XMG4    {0.5 0.13}
    latch.XMFIN   {1 0.13}
    latch.XMFIP   {2 0.13}

    ready.XMAN    {0.6 0.13}
    ready.XMAP    {1.2 0.13}
    ready.XMD1N   {1 0.13}
    ready.XMD1P   {2 0.13}
    ready.XMD2N   {0.15 0.13}
    ready.XMD2P   {0.3 0.13}
    ready.XMD3N   {0.3 0.13}
    ready.XMD3P   {0.6 0.13}
    ready.XME1    {1 0.13}
    ready.XME2    {1 0.13}
    ready.XME3    {2 0.13}
    ready.XME4    {2 0.13}
    ready.XMK1    {2 0.13}
    ready.XMK2    {2 0.13}
    ready.XMU1    {3 0.13}
    ready.XMU2    {3 0.13}
    ready.XRD     {0.5 100}
    ready.XCD     {4.5 4.5}
}

# the rppd is drawn as this many straight segments in series, since the generator's snake fails DRC
set resistor_segments 10

# drawing pitches
set device_gap 0.1
set track_pitch 0.75
set trunk_pitch 1.0
set channel_edge 0.45
set bus_pitch 0.6

set gds_file [expr {[info exists env(QUANTIZER_GDS)] ? $env(QUANTIZER_GDS) : "build/layout/quantizer.gds"}]

units microns
drc off
snap internal

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_at {name layer x y {is_port 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$is_port} {
        select area label
        port make
    }
}

# generated devices

# devices narrower than 0.7 um or with l of 0.5 um or more get no vias from the generator, whose own
# vias there break the Metal1 and Metal2 spacing rules, and build_cell adds them beside the contacts
# instead. set_y_to_guard keeps the guard ring's pSD 0.3 um from the gate on the side without a gate
# contact.
proc generator_args {kind w l nf} {
    set vias [expr {$w < 0.7 || $l >= 0.5 ? {viasrc 0 viadrn 0 viagate 0} : {}}]
    switch $kind {
        nmos { return [list sg13g2::sg13_lv_nmos w $w l $l nf $nf m 1 topc 1 botc 0 guard 1 conn_gates 1 \
                           set_y_to_guard 0.55 {*}$vias] }
        nmosd { return [list sg13g2::sg13_lv_nmos w $w l $l nf $nf m 1 topc 0 botc 1 guard 1 conn_gates 1 \
                           set_y_to_guard 0.55 {*}$vias] }
        pmos { return [list sg13g2::sg13_lv_pmos w $w l $l nf $nf m 1 topc 0 botc 1 guard 1 conn_gates 1 \
                           set_y_to_guard 0.55 {*}$vias] }
        rppd { return [list sg13g2::rppd w $w l $l nx 1 bar 0 guard 0] }
        cmim { return [list sg13g2::cap_cmim w $w l $l] }
    }
}

proc find_label {name} {
    box 9999um 9999um 9999um 9999um
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == 9999} { return {} }
    return [lrange $found 0 1]
}

# measures a generated device once: size and terminal offsets from its lower-left corner
proc measure {kind w l nf} {
    global geometry
    set key "$kind $w $l $nf"
    if {[info exists geometry($key)]} { return $geometry($key) }
    load scratch
    box 0 0 0 0
    set use "m[array size geometry]"
    set args [generator_args $kind $w $l $nf]
    magic::gencell [lindex $args 0] $use {*}[lrange $args 1 end]
    select cell $use
    lassign [box values] use_x use_y
    set def [instance list celldef $use]
    load $def
    select top cell
    lassign [box values] x1 y1 x2 y2
    set result [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] origin [list $use_x $use_y]]
    if {$kind in {nmos nmosd pmos}} {
        set drain [find_label D]
        if {$drain eq {}} { set drain [find_label D0] }
        set source [find_label S]
        if {$source eq {}} { set source [find_label S1] }
        set gate [find_label G]
        set bulk [find_label B]
        # the guard ring is symmetric about the cell centre, and its bottom side carries the B label
        dict set result ring_bottom [expr {[lindex $bulk 1] - $y1}]
        dict set result ring_top [expr {$y2 - [lindex $bulk 1]}]
        dict set result column [expr {[lindex $drain 0] - $x1}]
        dict set result pitch [expr {[lindex $source 0] - [lindex $drain 0]}]
        dict set result diffusion [expr {[lindex $drain 1] - $y1}]
        dict set result gate [expr {[lindex $gate 1] - $y1}]
    } elseif {$kind eq "rppd"} {
        foreach terminal {R1 R2} {
            set at [find_label $terminal]
            dict set result $terminal [list [expr {[lindex $at 0] - $x1}] [expr {[lindex $at 1] - $y1}]]
        }
    }
    set geometry($key) $result
    return $result
}

# the generator puts a guard ring's inner corner at the box, so the box is offset to put the cell's own
# lower-left corner at x y
proc place {kind w l nf inst x y} {
    lassign [dict get [measure $kind $w $l $nf] origin] dx dy
    set x [expr {$x - $dx}]
    set y [expr {$y - $dy}]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    set args [generator_args $kind $w $l $nf]
    magic::gencell [lindex $args 0] $inst {*}[lrange $args 1 end]
}

# one cell: rows of devices from the bottom up, each row with a channel of Metal3 tracks below and
# above it. Metal2 stubs take drain, source, gate and bulk to their tracks, and Metal4 trunks join a
# net's tracks across channels. A port's trunk also reaches the height of its Metal5 bus.
#
# a row is a kind (nmos, nmosd, pmos or passive) and a list of {inst size_key parts nf drain gate
# source}. NMOS gates face up and PMOS gates face down, so the gates of a row share one channel. An
# nmosd row has its gates facing down, like a PMOS row.
#
# the two matched nets get tracks of equal extent between VSS shields, and trunks of equal length over
# the middle of their devices with no other trunk near.
proc build_cell {cell rows ports trunk_order {matched {}}} {
    global size device_gap track_pitch trunk_pitch channel_edge cellinfo bus_y
    set terminals {}
    set placements {}
    set row_heights {}
    set row_extents {}
    set links {}

    # horizontal placement, terminals relative to each device
    set r 0
    foreach row $rows {
        lassign $row kind devices
        set x 0.0
        set height 0.0
        foreach device $devices {
            lassign $device inst key parts nf drain gate source
            lassign $size($cell.$key) w l
            set p [llength $placements]
            if {$kind eq "passive"} {
                set dkind [expr {[string match XR* $key] ? "rppd" : "cmim"}]
                if {$dkind eq "rppd"} {
                    # segments joined alternately at the top and the bottom, both ends at the bottom
                    set segments $::resistor_segments
                    set g [measure rppd $w [expr {double($l) / $segments}] 1]
                    for {set i 0} {$i < $segments} {incr i} {
                        lappend placements [list $r rppd $w [expr {double($l) / $segments}] 1 $inst$i $x \
                            [dict get $g height] [dict get $g width]]
                        lassign [dict get $g R1] tx top
                        lassign [dict get $g R2] tx bottom
                        if {$i == 0} {
                            lappend terminals [list $drain [expr {$x + $tx}] $bottom $r lo metal2 $p 0]
                        } elseif {$i % 2 == 1} {
                            lappend links [list $p $top]
                        } else {
                            lappend links [list $p $bottom]
                        }
                        if {$i == $segments - 1} {
                            lappend terminals [list $gate [expr {$x + $tx}] $bottom $r lo metal2 $p 0]
                        }
                        set x [expr {$x + [dict get $g width] + 0.6}]
                        incr p
                    }
                    set x [expr {$x + 2.4}]
                    set height [expr {max($height, [dict get $g height])}]
                    continue
                } else {
                    set g [measure $dkind $w $l 1]
                    lappend placements [list $r $dkind $w $l 1 $inst $x [dict get $g height] [dict get $g width]]
                    set cx [expr {$x + [dict get $g width] / 2.0}]
                    lappend terminals [list $drain [expr {$cx - 0.98}] -1.0 $r lo metal4 $p 0]
                    lappend terminals [list $gate $cx -0.9 $r lo metal4 $p 0]
                }
                set x [expr {$x + [dict get $g width] + 3.0}]
                set height [expr {max($height, [dict get $g height])}]
                continue
            }
            # the generator takes the width of one finger
            set w [expr {double($w) / $parts / $nf}]
            set g [measure $kind $w $l $nf]
            lappend placements [list $r $kind $w $l $nf $inst $x [dict get $g height] [dict get $g width] \
                [dict get $g ring_bottom] [dict get $g ring_top]]
            set up [expr {$kind in {pmos nmosd}}]
            set side_sd [expr {$up ? "hi" : "lo"}]
            set side_gate [expr {$up ? "lo" : "hi"}]
            set narrow [expr {$w < 0.7 || $l >= 0.5}]
            set pad_sd [expr {$narrow ? ($up ? 1 : -1) : 0}]
            for {set i 0} {$i <= $nf} {incr i} {
                set tx [expr {$x + [dict get $g column] + $i * [dict get $g pitch]}]
                set net [expr {$i % 2 == 0 ? $drain : $source}]
                lappend terminals [list $net $tx [dict get $g diffusion] $r $side_sd metal2 $p $pad_sd]
            }
            set gx [expr {$x + [dict get $g column] + $nf * [dict get $g pitch] / 2.0}]
            lappend terminals [list $gate $gx [dict get $g gate] $r $side_gate metal2 $p [expr {-$pad_sd}]]
            set x [expr {$x + [dict get $g width] + $device_gap}]
            set height [expr {max($height, [dict get $g height])}]
        }
        if {$kind ne "passive"} {
            # bulk rail along the guard rings, tied at the left end of the row
            set bulk [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
            lappend terminals [list $bulk -0.7 rail $r [expr {$kind eq "nmos" ? "lo" : "hi"}] metal2 -1 0]
        }
        lappend row_heights $height
        lappend row_extents $x
        incr r
    }
    set row_count $r

    # channels and their nets, the index growing upwards; a port's trunk counts as reaching below
    # index 0, since its bus may lie at any height
    array set channel_nets {}
    array set net_channels {}
    array set stub_x {}
    foreach terminal $terminals {
        lassign $terminal net tx ty r side
        set index [expr {2 * $r + ($side eq "hi")}]
        if {![info exists channel_nets($r.$side)] || [lsearch -exact $channel_nets($r.$side) $net] < 0} {
            lappend channel_nets($r.$side) $net
            lappend net_channels($net) $index
        }
        lappend stub_x($r.$side.$net) $tx
        lappend stub_x($net) $tx
    }

    # the VSS trunk also holds the shields of the matched tracks, so it must clear every channel of
    # the matched nets
    if {$matched ne {}} {
        foreach net $matched { lappend net_channels(VSS) {*}$net_channels($net) }
        set net_channels(VSS) [lsort -integer -unique $net_channels(VSS)]
    }

    # trunks: the given order at the left end, the matched pair over its devices, every other one
    # over the middle of its own stubs where no other trunk runs at the same height
    set occupied {}
    set x 0.5
    array set trunk_x {}
    foreach net $trunk_order {
        set trunk_x($net) $x
        lappend occupied [list $x -1 [tcl::mathfunc::max {*}$net_channels($net)]]
        set x [expr {$x + $trunk_pitch}]
    }
    set left [expr {max($x + 0.5, 1.5)}]
    foreach terminal $terminals {
        lassign $terminal net tx ty r side layer
        if {$layer eq "metal4"} { lappend occupied [list [expr {$tx + $left}] [expr {2 * $r}] [expr {2 * $r + 1}]] }
    }
    if {$matched ne {}} {
        set xs [concat {*}[lmap net $matched {set stub_x($net)}]]
        set middle [expr {$left + ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set top [tcl::mathfunc::max {*}[concat {*}[lmap net $matched {set net_channels($net)}]]]
        set k 0
        foreach net $matched {
            set trunk_x($net) [snap [expr {$middle + ($k - 0.5) * 2 * $trunk_pitch}]]
            # no other trunk within 3 um, so that both see the same neighbours
            for {set offset -2.5} {$offset <= 2.5} {set offset [expr {$offset + 0.5}]} {
                lappend occupied [list [expr {$trunk_x($net) + $offset}] -1 $top]
            }
            incr k
        }
    }
    set free_nets {}
    foreach net [array names net_channels] {
        if {[info exists trunk_x($net)]} continue
        set is_port [expr {[lsearch -exact $ports $net] >= 0}]
        if {[llength $net_channels($net)] < 2 && !$is_port} continue
        set low [expr {$is_port ? -1 : [tcl::mathfunc::min {*}$net_channels($net)]}]
        set high [tcl::mathfunc::max {*}$net_channels($net)]
        lappend free_nets [list $net $low $high]
    }
    foreach entry [lsort -integer -decreasing -command {apply {{a b} {
            expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $free_nets] {
        lassign $entry net low high
        set xs $stub_x($net)
        set desired [expr {$left + ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set desired [expr {round($desired / $trunk_pitch) * $trunk_pitch}]
        for {set step 0} {1} {incr step} {
            set x [expr {$desired + ($step % 2 == 0 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
            if {$x < 0.5} continue
            set clear 1
            foreach other $occupied {
                lassign $other ox olow ohigh
                if {abs($x - $ox) < $trunk_pitch - 0.001 && $low <= $ohigh && $olow <= $high} {
                    set clear 0
                    break
                }
            }
            if {$clear} break
        }
        set trunk_x($net) $x
        lappend occupied [list $x $low $high]
    }
    foreach net [array names trunk_x] { set cellinfo($cell.trunk.$net) $trunk_x($net) }

    # tracks: the matched pair first, each between two VSS shields, then the rest packed from the left
    array set track_span {}
    array set track_slot {}
    array set slot_count {}
    foreach channel [array names channel_nets] {
        set nets $channel_nets($channel)
        set intervals {}
        foreach net $nets {
            set xs [lmap x $stub_x($channel.$net) {expr {$x + $left}}]
            if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net) }
            if {[lsearch -exact $matched $net] >= 0} {
                foreach other $matched {
                    if {[info exists stub_x($channel.$other)]} {
                        lappend xs {*}[lmap x $stub_x($channel.$other) {expr {$x + $left}}]
                    }
                    lappend xs $trunk_x($other)
                }
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 1.0)}]
            set track_span($channel.$net) [list $x1 $x2]
            if {[lsearch -exact $matched $net] < 0} { lappend intervals [list $net $x1 $x2] }
        }
        set ends {}
        if {[llength [lmap net $matched {expr {[lsearch -exact $nets $net] >= 0 ? $net : [continue]}}]] > 0} {
            set k 1
            foreach net $matched {
                set track_slot($channel.$net) $k
                incr k 2
            }
            set ends [lrepeat $k 1e9]
            set shields($channel) {0 2 4}
        }
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net x1 x2
            set slot [llength $ends]
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 0.3 <= $x1} {
                    set slot $k
                    break
                }
            }
            if {$slot == [llength $ends]} { lappend ends $x2 } else { lset ends $slot $x2 }
            set track_slot($channel.$net) $slot
        }
        set slot_count($channel) [llength $ends]
    }

    # vertical placement
    set y 0.0
    array set track_y {}
    set row_base {}
    for {set r 0} {$r < $row_count} {incr r} {
        set count [expr {[info exists slot_count($r.lo)] ? $slot_count($r.lo) : 0}]
        set base [expr {$y + 0.3 + max(0, $count - 1) * $track_pitch + $channel_edge}]
        lappend row_base $base
        set top [expr {$base + [lindex $row_heights $r]}]
        set channel_origin($r.lo) [list [expr {$base - $channel_edge}] -1]
        set channel_origin($r.hi) [list [expr {$top + $channel_edge}] 1]
        foreach name [array names track_slot $r.lo.*] {
            set track_y($name) [expr {$base - $channel_edge - $track_slot($name) * $track_pitch}]
        }
        foreach name [array names track_slot $r.hi.*] {
            set track_y($name) [expr {$top + $channel_edge + $track_slot($name) * $track_pitch}]
        }
        set count [expr {[info exists slot_count($r.hi)] ? $slot_count($r.hi) : 0}]
        set y [expr {$top + $channel_edge + max(0, $count - 1) * $track_pitch + 0.3}]
    }
    set cell_height $y
    array set net_tracks {}
    foreach name [array names track_y] {
        lassign [split $name .] r side net
        lappend net_tracks($net) $name
    }

    load $cell

    # devices
    set device_y {}
    foreach placement $placements {
        lassign $placement r kind w l nf inst x height width
        set base [lindex $row_base $r]
        set lly [expr {$kind in {pmos nmosd} ? $base + [lindex $row_heights $r] - $height : $base}]
        lappend device_y $lly
        place $kind $w $l $nf $inst [expr {$x + $left}] $lly
        if {$kind eq "cmim"} {
            # bottom plate tab with a via to Metal4, and the top plate led out on TopMetal1 to its own
            # via stack, both well clear of the MIM edge
            set cx [expr {$x + $left + $width / 2.0}]
            set cy [expr {$lly + $height / 2.0}]
            rect metal5 [expr {$cx - 0.3}] [expr {$lly - 1.2}] [expr {$cx + 0.3}] [expr {$lly + 0.1}]
            via via4 $cx [expr {$lly - 0.9}]
            rect metal6 [expr {$cx - 1.8}] [expr {$lly - 1.63}] [expr {$cx - 0.16}] [expr {$cy - 1.0}]
            rect via5 [expr {$cx - 1.29}] [expr {$lly - 1.31}] [expr {$cx - 0.67}] [expr {$lly - 0.69}]
            via via4 [expr {$cx - 0.98}] [expr {$lly - 1.0}]
        }
    }

    # resistor segments in series
    foreach link $links {
        lassign $link p ty
        set x1 [expr {[lindex $placements $p 6] + $left + [lindex $placements $p 8] / 2.0}]
        set x2 [expr {[lindex $placements [expr {$p - 1}] 6] + $left + [lindex $placements [expr {$p - 1}] 8] / 2.0}]
        set y [expr {[lindex $device_y $p] + $ty}]
        rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.185}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.185}]
    }

    # bulk rails over the guard rings, and one well over each PMOS row
    set rail_y {}
    for {set r 0} {$r < $row_count} {incr r} { lappend rail_y {} }
    foreach placement $placements device_lly $device_y {
        lassign $placement r kind w l nf inst x height width ring_bottom ring_top
        if {$kind ni {nmos nmosd pmos}} continue
        set x1 [expr {$x + $left - $device_gap - 0.6}]
        set x2 [expr {$x + $left + $width}]
        if {$kind eq "nmos"} {
            set y [expr {$device_lly + $ring_bottom - 0.14}]
        } else {
            set y [expr {$device_lly + $ring_top + 0.14}]
        }
        rect metal1 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
        lset rail_y $r $y
    }
    for {set r 0} {$r < $row_count} {incr r} {
        set kind [lindex $rows $r 0]
        set right [expr {$left + [lindex $row_extents $r] - $device_gap}]
        set base [lindex $row_base $r]
        set top [expr {$base + [lindex $row_heights $r]}]
        if {$kind in {nmos nmosd pmos}} {
            set y [lindex $rail_y $r]
            rect metal1 [expr {$left - 1.0}] [expr {$y - 0.22}] [expr {$left + 0.5}] [expr {$y + 0.22}]
        }
        if {$kind eq "pmos"} {
            rect nwell [expr {$left - 0.3}] [expr {$base - 0.6}] [expr {$right + 0.3}] $top
        }
    }

    # stubs
    array set track_x {}
    foreach terminal $terminals {
        lassign $terminal net tx ty r side layer p pad
        set x [expr {$tx + $left}]
        set base [lindex $row_base $r]
        set top [expr {$base + [lindex $row_heights $r]}]
        if {$ty eq "rail"} {
            set y0 [lindex $rail_y $r]
            via via1 $x $y0
        } elseif {$pad != 0} {
            # Metal1 grown away from the other contacts to hold the via and the minimum area
            set label_y [expr {[lindex $device_y $p] + $ty}]
            set y0 [expr {$label_y + 0.2 * $pad}]
            rect metal1 [expr {$x - 0.13}] [expr {min($label_y - 0.08 * $pad, $label_y + 0.37 * $pad)}] \
                [expr {$x + 0.13}] [expr {max($label_y - 0.08 * $pad, $label_y + 0.37 * $pad)}]
            via via1 $x $y0
        } else {
            set y0 [expr {[lindex $device_y $p] + $ty}]
        }
        set yt $track_y($r.$side.$net)
        if {$layer eq "metal2"} {
            # a stub starts at the generator's own via, or past the via added here
            set start [expr {$ty eq "rail" || $pad != 0 ? 0.15 : 0.0}]
            if {$yt < $y0} {
                rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y0 + $start}]
            } else {
                rect metal2 [expr {$x - 0.1}] [expr {$y0 - $start}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            }
            via via2 $x $yt
        } else {
            rect metal4 [expr {$x - 0.1}] [expr {min($yt, $y0) - 0.4}] [expr {$x + 0.1}] [expr {max($yt, $y0) + 0.4}]
            via via3 $x $yt
        }
        lappend track_x($r.$side.$net) $x
    }

    # tracks
    foreach name [array names track_y] {
        lassign [split $name .] r side net
        lassign $track_span($name) x1 x2
        set yt $track_y($name)
        rect metal3 $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]
        if {[info exists trunk_x($net)]} { via via3 $trunk_x($net) $yt }
    }

    # VSS shields on both sides of the matched tracks, as long as they are and tied to the VSS trunk
    set shield_y {}
    foreach channel [array names shields] {
        lassign $channel_origin($channel) origin direction
        lassign $track_span($channel.[lindex $matched 0]) x1 x2
        set x1 [expr {min($x1, $trunk_x(VSS) - 0.25)}]
        set x2 [expr {max($x2, $trunk_x(VSS) + 0.25)}]
        foreach slot $shields($channel) {
            set yt [expr {$origin + $direction * $slot * $track_pitch}]
            rect metal3 $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]
            via via3 $trunk_x(VSS) $yt
            lappend shield_y $yt
        }
    }

    # trunks, from the tracks to the bus height
    array set trunk_span {}
    foreach net [array names trunk_x] {
        set ys [lmap name $net_tracks($net) {set track_y($name)}]
        if {$net eq "VSS"} { lappend ys {*}$shield_y }
        if {[lsearch -exact $ports $net] >= 0} { lappend ys {*}$bus_y($net) }
        set trunk_span($net) [list [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]]
    }
    if {$matched ne {}} {
        set ys [concat {*}[lmap net $matched {set trunk_span($net)}]]
        foreach net $matched { set trunk_span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] }
    }
    foreach net [array names trunk_x] {
        lassign $trunk_span($net) y1 y2
        set y2 [expr {max($y2, $y1 + 1.0)}]
        foreach x $trunk_x($net) {
            rect metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
        label_at $net metal4 [lindex $trunk_x($net) 0] [expr {($y1 + $y2) / 2.0}]
    }

    set cellinfo($cell.width) [expr {$left + [tcl::mathfunc::max {*}$row_extents]}]
    set cellinfo($cell.height) $cell_height
    puts "$cell: [snap $cellinfo($cell.width)] x [snap $cell_height] um"
}

# Metal5 buses of the assembly run in a band below the cells, clear of the cells' wiring, and the
# port trunks come down to them. XP and XN lie at the bottom, 3 um from their VSS shields, and the
# rest 1.2 um apart.
set y -1.0
foreach name {IDLE EN EN RDYB RST VDD PIN VSS XN VSS XP VSS} pitch {1.2 1.2 1.2 1.2 1.2 1.2 1.2 3.0 3.0 3.0 3.0 0} {
    lappend bus_y($name) $y
    set y [expr {$y - $pitch}]
}
foreach name {START ENOUT} { set bus_y($name) $bus_y(EN) }
set bus_y(NEXT) [list {*}$bus_y(EN) [lindex $bus_y(VSS) 0]]
foreach name {P N D READY TOPP TOPN} { set bus_y($name) $bus_y(PIN) }
set pin_y $bus_y(PIN)

# latch: input pair interdigitated in the lower row with its gates facing the buses below, and in
# every row the A side left of the B side, so that A and B stay short and equal
build_cell latch {
    {nmosd {
        {XMF2 XMF2 1 1 F RSTB VSS}
        {XMF1 XMF1 1 1 H RDY F}
        {XMS1 XMS1 1 1 A FIRE DA}
        {XMI1a XMI1 2 1 DA XP S}
        {XMI2a XMI2 2 1 DB XN S}
        {XMI2b XMI2 2 1 DB XN S}
        {XMI1b XMI1 2 1 DA XP S}
        {XMS2 XMS2 1 1 B FIRE DB}
        {XMT XMT 1 1 S FIRE VSS}
    }}
    {nmos {
        {XMRIN XMRIN 1 1 RSTB RST VSS}
        {XMRDN XMRDN 1 1 RDY RDYB VSS}
        {XMY2 XMY2 1 1 RDYB DN VSS}
        {XMONN XMONN 1 1 N A VSS}
        {XMODNN XMODNN 1 1 DN A VSS}
        {XMH1 XMH1 1 1 A B H}
        {XMH2 XMH2 1 1 B A H}
        {XMODN XMODN 1 1 D B VSS}
        {XMOPN XMOPN 1 1 P B VSS}
        {XMY1 XMY1 1 1 RDYB D VSS}
        {XMG2 XMG2 1 1 G RDYB VSS}
        {XMG1 XMG1 1 1 FIREB EN G}
        {XMFIN XMFIN 1 1 FIRE FIREB VSS}
    }}
    {pmos {
        {XMRIP XMRIP 1 1 RSTB RST VDD}
        {XMR1 XMR1 1 1 A EN VDD}
        {XMQ1 XMQ1 1 1 DA FIRE VDD}
        {XMS3 XMS3 1 1 A FIREB DA}
        {XMX1 XMX1 1 1 A B VDD}
        {XMX2 XMX2 1 1 B A VDD}
        {XMS4 XMS4 1 1 B FIREB DB}
        {XMQ2 XMQ2 1 1 DB FIRE VDD}
        {XMR2 XMR2 1 1 B EN VDD}
    }}
    {pmos {
        {XMRDP XMRDP 1 1 RDY RDYB VDD}
        {XMY4 XMY4 1 1 RDYB DN Y}
        {XMONP XMONP 1 1 N A VDD}
        {XMODNP XMODNP 1 1 DN A VDD}
        {XMY3 XMY3 1 1 Y D VDD}
        {XMODP XMODP 1 1 D B VDD}
        {XMOPP XMOPP 1 1 P B VDD}
        {XMG4 XMG4 1 1 FIREB RDYB VDD}
        {XMG3 XMG3 1 1 FIREB EN VDD}
        {XMFIP XMFIP 1 1 FIRE FIREB VDD}
    }}
} {XP XN EN RST P N D RDYB VDD VSS} {} {XP XN}

# wider pitches in the ready cell, since the delay nodes R2 and RC each cost tens of picoseconds a
# decision for every femtofarad of wiring; the others' pitches come back after it
set saved_pitches [list $track_pitch $trunk_pitch]
set track_pitch 0.9
set trunk_pitch 1.2

# ready cell: delay resistor and capacitor above the gates, the first delay stage under the
# resistor's start and the later stages under its end and the capacitor
build_cell ready {
    {nmos {
        {XMD1N XMD1N 1 1 R1 READY VSS}
        {XMAN XMAN 1 1 READY RDYB VSS}
        {XMK1 XMK1 1 1 IDLE EN K}
        {XMK2 XMK2 1 1 K RDYB VSS}
        {XMD2N XMD2N 1 1 R2 RC VSS}
        {XMD3N XMD3N 1 1 R3 R2 VSS}
        {XME1 XME1 1 1 ENOUT R3 VSS}
        {XME2 XME2 1 1 ENOUT RST VSS}
    }}
    {pmos {
        {XMD1P XMD1P 1 1 R1 READY VDD}
        {XMAP XMAP 1 1 READY RDYB VDD}
        {XMU1 XMU1 1 1 IDLE RDYB U}
        {XMU2 XMU2 1 1 U NEXT VDD}
        {XMD2P XMD2P 1 1 R2 RC VDD}
        {XMD3P XMD3P 1 1 R3 R2 VDD}
        {XME4 XME4 1 1 ENOUT R3 E}
        {XME3 XME3 1 1 E RST VDD}
    }}
    {passive {
        {XRD XRD 1 1 R1 RC {}}
        {XCD XCD 1 1 RC VSS {}}
    }}
} {RDYB EN NEXT RST ENOUT READY IDLE VDD VSS} {}

lassign $saved_pitches track_pitch trunk_pitch

# preamplifier: input pair as a two-by-two common centroid between dummies, cross pair interleaved
build_cell preamp {
    {nmos {
        {XMB1N XMB1N 1 1 IDLEB IDLE VSS}
        {XMB2N XMB2N 1 1 PRE IDLEB VSS}
        {XMR1 XMR1 1 1 XP PRE VSS}
        {XMC1a XMC1 2 1 XP XN VSS}
        {XMC2a XMC2 2 1 XN XP VSS}
        {XMC2b XMC2 2 1 XN XP VSS}
        {XMC1b XMC1 2 1 XP XN VSS}
        {XMR2 XMR2 1 1 XN PRE VSS}
        {XMEQ XMEQ 1 1 XP PRE XN}
    }}
    {pmos {
        {XMS XMS 1 1 IDLE START VDD}
        {XMB1P XMB1P 1 1 IDLEB IDLE VDD}
        {XMB2P XMB2P 1 1 PRE IDLEB VDD}
        {XMT XMT 1 1 TAIL PRE VDD}
    }}
    {pmos {
        {XMDUM1 dummy 1 1 VDD VDD VDD}
        {XMP1a XMP1 2 3 XP TOPP TAIL}
        {XMP2a XMP2 2 3 XN TOPN TAIL}
        {XMDUM2 dummy 1 1 VDD VDD VDD}
    }}
    {pmos {
        {XMDUM3 dummy 1 1 VDD VDD VDD}
        {XMP2b XMP2 2 3 XN TOPN TAIL}
        {XMP1b XMP1 2 3 XP TOPP TAIL}
        {XMDUM4 dummy 1 1 VDD VDD VDD}
    }}
} {TOPP TOPN START IDLE XP XN VDD VSS} {} {XP XN}

# assembly: the preamplifier, then latch k and ready cell k side by side, all cells on one baseline.
# Metal5 buses cross the cells and drop to the port trunks. XP and XN each run between two VSS
# shields and meet a pair of trunks 1 um apart in every cell, so both see equal length and neighbours.
load quantizer
set columns {}
set x 0.0
lappend columns [list preamp xpre $x]
set x [expr {$x + $cellinfo(preamp.width) + 1.0}]
for {set k 1} {$k <= 10} {incr k} {
    lappend columns [list latch xl$k $x]
    set x [expr {$x + $cellinfo(latch.width) + 1.0}]
    lappend columns [list ready xr$k $x]
    set x [expr {$x + $cellinfo(ready.width) + 1.0}]
}
# getcell puts a cell's lower-left corner at the box, so the box is offset by that corner
foreach cell {preamp latch ready} {
    load $cell
    select top cell
    set corner($cell) [lrange [box values] 0 1]
}
load quantizer
foreach column $columns {
    lassign $column cell inst x
    lassign $corner($cell) cx cy
    box [snap [expr {$x + $cx}]]um [snap $cy]um [snap [expr {$x + $cx}]]um [snap $cy]um
    getcell $cell
    set origin($inst) $x
}

proc trunks {inst cell net} {
    global cellinfo origin
    if {![info exists cellinfo($cell.trunk.$net)]} { error "$cell has no trunk for $net" }
    return [lmap x $cellinfo($cell.trunk.$net) {expr {$origin($inst) + $x}}]
}

proc bus {y xs {name ""} {is_port 0}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect metal5 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    foreach x $xs { via via4 $x $y }
    if {$name ne ""} { label_at $name metal5 [expr {($x1 + $x2) / 2.0}] $y $is_port }
}

proc pin {name x y} {
    rect metal5 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    via via4 $x $y
    label_at $name metal5 $x $y 1
}

# supplies, and the shields of XP and XN
foreach net {VSS VDD} {
    foreach y $bus_y($net) {
        set xs {}
        foreach column $columns {
            lassign $column cell inst
            lappend xs {*}[trunks $inst $cell $net]
        }
        if {$net eq "VSS" && $y == [lindex $bus_y(VSS) 0]} { lappend xs {*}[trunks xr10 ready NEXT] }
        bus $y $xs [expr {$y == [lindex $bus_y($net) end] ? $net : ""}] 1
    }
}

# preamplifier outputs to every latch, reset and idle
foreach net {XP XN} {
    set xs [trunks xpre preamp $net]
    for {set k 1} {$k <= 10} {incr k} { lappend xs {*}[trunks xl$k latch $net] }
    bus $bus_y($net) $xs $net
}
set xs {}
for {set k 1} {$k <= 10} {incr k} { lappend xs {*}[trunks xl$k latch RST] {*}[trunks xr$k ready RST] }
bus $bus_y(RST) $xs RST 1
set xs [trunks xpre preamp IDLE]
for {set k 1} {$k <= 10} {incr k} { lappend xs {*}[trunks xr$k ready IDLE] }
bus $bus_y(IDLE) $xs IDLE

# enable chain: START, then EN2 to EN10 from each ready cell to the next latch and ready cell, on two
# levels taken in turn, since each link overlaps the next one inside its ready cell
bus [lindex $bus_y(EN) 0] [concat [trunks xpre preamp START] [trunks xl1 latch EN] [trunks xr1 ready EN]] START 1
for {set k 1} {$k < 10} {incr k} {
    set next [expr {$k + 1}]
    bus [lindex $bus_y(EN) [expr {$k % 2}]] [concat [trunks xr$k ready NEXT] [trunks xr$k ready ENOUT] \
        [trunks xl$next latch EN] [trunks xr$next ready EN]] EN$next
}
for {set k 1} {$k <= 10} {incr k} {
    bus $bus_y(RDYB) [concat [trunks xl$k latch RDYB] [trunks xr$k ready RDYB]] RDYB$k
}

# pins
pin TOPP [trunks xpre preamp TOPP] $pin_y
pin TOPN [trunks xpre preamp TOPN] $pin_y
for {set k 1} {$k <= 10} {incr k} {
    if {$k < 10} {
        pin P$k [trunks xl$k latch P] $pin_y
        pin N$k [trunks xl$k latch N] $pin_y
    }
    pin D[expr {10 - $k}] [trunks xl$k latch D] $pin_y
}
pin DONE [trunks xr10 ready READY] $pin_y

select top cell
lassign [box values] x1 y1 x2 y2
puts "quantizer: [snap [expr {$x2 - $x1}]] x [snap [expr {$y2 - $y1}]] um"
file mkdir [file dirname $gds_file]
select top cell
gds write $gds_file
quit -noprompt
