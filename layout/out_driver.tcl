# out_driver: the degenerated pair, its sinks, cascodes, loads and clamps mirrored
# about the pair's centre line (x = 60), the follower at the left and Cvref at the
# right. Places and wires are in um; resistor contacts come from the sizes that
# devices.py writes, so every resistor has room to grow in length.

set centre 60

# placements: cell, origin x, origin y, orientation (h mirrors the left half)
set placements {
    driver_rs1    41   10    0
    driver_rs2    69   10    0
    driver_q3     51   22    h
    driver_q4     69   22    0
    driver_q1     56   30    h
    driver_q2     64   30    0
    driver_q5     53   38    h
    driver_q6     67   38    0
    driver_rc1    44   44    0
    driver_rc2    66   44    0
    driver_qcl1   39   41.5  h
    driver_qcl2   81   41.5  0
    driver_rf     10   10    0
    driver_q7     24   43.5  0
    driver_rc7    20   49    0
    driver_cvref  92    2    0
    driver_cvref 134.3  2    0
    driver_tap    20    2.5  0
    driver_tap    35    2.5  0
    driver_tap    60    2.5  0
    driver_tap    84    2.5  0
}

# rails: 6 um of Metal1, Metal2 and Metal3 each
set gnd_rail {5 0 92 6}
set vcc_rail {15 66 92 72}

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
source $out_dir/out_driver_devices.tcl
gds readonly true
gds read $out_dir/out_driver_devices.gds
load out_driver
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

# RDEG across the centre line, turned so that its ends face E1 and E2
lassign $size(driver_rdeg) rdeg_width rdeg_length
set rdeg_left [expr {$centre - $rdeg_length / 2.0}]
set rdeg_top 25
getcell driver_rdeg 90 child 0 0 parent $rdeg_left $rdeg_top
set rdeg_bottom [expr {$rdeg_top - $rdeg_width}]
set e1_contact [expr {$rdeg_left - 0.43}]
set e2_contact [expr {$rdeg_left + $rdeg_length + 0.43}]
rect metal1 $e1_contact [expr {$rdeg_bottom + 0.02}] [expr {$e1_contact + 0.3}] [expr {$rdeg_top - 0.02}]
rect metal1 [expr {$e2_contact - 0.3}] [expr {$rdeg_bottom + 0.02}] $e2_contact [expr {$rdeg_top - 0.02}]

# E1 and E2: sink collectors, RDEG ends and the pair's emitters
rect metal1 51.9 23.02 [expr {$e1_contact + 0.3}] 23.46
rect metal1 55.4 22.9 56.8 24
rect via1 55.5 23 56.7 23.9
rect metal2 55.5 22.9 56.7 30.77
rect metal1 [expr {$e2_contact - 0.3}] 23.02 68.1 23.46
rect metal1 63.2 22.9 64.6 24
rect via1 63.3 23 64.5 23.9
rect metal2 63.3 22.9 64.5 30.77

# S1 and S2: sink emitters to RS1 and RS2
reach driver_rs1 top 17.5
rect metal2 48.4 16.7 50.6 22.77
rect via1 48.5 16.8 50.5 17.4
reach driver_rs2 top 17.5
rect metal2 69.4 16.7 71.6 22.77
rect via1 69.5 16.8 71.5 17.4

# VTAIL: both sink bases on Metal2 under RDEG
rect metal1 51.2 19.2 52.8 20.98
rect metal1 67.2 19.2 68.8 20.98
stack {via1} 51.35 19.35 52.65 20.15
stack {via1} 67.35 19.35 68.65 20.15
rect metal2 51.2 19.2 68.8 20.3

# C1 and C2: pair collectors to the cascode emitters
rect metal1 54.6 31.02 56 38.8
rect metal2 53.5 37.3 56 38.7
rect via1 54.7 37.4 55.9 38.6
rect metal1 64 31.02 65.4 38.8
rect metal2 64 37.3 66.5 38.7
rect via1 64.1 37.4 65.3 38.6

# VTOP: both cascode bases on Metal2
rect metal1 52.4 35.6 53.975 36.98
rect metal1 66.025 35.6 67.6 36.98
rect via1 52.5 35.7 53.8 36.5
rect via1 66.2 35.7 67.5 36.5
rect metal2 52.4 35.6 67.6 36.6

# D1 and D2: cascode collectors, loads and clamp emitters, and D1 on to Q7's base
reach driver_rc1 bottom 39.1
reach driver_rc2 bottom 39.1
rect metal2 24.5 40.9 46 42.1
rect via1 44.6 41 45.9 42
rect metal2 74 40.9 81.9 42.1
rect via1 74.1 41 75.4 42
rect metal1 24.5 40.8 26.8 42.48
rect via1 24.7 41 26.6 42

# clamp bases and collectors to VCC
rect metal1 36.3 40.24 37.5 66.5
rect metal1 36.3 40.24 38.2 40.48
rect metal1 36.3 42.51 38.2 42.75
rect metal1 82.5 40.24 83.7 66.5
rect metal1 81.8 40.24 83.7 40.48
rect metal1 81.8 42.51 83.7 42.75

# C7: follower collector to RC7
reach driver_rc7 bottom 44.6

# OUT: follower emitter to RF
rect metal2 12 42.8 23.5 44.2
rect metal2 12 37.6 14 44.2
reach driver_rf top 38.5
rect via1 12.2 37.7 13.8 38.3

# VREF: Q2's base to the top plate of Cvref
rect metal1 63.2 28.5 89.5 28.98
stack {metal1 metal2 metal3 metal4 metal5} 85.5 27.5 89.5 30.5
stack {via1 via2 via3 via4} 86 28 89 30
rect via5 86.5 28 88.5 30
rect metal6 85.5 27 93 31
rect metal6 132 27 134.8 57
rect metal5 132.8 1.4 134 83.6

# GND: rail, RS1, RS2, RF and the bottom plate of Cvref
stack {metal1 metal2 metal3} {*}$gnd_rail
stack {via1 via2} 5.3 0.3 91.7 5.7
reach driver_rs1 bottom 5
reach driver_rs2 bottom 5
reach driver_rf bottom 5
rect metal4 87 1 92 6
rect metal5 87 1 92 6
rect via3 87.3 1.3 90.7 5.7
rect via4 87.3 1.3 90.7 5.7

# VCC: rail, RC1, RC2 and RC7
stack {metal1 metal2 metal3} {*}$vcc_rail
stack {via1 via2} 15.3 66.3 91.7 71.7
reach driver_rc1 top 67
reach driver_rc2 top 67
reach driver_rc7 top 67

# ports
port IN metal1 55.2 28.74 56.8 28.98
port VREF metal1 84 28.5 85.5 28.98
port VTAIL metal2 58 19.2 62 20.3
port VTOP metal2 58 35.6 62 36.6
port OUT metal2 12 38.5 14 40
port VCC metal1 40 66 50 72
port GND metal1 40 0 50 6

select top cell
gds write $out_dir/out_driver.gds
save $out_dir/out_driver.mag
quit -noprompt
