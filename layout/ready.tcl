# vias from metal first to metal last+1 at one point, each upper metal on a pad of minimum area
proc ready_stack {x y first last} {
    for {set level $first} {$level <= $last} {incr level} {
        via via$level $x $y
        set metal metal[expr {$level + 1}]
        rect $metal [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

proc draw_ready {name length last} {
    global width pins
    begin_cell $name
    set cell_width 8.2

    # rppd segments
    # an even count of segments up to 8.8 um keeps both ends at the top, beside the RDY stub and the
    # RC node, and the bottom heads clear of the tap. all get one length on the 5 nm grid, since heads
    # at different heights break the SalBlock spacing.
    set segments [expr {2 * int(ceil($length / 17.6))}]
    set segment [expr {round(double($length) / $segments / 0.005) * 0.005}]
    set pitch 0.7
    set poly_top 10.57
    set head_y 10.38
    set bottom_y [expr {$poly_top - $segment - 0.86}]
    for {set i 0} {$i < $segments} {incr i} {
        device sg13g2::rppd xrd$i [expr {0.5 + $i * $pitch}] $bottom_y w 0.5 l $segment nx 1 bar 0 guard 0 vias 0
    }
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {0.5 + $i * $pitch}]
        set y [expr {$i % 2 == 0 ? $bottom_y + 0.19 : $head_y}]
        if {$i % 2 == 1 && $i == $segments - 1} continue
        rect metal1 [expr {$x + 0.02}] [expr {$y - 0.145}] [expr {$x + $pitch + 0.48}] [expr {$y + 0.145}]
    }
    set resistor_right [expr {1.0 + ($segments - 1) * $pitch}]

    # device columns
    set x0 [expr {max($resistor_right + 0.45, 2.55)}]
    set reset_x [expr {$x0 + 0.97}]
    device sg13g2::sg13_lv_nmos xmd1n $x0 10.23 w 1 l 1 nf 1 m 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0
    device sg13g2::sg13_lv_nmos xmd2n [expr {$x0 + 1.38}] 10.42 w 1 l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 0 viagate 0
    device sg13g2::sg13_lv_nmos xmrs $reset_x 8.43 w 1 l 0.13 nf 1 m 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 100
    device sg13g2::sg13_lv_pmos xmd1p [expr {$x0 - 0.31}] 12.09 w 1 l 1 nf 1 m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    # two fingers of 1 um: beside xmd1p, a 2 um finger puts one gate end too near the other diffusion
    device sg13g2::sg13_lv_pmos xmd2p [expr {$x0 + 1.07}] 12.09 w 1 l 0.13 nf 2 m 1 guard 0 topc 0 botc 0 \
        viasrc 100 viadrn 0 viagate 0
    device sg13g2::sg13_lv_pmos xmu1 0.2 12.03 w 3 l 0.13 nf 1 m 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 100
    device sg13g2::sg13_lv_pmos xmu2 0.71 12.09 w 3 l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 0 viagate 100

    # rails, taps and well
    rect metal1 0 0 $cell_width 0.6
    rect metal1 0 23.4 $cell_width 24.0
    rect psc 0.3 0.15 [expr {$cell_width - 0.3}] 0.45
    rect nsc 0.3 23.55 [expr {$cell_width - 0.3}] 23.85
    rect nwell 0 12.0 $cell_width 24.4

    # gates across the well edge
    rect poly [expr {$x0 + 0.34}] 11.7 [expr {$x0 + 1.34}] 12.3
    rect poly [expr {$x0 + 1.72}] 11.9 [expr {$x0 + 2.36}] 12.3

    # RC
    rect metal1 [expr {$resistor_right - 0.48}] 10.275 [expr {$x0 + 1.32}] 10.485
    rect metal1 [expr {$reset_x + 0.02}] 9.7 [expr {$reset_x + 0.28}] 10.35
    set stack_x [expr {$x0 - 0.2}]
    ready_stack $stack_x $head_y 1 4

    # capacitor
    # the top plate drops through a TopVia1 just below the bottom plate, straight onto the RC node
    set cap_x 0.3
    set cap_y [expr {$head_y + 0.61}]
    device sg13g2::cap_cmim xcd $cap_x $cap_y w 6.4 l 6.4
    rect via5 [expr {$stack_x - 0.31}] [expr {$head_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$head_y + 0.31}]
    rect metal6 [expr {$stack_x - 0.82}] [expr {$head_y - 0.63}] [expr {$stack_x + 0.82}] [expr {$cap_y + 1.5}]
    set tab_x [expr {$x0 + 1.53}]
    ready_stack $tab_x 11.1 1 4

    # ENB
    rect metal1 [expr {$x0 + 0.02}] 11.5 [expr {$x0 + 0.28}] 12.5
    rect metal1 [expr {$x0 + 0.02}] 11.72 [expr {$x0 + 1.915}] 11.92

    # ENOUT
    set out_x [expr {$x0 + 2.04}]
    set out_top [expr {$last ? 12.5 : 15.765}]
    rect metal2 [expr {$out_x - 0.1}] 8.85 [expr {$out_x + 0.1}] $out_top
    rect metal2 [expr {$out_x - 0.1}] 8.85 $cell_width 9.15

    # NEXT
    if {$last} {
        rect metal2 1.0 15.475 1.525 15.765
        ready_stack 1.425 15.62 2 2
        rect metal3 1.425 15.52 [expr {$tab_x + 0.1}] 15.72
        rect metal3 [expr {$tab_x - 0.1}] 11.1 [expr {$tab_x + 0.1}] 15.72
    } else {
        rect metal2 1.325 15.52 [expr {$out_x + 0.1}] 15.765
    }

    # VSS
    rect metal1 [expr {$reset_x + 0.53}] 9.7 [expr {$x0 + 1.66}] 10.7
    rect metal1 [expr {$reset_x + 0.53}] 9.0 [expr {$x0 + 2.15}] 9.4
    rect metal1 [expr {$x0 + 1.95}] 0.3 [expr {$x0 + 2.15}] 9.4
    ready_stack [expr {$x0 + 2.05}] 0.3 1 3

    # VDD
    rect metal1 [expr {$x0 + 1.40}] 13.3 [expr {$x0 + 1.66}] 23.7
    rect metal1 [expr {$x0 + 2.42}] 13.3 [expr {$x0 + 2.68}] 13.85
    rect metal1 [expr {$x0 + 1.40}] 13.6 [expr {$x0 + 2.68}] 13.85
    rect metal1 0.53 15.3 0.79 23.7
    ready_stack $tab_x 23.7 1 3

    # RST
    set rst_x [expr {$reset_x + 0.405}]
    rect metal2 [expr {$rst_x - 0.1}] 6.7 [expr {$rst_x + 0.1}] 8.6
    ready_stack $rst_x 6.9 2 3

    # IDLE
    # dropped along the cell edge, over the RDY end of the resistor rather than the RC end
    ready_stack 1.68 12.8 2 2
    rect metal3 0.4 12.7 1.78 12.9
    rect metal3 0.4 5.6 0.6 12.9
    ready_stack 0.5 5.8 3 3

    # RDY and RDYB
    rect metal1 0.52 [expr {$head_y - 0.145}] 0.98 [expr {$head_y + 0.145}]
    ready_stack 0.75 $head_y 1 1
    rect metal2 0 9.85 0.95 10.15
    rect metal2 0.56 9.85 0.94 10.57
    rect metal2 0 10.85 1.015 11.15
    rect metal2 0.815 10.85 1.015 12.1

    # ports
    set out_name [expr {$last ? "ENOUT" : "EN"}]
    label_at RDY metal2 0.1 10.0 1
    label_at RDYB metal2 0.1 11.0 1
    label_at $out_name metal2 [expr {$cell_width - 0.1}] 9.0 1
    label_at RST metal2 $rst_x 7.6 1
    label_at IDLE metal3 0.5 7.5 1
    label_at VDD metal1 [expr {$cell_width / 2.0}] 23.7 1
    label_at VSS metal1 [expr {$cell_width / 2.0}] 0.3 1

    set width($name) $cell_width
    if {$last} {
        set pins($name.ENOUT) [list [expr {$cell_width - 0.1}] 9.0 metal2]
    }
}
