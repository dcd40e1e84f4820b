# IN pads alone: the pad drawn with biessa_core, and one with a 60 um opening

# the drawn pad's metal and opening, read from the core's script
set core [open layout/biessa_core.tcl]
set core_text [read $core]
close $core
if {![regexp -line {^set pad \{([^\}]*)\}} $core_text -> drawn_pad] ||
    ![regexp -line {^set pad_opening \{([^\}]*)\}} $core_text -> drawn_opening]} {
    puts stderr "no pad or pad_opening in layout/biessa_core.tcl"
    exit 1
}
lassign $drawn_pad x1 y1 x2 y2
lassign $drawn_opening ox1 oy1 ox2 oy2
set border [expr {$ox1 - $x1}]
set drawn_size [expr {$ox2 - $ox1}]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# TopMetal2 around the opening, then a 3 um via stack to Metal1 beside the
# metal, as in the core
proc draw_pad {name opening border} {
    load $name
    units microns
    snap internal
    set size [expr {$opening + 2 * $border}]
    set middle [expr {$size / 2.0}]
    rect metal7 0 0 $size $size
    rect glass $border $border [expr {$border + $opening}] [expr {$border + $opening}]
    rect metal7 $size [expr {$middle - 1.5}] [expr {$size + 4}] [expr {$middle + 1.5}]
    foreach layer {via6 via5 via4 via3 via2 via1} {
        rect $layer [expr {$size + 1}] [expr {$middle - 1.5}] [expr {$size + 4}] [expr {$middle + 1.5}]
    }
    foreach layer {metal6 metal5 metal4 metal3 metal2 metal1} {
        rect $layer [expr {$size + 1}] [expr {$middle - 1.5}] [expr {$size + 4}] [expr {$middle + 1.5}]
    }
    box values $border $border [expr {$border + $opening}] [expr {$border + $opening}]
    label IN c metal7
    port make 1

    # capacitance only
    select top cell
    extract no all
    extract do capacitance
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $name.spice
}

# the netlists go where make asks, build/pad by default
if {[info exists env(PAD_DIR)]} {
    set out_dir $env(PAD_DIR)
} else {
    set out_dir build/pad
}
file mkdir $out_dir
cd $out_dir
draw_pad pad_drawn $drawn_size $border
draw_pad pad60 60 $border
quit -noprompt
