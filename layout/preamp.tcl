proc draw_preamp {} {
    global width height pins
    begin_cell preamp

    # matched axis, buffer column, cell size
    set xc 5.4
    set x0 [expr {$xc + 5.0}]
    set w [expr {$x0 + 4.1}]
    set h 35.9

    set nmos sg13g2::sg13_lv_nmos
    set pmos sg13g2::sg13_lv_pmos
    set up {guard 0 topc 1 botc 0}
    set down {guard 0 topc 0 botc 1}

    # rails and taps
    rect metal1 0 0 $w 0.6
    rect psd 0.3 0.12 [expr {$w - 0.3}] 0.48
    rect psc 0.4 0.2 [expr {$w - 0.4}] 0.4
    # The well runs out to the left edge, so that the xp side of the pair sees as much well as the
    # xn side, which has the buffers' well beyond it.
    rect nwell 0 8.2 [expr {$x0 + 3.82}] $h
    rect nwell [expr {$x0 - 0.31}] 7.47 [expr {$x0 + 3.82}] 8.2
    rect metal1 0 [expr {$h - 0.6}] $w $h
    rect nsd [expr {$xc - 3.9}] [expr {$h - 0.55}] [expr {$x0 + 3.5}] [expr {$h - 0.25}]
    rect nsc [expr {$xc - 3.8}] [expr {$h - 0.5}] [expr {$x0 + 3.4}] [expr {$h - 0.3}]

    # nmos row: XMR1 XMEQ A BB A XMEQ XMR2
    # XMC1 has contacts over 45 % of each finger, so that its two drain strips carry no more metal1
    # than the one drain of XMC2, and xp and xn see the same coupling to vss.
    device $nmos XMR1 [expr {$xc - 4.23}] 1.07 w 1 l 0.13 nf 1 {*}$up
    device $nmos XMEQa [expr {$xc - 3.07}] 1.07 w 2 l 0.13 nf 1 {*}$up
    device $nmos XMC1a [expr {$xc - 1.91}] 1.07 w 6 l 0.2 nf 1 viasrc 0 viadrn 0 diffcov 45 {*}$up
    device $nmos XMC2 [expr {$xc - 0.73}] 0.88 w 6 l 0.2 nf 2 conn_gates 1 viasrc 0 viadrn 0 {*}$down
    device $nmos XMC1b [expr {$xc + 1.03}] 1.07 w 6 l 0.2 nf 1 viasrc 0 viadrn 0 diffcov 45 {*}$up
    device $nmos XMEQb [expr {$xc + 2.26}] 1.07 w 2 l 0.13 nf 1 {*}$up
    device $nmos XMR2 [expr {$xc + 3.42}] 1.07 w 1 l 0.13 nf 1 {*}$up

    # nmos sources to the rail
    foreach x [list [expr {$xc - 3.70}] [expr {$xc + 3.44}] [expr {$x0 + 0.02}] [expr {$x0 + 1.32}]] {
        rect metal1 $x 0.3 [expr {$x + 0.26}] 1.5
    }
    foreach x [list [expr {$xc - 1.31}] [expr {$xc + 1.05}]] {
        rect metal1 $x 0.3 [expr {$x + 0.26}] 3.0
    }
    rect metal1 [expr {$xc - 1.1}] 4.0 [expr {$xc - 0.6}] 4.3
    rect metal1 [expr {$xc + 0.6}] 4.0 [expr {$xc + 1.1}] 4.3

    # xp bar at its bus, with xp on the left of XMEQa
    foreach x [list [expr {$xc - 4.08}] [expr {$xc - 2.92}] [expr {$xc + 2.41}]] {
        via via2 $x 1.53
    }
    foreach x [list [expr {$xc - 1.76}] [expr {$xc + 1.76}]] {
        rect metal1 [expr {$x - 0.13}] 2.8 [expr {$x + 0.13}] 3.1
        via via1 $x 2.95
        rect metal2 [expr {$x - 0.1}] 1.385 [expr {$x + 0.1}] 3.1
        via via2 $x 1.53
    }
    via via2 $xc 1.03
    rect metal3 [expr {$xc - 0.15}] 0.88 [expr {$xc + 0.15}] 1.68
    rect metal3 [expr {$xc - 4.23}] 1.38 [expr {$xc + 2.56}] 1.68
    rect metal3 [expr {$xc - 1.2}] 1.2 [expr {$xc - 0.8}] 1.6
    via via3 [expr {$xc - 1.0}] 1.4

    # xn bar above the resets, stopping short of the gates of XMEQa and XMR2
    via via2 [expr {$xc - 2.41}] 2.75
    via via2 [expr {$xc + 2.92}] 2.75
    rect metal3 [expr {$xc - 2.56}] 2.6 [expr {$xc + 3.07}] 2.9

    # XMR2's drain joins through XMEQb's, under the gates
    via via2 [expr {$xc + 2.92}] 1.53
    via via2 [expr {$xc + 4.08}] 1.53
    rect metal3 [expr {$xc + 2.77}] 1.38 [expr {$xc + 4.23}] 1.68

    # xn landing on the drain of XMC2
    via via1 $xc 3.6
    rect metal2 [expr {$xc - 0.1}] 3.24 [expr {$xc + 0.1}] 3.96
    via via2 $xc 3.6
    rect metal3 [expr {$xc - 0.2}] 2.6 [expr {$xc + 0.2}] 3.8
    via via3 $xc 3.6

    # xn over the cross pair
    rect metal2 [expr {$xc - 1.57}] 7.325 [expr {$xc + 1.57}] 7.615
    via via1 $xc 7.0
    rect metal2 [expr {$xc - 0.1}] 6.75 [expr {$xc + 0.1}] 7.4

    # pre to resets and equaliser
    foreach {x bottom} [list [expr {$xc - 3.825}] 2.325 [expr {$xc - 2.665}] 3.325 \
                            [expr {$xc + 2.665}] 3.325 [expr {$xc + 3.825}] 2.325] {
        rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] 5.3
        via via2 $x 5.15
    }
    rect metal3 [expr {$xc - 3.975}] 5.0 [expr {$x0 + 2.29}] 5.3
    via via2 [expr {$x0 + 2.14}] 5.15

    # Input-pair strips get no metal2 and contacts over the middle 4 um of each finger only. Drain strips
    # leave downwards and source strips upwards, so xp and xn run beside the tail for 4 um, not 10 um;
    # full strips put 34 fF on each.
    set strips {guard 0 viasrc 0 viadrn 0 diffcov 40}
    set dummy {guard 0 viasrc 0 viadrn 0 viagate 0 diffcov 20}

    # lower row: dummy A B dummy
    device $pmos XMD1 [expr {$xc - 4.2}] 8.2 w 10 l 0.13 nf 1 topc 1 botc 0 {*}$dummy
    device $pmos XMP1a [expr {$xc - 3.09}] 8.2 w 10 l 0.13 nf 3 conn_gates 1 topc 1 botc 0 {*}$strips
    device $pmos XMP2a [expr {$xc + 0.64}] 8.2 w 10 l 0.13 nf 3 conn_gates 1 topc 1 botc 0 {*}$strips
    device $pmos XMD2 [expr {$xc + 2.77}] 8.2 w 10 l 0.13 nf 1 topc 1 botc 0 {*}$dummy

    # upper row: dummy B A dummy
    device $pmos XMD3 [expr {$xc - 4.2}] 19.7 w 10 l 0.13 nf 1 topc 0 botc 1 {*}$dummy
    device $pmos XMP2b [expr {$xc - 3.09}] 19.7 w 10 l 0.13 nf 3 conn_gates 1 topc 0 botc 1 {*}$strips
    device $pmos XMP1b [expr {$xc + 0.64}] 19.7 w 10 l 0.13 nf 3 conn_gates 1 topc 0 botc 1 {*}$strips
    device $pmos XMD4 [expr {$xc + 2.77}] 19.7 w 10 l 0.13 nf 1 topc 0 botc 1 {*}$dummy

    # tail on the axis
    device $pmos XMT [expr {$xc - 1.34}] 30.3 w 4 l 0.5 nf 2 conn_gates 1 viagate 0 {*}$up

    # spine: xp, tail, xn
    rect metal2 [expr {$xc - 0.6}] 8.7 [expr {$xc - 0.4}] 21.25
    rect metal2 [expr {$xc - 0.1}] 17.95 [expr {$xc + 0.1}] 30.7
    rect metal2 [expr {$xc + 0.4}] 7.4 [expr {$xc + 0.6}] 20.65
    via via2 [expr {$xc - 0.5}] 8.85
    via via2 [expr {$xc + 0.5}] 8.85
    via via2 $xc 18.1
    via via2 $xc 29.6

    # drain strips down, source strips up
    foreach dx {-2.63 -1.61 1.61 2.63} {
        set x [expr {$xc + $dx}]
        rect metal1 [expr {$x - 0.13}] 8.65 [expr {$x + 0.13}] 11.6
        rect metal1 [expr {$x - 0.13}] 20.25 [expr {$x + 0.13}] 23.2
    }
    foreach dx {-2.12 -1.10 1.10 2.12} {
        set x [expr {$xc + $dx}]
        rect metal1 [expr {$x - 0.13}] 15.4 [expr {$x + 0.13}] 18.35
        rect metal1 [expr {$x - 0.13}] 27.0 [expr {$x + 0.13}] 29.85
    }

    # strip contacts up to metal3, lower row then upper row
    foreach {y below above} {8.85 0.47 0.25 18.1 0.47 0.25 21.0 0.2 0.52 29.6 0.2 0.52} {
        set columns [expr {$y == 8.85 || $y == 21.0 ? {-2.63 -1.61 1.61 2.63} : {-2.12 -1.10 1.10 2.12}}]
        foreach dx $columns {
            set x [expr {$xc + $dx}]
            via via1 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - $below}] [expr {$x + 0.1}] [expr {$y + $above}]
            via via2 $x $y
        }
    }

    # lower row drains
    rect metal3 [expr {$xc - 2.78}] 8.7 [expr {$xc - 0.35}] 9.0
    rect metal3 [expr {$xc - 1.91}] 6.82 [expr {$xc - 1.61}] 9.0
    # The riser runs on down under the pre bar: that overlap gives xp the coupling to pre that xn has
    # where its bar crosses the gate of XMEQb.
    rect metal1 [expr {$xc - 1.89}] 5.42 [expr {$xc - 1.63}] 5.72
    via via1 [expr {$xc - 1.76}] 5.57
    rect metal2 [expr {$xc - 1.86}] 4.8 [expr {$xc - 1.66}] 7.115
    via via2 [expr {$xc - 1.76}] 6.97
    rect metal3 [expr {$xc + 0.35}] 8.7 [expr {$xc + 2.78}] 9.0

    # Both upper bars sit at one height, and each crosses to its spine on its own metal1 jog, so that
    # xp and xn meet topp and topn alike. The jog heights also set the balance against the tail.
    foreach {side y bottom top} {-1 20.5 20.35 21.15 1 21.1 20.5 21.25} {
        set x [expr {$xc + 1.0 * $side}]
        rect metal3 [expr {$xc + 0.85 * $side}] 20.85 [expr {$xc + 2.78 * $side}] 21.15
        via via2 $x 21.0
        rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
        via via1 $x $y
        rect metal1 [expr {$xc + 1.15 * $side}] [expr {$y - 0.13}] [expr {$xc - 0.65 * $side}] [expr {$y + 0.13}]
        via via1 [expr {$xc - 0.5 * $side}] $y
    }

    # tail bars of both rows
    foreach y {18.1 29.6} {
        rect metal3 [expr {$xc - 2.27}] [expr {$y - 0.15}] [expr {$xc + 2.27}] [expr {$y + 0.15}]
    }

    # Two more well ties sit in the channel under the dummy columns, since the kit allows p+ active at
    # most 20 um from a tie and the buffers and the lower row are further than that from the top strip.
    foreach dx [list [expr {$xc - 4.2}] [expr {$xc + 2.77}]] {
        rect nsd [expr {$dx + 0.35}] 18.98 [expr {$dx + 1.08}] 19.6
        rect nsc [expr {$dx + 0.45}] 19.08 [expr {$dx + 0.98}] 19.5
    }

    # topp and topn cross in the channel
    via via2 [expr {$xc - 1.865}] 18.73
    rect metal3 0.3 18.58 [expr {$xc + 2.45}] 18.88
    rect metal3 0.3 18.45 1.0 18.88
    rect metal3 [expr {$xc + 2.15}] 18.58 [expr {$xc + 2.45}] 20.0
    via via2 [expr {$xc + 2.3}] 19.85
    rect metal2 [expr {$xc + 1.3}] 18.585 [expr {$xc + 1.5}] 19.445
    via via2 [expr {$xc + 1.4}] 19.3
    rect metal3 0.3 19.15 [expr {$xc + 1.55}] 19.45
    rect metal3 0.3 19.15 1.0 19.6
    rect metal3 [expr {$xc - 1.55}] 19.15 [expr {$xc - 1.25}] 20.0
    via via2 [expr {$xc - 1.4}] 19.85

    # topp riser carried up under the xp bar, level with the topn riser's reach towards xn
    rect metal3 [expr {$xc + 2.15}] 19.9 [expr {$xc + 2.45}] 20.6

    # dummies tied on their outer side
    foreach {dx outer} [list [expr {$xc - 4.2}] 0.33 [expr {$xc + 2.77}] 0.84] {
        rect metal1 [expr {$dx + 0.33}] 13.2 [expr {$dx + 1.1}] 13.8
        rect metal1 [expr {$dx + 0.33}] 25.0 [expr {$dx + 1.1}] 25.6
        rect metal1 [expr {$dx + 0.33}] 18.5 [expr {$dx + 1.1}] 20.1
        rect metal1 [expr {$dx + $outer}] 12.2 [expr {$dx + $outer + 0.26}] [expr {$h - 0.3}]
    }

    # vdd: tail sources and landings
    foreach x [list [expr {$xc - 0.88}] [expr {$xc + 0.88}]] {
        rect metal2 [expr {$x - 0.1}] 34.5 [expr {$x + 0.1}] [expr {$h - 0.15}]
        via via1 $x [expr {$h - 0.3}]
    }
    foreach x [list [expr {$xc - 3.74}] [expr {$xc + 3.74}]] {
        via via1 $x 23.7
        rect metal2 [expr {$x - 0.1}] 23.34 [expr {$x + 0.1}] 24.06
        via via2 $x 23.7
        rect metal3 [expr {$x - 0.2}] 23.5 [expr {$x + 0.2}] 23.9
        via via3 $x 23.7
    }

    # pre to the tail gate
    rect metal1 [expr {$xc + 0.8}] 34.75 [expr {$xc + 1.65}] 35.0
    via via1 [expr {$xc + 1.45}] 34.875
    rect metal2 [expr {$xc + 1.25}] 34.675 [expr {$xc + 1.65}] 35.075
    via via2 [expr {$xc + 1.45}] 34.875
    rect metal3 [expr {$xc + 1.25}] 34.725 [expr {$x0 + 2.29}] 35.025
    via via2 [expr {$x0 + 2.14}] 34.875

    # buffers and start switch
    device $nmos XMB1N $x0 1.07 w 1 l 0.13 nf 1 {*}$up
    device $nmos XMB2N [expr {$x0 + 1.3}] 1.07 w 2 l 0.13 nf 1 {*}$up
    device $pmos XMB1P [expr {$x0 - 0.31}] 7.47 w 2 l 0.13 nf 1 {*}$down
    device $pmos XMB2P [expr {$x0 + 0.99}] 7.47 w 4 l 0.13 nf 1 {*}$down
    device $pmos XMS [expr {$x0 + 2.39}] 7.47 w 1 l 0.13 nf 1 {*}$up

    # idle, idleb and pre
    rect metal2 [expr {$x0 + 0.305}] 2.325 [expr {$x0 + 0.505}] 7.765
    rect metal2 [expr {$x0 + 1.605}] 3.325 [expr {$x0 + 1.805}] 7.765
    rect metal2 [expr {$x0 + 0.72}] 1.5 [expr {$x0 + 0.96}] 9.5
    rect metal2 [expr {$x0 + 0.72}] 5.0 [expr {$x0 + 1.805}] 5.3
    rect metal2 [expr {$x0 + 2.02}] 1.5 [expr {$x0 + 2.26}] 35.025

    # idle landing
    via via2 [expr {$x0 + 2.85}] 8.3
    rect metal3 [expr {$x0 + 0.255}] 8.15 [expr {$x0 + 3.0}] 8.45
    rect metal3 [expr {$x0 + 0.255}] 7.45 [expr {$x0 + 0.555}] 8.45
    via via2 [expr {$x0 + 0.405}] 7.6
    via via2 [expr {$x0 + 0.405}] 5.8
    rect metal3 [expr {$x0 + 0.205}] 5.6 [expr {$x0 + 0.605}] 6.0
    via via3 [expr {$x0 + 0.405}] 5.8

    # buffer sources to vdd
    rect metal1 [expr {$x0 + 0.02}] 9.7 [expr {$x0 + 0.28}] 12.5
    rect metal1 [expr {$x0 + 1.32}] 11.7 [expr {$x0 + 1.58}] 12.5
    rect metal1 [expr {$x0 + 3.23}] 7.85 [expr {$x0 + 3.77}] 8.71
    rect metal1 [expr {$x0 + 3.51}] 7.85 [expr {$x0 + 3.77}] 12.5
    rect metal1 [expr {$xc + 3.61}] 12.2 [expr {$x0 + 3.77}] 12.5

    # The start stub keeps the gate pad's height until it has passed the switch's drain strip, which
    # ends 0.21 um below the pad.
    rect metal2 [expr {$x0 + 3.005}] 8.855 [expr {$w - 0.4}] 9.145
    rect metal2 [expr {$w - 0.4}] 8.85 $w 9.15

    # vss landings
    rect metal2 0.6 0.15 0.8 4.85
    via via1 0.7 0.3
    foreach y {0.3 2.5 4.7} {
        via via2 0.7 $y
        rect metal3 0.5 [expr {$y - 0.2}] 0.9 [expr {$y + 0.2}]
        via via3 0.7 $y
    }
    set x [expr {$w - 0.8}]
    via via1 $x 0.3
    rect metal2 [expr {$x - 0.2}] 0.1 [expr {$x + 0.2}] 0.5
    via via2 $x 0.3
    rect metal3 [expr {$x - 0.2}] 0.1 [expr {$x + 0.2}] 0.5
    via via3 $x 0.3

    # ports
    label_at VSS metal1 [expr {$w / 2.0}] 0.3 1
    label_at VDD metal1 [expr {$w / 2.0}] [expr {$h - 0.3}] 1
    label_at XP metal3 [expr {$xc - 3.0}] 1.53 1
    label_at XN metal3 $xc 3.6 1
    label_at IDLE metal3 [expr {$x0 + 0.405}] 5.8 1
    label_at START metal2 [expr {$w - 0.15}] 9.0 1
    label_at TOPP metal3 0.65 18.665 1
    label_at TOPN metal3 0.65 19.375 1

    set width(preamp) $w
    set height(preamp) $h
    set pins(preamp.TOPP) {0.65 18.665 metal3}
    set pins(preamp.TOPN) {0.65 19.375 metal3}
    set pins(preamp.START) [list $w 9.0 metal2]
}
