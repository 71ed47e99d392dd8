load idac5

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tap {x0 y0 x1 y1} {
    set along_x [expr {$x1 - $x0 > $y1 - $y0 ? 0.08 : 0}]
    set along_y [expr {0.08 - $along_x}]
    rect psubdiff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x0 + 0.12 + $along_x}] [expr {$y0 + 0.12 + $along_y}] \
        [expr {$x1 - 0.12 - $along_x}] [expr {$y1 - 0.12 - $along_y}]
}

proc unit {name x y args} { device $name nfet_01v8 $x $y {*}$args guard 0 }

# UNIT MAP
set core {
    4A3AA3A4
    A4A44A4A
    A32RR24A
    3A1RR0A4
    4AXRR1A3
    A42RR23A
    A4A44A4A
    4A3AA3A4
}
set size 10
set prefix [dict create R MREF A MON 4 MB4 3 MB3 2 MB2 1 MB1 0 MB0 X MDUM]
set slot [dict create A 0 4 1 3 2 2 3 1 4 0 5]
set switches {
    {MSON A 24}
    {MS4 4 16}
    {MS3 3 8}
    {MS2 2 4}
    {MS1 1 2}
    {MS0 0 1}
}

# GEOMETRY
set unit_w 2
set unit_l 8
set unit_len [expr {$unit_l + 0.58}]
set pitch_x 9.2
set pitch_y 5.0
set tap_h 0.41
set x0 1.86
set y0 2.76
set switch_w 4
set pad_gap 0.16    ;# gate contact metal above the diffusion
set pad_lo [expr {$unit_w + $pad_gap}]
set bar_hi [expr {$pad_lo + 0.3}]
set drain_via 1.0
set track_top 1.65
set track_step 0.7
set strip 0.145    ;# contact strip centre from the diffusion edge

proc letter {row column} {
    global core size
    if {$row == 0 || $column == 0 || $row == $size - 1 || $column == $size - 1} { return X }
    return [string index [lindex $core [expr {$row - 1}]] [expr {$column - 1}]]
}

proc unit_x {column} { global x0 pitch_x; expr {$x0 + $column * $pitch_x} }
proc unit_y {row} { global y0 pitch_y size; expr {$y0 + ($size - 1 - $row) * $pitch_y} }
proc track_y {row index} { global track_top track_step; expr {[unit_y $row] + $track_top - $index * $track_step} }

set array_right [expr {[unit_x [expr {$size - 1}]] + $unit_len}]
set ring_right [expr {$array_right + 0.35 + $tap_h}]
set ring_left [expr {$x0 - 0.35 - $tap_h}]
set ring_bottom [expr {$y0 - 0.35 - $tap_h}]
set ring_top [expr {[unit_y 0] + 2.9}]
set collector_x [expr {$ring_right + 0.6}]
set switch_x [expr {$collector_x + 6 * 0.8 + 1.5}]

# UNIT ARRAY
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set kind [letter $row $column]
        set xl [unit_x $column]
        set yb [unit_y $row]
        unit "[dict get $prefix $kind]_${row}_${column}" $xl [expr {$yb - 0.13}] \
            w $unit_w l $unit_l nf 1 topc 1 botc 0
        set source [expr {$xl + $strip}]
        set drain [expr {$xl + $unit_len - $strip}]
        rect metal1 [expr {$source - 0.115}] [expr {$yb - 0.5}] [expr {$source + 0.115}] [expr {$yb + 0.1}]

        if {$kind eq "X"} {
            # Dummy gate, source and drain are joined by one plate, all on VSS.
            rect metal1 [expr {$xl + 0.03}] [expr {$yb + 1.7}] [expr {$xl + $unit_len - 0.03}] [expr {$yb + 2.39}]
            continue
        }

        rect metal1 [expr {$drain - 0.13}] [expr {$yb + $drain_via - 0.16}] [expr {$drain + 0.13}] [expr {$yb + $drain_via + 0.16}]
        if {$kind eq "R"} {
            set top [expr {$yb + ($pad_lo + $bar_hi) / 2}]
            rect metal2 [expr {$drain - 0.15}] [expr {$yb + $drain_via - 0.18}] [expr {$drain + 0.15}] [expr {$yb + $bar_hi + 0.09}]
            cut via1 $drain [expr {$yb + $drain_via}] 0.26
            cut via1 $drain $top 0.26
            continue
        }
        set track [track_y $row [dict get $slot $kind]]
        set low [expr {min($yb + $drain_via - 0.18, $track - 0.2)}]
        set high [expr {max($yb + $drain_via + 0.18, $track + 0.2)}]
        rect metal2 [expr {$drain - 0.15}] $low [expr {$drain + 0.15}] $high
        cut via1 $drain [expr {$yb + $drain_via}] 0.26
        cut via2 $drain $track 0.3
    }
}

# GUARD RING AND ROW TAPS
for {set row 0} {$row < $size} {incr row} {
    set yb [unit_y $row]
    tap $ring_left [expr {$yb - 0.35 - $tap_h}] $ring_right [expr {$yb - 0.35}]
}
tap $ring_left $ring_bottom [expr {$ring_left + $tap_h}] [expr {$ring_top + $tap_h}]
tap [expr {$ring_right - $tap_h}] $ring_bottom $ring_right [expr {$ring_top + $tap_h}]

# GATE BARS AND IREF
set iref_low [expr {[unit_y [expr {$size - 2}]] + $pad_lo}]
set iref_high [expr {[unit_y 1] + $bar_hi}]
for {set row 1} {$row < $size - 1} {incr row} {
    set yb [unit_y $row]
    set bar_y [expr {$yb + ($pad_lo + $bar_hi) / 2}]
    set start [expr {[unit_x 1] + 0.2}]
    for {set column 1} {$column < $size - 1} {incr column} {
        set xl [unit_x $column]
        set end [expr {$xl + $unit_len - 0.31}]
        set next [letter $row [expr {$column + 1}]]
        if {$next ne "X"} { continue }
        rect metal1 $start [expr {$yb + $pad_lo}] $end [expr {$yb + $bar_hi}]
        if {$column < $size - 2} {
            # Bridge the bar over the inner dummy on metal2.
            set resume [expr {[unit_x [expr {$column + 2}]] + 0.31}]
            rect metal2 [expr {$end - 0.42}] [expr {$yb + $pad_lo}] [expr {$resume + 0.42}] [expr {$yb + $bar_hi}]
            cut via1 [expr {$end - 0.24}] $bar_y 0.26
            cut via1 [expr {$resume + 0.24}] $bar_y 0.26
            set start $resume
        }
    }
    set link [expr {[unit_x 1] + 0.48}]
    rect metal2 0 [expr {$yb + $pad_lo}] [expr {$link + 0.18}] [expr {$yb + $bar_hi}]
    cut via1 $link $bar_y 0.26
}
rect metal2 0 $iref_low 0.6 $iref_high

# DRAIN TRACKS AND COLLECTORS
# Every core row carries all six tracks over the full width, so no group gets
# a shorter drain path than another.
for {set index 0} {$index < 6} {incr index} {
    set x [expr {$collector_x + 0.8 * $index}]
    rect metal2 $x [expr {[track_y [expr {$size - 2}] $index] - 0.2}] [expr {$x + 0.4}] [expr {[track_y 1 $index] + 0.2}]
    for {set row 1} {$row < $size - 1} {incr row} {
        set y [track_y $row $index]
        rect metal3 [unit_x 0] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
        cut via2 [expr {$x + 0.2}] $y 0.3
    }
}

# SWITCHES
set switch_right 0
set switch_places {}
foreach entry $switches {
    lassign $entry name kind copies
    set index [dict get $slot $kind]
    set link_y [track_y [expr {1 + $index}] $index]
    set ys [expr {$link_y - 0.8}]
    set bounds [unit $name $switch_x [expr {$ys - 0.44}] w $switch_w l 0.15 nf $copies topc 1 botc 1]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set switch_right [expr {max($switch_right, $switch_x + $width)}]
    lappend switch_places [list $name $ys $width $copies $link_y]
}
set switch_ring [expr {$switch_right + 0.5}]
set iout_x [expr {$switch_ring + $tap_h + 0.6}]
set cell_right [expr {$iout_x + 0.6}]

foreach unit $switch_places {
    lassign $unit name ys width copies link_y
    set xs $switch_x
    set step [expr {($width - 2 * $strip) / $copies}]

    # GATE BARS
    set top [expr {$ys + $switch_w + $pad_gap}]
    set bottom [expr {$ys - $pad_gap}]
    rect metal1 [expr {$xs - 0.7}] $top [expr {$xs + $width - 0.03}] [expr {$top + 0.3}]
    rect metal1 [expr {$xs - 0.7}] [expr {$bottom - 0.3}] [expr {$xs + $width - 0.03}] $bottom
    rect metal1 [expr {$xs - 0.7}] [expr {$bottom - 0.3}] [expr {$xs - 0.3}] [expr {$top + 0.3}]

    # SOURCE AND DRAIN BARS
    set last_source [expr {$xs + $strip + $step * (($copies - 1) | 1)}]
    rect metal2 [expr {$xs - 1.35}] [expr {$ys + 0.6}] [expr {$last_source + 0.15}] [expr {$ys + 1.0}]
    rect metal2 [expr {$xs + $strip - 0.15}] [expr {$ys + 3.0}] $cell_right [expr {$ys + 3.4}]
    for {set finger 0} {$finger <= $copies} {incr finger} {
        set x [expr {$xs + $strip + $step * $finger}]
        set y [expr {$ys + ($finger % 2 ? 0.8 : 3.2)}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        cut via1 $x $y 0.26
    }
    rect metal3 $collector_x [expr {$link_y - 0.2}] [expr {$xs - 0.95}] [expr {$link_y + 0.2}]
    cut via2 [expr {$xs - 1.15}] $link_y 0.3

    # GATE FEED
    rect metal2 [expr {$xs - 0.7}] [expr {$ys + 1.8}] [expr {$xs - 0.3}] [expr {$ys + 2.6}]
    cut via1 [expr {$xs - 0.5}] [expr {$ys + 2.0}] 0.26
    if {$name eq "MSON"} {
        set vdd_feed [list [expr {$xs - 0.7}] [expr {$ys + 1.8}] [expr {$xs - 0.3}]]
        continue
    }
    rect metal3 [expr {$xs - 0.7}] [expr {$ys + 2.2}] [expr {$xs - 0.3}] [expr {$ys + 3.3}]
    cut via2 [expr {$xs - 0.5}] [expr {$ys + 2.4}] 0.3
    cut via3 [expr {$xs - 0.5}] [expr {$ys + 2.95}] 0.32
    rect metal4 0 [expr {$ys + 2.75}] [expr {$xs - 0.3}] [expr {$ys + 3.15}]
    dict set gate_y [string range $name 2 end] [expr {$ys + 2.95}]
}

# SWITCH RING
tap $ring_left $ring_bottom $switch_ring [expr {$ring_bottom + $tap_h}]
tap $ring_left $ring_top $switch_ring [expr {$ring_top + $tap_h}]
tap $switch_ring $ring_bottom [expr {$switch_ring + $tap_h}] [expr {$ring_top + $tap_h}]

# SUPPLY STRAPS
set vss_low [expr {$ring_bottom - 2.0}]
set vdd_low [expr {$ring_top + $tap_h + 0.6}]
set vdd_high [expr {$vdd_low + 2.0}]
rect metal1 0 $vss_low $cell_right [expr {$ring_bottom + 0.1}]
rect metal2 0 $vss_low $cell_right [expr {$ring_bottom - 0.3}]
rect via1 0.2 [expr {$vss_low + 0.2}] [expr {$cell_right - 0.2}] [expr {$ring_bottom - 0.5}]
rect metal1 0 $vdd_low $cell_right $vdd_high
rect metal2 0 $vdd_low $cell_right $vdd_high
rect via1 0.2 [expr {$vdd_low + 0.2}] [expr {$cell_right - 0.2}] [expr {$vdd_high - 0.2}]
lassign $vdd_feed feed_left feed_low feed_right
rect metal2 $feed_left $feed_low $feed_right $vdd_low

# PORTS
set iout_low [expr {[lindex $switch_places end 1] + 3.0}]
set iout_high [expr {[lindex $switch_places 0 1] + 3.4}]
pin VDD metal2 0 $vdd_low $cell_right $vdd_high
pin VSS metal2 0 $vss_low $cell_right [expr {$ring_bottom - 0.3}]
pin IREF metal2 0 $iref_low 0.6 $iref_high
pin IOUT metal2 $iout_x $iout_low $cell_right $iout_high
foreach bit {4 3 2 1 0} {
    set y [dict get $gate_y $bit]
    pin D$bit metal3 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
    cut via3 0.5 $y 0.32
}
