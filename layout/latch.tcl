# floorplan (x relative to the core's centre line xc, y absolute):
#   N1 row, NMOS activ top 11.55: XMS1 [DA] RDYB [A] | XMH1 [A] B [H] + XMH2 [H] A [B] | XMS2 [B] RDYB [DB]
#   P1 row, PMOS activ bottom 12.45: XMQ1 [VDD] RDYB [DA] | XMS3 [DA] RDY [A] | XMX1 [A] B [VDD] +
#       XMX2 [VDD] A [B] | XMS4 [B] RDY [DB] | XMQ2 [DB] RDYB [VDD]
#   A, B, DA, DB cross from N1 to P1 on straight Metal1; the cross-coupled gates of XMH and XMX reach
#   their drains on Metal1 loops, one above and one below each pair (point symmetric).
#   Inverter columns across the well edge (NMOS under PMOS, one poly gate, contact at the well edge):
#   left C_L1 (N = not A), C_L2 (ready nand, A); right C_R2 (ready nand, B), C_R1 (P = not B),
#   DX, D, and the ready inverter Z (RDYB = not RDY).

proc lt_nm {name xl ya w {topc 0} {botc 0} {l 0.13} {nf 1}} {
    set dy [expr {$botc ? 0.37 : 0.18}]
    return [device sg13g2::sg13_lv_nmos $name [expr {$xl - 0.15}] [expr {$ya - $dy}] w $w l $l nf $nf m 1 \
        topc $topc botc $botc guard 0 viasrc 0 viadrn 0 viagate 0]
}

proc lt_pm {name xl ya w {topc 0} {botc 0} {l 0.13} {nf 1}} {
    set dy [expr {$botc ? 0.37 : 0.31}]
    return [device sg13g2::sg13_lv_pmos $name [expr {$xl - 0.46}] [expr {$ya - $dy}] w $w l $l nf $nf m 1 \
        topc $topc botc $botc guard 0 viasrc 0 viadrn 0 viagate 0]
}

# via pads: o = v (0.2 wide, 0.3 tall on the upper metals), h (0.3 wide, 0.2 tall) or s (0.3 square)
proc lt_pad {layer x y o} {
    switch $o {
        v { rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] }
        h { rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}] }
        s { rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
    }
}
proc lt_v1 {x y {o s}} {
    if {$o eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else { lt_pad metal1 $x $y $o }
    lt_pad metal2 $x $y $o
    via via1 $x $y
}
proc lt_v2 {x y {o s}} {
    lt_pad metal2 $x $y $o
    lt_pad metal3 $x $y $o
    via via2 $x $y
}
# a stacked Via1 and Via2; the Metal2 between them is grown to the minimum area, along m2
# (v: 0.2 x 0.74 or 0.3 x 0.5, h: 0.5 x 0.3)
proc lt_v12 {x y {o s} {m2 v}} {
    lt_v1 $x $y $o
    lt_v2 $x $y $o
    if {$m2 eq "h"} {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } elseif {$o eq "v"} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}
# poly contact with its Metal1, centred at x y
proc lt_pc {x y} {
    rect pc [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
# a landing on a Metal4 bus: Via3 centred on the bus, with 0.4 um pads on Metal3 and Metal4
proc lt_landing {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
}
proc lt_m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc lt_m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }
proc lt_m3 {x1 y1 x2 y2} { rect metal3 $x1 $y1 $x2 $y2 }
# vertical or horizontal wires of width w on a layer between two points
proc lt_w {layer w x1 y1 x2 y2} { wire $layer $w $x1 $y1 $x2 $y2 }

# an inverter-like column across the well edge: NMOS (activ top 11.55) under PMOS (activ bottom
# 12.45), left contact column at xl, one gate at xl + 0.255 joined in poly, its contact on the side
# side ("l" or "r") at y 12.0; join 1 draws Metal1 from the NMOS to the PMOS contact column on the
# other side
proc lt_column {nname wn pname wp xl side join} {
    set xg [expr {$xl + 0.255}]
    if {$nname ne ""} { lt_nm $nname $xl [expr {11.55 - $wn}] $wn }
    if {$pname ne ""} { lt_pm $pname $xl 12.45 $wp }
    rect poly [expr {$xg - 0.065}] 11.6 [expr {$xg + 0.065}] 12.4
    set xs [expr {$side eq "l" ? $xl : $xl + 0.51}]
    set xd [expr {$side eq "l" ? $xl + 0.51 : $xl}]
    rect poly [expr {min($xg, $xs) - 0.15}] 11.85 [expr {max($xg, $xs) + 0.15}] 12.15
    lt_pc $xs 12.0
    if {$join} { lt_m1 [expr {$xd - 0.13}] 11.4 [expr {$xd + 0.13}] 12.6 }
}

proc draw_latch {} {
    global width pins
    begin_cell latch
    set xc 6.25
    set W 14.55

    # frame: well, rails, taps, edge stubs
    rect nwell 0 12.0 $W 24.4
    lt_m1 0 0 $W 0.6
    rect psd 0.3 0.1 [expr {$W - 0.3}] 0.5
    rect psc 0.37 0.17 [expr {$W - 0.37}] 0.43
    lt_m1 0 23.4 $W 24.0
    rect nsd 0.3 23.5 [expr {$W - 0.3}] 23.9
    rect nsc 0.37 23.57 [expr {$W - 0.37}] 23.83

    # tracks of the left channel (Metal2, vertical) and the right RDY track
    set tEN [expr {$xc - 3.57}]
    set tS [expr {$xc - 3.06}]
    set tRB [expr {$xc - 2.55}]
    set tRDY [expr {$xc + 7.14}]

    # N1 row
    lt_nm XMS1 [expr {$xc - 1.53}] 10.55 1 0 1
    lt_nm XMH1 [expr {$xc - 0.51}] 10.95 0.5 1 0
    lt_nm XMH2 $xc 10.95 0.5 0 1
    lt_nm XMS2 [expr {$xc + 1.02}] 10.55 1 0 1
    foreach s {-1 1} {
        # A (B) from XMS1 (XMS2) to XMH1 (XMH2)
        lt_m1 [expr {$xc + $s * 0.51}] 11.1 [expr {$xc + $s * 1.02}] 11.3
        # A, B, DA, DB straight up to P1
        foreach d {1.02 1.53} {
            set x [expr {$xc + $s * $d}]
            lt_m1 [expr {$x - 0.13}] 11.4 [expr {$x + 0.13}] 12.6
        }
    }
    # XMH1's gate (B) over the pair to the B column; XMH2's gate (A) under the pair to the A column
    lt_m1 [expr {$xc - 0.385}] 11.57 [expr {$xc + 0.64}] 11.77
    lt_m1 [expr {$xc + 0.38}] 11.2 [expr {$xc + 0.64}] 11.77
    lt_m1 [expr {$xc - 0.64}] 10.63 [expr {$xc + 0.385}] 10.83
    lt_m1 [expr {$xc - 0.64}] 10.63 [expr {$xc - 0.38}] 11.2
    # H down to XMF1
    lt_v1 $xc 11.2
    lt_m2 [expr {$xc - 0.1}] 8.8 [expr {$xc + 0.1}] 11.2
    # DA, DB down to the input pair
    foreach s {-1 1} {
        set x [expr {$xc + $s * 1.53}]
        lt_v1 $x 10.9
        lt_m2 [expr {$x - 0.1}] 5.0 [expr {$x + 0.1}] 10.9
        lt_v1 $x 5.0
        lt_m1 [expr {min($x, $xc + $s * 0.88)}] 4.9 [expr {max($x, $xc + $s * 0.88)}] 5.1
    }
    # RDYB: the switches' gates, joined under N1 and up to XMQ1 and XMQ2
    lt_m1 [expr {$xc - 2.68}] 9.95 [expr {$xc + 2.68}] 10.15
    foreach s {-1 1} {
        set x [expr {$xc + $s * 1.275}]
        lt_m1 [expr {$x - 0.13}] 9.95 [expr {$x + 0.13}] 10.35
        set x [expr {$xc + $s * 2.295}]
        lt_m1 [expr {$x - 0.13}] 9.95 [expr {$x + 0.13}] 12.31
    }
    lt_v1 $tRB 10.05
    # its mirror on the right: the same Metal2 track beside DB as beside DA
    set tRB2 [expr {$xc + 2.55}]
    lt_v1 $tRB2 10.05
    lt_m2 [expr {$tRB2 - 0.1}] 0.9 [expr {$tRB2 + 0.1}] 13.1
    lt_m2 [expr {$tRB2 - 0.15}] 9.9 [expr {$tRB2 + 0.15}] 10.7

    # P1 row
    lt_pm XMQ1 [expr {$xc - 2.55}] 12.45 0.5 0 1
    lt_pm XMS3 [expr {$xc - 1.53}] 12.45 1 1 0
    lt_pm XMX1 [expr {$xc - 0.51}] 12.45 1 1 0
    lt_pm XMX2 $xc 12.45 1 0 1
    lt_pm XMS4 [expr {$xc + 1.02}] 12.45 1 1 0
    lt_pm XMQ2 [expr {$xc + 2.04}] 12.45 0.5 0 1
    foreach s {-1 1} {
        lt_m1 [expr {$xc + $s * 0.51}] 12.85 [expr {$xc + $s * 1.02}] 13.05
        lt_m1 [expr {$xc + $s * 1.53}] 12.6 [expr {$xc + $s * 2.04}] 12.8
        # XMQ's VDD over to the VDD column of C_L2 / C_R2
        set x [expr {$xc + $s * 2.55}]
        lt_m1 [expr {$x - 0.13}] 12.8 [expr {$x + 0.13}] 13.4
        set xv [expr {$s < 0 ? $xc - 4.08 : $xc + 3.06}]
        lt_m1 [expr {min($x, $xv) - 0.13}] 13.2 [expr {max($x, $xv) + 0.13}] 13.4
        # A, B up to XMR1, XMR2
        set x [expr {$xc + $s * 0.51}]
        lt_v1 $x 12.95
        lt_m2 [expr {$x - 0.1}] 12.95 [expr {$x + 0.1}] 14.55
        lt_v1 $x 14.55
        # RDY: the switches' gates, jogged clear of the A and B columns
        set x [expr {$xc + $s * 1.275}]
        set xv [expr {$xc + $s * 1.0}]
        lt_m1 [expr {min($x, $xv) - 0.13}] 13.59 [expr {max($x, $xv) + 0.15}] 14.0
        lt_v12 $xv 13.85
    }
    lt_m1 [expr {$xc - 0.385}] 13.57 [expr {$xc + 0.64}] 13.77
    lt_m1 [expr {$xc + 0.38}] 13.2 [expr {$xc + 0.64}] 13.77
    lt_m1 [expr {$xc - 0.64}] 12.13 [expr {$xc + 0.385}] 12.33
    lt_m1 [expr {$xc - 0.64}] 12.13 [expr {$xc - 0.38}] 12.7
    # VDD of the cross pair and the precharge pair, up to the rail and its landing
    lt_v1 $xc 12.95
    lt_m2 [expr {$xc - 0.1}] 12.95 [expr {$xc + 0.1}] 23.7
    lt_v1 $xc 14.55
    lt_v12 $xc 23.7
    lt_landing $xc 23.7

    # P2: precharge pair XMR1 [A] EN [VDD] + XMR2 [VDD] EN [B]
    lt_pm XMR1 [expr {$xc - 0.51}] 14.3 0.5 1 0
    lt_pm XMR2 $xc 14.3 0.5 1 0
    lt_m1 [expr {$xc - 0.85}] 14.92 [expr {$xc + 0.85}] 15.12
    foreach s {-1 1} {
        lt_m1 [expr {$xc + $s * 0.7 - 0.15}] 14.92 [expr {$xc + $s * 0.7 + 0.15}] 15.45
        lt_v12 [expr {$xc + $s * 0.7}] 15.3
    }
    lt_m3 $tEN 15.2 [expr {$xc + 0.7}] 15.4
    lt_v2 $tEN 15.3

    # columns across the well edge
    lt_column XMONN 1 XMONP 2 [expr {$xc - 5.61}] r 1
    lt_column XMYN1 0.5 XMYP1 2 [expr {$xc - 4.59}] r 1
    lt_column XMYN2 0.5 XMYP2 2 [expr {$xc + 3.06}] l 0
    lt_column XMOPN 1 XMOPP 2 [expr {$xc + 4.08}] l 1
    lt_column XMOXN 0.5 XMOXP 1 [expr {$xc + 5.10}] l 1
    lt_column XMODN 0.6 XMODP 1.2 [expr {$xc + 6.12}] l 1
    lt_column XMZN 1 XMZP 2 [expr {$xc + 7.14}] l 1
    # A to C_L1 and C_L2, B to C_R2 and C_R1 (Metal3 at y 12)
    # (C_L1's gate joins C_L2's in poly, C_R1's joins C_R2's; the B bar runs on to C_R1 unconnected
    # so that A and B have the same length of Metal3)
    rect poly [expr {$xc - 4.95}] 11.85 [expr {$xc - 4.485}] 12.15
    rect poly [expr {$xc + 3.465}] 11.85 [expr {$xc + 3.93}] 12.15
    foreach x [list [expr {$xc - 4.08}] [expr {$xc - 1.02}] [expr {$xc + 1.02}] [expr {$xc + 3.06}]] {
        lt_v12 $x 12.0
    }
    lt_m3 [expr {$xc - 4.08}] 11.9 [expr {$xc - 1.02}] 12.1
    lt_m3 [expr {$xc + 1.02}] 11.9 [expr {$xc + 4.08}] 12.1
    # P to DX's gate, DX to D's gate
    lt_m1 [expr {$xc + 4.59}] 11.9 [expr {$xc + 5.10}] 12.1
    lt_m1 [expr {$xc + 5.61}] 11.9 [expr {$xc + 6.12}] 12.1
    # Y of the nand stack, from YN1 to YN2
    lt_v1 [expr {$xc - 4.08}] 11.3 v
    lt_v2 [expr {$xc - 4.08}] 11.3 v
    rect metal2 [expr {$xc - 4.53}] 11.15 [expr {$xc - 3.93}] 11.45
    lt_v1 [expr {$xc + 3.06}] 11.3 v
    lt_v2 [expr {$xc + 3.06}] 11.3 v
    rect metal2 [expr {$xc + 2.91}] 11.15 [expr {$xc + 3.51}] 11.45
    lt_m3 [expr {$xc - 4.08}] 11.2 [expr {$xc + 4.08}] 11.4
    # sources of the columns: NMOS down to the VSS rail, PMOS up to the VDD rail
    foreach x [list [expr {$xc + 3.57}] [expr {$xc + 4.08}] [expr {$xc + 5.10}] [expr {$xc + 6.12}] [expr {$xc + 7.14}]] {
        lt_m1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 11.2
    }
    foreach x [list [expr {$xc - 5.10}] [expr {$xc - 4.08}] [expr {$xc + 3.06}] [expr {$xc + 4.08}] \
                   [expr {$xc + 5.10}] [expr {$xc + 6.12}] [expr {$xc + 7.14}]] {
        lt_m1 [expr {$x - 0.13}] 13.0 [expr {$x + 0.13}] 23.5
    }
    # C_L1's VSS on Metal2, down to the rail and its landing
    set x [expr {$xc - 5.10}]
    lt_v1 $x 11.0
    lt_m2 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 11.0
    lt_v12 $x 0.3
    lt_landing $x 0.3
    # RDY: YP1, the switches, YP2 and the ready inverter's gate, with the stub to the right edge
    lt_m3 [expr {$xc - 4.59}] 13.75 $tRDY 13.95
    lt_v12 [expr {$xc - 4.59}] 13.85
    lt_v12 [expr {$xc + 3.57}] 13.85
    lt_v2 $tRDY 13.85
    lt_m2 [expr {$tRDY - 0.1}] 8.0 [expr {$tRDY + 0.1}] 13.85
    lt_v1 $tRDY 12.0
    lt_v2 $tRDY 8.0
    lt_m2 [expr {$tRDY - 0.1}] 9.85 $W 10.15
    # RDYB from the switches' gates to the ready inverter's drain and the stub
    set x [expr {$xc + 2.55}]
    lt_v2 $x 10.55
    lt_m3 $x 10.45 [expr {$xc + 7.65}] 10.65
    lt_v2 [expr {$xc + 7.65}] 10.55
    lt_m2 [expr {$xc + 7.5}] 10.4 [expr {$xc + 7.8}] 11.15
    lt_v1 [expr {$xc + 7.65}] 11.0
    lt_m2 [expr {$xc + 7.65}] 10.85 $W 11.15
    # outputs P, N, D on Metal2 up to their Metal3 pads
    foreach {net x y} [list N [expr {$xc - 5.61}] 14.2 P [expr {$xc + 4.59}] 14.2 D [expr {$xc + 6.63}] 13.3] {
        lt_v1 $x $y
        lt_m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] 22.4
        lt_v2 $x 22.4
        rect metal3 [expr {$x - 0.3}] 22.1 [expr {$x + 0.3}] 22.7
        label_at $net metal3 $x 22.4 1
        set pins(latch.$net) [list [snap $x] 22.4 metal3]
    }

    # XMF (hold footer) under N1: XMF2 [VSS] EN [F] + XMF1 [F] RDY [H]
    lt_nm XMF2 [expr {$xc - 1.02}] 8.3 1 1 0
    lt_nm XMF1 [expr {$xc - 0.51}] 8.3 1 0 1
    lt_v1 $xc 8.8
    lt_v12 [expr {$xc - 1.02}] 8.45
    lt_m3 [expr {$xc - 5.10}] 8.35 [expr {$xc - 1.02}] 8.55
    lt_v2 [expr {$xc - 5.10}] 8.45
    lt_m1 [expr {$xc - 0.945}] 9.44 [expr {$xc - 0.585}] 9.75
    lt_v12 [expr {$xc - 0.765}] 9.6 v
    lt_m3 $tEN 9.5 [expr {$xc - 0.765}] 9.7
    lt_v2 $tEN 9.6
    lt_m1 [expr {$xc - 0.385}] 7.8 [expr {$xc - 0.125}] 8.16
    lt_v12 [expr {$xc - 0.255}] 8.0 v
    lt_m3 [expr {$xc - 0.255}] 7.9 $tRDY 8.1

    # input pair: XMI1 [DA] XP [S] + XMI2 [S] XN [DB], gates reached from below
    lt_nm XMI1 [expr {$xc - 0.88}] 4.6 2 0 1 0.5
    lt_nm XMI2 $xc 4.6 2 0 1 0.5
    foreach {s y} {-1 1.4 1 3.6} {
        set x [expr {$xc + $s * 0.44}]
        lt_v12 $x 4.3 v
        lt_m3 [expr {$x - 0.1}] 1.2 [expr {$x + 0.1}] 4.45
        lt_landing $x $y
    }
    # S: tail to the input pair on Metal2, then Metal3 and the S track up to XMP
    # The Metal3 runs on past the centre over XN's gate as it passes over XP's on its way left;
    # without that stub S couples more to XP than to XN.
    lt_v1 $xc 2.25
    lt_m2 [expr {$xc - 0.1}] 2.25 [expr {$xc + 0.1}] 6.3
    lt_v12 $xc 6.3
    lt_m3 $tS 6.2 [expr {$xc + 0.5}] 6.4
    lt_v2 $tS 6.3
    lt_m2 [expr {$tS - 0.1}] 6.3 [expr {$tS + 0.1}] 14.45

    # tail: XMT2a [VSS] RDYB [T] + XMT1 [T] EN [S] EN [T] + XMT2b [T] RDYB [VSS]
    lt_nm XMT2a [expr {$xc - 1.02}] 1.5 1.5
    lt_nm XMT1 [expr {$xc - 0.51}] 1.5 1.5 0 0 0.13 2
    lt_nm XMT2b [expr {$xc + 0.51}] 1.5 1.5
    foreach s {-1 1} {
        set x [expr {$xc + $s * 1.02}]
        lt_m1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 1.6
        set x [expr {$xc + $s * 0.765}]
        rect poly [expr {$x - 0.065}] 0.9 [expr {$x + 0.065}] 1.5
        set x [expr {$xc + $s * 0.255}]
        rect poly [expr {$x - 0.065}] 3.0 [expr {$x + 0.065}] 3.45
    }
    # T joined over the top
    lt_m1 [expr {$xc - 0.64}] 3.11 [expr {$xc + 0.64}] 3.31
    lt_m1 [expr {$xc - 0.64}] 2.8 [expr {$xc - 0.38}] 3.31
    lt_m1 [expr {$xc + 0.38}] 2.8 [expr {$xc + 0.64}] 3.31
    # EN gates joined in poly over the top, then a poly strap under both risers to a contact left of XP
    # Keep the strap symmetric about the centre: one that stops between the risers couples EN to XP
    # many times more than to XN, and EN switches as the preamplifier starts to integrate.
    rect poly [expr {$xc - 0.32}] 3.25 [expr {$xc + 0.32}] 3.45
    rect poly [expr {$xc - 0.1}] 3.25 [expr {$xc + 0.1}] 3.95
    rect poly [expr {$xc - 2.0}] 3.8 [expr {$xc + 2.0}] 3.95
    lt_pc [expr {$xc - 2.0}] 3.85
    lt_m1 $tEN 3.75 [expr {$xc - 2.0}] 3.95
    lt_v1 $tEN 3.85
    # RDYB gates joined in poly underneath, contact on the right RDYB track
    # Keep Metal2 out of this row: under the XP bus it couples RDYB to XP and not to XN.
    rect poly [expr {$xc - 0.83}] 0.9 [expr {$xc + 2.7}] 1.1
    lt_pc [expr {$xc + 2.55}] 1.0
    lt_v1 [expr {$xc + 2.55}] 1.0

    # K stack (idle pull-down) at the lower left: XMK1 [IDLE] EN [K] + XMK2 [K] RDYB [VSS]
    lt_nm XMK1 0.64 5.0 2 1 0
    lt_nm XMK2 1.15 5.0 2 1 0
    lt_m1 1.53 0.5 1.79 5.1
    lt_v12 0.64 5.8
    lt_landing 0.64 5.8
    label_at IDLE metal2 0.64 6.0 1
    # gates: EN up on Metal3 to the EN stub, RDYB over on Metal3 to its track
    lt_m1 0.3 7.45 1.025 7.75
    lt_m1 0.765 7.14 1.025 7.75
    lt_m1 1.275 7.45 2.05 7.75
    lt_m1 1.275 7.14 1.535 7.75
    lt_v12 0.45 7.6
    lt_v12 1.9 7.6
    lt_m3 0.35 7.6 0.55 9.0
    lt_m3 1.9 7.5 $tRB 7.7
    lt_v2 $tRB 7.6
    # EN stub, to Metal3 and across to the EN track
    lt_m2 0 8.85 0.6 9.15
    lt_v2 0.45 9.0
    lt_m3 0.45 8.9 $tEN 9.1
    lt_v2 $tEN 9.0

    # tracks and XMP (tail park pair) near the top: XMP1 [VDD] EN [S] + XMP2 [S] RDYB [VDD]
    lt_m2 [expr {$tEN - 0.1}] 3.85 [expr {$tEN + 0.1}] 15.3
    lt_m2 [expr {$tRB - 0.1}] 0.9 [expr {$tRB + 0.1}] 13.85
    lt_pm XMP1 $tEN 14.2 0.5 0 1
    lt_pm XMP2 $tS 14.2 0.5 0 1
    lt_m1 [expr {$tEN - 0.13}] 13.7 [expr {$tEN + 0.255 + 0.13}] 14.08
    lt_m1 [expr {$tRB - 0.255 - 0.13}] 13.7 [expr {$tRB + 0.13}] 14.08
    lt_v1 $tEN 13.85
    lt_v1 $tRB 13.85
    lt_v1 $tS 14.45
    foreach x [list $tEN $tRB] { lt_m1 [expr {$x - 0.13}] 14.4 [expr {$x + 0.13}] 23.5 }

    # port labels
    label_at XP metal3 [expr {$xc - 0.44}] 2.5 1
    label_at XN metal3 [expr {$xc + 0.44}] 2.5 1
    label_at EN metal2 0.2 9.0 1
    label_at RDY metal2 [expr {$W - 0.2}] 10.0 1
    label_at RDYB metal2 [expr {$W - 0.2}] 11.0 1
    label_at VDD metal1 [expr {$W / 2.0}] 23.7 1
    label_at VSS metal1 [expr {$W / 2.0}] 0.3 1

    set width(latch) $W
}
