source layout/common.tcl
source layout/preamp.tcl
source layout/latch.tcl
source layout/ready.tcl

set gds_file [expr {[info exists env(QUANTIZER_GDS)] ? $env(QUANTIZER_GDS) : "build/layout/quantizer.gds"}]

# cells
draw_preamp
draw_latch
draw_ready ready_50 50 0
draw_ready ready_45 45 0
draw_ready ready_42 42 0
draw_ready ready_10 10 1

# delay resistor of each bit, as in the schematic
set ready_cell {ready_50 ready_45 ready_45 ready_45 ready_42 ready_42 ready_42 ready_42 ready_42 ready_10}

# slices start 2 um right of the preamplifier
begin_cell quantizer
box 0um 0um 0um 0um
getcell preamp child 0 0
set start_x [expr {$width(preamp) + 2.0}]
set x $start_x
for {set k 1} {$k <= 10} {incr k} {
    set latch_x($k) $x
    box [snap $x]um 0um [snap $x]um 0um
    getcell latch child 0 0
    set x [expr {$x + $width(latch)}]
    set cell [lindex $ready_cell [expr {$k - 1}]]
    set ready_x($k) $x
    box [snap $x]um 0um [snap $x]um 0um
    getcell $cell child 0 0
    set x [expr {$x + $width($cell)}]
}
set end_x $x
set spine_end [expr {$latch_x(10) + $width(latch)}]

# global buses
wire metal4 0.4 0 0.3 $end_x 0.3
wire metal4 0.4 0 1.4 $spine_end 1.4
wire metal4 0.4 0 2.5 $spine_end 2.5
wire metal4 0.4 0 3.6 $spine_end 3.6
wire metal4 0.4 0 4.7 $spine_end 4.7
wire metal4 0.4 0 5.8 $end_x 5.8
wire metal4 0.4 $start_x 6.9 $end_x 6.9
wire metal4 0.4 0 23.7 $end_x 23.7

# shields of XP and XN tied to VSS at the left end and in every latch
set ties [list 0.6]
for {set k 1} {$k <= 10} {incr k} { lappend ties [expr {$latch_x($k) + $width(latch) / 2.0}] }
foreach tie $ties {
    wire metal5 0.4 $tie 0.3 $tie 4.7
    via via4 $tie 0.3
    via via4 $tie 2.5
    via via4 $tie 4.7
}

# start from the preamplifier to latch 1
wire metal2 0.3 $width(preamp) 9.0 $start_x 9.0

# labels: ports, then the nets that the benches probe
proc pin_label {name x y layer {is_port 1}} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label_at $name $layer $x $y $is_port
}

foreach name {TOPP TOPN START} {
    lassign $pins(preamp.$name) px py layer
    pin_label $name $px $py $layer
}
pin_label RST [expr {$end_x - 1.0}] 6.9 metal4
pin_label VSS [expr {$end_x - 1.0}] 0.3 metal4
pin_label VDD [expr {$end_x - 1.0}] 23.7 metal4
for {set k 1} {$k <= 10} {incr k} {
    foreach {net name} [list D D[expr {10 - $k}] P P$k N N$k] {
        if {$k == 10 && $net ne "D"} continue
        lassign $pins(latch.$net) px py layer
        pin_label $name [expr {$latch_x($k) + $px}] $py $layer
    }
}
lassign $pins(ready_10.ENOUT) px py layer
pin_label DONE [expr {$ready_x(10) + $px}] $py $layer

pin_label XP [expr {$spine_end - 1.0}] 1.4 metal4 0
pin_label XN [expr {$spine_end - 1.0}] 3.6 metal4 0
pin_label IDLE [expr {$end_x - 1.0}] 5.8 metal4 0
for {set k 2} {$k <= 10} {incr k} {
    pin_label EN$k [expr {$latch_x($k) - 0.15}] 9.0 metal2 0
}
for {set k 1} {$k <= 10} {incr k} {
    pin_label RDYB$k [expr {$ready_x($k) + 0.15}] 11.0 metal2 0
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "quantizer: [snap [expr {$x2 - $x1}]] x [snap [expr {$y2 - $y1}]] um"
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
