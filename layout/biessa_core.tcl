# biessa_core: cb_input, gain_stage, the IN pad, the pull-up's supply filter
# Cpu and its ramp follower with Csu, placed and wired by hand.
# Device sizes are set in devices.py only. This file holds places and wires in
# um, and it finds each resistor's contacts from the sizes that devices.py
# writes next to the device GDS, so a resistor can change length in place.

# placements: cell, origin x, origin y, orientation
set placements {
    rq      52   18    0
    re      58   12    0
    qcb     66   20    0
    qsink   80   20    0
    rcb     75.5 25.5  0
    rca     75.5 31    0
    rsink   89.5  8    0
    q1      96   20    v
    q2      96   12    v
    rl     103    7.6  0
    rf     111   13    0
    q3     120   12    0
    q4     120   20    0
    rc4    118   25    0
    rfe    125    9    0
    cf     111   21    0
    tap     70    0.5  0
    tap     85    0.5  0
    tap    100    0.5  0
    tap    115    0.5  0
    qsu    147   30    0
}

# Rsu: ten pieces upright, 3 um apart, right of Qsu
set rsu_pieces {rsua rsub rsuc rsud rsue rsuf rsug rsuh rsui rsuj}
set x 158
foreach piece $rsu_pieces {
    lappend placements $piece $x -7 0
    incr x 3
}

# Cpu: nine cmim squares in a grid above the VCC rail, 3 um apart
set cpu_side 72.83
set cpu_pitch [expr {$cpu_side + 3}]
set cpu_left 0.6
set cpu_bottom 45
foreach row {0 1 2} {
    foreach column {0 1 2} {
        lappend placements cpu [expr {$cpu_left + $column * $cpu_pitch}] \
            [expr {$cpu_bottom + $row * $cpu_pitch}] 0
    }
}

# Csu: one cmim square above the Cpu grid, flush with its right side
set csu_side 51.64
set csu_bottom [expr {$cpu_bottom + 3 * $cpu_pitch}]
set csu_right [expr {$cpu_left + 2 * $cpu_pitch + $cpu_side}]
lappend placements csu [expr {$csu_right - $csu_side}] $csu_bottom 0

# rails: 6 um of Metal1, Metal2 and Metal3 each
set gnd_rail {56 -4 133 2}
set vcc_rail {74 35 123 41}

# pad: metal stack and opening
set pad {0 -5 46 41}
set pad_opening {7 2 39 34}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# Metal1 contact of an upright rppd at its bottom or top end
proc contact {name end} {
    global origin size
    lassign $origin($name) x y
    lassign $size($name) width length
    if {$end eq "bottom"} {
        set y1 [expr {$y - 0.43}]
    } else {
        set y1 [expr {$y + $length + 0.13}]
    }
    return [list [expr {$x + 0.02}] $y1 [expr {$x + $width - 0.02}] [expr {$y1 + 0.3}]]
}

# Metal1 from a resistor's contact to the wire at height y
proc reach {name end y} {
    lassign [contact $name $end] x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
}

proc port {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

set out_dir build/layout
source $out_dir/devices.tcl
gds readonly true
gds read $out_dir/devices.gds
load biessa_core
units microns
snap internal

foreach {cell x y orientation} $placements {
    set origin($cell) [list $x $y]
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
}

# IN pad, brought down to Metal1 beside Rq
rect metal7 {*}$pad
rect glass {*}$pad_opening
rect metal7 46 16.5 50 19.5
stack {via6 via5 via4 via3 via2 via1} 47 16.5 50 19.5
lassign [contact rq bottom] x1 y1 x2 y2
rect metal1 47 [expr {$y1 - 0.27}] $x2 $y2

# E: Rq, Re and the CB emitter
lassign [contact rq top] x1 y1 x2 y2
rect metal1 [expr {$x2 - 0.26}] $y1 59.98 [expr {$y1 + 0.57}]
reach re top 20.7
rect metal2 58 19.3 65.2 20.7
rect via1 58.2 19.4 59.8 20.6

# X: CB and sink collectors, Q1 base, Rcb, Rf and the Cf bottom plate
rect metal1 65.1 24.2 111.98 24.8
rect metal1 65.1 21.1 72.4 24.8
rect metal1 79.1 21.1 86.4 24.8
rect metal1 95.1 21.05 102.4 24.8
reach rcb bottom 24.8
reach rf top 24.8
rect metal5 110.4 20.4 113.1 24.3
stack {via1 via2 via3 via4} 111.1 23.3 111.9 24.1

# S: sink emitter to Rsink
rect metal2 86.4 19.3 91.4 20.7
rect via1 89.7 19.4 91.3 20.6
reach rsink top 20.7

# C1: Q1 collector to the Q2 emitter
rect metal1 100.5 11.3 102.4 18.98
rect metal2 98.7 11.3 102.4 12.7
rect via1 100.6 11.4 102.3 12.6

# OUT: Q2 collector, Rl, Q3 base
rect metal1 95.1 6.5 120.9 7.1
rect metal1 95.1 6.5 98.7 10.98
reach rl bottom 6.5
rect metal1 119.1 6.5 120.9 10.98

# F: follower emitter, Rf, Rfe and the Cf top plate
rect metal2 111 11.3 127 12.7
reach rf bottom 11.4
rect via1 111.1 11.5 111.9 12.3
reach rfe top 11.3
rect via1 125.2 11.45 126.8 12.35
stack {via2 via3 via4 via5} 113.9 11.3 115.3 12.7
rect metal6 113.3 10.7 115.9 22.57
rect metal6 110.93 20.93 115.9 22.57

# C3: follower collector to the Q4 emitter
rect metal1 119.1 13.05 119.7 15.4
rect metal1 117 14.8 119.7 15.4
rect via1 117 14.6 117.8 15.4
rect metal2 117 14.6 117.8 20.6
rect metal2 117 19.3 119.2 20.6

# C4: Q4 collector to Rc4
rect metal1 119.1 21.05 120.9 22
reach rc4 bottom 22

# bases to their ports
rect metal1 65.1 14 66.9 18.98
rect metal1 79.1 14 80.9 18.98
rect metal1 95.1 13.05 96.5 15.9
rect metal1 120.2 16 120.9 18.98
rect metal1 120.2 16 124 16.6

# P: Rcb to Rca, and on to the Cpu top plates beside the VCC rail
lassign [contact rcb top] x1 y1 x2 y2
set p_top [lindex [contact rca bottom] 3]
rect metal1 70 $y1 $x2 $p_top
rect metal1 70 $y1 72 43.8
stack {metal1 metal2 metal3 metal4 metal5} 69.5 41 72.5 43.8
stack {via1 via2 via3 via4} 70 41.4 72 43.4
rect via5 70.3 41.7 71.7 43.1
rect metal6 69.5 41 73 46

# Cpu: top plates joined on TopMetal1 across the column gaps, bottom plates on
# Metal5 across the row gaps. The PCell insets a plate this large 0.505 um on
# TopMetal1, and the straps keep to that to avoid TM1.b notches.
set cpu_top [expr {$cpu_bottom + 2 * $cpu_pitch + $cpu_side}]
set cpu_right [expr {$cpu_left + 2 * $cpu_pitch + $cpu_side}]
foreach gap {1 2} {
    set edge [expr {$cpu_left + $gap * $cpu_pitch - 3}]
    rect metal6 [expr {$edge - 0.6}] [expr {$cpu_bottom + 0.505}] [expr {$edge + 3.6}] [expr {$cpu_top - 0.505}]
    set edge [expr {$cpu_bottom + $gap * $cpu_pitch - 3}]
    rect metal5 [expr {$cpu_left - 0.6}] $edge [expr {$cpu_right + 0.6}] [expr {$edge + 3}]
}

# GND: rail, Re, Rsink, Rfe, Q1's emitter on Metal3, and the Cpu bottom plates
# on Metal3 up the right side
stack {metal1 metal2 metal3} {*}$gnd_rail
stack {via1 via2} 56.3 -3.7 132.7 1.7
reach re bottom 1
reach rsink bottom 1
reach rfe bottom 1
rect metal3 93.5 0 98 20.7
rect metal3 93.5 19.3 102.4 20.7
rect via2 95.3 19.4 102.2 20.6
rect metal3 130 -4 133 43.8
stack {metal3 metal4 metal5} 130 41 133 45
stack {via3 via4} 130.3 41.3 132.7 43.8

# VCC: rail, Rca, Rc4, and Rl on Metal3
stack {metal1 metal2 metal3} {*}$vcc_rail
stack {via1 via2} 74.3 35.3 122.7 40.7
reach rca top 35.5
reach rc4 top 35.5
reach rl top 14.5
stack {via1 via2} 103.6 12.3 106.4 14.3
rect metal3 103.5 12.2 108 35.5

# ramp follower: Qsu and Rsu in ten pieces under the lower right Cpu square
# VCC on Metal2 from the rail end to Qsu's collector and on up the right side
set side_vcc {226.5 229.5}
set side_b {231 234}
rect metal2 122 35.5 [lindex $side_vcc 1] 37.5
rect metal1 147 31.02 153 37.5
rect via1 147.2 35.7 152.8 37.3

# P: Qsu's emitter and Rsua's top, up to the lower middle Cpu square
rect metal2 137 29.3 146.2 30.7
rect via2 137.2 29.4 138.8 30.6
rect metal3 137 29.3 139 43.8
stack {metal1 metal2 metal3 metal4 metal5} 136 41 139 43.8
stack {via1 via2 via3 via4} 136.5 41.4 138.5 43.4
rect via5 136.8 41.7 138.2 43.1
rect metal6 136 41 139.5 46
lassign [contact rsua top] x1 y1 x2 y2
rect metal1 136 $y1 $x2 [expr {$y1 + 0.6}]

# the pieces in series, joined at the bottom and top in turn
set end bottom
foreach first [lrange $rsu_pieces 0 end-1] second [lrange $rsu_pieces 1 end] {
    lassign [contact $first $end] x1 y1 x2 y2
    if {$end eq "bottom"} {
        rect metal1 $x1 [expr {$y1 - 0.27}] [lindex [contact $second $end] 2] $y2
        set end top
    } else {
        rect metal1 $x1 $y1 [lindex [contact $second $end] 2] [expr {$y1 + 0.6}]
        set end bottom
    }
}

# B: Qsu's base and Rsuj's top, on Metal3 up the right side
rect metal1 152.5 25.5 153.5 28.98
rect metal1 152.5 25.5 189 26.5
rect metal1 188 25.5 189 43.5
lassign [contact [lindex $rsu_pieces end] top] x1 y1 x2 y2
rect metal1 $x1 $y1 189 [expr {$y1 + 0.6}]
stack {metal1 metal2 metal3} 188 40.5 191.5 43.5
stack {via1 via2} 188.3 40.8 191.2 43.2
rect metal3 188 40.5 [lindex $side_b 1] 43.5

# Csu: the PCell insets its top plate only 0.145 um on TopMetal1, and the VCC
# strap keeps to that to avoid TM1.b notches.
set csu_top [expr {$csu_bottom + $csu_side}]
set inset 0.145

# B up the right side to the lower end of the square
lassign $side_b x1 x2
set y [expr {$csu_bottom + 4}]
rect metal3 $x1 40.5 $x2 [expr {$y + 3}]
stack {metal4 metal5} $x1 $y $x2 [expr {$y + 3}]
stack {via3 via4} [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 2.7}]
rect metal5 [expr {$csu_right + 0.6}] $y $x2 [expr {$y + 3}]

# VCC up the right side to the upper end of the square
lassign $side_vcc x1 x2
set y [expr {$csu_top - 8}]
rect metal2 $x1 35.5 $x2 [expr {$y + 3}]
stack {metal3 metal4 metal5} $x1 $y $x2 [expr {$y + 3}]
stack {via2 via3 via4} [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 2.7}]
rect via5 [expr {$x1 + 0.8}] [expr {$y + 0.8}] [expr {$x1 + 2.2}] [expr {$y + 2.2}]
rect metal6 [expr {$csu_right - $inset - 0.1}] [expr {$y - 0.5}] [expr {$x2 + 0.5}] [expr {$y + 3.5}]

# ports
port IN metal7 10 10 36 30
port VBCB metal1 65.1 14 66.9 15
port VBCAS metal1 95.1 14.5 96.5 15.5
port VCOR metal1 79.1 14 80.9 15
port VTOP metal1 122 16 124 16.6
port OUT metal1 108 6.5 112 7.1
port VCC metal1 80 35 90 41
port GND metal1 60 -4 70 2

select top cell
gds write $out_dir/biessa_core.gds
save $out_dir/biessa_core.mag
quit -noprompt
