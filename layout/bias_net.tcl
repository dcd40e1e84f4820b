# bias_net: rows of devices with a routing channel under each row, the cap_cmim
# plates on the right. Places and wires are in um. Resistor contacts and transistor
# widths come from the sizes that devices.py writes, so a resistor can grow in
# length and its row grows with it.
#
# Every pin reaches its net's track in a channel. Pins on a device's lower edge
# (resistor bottoms, transistor emitters and lower strips) drop on Metal2 into the
# channel below, pins on its upper edge rise on Metal4 into the channel above, and
# each channel holds one Metal3 track a net. A net in more than one channel is
# joined on Metal4 at the left, and a capacitor's net on Metal4 at the right, where
# a via stack takes it to TopMetal2 and across to its plates.

# rows from the bottom: cell, orientation (v is upside down), nets
# a transistor's nets are collector, base and emitter; a resistor's top and bottom
set rows {
    {
        bias_rd1 0 {VCC D1}    bias_rd2 0 {D2 D1}    bias_rd3 0 {D2 D3}    bias_rd4 0 {DX D3}
        bias_qdcb 0 {DX VBCB DE}
        bias_rde1 0 {DE1 DE}   bias_rde2 0 {DE1 DE2} bias_rde3 0 {DE3 DE2} bias_rde4 0 {DE3 GND}
        bias_qds 0 {DX VCOR DS}
        bias_rds1 0 {DS1 DS}   bias_rds2 0 {DS1 DS2} bias_rds3 0 {DS3 DS2} bias_rds4 0 {DS3 GND}
        bias_qd1 v {DC1 DX GND}
        bias_qd2 v {DN VBCAS DC1}
    }
    {
        bias_rdl1 0 {VCC DL1}  bias_rdl2 0 {DL2 DL1} bias_rdl3 0 {DL2 DL3} bias_rdl4 0 {DN DL3}
        bias_rdf1 0 {DF DFF1}  bias_rdf2 0 {DFF2 DFF1} bias_rdf3 0 {DFF2 DFF3} bias_rdf4 0 {DX DFF3}
        bias_qd3 0 {DC3 DN DF0}
        bias_rdoff 0 {DF DF0}
        bias_qd4 0 {DC4 VTOP DC3}
        bias_rdc4 0 {VCC DC4}
        bias_rdfe1 0 {DF DFE1} bias_rdfe2 0 {DFE2 DFE1} bias_rdfe3 0 {DFE2 DFE3} bias_rdfe4 0 {GND DFE3}
        bias_qsr 0 {DN DN VREF}
        bias_rref 0 {DN VREF}
    }
    {
        bias_qr1 0 {B1 B1 GND}
        bias_qr2 0 {C2 B1 E2}
        bias_qr3 0 {IREF C2 GND}
        bias_rr3 0 {GND E2}
        bias_qdl 0 {T T IREF}
        bias_qfb 0 {CF T VBCB}
        bias_qft 0 {CF T TF}
        bias_qcf 0 {VCC VCC CF}
        bias_rcf 0 {VCC CF}
    }
    {
        bias_qs 0 {VCOR VBCB ES}
        bias_res1 0 {ES2 ES}   bias_res2 0 {ES2 GND}
        bias_qcr 0 {VCOR VCOR ECR}
        bias_rcr 0 {GND ECR}
        bias_rrep1 0 {VCC RR}  bias_rrep2 0 {VCOR RR}
        bias_rtop 0 {VCC VTOP}
        bias_qt1 0 {VTOP VTOP T1}
        bias_qt2 0 {T1 T1 T2}
        bias_qt3 0 {T2 T2 GND}
        bias_qc1 0 {VBCAS VBCAS CAS1}
        bias_qc2 0 {CAS1 CAS1 GND}
    }
    {
        bias_rsu 0 {VCC IREF}  bias_rr1 0 {IREF B1}  bias_rr2 0 {IREF C2}
        bias_rt 0 {VCC T}      bias_rcas1 0 {VCC VBCAS}
        bias_rfb 0 {GND VBCB}  bias_rft 0 {GND TF}  bias_rtd 0 {VTAIL TF}
        bias_qfs 0 {CS T VSINK}
        bias_rcs 0 {CS VCC}    bias_rfs 0 {GND VSINK}
    }
}

# capacitors: cell, MIM origin x and y from the region's corner, net and the height
# of its TopMetal2 strap above the GND rail
set capacitors {
    bias_cbcb    0      2    VBCB   80
    bias_cbcb   34.6    2    VBCB   80
    bias_cbcb   69.2    2    VBCB   80
    bias_cbcb  103.8    2    VBCB   80
    bias_cbcb  138.4    2    VBCB   80
    bias_cref    0    168    VREF  215
    bias_ccas   60    168    VBCAS 185
    bias_ctail 175      2    VTAIL  40
    bias_ctail 217.5    2    VTAIL  40
    bias_ccor  175     86    VCOR  120
    bias_ctop  175    149    VTOP  170
    bias_csink 110    168    VSINK 200
    bias_cdpu  262      2    D2     60
    bias_cdpu  308.75   2    D2     60
}
set cap_size(bias_cbcb) {32.6 163}
set cap_size(bias_ctail) {40.5 81}
set cap_size(bias_ccor) {60 60}
set cap_size(bias_ctop) {54.8 54.8}
set cap_size(bias_cref) {57 57}
set cap_size(bias_ccas) {25 25}
set cap_size(bias_csink) {36.5 36.5}
set cap_size(bias_cdpu) {44.75 89.5}

# the order of the .subckt line
set ports {IREF VBCB VBCAS VCOR VTOP VREF VTAIL VSINK VCC GND}

# rails: 4 um each of Metal1, Metal2 and Metal3; inner VCC and GND tracks 5 um of
# Metal3, so that every part of the supply path carries the whole cell's current
set rail_height 4
set device_gap 1.6
set track_pitch 1.0
set track_width 0.5
set supply_width 5.0
set supply_pitch 5.6

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# vias go on last, so that no later metal lands on a cut
set vias {}
proc via {layers x1 y1 x2 y2} {
    global vias
    foreach layer $layers {
        lappend vias $layer $x1 $y1 $x2 $y2
    }
}

proc port {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

proc supply {net} {
    return [expr {$net eq "VCC" || $net eq "GND"}]
}

set out_dir build/layout
source $out_dir/bias_net_devices.tcl
gds readonly true
gds read $out_dir/bias_net_devices.gds
load bias_net
units microns
snap internal

set capacitor_nets {}
foreach {cell x y net strap} $capacitors {
    if {[lsearch $capacitor_nets $net] < 0} {
        lappend capacitor_nets $net
    }
}

# device extents about their origins: left, right, lower pad, upper pad
proc extent {cell} {
    global fingers size
    if {[info exists fingers($cell)]} {
        set right [expr {3.35 + 1.85 * ($fingers($cell) - 1)}]
        return [list 3.35 $right 4.5 4.6]
    }
    lassign $size($cell) width length
    return [list 0.2 [expr {$width + 0.2}] 1.0 [expr {$length + 1.2}]]
}

# which nets each channel holds: the lower pins of the row above, the upper pins
# of the row below
set row_count [llength $rows]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set channel_nets($channel) {}
}
proc add_net {channel net} {
    global channel_nets
    if {[lsearch $channel_nets($channel) $net] < 0} {
        lappend channel_nets($channel) $net
    }
}
set row 0
foreach devices $rows {
    foreach {cell orientation nets} $devices {
        if {[info exists fingers($cell)]} {
            lassign $nets collector base emitter
            if {$orientation eq "v"} {
                set upper $base
                set lower [list $collector $emitter]
            } else {
                set upper $collector
                set lower [list $base $emitter]
            }
        } else {
            lassign $nets upper lower_net
            set lower [list $lower_net]
        }
        foreach net $lower {
            add_net $row $net
        }
        add_net [expr {$row + 1}] $upper
    }
    incr row
}

# the lowest channel's GND and the highest channel's VCC are the rails
set all_nets {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach net $channel_nets($channel) {
        if {($channel == 0 && $net eq "GND") || ($channel == $row_count && $net eq "VCC")} {
            continue
        }
        lappend net_channels($net) $channel
        if {[lsearch $all_nets $net] < 0} {
            lappend all_nets $net
        }
    }
}

# Metal4 trunks at the left: GND and VCC 5 um wide, then every other net met in
# two channels
set trunk(GND) {1 6}
set trunk(VCC) {7 12}
set trunk_x 13.5
foreach net $all_nets {
    if {[supply $net] || [lsearch $capacitor_nets $net] >= 0} {
        continue
    }
    if {[llength $net_channels($net)] > 1} {
        set trunk($net) [list $trunk_x [expr {$trunk_x + $track_width}]]
        set trunk_x [expr {$trunk_x + $track_pitch}]
    }
}
set row_left [expr {$trunk_x + 2}]

# track heights, channel by channel, and row heights between them
set y [expr {$rail_height + 1.0}]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach net $channel_nets($channel) {
        if {($channel == 0 && $net eq "GND") || ($channel == $row_count && $net eq "VCC")} {
            continue
        }
        if {[supply $net]} {
            set track($channel,$net) [list $y [expr {$y + $supply_width}]]
            set y [expr {$y + $supply_pitch}]
        } else {
            set track($channel,$net) [list $y [expr {$y + $track_width}]]
            set y [expr {$y + $track_pitch}]
        }
    }
    if {$channel == $row_count} {
        break
    }

    # the row above: origins in x, and its top
    set baseline [expr {$y + 0.5}]
    set x $row_left
    set top $baseline
    foreach {cell orientation nets} [lindex $rows $channel] {
        lassign [extent $cell] left right lower upper
        set x [expr {$x + $left}]
        set origin_y [expr {$baseline + $lower}]
        lappend placed $cell $orientation $x $origin_y $nets $channel
        set top [expr {max($top, $origin_y + $upper)}]
        set x [expr {$x + $right + $device_gap}]
    }
    set row_right($channel) $x
    set y [expr {$top + 1.0}]
}
set vcc_rail [list $y [expr {$y + $rail_height}]]
set cell_top [lindex $vcc_rail 1]
set rows_right 0
foreach channel [array names row_right] {
    set rows_right [expr {max($rows_right, $row_right($channel))}]
}

# Metal4 trunks at the right for the capacitor nets, each with its via stack to
# TopMetal2
set column_x [expr {$rows_right + 3}]
foreach net $capacitor_nets {
    set trunk($net) [list $column_x [expr {$column_x + 1}]]
    set column_x [expr {$column_x + 6}]
}
set caps_left [expr {$column_x + 2}]

# devices, and the pins each brings to its channels
foreach {cell orientation x y nets channel} $placed {
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
    set above [expr {$channel + 1}]
    if {[info exists fingers($cell)]} {
        lassign $nets collector base emitter
        if {$orientation eq "v"} {
            set upper $base
            set lower $collector
        } else {
            set upper $collector
            set lower $base
        }
        # emitter strip down on Metal2
        lappend drops $emitter [expr {$x - 0.925}] [expr {$x - 0.325}] $y $channel
        # lower strip out below the device on Metal1
        rect metal1 [expr {$x + 0.2}] [expr {$y - 4.5}] [expr {$x + 0.9}] [expr {$y - 1.1}]
        via {via1} [expr {$x + 0.2}] [expr {$y - 4.5}] [expr {$x + 0.9}] [expr {$y - 3.9}]
        lappend drops $lower [expr {$x + 0.2}] [expr {$x + 0.9}] [expr {$y - 3.9}] $channel
        # upper strip out above the device, up to Metal4
        rect metal1 [expr {$x - 0.35}] [expr {$y + 1.1}] [expr {$x + 0.35}] [expr {$y + 4.6}]
        via {via1 via2 via3} [expr {$x - 0.35}] [expr {$y + 4.0}] [expr {$x + 0.35}] [expr {$y + 4.6}]
        lappend rises $upper [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$y + 4.0}] $above
    } else {
        lassign $nets upper lower
        lassign $size($cell) width length
        rect metal1 [expr {$x + 0.2}] [expr {$y - 1.0}] [expr {$x + 0.8}] [expr {$y - 0.13}]
        via {via1} [expr {$x + 0.2}] [expr {$y - 0.95}] [expr {$x + 0.8}] [expr {$y - 0.35}]
        lappend drops $lower [expr {$x + 0.2}] [expr {$x + 0.8}] [expr {$y - 0.35}] $channel
        set contact_top [expr {$y + $length + 0.13}]
        rect metal1 [expr {$x + 0.2}] $contact_top [expr {$x + 0.8}] [expr {$contact_top + 1.07}]
        via {via1 via2 via3} [expr {$x + 0.2}] [expr {$contact_top + 0.42}] [expr {$x + 0.8}] [expr {$contact_top + 1.02}]
        lappend rises $upper [expr {$x + 0.25}] [expr {$x + 0.75}] [expr {$contact_top + 0.42}] $above
    }
}

# Metal2 drops and Metal4 rises to their tracks, and each track's span
proc reach_span {net channel x1 x2} {
    global span
    if {[info exists span($channel,$net)]} {
        lassign $span($channel,$net) left right
        set span($channel,$net) [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
    } else {
        set span($channel,$net) [list $x1 $x2]
    }
}
foreach {net x1 x2 y channel} $drops {
    if {$channel == 0 && $net eq "GND"} {
        rect metal2 $x1 [expr {$rail_height - 0.5}] $x2 $y
        continue
    }
    lassign $track($channel,$net) bottom top
    rect metal2 $x1 $bottom $x2 $y
    via {via2} $x1 $bottom $x2 $top
    reach_span $net $channel $x1 $x2
}
foreach {net x1 x2 y channel} $rises {
    if {$channel == $row_count && $net eq "VCC"} {
        lassign $vcc_rail bottom top
        rect metal4 $x1 $y $x2 [expr {$top - 0.5}]
        via {via3} $x1 [expr {$bottom + 0.5}] $x2 [expr {$top - 0.5}]
        continue
    }
    lassign $track($channel,$net) bottom top
    rect metal4 $x1 $y $x2 $top
    via {via3} $x1 $bottom $x2 $top
    reach_span $net $channel $x1 $x2
}

# tracks, out to their trunks
foreach key [array names track] {
    lassign [split $key ,] channel net
    lassign $track($key) bottom top
    lassign $span($key) left right
    if {[info exists trunk($net)]} {
        lassign $trunk($net) trunk_left trunk_right
        set left [expr {min($left, $trunk_left)}]
        set right [expr {max($right, $trunk_right)}]
        via {via3} $trunk_left $bottom $trunk_right $top
        lappend trunk_span($net) $bottom $top
    }
    rect metal3 [expr {$left - 0.3}] $bottom [expr {$right + 0.3}] $top
}

# trunks; GND's and VCC's run on to their rails
foreach net [array names trunk_span] {
    lassign $trunk($net) left right
    # run past the end tracks, which leaves Metal4 endcap around their last Via3 cuts
    set low [expr {[tcl::mathfunc::min {*}$trunk_span($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$trunk_span($net)] + 0.3}]
    if {$net eq "GND"} {
        set low 0.5
        via {via3} $left 0.5 $right [expr {$rail_height - 0.5}]
    }
    if {$net eq "VCC"} {
        lassign $vcc_rail rail_bottom rail_top
        set high [expr {$rail_top - 0.5}]
        via {via3} $left [expr {$rail_bottom + 0.5}] $right $high
    }
    set trunk_low($net) $low
    set trunk_high($net) $high
}

# capacitors, each bottom plate on a Metal5 strap down to the GND rail (a plane
# would need slits past 30 um), and their TopMetal2 straps
set caps_right $caps_left
set caps_top 0
foreach {cell x y net strap} $capacitors {
    lassign $cap_size($cell) width length
    set cap_x [expr {$caps_left + $x}]
    set cap_y [expr {$rail_height + $y}]
    getcell $cell child 0 0 parent $cap_x $cap_y
    rect metal5 [expr {$cap_x + 4}] 0.5 [expr {$cap_x + 14}] $cap_y
    via {via3 via4} [expr {$cap_x + 4}] 0.5 [expr {$cap_x + 14}] [expr {$rail_height - 0.5}]
    set caps_right [expr {max($caps_right, $cap_x + $width + 2)}]
    set caps_top [expr {max($caps_top, $cap_y + $length + 2)}]
    set strap_y [expr {$rail_height + $strap}]
    via {via6} [expr {$cap_x + 2}] [expr {$strap_y - 1.5}] [expr {$cap_x + $width - 2}] [expr {$strap_y + 1.5}]
    if {![info exists strap_end($net)] || $strap_end($net) < $cap_x + $width - 2} {
        set strap_end($net) [expr {$cap_x + $width - 2}]
    }
    set strap_height($net) $strap_y
}
foreach net $capacitor_nets {
    lassign $trunk($net) left right
    set strap_y $strap_height($net)
    set low [expr {min($strap_y - 1.5, $trunk_low($net))}]
    set high [expr {max($strap_y + 1.5, $trunk_high($net))}]
    set trunk_low($net) $low
    set trunk_high($net) $high
    via {via4 via5 via6} [expr {$left - 1}] [expr {$strap_y - 1.5}] [expr {$right + 1}] [expr {$strap_y + 1.5}]
    rect metal7 [expr {$left - 1}] [expr {$strap_y - 1.5}] $strap_end($net) [expr {$strap_y + 1.5}]
}
foreach net [array names trunk_low] {
    lassign $trunk($net) left right
    rect metal4 $left $trunk_low($net) $right $trunk_high($net)
}

# rails, with substrate taps under GND
set cell_right $caps_right
set cell_top [expr {max($cell_top, $caps_top)}]
foreach layer {metal1 metal2 metal3} {
    rect $layer 0 0 $cell_right $rail_height
    rect $layer 0 [lindex $vcc_rail 0] $caps_left [lindex $vcc_rail 1]
}
via {via1 via2} 0.3 0.3 [expr {$cell_right - 0.3}] [expr {$rail_height - 0.3}]
via {via1 via2} 0.3 [expr {[lindex $vcc_rail 0] + 0.3}] [expr {$caps_left - 0.3}] [expr {[lindex $vcc_rail 1] - 0.3}]
for {set x 2} {$x < $caps_left} {set x [expr {$x + 20}]} {
    getcell bias_tap child 0 0 parent $x 1.5
}

# a tap under each inner GND track, beside its trunk
foreach key [array names track] {
    lassign [split $key ,] channel net
    if {$net ne "GND"} {
        continue
    }
    lassign $track($key) bottom top
    getcell bias_tap child 0 0 parent 2 [expr {$bottom + 0.5}]
    via {via1 via2} 2 [expr {$bottom + 0.2}] 3.5 [expr {$top - 0.2}]
}

foreach {layer x1 y1 x2 y2} $vias {
    rect $layer $x1 $y1 $x2 $y2
}

# ports: the rails, and each other net's lowest track, off its vias
foreach net $ports {
    if {$net eq "GND"} {
        port GND metal1 $row_left 0 [expr {$row_left + 10}] $rail_height
        continue
    }
    if {$net eq "VCC"} {
        port VCC metal1 $row_left [lindex $vcc_rail 0] [expr {$row_left + 10}] [lindex $vcc_rail 1]
        continue
    }
    set channel [lindex $net_channels($net) 0]
    lassign $track($channel,$net) bottom top
    lassign $span($channel,$net) left right
    port $net metal3 [expr {$left - 0.3}] $bottom [expr {$left - 0.05}] $top
}

select top cell
gds write $out_dir/bias_net.gds
save $out_dir/bias_net.mag
quit -noprompt
