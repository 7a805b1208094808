# ---------------------------------------------------------------------------
# output_core.tcl  drawn output core: quad, replica and bias
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile <kit magicrc> layout/output_core.tcl
# Writes build/layout/output_core.gds from the project's root.

# ---------------------------------------------------------------------------
# Sizes, as in the schematics
# ---------------------------------------------------------------------------
set quad_units          8       ;# npn13G2 units per side, common emitter and common base each
set replica_units       4       ;# replica common-emitter units per side, as many common base below
set upper_stack         2       ;# idac to mid, one a side, at a quad unit's current
set lower_stack         16      ;# mid to gnd, eight a side, at the followers' current
set follower_units      2       ;# emitter followers per side
set sink_units          2       ;# follower sink units per side

# Each resistor is a count of identical units: parallel branches of units
# in series. LVS merges them back into the schematic's value. The ballast
# units are drawn 1.865 um long, not 1.867 um, to keep the body on the 5 nm
# grid, which LVS accepts because it holds sizes to 1%.
# resistors                w       l       series  parallel
set quad_ballast        {  2       1.865   1       4  }   ;# per side, under the quad's outer half
set replica_ballast     {  2       1.865   1       2  }   ;# per side, at the replica row's end
set divider_top         {  2       3.73    1       1  }
set divider_bottom      {  2       14.94   1       1  }   ;# 1.1 mA: 2 um wide for the rppd rating and four head cuts
set cascode_feed        {  2       1.27    1       1  }   ;# per side, at the cascode base strap's end
set replica_feed        {  1       1.28    1       1  }
set follower_load       {  1       5       1       1  }   ;# per side
set rs                  {  2       1.665   1       8  }   ;# one unit under each replica common base
set rr                  {  2       1.665   12      1  }
set bias_filter         {  0.5     12      12      1  }   ;# rsil, folded
set base_feed           {  2       5.595   1       1  }   ;# upper diodes' base, three ballast lengths
set lower_feed          {  0.5     7.2     4       1  }   ;# rsil, folded, a fifth of the filter

# capacitors               columns rows    side    device
set bypass              {  3       2       10.5    rfcmim }   ;# per side, over its own half
set filter              {  1       1       18.2    cmim   }

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The symmetry line is x = 0, the p half at x < 0. The quad's common
# emitter row (y = 0) and common base row stand with their halves side by
# side. The replica's cascode hangs below the quad, flipped, its units under
# the quad's inner units, so that its emitters share the quad's ground
# plate and its centroid is the quad's. Rs stands under the replica, one
# unit under each common base, so that each unit's current runs straight
# down and none crosses the sense strap. Followers, sinks and reference
# stacks stand in blocks beyond the ground columns, the ballasts, divider
# and filter under the quad's outer units.
set pitch               6.7     ;# npn13G2 unit, pSD rings abut
set row_pitch           7.11    ;# upright rows abut
set flip_pitch          6.66    ;# upright row over a flipped one
set y_quad              0.0
set y_cascode           [expr {$y_quad + $row_pitch}]
set y_replica           [expr {$y_quad - $flip_pitch}]
set y_replica_cascode   [expr {$y_replica - $row_pitch}]

set lane_x              6.0     ;# output lane centres, 9 um apart to keep their coupling low
set lane_width          3.0     ;# TopMetal2
set input_x             26.8    ;# input lanes tap each half's base bus at its centre
set lane_clearance      8.0     ;# output lane to the bypass rings
set bus_width           2.0     ;# TopMetal2 collector bus, its minimum width
set riser_width         1.2     ;# Metal5 bypass and return risers
set ring                5.63    ;# rfcmim substrate ring beyond the plate
set ring_side           2.0
set cap_gap             1.0
set feed_level          6.0     ;# cascode base bypass via, over the common-base row
set bus_level           7.2     ;# bypass buses, over the lower rings

set plate_x             61.5    ;# ground plate and the outer edge of each ground column
set column_x            55.0    ;# inner edge of each ground column
set side_x              67.0    ;# first column of the side blocks
set y_reference         -30.8   ;# the filter's reference track, on Metal2
set track_fb            -33.6   ;# Metal5 tracks between the side blocks
set track_ub            -34.6   ;# Metal4 and Metal5, 0.6 um
set track_lb            -35.6   ;# Metal4 and Metal5, 0.6 um
set track_mid           -36.8   ;# Metal4 and Metal5, 1 um
set track_idac          -38.6   ;# Metal4 and Metal5, 1.4 um
set ub_x                62.6    ;# ub line, between the ground column and the side block
set y_ub_feed           [expr {$y_reference - [lindex $base_feed 1] - 0.56}]   ;# the base resistor's lower head, p side
set window_bottom       -40.0   ;# the tracks' gap in the ground columns
set window_top          -32.5
set ground_bar          {-46.0 -40.0}
set supply_bar          {-49.0 -47.0}
set library             build/layout/output_core_devices.gds

# ---------------------------------------------------------------------------
# Kit devices, drawn by the kit's PCells
# ---------------------------------------------------------------------------
proc size_name {prefix size} {
    return [string map {. p} "${prefix}_w[lindex $size 0]_l[lindex $size 1]"]
}

proc cap_name {device side} {
    return [string map {. p} ${device}_$side]
}

set requests [list npn_unit=npn13G2 npn_flipped=npn13G2:flip=1 ptap_unit=ptap1:w=1,l=1]
foreach size [list $quad_ballast $replica_ballast $divider_top $divider_bottom $cascode_feed \
                   $replica_feed $follower_load $rs $rr $base_feed] {
    lappend requests "[size_name rppd $size]=rppd:w=[lindex $size 0],l=[lindex $size 1],b=0"
}
foreach size [list $bias_filter $lower_feed] {
    lappend requests "[size_name rsil $size]=rsil:w=[lindex $size 0],l=[lindex $size 1],b=0"
}
foreach cap [list $bypass $filter] {
    lassign $cap columns rows side device
    set extra [expr {$device eq "rfcmim" ? ",wfeed=5" : ""}]
    lappend requests "[cap_name $device $side]=$device:w=$side,l=$side$extra"
}
set requests [lsort -unique $requests]

file mkdir build/layout
exec $env(PYTHON_EXE) layout/pcells.py $library {*}$requests >@ stdout 2>@ stderr

gds readonly true
gds rescale false
gds read $library
load output_core -silent
drc off
snap internal

# ---------------------------------------------------------------------------
# Painting
# ---------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc box_at {x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    erase $layer
}

proc label_at {net layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    label $net c $layer
}

# A via tile gets as many cuts as fit (Via1 to Via4: 0.19 um at 0.41 um,
# 5 nm inside the tile); its metals overlap it by 0.1 um.
proc via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metals from..to over a box, with a via tile 0.1 um inside it between
# each pair, up to Metal5.
proc column {x1 y1 x2 y2 from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        if {$level < $to} {
            rect via$level [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
                           [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
        }
    }
}

# Metal1 to Metal5 at (x, y), 2 by 2 cuts on every level, with pads.
proc stack_wide {x y top} {
    column [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}] 1 $top
}

# Metal5 up to TopMetal2, centred at (x, y): one TopVia1, one TopVia2.
proc stack_top {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Metal5 to TopMetal1 over a box: TopVia1 cuts of 0.42 um at 0.84 um, and
# TopMetal1 0.42 um beyond them.
proc top_via {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect via5 $x1 $y1 $x2 $y2
    rect metal6 [expr {min($x1, $x2) - 0.32}] [expr {min($y1, $y2) - 0.32}] \
                [expr {max($x1, $x2) + 0.32}] [expr {max($y1, $y2) + 0.32}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc place_mirrored {cell x y} {
    box 0 0 0 0
    getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
}

proc repeat {count element} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $element
    }
    return $list
}

# ---------------------------------------------------------------------------
# Device pieces
# ---------------------------------------------------------------------------
# An npn13G2 unit's collector and base are Metal1 bars 1.1 um above and
# below its emitter, whose Metal2 pad is 1.85 by 1.55 um. A flipped unit
# has its collector below.
proc unit {x y flipped} {
    place [expr {$flipped ? "npn_flipped" : "npn_unit"}] $x $y
}

# Collector bar to Metal2: four Via1 cuts, enough for 1.6 mA.
proc collector_via {x y flipped} {
    set yc [expr {$flipped ? $y - 1.13 : $y + 1.13}]
    rect via1 [expr {$x - 0.8}] [expr {$yc - 0.1}] [expr {$x + 0.8}] [expr {$yc + 0.1}]
    return $yc
}

# Emitter to the ground plate: twelve cuts on Via2 to Via4, 0.75 ohm at
# the kit's 9 ohm a cut, because each cut's resistance degenerates the
# stage; one TopVia1 (1.4 mA) into TopMetal1.
proc emitter_to_plate {x y {top 1}} {
    foreach level {2 3 4} {
        rect via$level [expr {$x - 0.8}] [expr {$y - 0.6}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    }
    if {$top} {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# An rppd unit standing upright with its body centred on x from y to
# y + l; returns the y of its bottom and top head vias.
proc resistor {x y size} {
    lassign $size width length
    place [size_name rppd $size] [expr {$x - $width / 2.0}] $y
    return [list [expr {$y - 0.28}] [expr {$y + $length + 0.28}]]
}

# rsil folded in upright segments from x0 in steps of step, joined end to
# end on Metal1; returns the segments' x.
proc folded_rsil {size x0 step y} {
    lassign $size width length count
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $step * $i}]
        lappend xs $x
        place [size_name rsil $size] [expr {$x - $width / 2.0}] $y
        if {$i < $count - 1} {
            set y_link [expr {$i % 2 ? $y - 0.2 : $y + $length + 0.2}]
            rect metal1 [expr {min($x, $x + $step) - 0.23}] [expr {$y_link - 0.13}] \
                        [expr {max($x, $x + $step) + 0.23}] [expr {$y_link + 0.13}]
        }
    }
    return $xs
}

# Head to Metal2, with as many cuts as the head is wide.
proc head_via {x y width} {
    set half [expr {$width / 2.0 - 0.15}]
    rect via1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - $half - 0.1}] [expr {$y - 0.15}] [expr {$x + $half + 0.1}] [expr {$y + 0.15}]
}

# Metal2 strap to a Metal3 line at (x, y): six Via2 cuts, 2.4 mA; their
# 1.5 ohm is kept low because the two sides' diode currents differ.
proc drop {x y} {
    rect via2 [expr {$x - 1.3}] [expr {$y - 0.2}] [expr {$x + 1.3}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 1.4}] [expr {$y - 0.3}] [expr {$x + 1.4}] [expr {$y + 0.3}]
}

# Metal1 strap to a Metal3 line at (x, y), through a Metal2 pad.
proc m1_to_m3 {x y} {
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------------------
# Quad and replica units
# ---------------------------------------------------------------------------
proc unit_x {s k} {
    global pitch
    return [expr {$s * ($pitch / 2.0 + $k * $pitch)}]
}

foreach s {-1 1} {
    for {set k 0} {$k < $quad_units} {incr k} {
        set x [unit_x $s $k]
        unit $x $y_quad 0
        unit $x $y_cascode 0
        emitter_to_plate $x $y_quad [expr {$k != 3 && $k != 4}]

        # Common-emitter collector to the cascode's emitter, 1.2 mA on
        # 0.8 um. The link and the collector stack are kept narrow, because
        # their capacitance loads the midpoint and the output. The link's
        # 0.4 um foot starts 0.24 um above the emitter pad (top at 0.77),
        # the Metal2 space beside a line wider than 0.39 um.
        collector_via $x $y_quad 0
        rect metal2 [expr {$x - 0.9}] [expr {$y_quad + 1.01}] [expr {$x + 0.9}] [expr {$y_quad + 1.41}]
        rect metal2 [expr {$x - 0.4}] [expr {$y_quad + 1.01}] [expr {$x + 0.4}] [expr {$y_cascode - 0.5}]

        # cascode collector up to the TopMetal2 bus, 1.2 mA: four Via1 cuts,
        # eight on Via2 to Via4, one TopVia1 and one TopVia2
        set yc [collector_via $x $y_cascode 0]
        rect metal2 [expr {$x - 0.9}] [expr {$yc - 0.12}] [expr {$x + 0.9}] [expr {$yc + 0.16}]
        column [expr {$x - 0.45}] [expr {$yc - 0.12}] [expr {$x + 0.45}] [expr {$yc + 1.56}] 2 5
        top_via [expr {$x - 0.31}] [expr {$yc + 0.94}] [expr {$x + 0.31}] [expr {$yc + 1.56}]
        rect metal6 [expr {$x - 1.0}] [expr {$yc + 0.25}] [expr {$x + 1.0}] [expr {$yc + 2.25}]
        rect via6 [expr {$x - 1.0}] [expr {$yc + 0.25}] [expr {$x + 1.0}] [expr {$yc + 2.25}]
    }
    for {set k 0} {$k < $replica_units} {incr k} {
        set x [unit_x $s $k]
        unit $x $y_replica 1
        unit $x $y_replica_cascode 1
        emitter_to_plate $x $y_replica
        collector_via $x $y_replica 1
        rect metal2 [expr {$x - 0.9}] [expr {$y_replica - 1.01}] [expr {$x + 0.9}] [expr {$y_replica_cascode + 0.5}]
    }
}
set y_collector_bus [expr {$y_cascode + 1.13 + 1.25}]

# midpoints: each half's common-emitter collectors on one Metal1 strap, the
# replica's across both halves
foreach s {-1 1} {
    rect metal1 [expr {$s * 2.375}] [expr {$y_quad + 1.01}] [expr {$s * 51.175}] [expr {$y_quad + 1.25}]
}
rect metal1 -23.45 [expr {$y_replica - 1.25}] 23.45 [expr {$y_replica - 1.01}]

# ---------------------------------------------------------------------------
# Ground plate
# ---------------------------------------------------------------------------
# Metal3 to TopMetal1 over both common-emitter rows, 0.011 ohm/sq stacked.
# Each emitter (1.2 mA) rises straight into it. Its 29 mA leave at both
# ends into the ground columns, and under the replica into the centre
# straps; a column carries at most 16 mA with the side blocks' current, on
# Metal3 to TopMetal1 6.5 um wide (39 mA on Metal3 to Metal5 alone).
set plate_bottom [expr {$y_replica - 0.9}]
set plate_top [expr {$y_quad + 0.9}]
set gnd_top [lindex $ground_bar 1]
foreach layer {metal3 metal4 metal5 metal6} {
    rect $layer -$plate_x $plate_bottom $plate_x $plate_top
    foreach s {-1 1} {
        rect $layer [expr {$s * $column_x}] $plate_top [expr {$s * $plate_x}] $gnd_top
    }
}
foreach s {-1 1} {
    set x1 [expr {$s * ($column_x + 0.1)}]
    set x2 [expr {$s * ($plate_x - 0.1)}]
    rect via3 $x1 [expr {$window_top + 0.1}] $x2 [expr {$plate_top - 0.1}]
    rect via4 $x1 [expr {$window_top + 0.1}] $x2 [expr {$plate_top - 0.1}]
    top_via [expr {$s * ($column_x + 0.42)}] [expr {$plate_bottom + 0.42}] \
            [expr {$s * ($plate_x - 0.42)}] [expr {$plate_top - 0.42}]

    # The tracks between the side blocks cross the column on Metal4 and
    # Metal5; there its 16 mA runs on Metal3 (13 mA) and TopMetal1 (97 mA),
    # which drops into the ground bar below.
    foreach layer {metal4 metal5} {
        clear $layer [expr {$s * $column_x}] $window_bottom [expr {$s * $plate_x}] $window_top
    }
    set foot [expr {[lindex $supply_bar 1] + 1.7}]
    foreach layer {metal3 metal6} {
        rect $layer [expr {$s * $column_x}] $gnd_top [expr {$s * $plate_x}] $foot
    }
    rect via3 $x1 [expr {$foot + 0.1}] $x2 [expr {$window_bottom - 0.1}]
    top_via [expr {$s * ($column_x + 0.42)}] [expr {$foot + 0.42}] \
            [expr {$s * ($plate_x - 0.42)}] [expr {$window_bottom - 0.42}]

    # substrate ties in each column
    foreach y {-12.0 -18.0 -24.0 -28.8} {
        set x [expr {$s * ($column_x + $plate_x) / 2.0}]
        place ptap_unit [expr {$x - 0.5}] [expr {$y - 0.5}]
        column [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}] 1 3
    }
}

# Centre straps: the plate also drops to the ground bar under the replica,
# on Metal5 and TopMetal1 12 um wide (0.05 ohm), so that the quad's current
# does not lift the replica's emitters by flowing out to the columns alone.
# Past the tracks TopMetal1 carries it alone.
foreach s {-1 1} {
    set x1 [expr {$s * 9.0}]
    set x2 [expr {$s * 21.0}]
    rect metal5 $x1 $plate_bottom $x2 [expr {$track_fb + 0.9}]
    rect metal6 $x1 $plate_bottom $x2 [expr {[lindex $supply_bar 1] + 1.7}]
    top_via [expr {$x1 + $s * 0.42}] [expr {$track_fb + 1.32}] [expr {$x2 - $s * 0.42}] [expr {$plate_bottom - 0.42}]
    top_via [expr {$x1 + $s * 0.42}] [expr {[lindex $supply_bar 1] + 2.12}] [expr {$x2 - $s * 0.42}] [expr {[lindex $ground_bar 1] - 0.42}]
}

# Input taps, 1.3 ohm: 36 cuts on each of Via2 to Via4, nine TopVia1 and
# four TopVia2, because the stack is in series with each half's bases. The
# plate is cut back around it; the units beside it keep no TopVia1.
foreach s {-1 1} {
    set x [expr {$s * $input_x}]
    set y -1.5
    foreach layer {metal3 metal4 metal5} {
        clear $layer [expr {$x - 2.4}] [expr {$y - 2.4}] [expr {$x + 2.4}] [expr {$plate_top + 0.1}]
    }
    clear metal6 [expr {$x - 3.64}] [expr {$y - 3.64}] [expr {$x + 3.64}] [expr {$plate_top + 0.1}]
    column [expr {$x - 1.8}] [expr {$y - 1.8}] [expr {$x + 1.8}] [expr {$y + 1.8}] 2 5
    rect via5 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    foreach layer {metal6 via6 metal7} {
        rect $layer [expr {$x - 2.0}] [expr {$y - 2.0}] [expr {$x + 2.0}] [expr {$y + 2.0}]
    }
    rect metal7 [expr {$x - $lane_width / 2.0}] [lindex $supply_bar 0] [expr {$x + $lane_width / 2.0}] $y
    label_at [expr {$s < 0 ? "inp" : "inn"}] metal7 [expr {$x - $lane_width / 2.0}] [lindex $supply_bar 0] \
        [expr {$x + $lane_width / 2.0}] [expr {[lindex $supply_bar 0] + 1.0}]
}

# ---------------------------------------------------------------------------
# Base buses and ballasts
# ---------------------------------------------------------------------------
# Each half's bases on Metal1 and Metal2, 1.2 um, tapped at the centre by
# its input lane, so that no base is more than four units from the tap.
foreach s {-1 1} {
    set inner [expr {$s * 2.0}]
    set outer [expr {$s * 53.4}]
    rect metal1 $inner [expr {$y_quad - 2.4}] $outer [expr {$y_quad - 1.02}]
    rect metal2 $inner [expr {$y_quad - 2.4}] $outer [expr {$y_quad - 1.2}]
    rect via1 [expr {$inner + $s * 0.1}] [expr {$y_quad - 2.3}] [expr {$outer - $s * 0.1}] [expr {$y_quad - 1.3}]

    # replica bases, flipped: the bus lies above the row
    set inner [expr {$s * 0.3}]
    set outer [expr {$s * 33.0}]
    rect metal1 $inner [expr {$y_replica + 1.02}] $outer [expr {$y_replica + 2.4}]
    rect metal2 $inner [expr {$y_replica + 1.2}] $outer [expr {$y_replica + 2.4}]
    rect via1 [expr {$inner + $s * 0.1}] [expr {$y_replica + 1.3}] [expr {$outer - $s * 0.1}] [expr {$y_replica + 2.3}]
}

# Quad ballast, four 280 ohm units a side from vb to the base bus; replica
# ballast, two units from vb to the replica bus. Their vb ends join on a
# Metal2 and Metal3 strap under the plate.
set y_vb_strap {-9.4 -8.4}
foreach s {-1 1} {
    foreach i {0 1 2 3} {
        set x [expr {$s * (36.0 + 3.0 * $i)}]
        lassign [resistor $x -6.2 $quad_ballast] low high
        head_via $x $high 2
        rect metal2 [expr {$x - 0.95}] $high [expr {$x + 0.95}] [expr {$y_quad - 2.3}]
        head_via $x $low 2
        rect metal2 [expr {$x - 0.95}] $low [expr {$x + 0.95}] [lindex $y_vb_strap 1]
    }
    foreach i {0 1} {
        set x [expr {$s * (29.0 + 3.0 * $i)}]
        lassign [resistor $x -8.195 $replica_ballast] low high
        head_via $x $high 2
        rect metal2 [expr {$x - 0.95}] $high [expr {$x + 0.95}] [expr {$y_replica + 1.3}]
        head_via $x $low 2
        rect metal2 [expr {$x - 0.95}] $low [expr {$x + 0.95}] [lindex $y_vb_strap 1]
    }
    set x1 [expr {$s * 27.8}]
    set x2 [expr {$s * 53.3}]
    rect metal2 $x1 [lindex $y_vb_strap 0] $x2 [lindex $y_vb_strap 1]
    rect metal3 $x1 [lindex $y_vb_strap 0] $x2 [lindex $y_vb_strap 1]
    rect via2 [expr {$x1 + $s * 0.1}] [expr {[lindex $y_vb_strap 0] + 0.1}] [expr {$x2 - $s * 0.1}] [expr {[lindex $y_vb_strap 1] - 0.1}]
}

# ---------------------------------------------------------------------------
# Cascode bases, bypass capacitors and outputs
# ---------------------------------------------------------------------------
# The cascode bases join on Metal1 and Metal3 under the common-base row.
# Risers between the unit columns alternate: even ones carry the cascode
# base up to TopMetal1, odd ones return the plate's ground on Metal5. Both
# end in buses under the capacitors, which stand in two rows of three
# above each half, their feeds facing outward.
lassign $bypass count rows side device
set footprint [expr {$side + 2 * $ring}]
set near [expr {$lane_x + $lane_width / 2.0 + $lane_clearance}]
set plates {}
for {set i 0} {$i < $count} {incr i} {
    lappend plates [expr {$near + $i * ($footprint + $cap_gap)}]
}
set y_feed [expr {$y_cascode + $feed_level}]
set y_bus [expr {$y_cascode + $bus_level}]
set y_rings [expr {$y_bus - 0.03}]
set top [expr {$y_rings + $rows * $footprint + ($rows - 1) * $cap_gap}]
set half_riser [expr {$riser_width / 2.0}]
set y_cb_strap [list [expr {$y_cascode - 2.11}] [expr {$y_cascode - 1.02}]]

foreach s {-1 1} {
    set inner [expr {$s * 0.3}]
    set outer [expr {$s * 57.6}]
    rect metal1 $inner [lindex $y_cb_strap 0] $outer [lindex $y_cb_strap 1]
    rect metal3 $inner [lindex $y_cb_strap 0] $outer [lindex $y_cb_strap 1]
    for {set k 0} {$k < $quad_units} {incr k} {
        set x [unit_x $s $k]
        clear metal3 [expr {$x - 1.3}] [lindex $y_cb_strap 0] [expr {$x + 1.3}] [lindex $y_cb_strap 1]
    }

    for {set k 1} {$k < $quad_units} {incr k} {
        set x [expr {$s * $k * $pitch}]
        stack_wide $x [expr {$y_cascode - 1.565}] [expr {$k % 2 ? 3 : 5}]
        if {$k % 2 == 0} {
            rect metal5 [expr {$x - $half_riser}] [expr {$y_cascode - 1.975}] [expr {$x + $half_riser}] $y_feed
            top_via [expr {$x - 0.73}] [expr {$y_feed - 0.73}] [expr {$x + 0.73}] [expr {$y_feed + 0.73}]
            rect metal6 [expr {$x - 1.15}] [expr {$y_feed - 1.15}] [expr {$x + 1.15}] [expr {$y_bus + 2.0}]
        } else {
            rect metal5 [expr {$x - $half_riser}] [expr {$plate_top - 0.5}] [expr {$x + $half_riser}] [expr {$y_bus + 2.0}]
        }
    }
    set low [expr {$s * 6.7 - $s * $half_riser}]
    set high [expr {$s * ([lindex $plates end] + $footprint - 0.03)}]
    rect metal5 $low $y_bus $high [expr {$y_bus + 2.0}]
    rect metal6 [expr {$s * 5.3}] $y_bus $high [expr {$y_bus + 2.0}]

    # bypass capacitors: the ground spine over the inner side of each ring,
    # the feed spine over the outer side
    set offset [expr {$side + $ring}]
    foreach d0 $plates {
        for {set r 0} {$r < $rows} {incr r} {
            set y_ring [expr {$y_rings + $r * ($footprint + $cap_gap)}]
            set x [expr {$s * ($d0 + $offset)}]
            if {$s < 0} {
                place [cap_name $device $side] $x [expr {$y_ring + $ring}]
            } else {
                place_mirrored [cap_name $device $side] $x [expr {$y_ring + $ring}]
            }
            stack_wide [expr {$s * ($d0 + 0.03 + $ring_side / 2.0)}] [expr {$y_ring + 0.03 + $ring_side / 2.0}] 5
        }
        rect metal5 [expr {$s * ($d0 + 0.03)}] $y_bus [expr {$s * ($d0 + 0.03 + $ring_side)}] [expr {$top - 0.03}]
        rect metal6 [expr {$s * ($d0 + $footprint - 0.03 - $ring_side)}] $y_bus \
                    [expr {$s * ($d0 + $footprint - 0.03)}] [expr {$top - 0.03}]
    }

    # collector bus, 9.6 mA on TopMetal2 2 um wide, and the output lane on 3 um
    set lane [expr {$s * $lane_x}]
    rect metal7 [expr {$s * ($pitch * ($quad_units - 0.5) + 1.0)}] [expr {$y_collector_bus - $bus_width / 2.0}] \
                [expr {$s * 2.3}] [expr {$y_collector_bus + $bus_width / 2.0}]
    rect metal7 [expr {$lane - $lane_width / 2.0}] [expr {$y_collector_bus - $bus_width / 2.0}] \
                [expr {$lane + $lane_width / 2.0}] $top
    label_at [expr {$s < 0 ? "outp" : "outn"}] metal7 [expr {$lane - $lane_width / 2.0}] [expr {$top - 1.0}] \
        [expr {$lane + $lane_width / 2.0}] $top
}

# ---------------------------------------------------------------------------
# Replica sense: Rs under the replica, Rr beside it
# ---------------------------------------------------------------------------
# Each replica common-base collector runs straight down on Metal2 (1.2 mA
# on 1.8 um) to its own Rs unit, so no current crosses the Metal3 strap
# that joins the units' upper ends, and vsense is taken from that strap on
# its own track. Rs's lower ends join a Metal2 to Metal4 strap fed at its
# centre from one TopMetal1 via, where Rr's upper end also lands (Kelvin).
set y_rs -20.2
set y_sense_strap {-17.0 -15.6}
set y_supply_strap {-22.7 -20.4}

# replica cascode bases on Metal1, 0.45 um, fed at the p end
rect metal1 -27.2 [expr {$y_replica_cascode + 1.02}] 27.2 [expr {$y_replica_cascode + 1.47}]

foreach s {-1 1} {
    for {set k 0} {$k < $replica_units} {incr k} {
        set x [unit_x $s $k]
        set yc [collector_via $x $y_replica_cascode 1]
        lassign [resistor $x $y_rs $rs] low high
        head_via $x $high 2
        head_via $x $low 2
        rect metal2 [expr {$x - 0.9}] [expr {$high - 0.15}] [expr {$x + 0.9}] [expr {$yc + 0.1}]
        rect via2 [expr {$x - 0.8}] [expr {[lindex $y_sense_strap 0] + 0.1}] [expr {$x + 0.8}] [expr {[lindex $y_sense_strap 1] - 0.1}]
    }
}
rect metal3 -24.35 [lindex $y_sense_strap 0] 24.35 [lindex $y_sense_strap 1]
column -25.3 [lindex $y_supply_strap 0] 25.3 [lindex $y_supply_strap 1] 2 4

# supply feed, 9.7 mA: TopMetal1 3 um wide, twelve TopVia1 cuts and 32 on
# Via4; the strap carries 4.8 mA each way on Metal2 to Metal4, 2.3 um
top_via -1.9 [lindex $y_supply_strap 0] 1.9 [lindex $y_supply_strap 1]
rect via4 -1.8 [expr {[lindex $y_supply_strap 0] + 0.1}] 1.8 [expr {[lindex $y_supply_strap 1] - 0.1}]
rect metal6 -1.5 [lindex $supply_bar 0] 1.5 [lindex $y_supply_strap 1]

# vsense on its own track: Metal5 past the supply strap, Metal3 to the edge
set x_sense -4.0
column [expr {$x_sense - 0.4}] -16.7 [expr {$x_sense + 0.4}] -15.9 3 5
rect metal5 [expr {$x_sense - 0.3}] -30.0 [expr {$x_sense + 0.3}] -15.9
column [expr {$x_sense - 0.4}] -30.4 [expr {$x_sense + 0.4}] -29.6 3 5
rect metal3 [expr {$x_sense - 0.3}] [lindex $supply_bar 0] [expr {$x_sense + 0.3}] -29.6
label_at vsense metal3 [expr {$x_sense - 0.3}] [lindex $supply_bar 0] [expr {$x_sense + 0.3}] [expr {[lindex $supply_bar 0] + 1.0}]

# Rr: units in series under the supply strap, in twelve slots. The chain
# starts at the slot left of centre, whose upper head reaches the supply
# via on Metal2, runs out to the left end, crosses to the right end on
# Metal3 and comes back in to vref.
set y_rr -26.395
set rr_x {}
for {set i 0} {$i < 12} {incr i} {
    lappend rr_x [expr {-18.7 + 3.4 * $i}]
}
set chain [lrange {5 4 3 2 1 0 11 10 9 8 7 6} 0 [expr {[lindex $rr 2] - 1}]]
foreach i $chain {
    resistor [lindex $rr_x $i] $y_rr $rr
}
set rr_low [expr {$y_rr - 0.28}]
set rr_high [expr {$y_rr + [lindex $rr 1] + 0.28}]
set y_crossing -23.5
for {set k 0} {$k < [llength $chain] - 1} {incr k} {
    set a [lindex $rr_x [lindex $chain $k]]
    set b [lindex $rr_x [lindex $chain [expr {$k + 1}]]]
    set y [expr {$k % 2 ? $rr_high : $rr_low}]
    if {abs($b - $a) > 4.0} {
        foreach x [list $a $b] {
            head_via $x $y 2
            rect metal2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$y_crossing + 0.2}]
            rect via2 [expr {$x - 0.3}] [expr {$y_crossing - 0.15}] [expr {$x + 0.3}] [expr {$y_crossing + 0.15}]
        }
        rect metal3 [expr {min($a, $b) - 0.4}] [expr {$y_crossing - 0.25}] [expr {max($a, $b) + 0.4}] [expr {$y_crossing + 0.25}]
    } else {
        rect metal1 [expr {min($a, $b) - 0.98}] [expr {$y - 0.15}] [expr {max($a, $b) + 0.98}] [expr {$y + 0.15}]
    }
}
set x_supply [lindex $rr_x [lindex $chain 0]]
rect metal1 [expr {$x_supply - 0.98}] [expr {$rr_high - 0.15}] 0.3 [expr {$rr_high + 0.15}]
rect via1 -0.25 [expr {$rr_high - 0.1}] 0.25 [expr {$rr_high + 0.1}]
rect metal2 -0.35 [expr {$rr_high - 0.15}] 0.35 [lindex $y_supply_strap 0]

# vref from the chain's last head, on Metal3 to the edge
set x_ref [lindex $rr_x [lindex $chain end]]
set y_ref [expr {([llength $chain] - 1) % 2 ? $rr_high : $rr_low}]
head_via $x_ref $y_ref 2
rect via2 [expr {$x_ref - 0.3}] [expr {$y_ref - 0.1}] [expr {$x_ref + 0.3}] [expr {$y_ref + 0.1}]
rect metal3 [expr {$x_ref - 0.3}] [lindex $supply_bar 0] [expr {$x_ref + 0.3}] [expr {$y_ref + 0.15}]
label_at vref metal3 [expr {$x_ref - 0.3}] [lindex $supply_bar 0] [expr {$x_ref + 0.3}] [expr {[lindex $supply_bar 0] + 1.0}]

# ---------------------------------------------------------------------------
# Side blocks: followers, sinks and reference stacks
# ---------------------------------------------------------------------------
# Four columns of upright units beyond each ground column. Roles: F
# follower (vcf, fb, vb), S sink (vb, lb, gnd), U upper reference diode
# (idac, ub, mid), L lower reference diode (mid, lb, gnd). In every row
# neighbours on one net join: collectors and bases on Metal1 (under
# 0.2 mA) or on a Metal2 strap (mid and idac), every emitter on Metal2.
# Each net then drops to its own Metal3 line at a fixed place: lb between
# columns 0 and 1, vb and idac between 1 and 2, mid between 2 and 3, vcf
# and fb beyond the outer column, ub inside the inner one, gnd into the
# ground column. The p and n blocks are alike, so mid carries only the
# difference between each side's diode and its eight lower units.
set side_rows {
    0.0    {L L L L}   {L L L L}
    -7.11  {S S F F}   {S S F F}
    -14.22 {L L L L}   {L L L L}
    -21.33 {U - - -}   {U - - -}
}
array set role_nets {
    F {vcf fb vb}
    S {vb lb gnd}
    U {idac ub mid}
    L {mid lb gnd}
}

proc side_x {s j} {
    global side_x pitch
    return [expr {$s * ($side_x + $j * $pitch)}]
}

# Runs of neighbouring columns whose terminal (0 collector, 1 base,
# 2 emitter) is on one net, as {net first last}.
proc runs {roles terminal} {
    global role_nets
    set result {}
    set current ""
    for {set j 0} {$j < [llength $roles]} {incr j} {
        set role [lindex $roles $j]
        set net [expr {$role eq "-" ? "" : [lindex $role_nets($role) $terminal]}]
        if {$net ne "" && $net eq $current} {
            lset result end 2 $j
        } elseif {$net ne ""} {
            lappend result [list $net $j $j]
        }
        set current $net
    }
    return $result
}

foreach s {-1 1} {
    set gap01 [side_x $s 0.5]
    set gap12 [side_x $s 1.5]
    set gap23 [side_x $s 2.5]
    set x_vcf [expr {$s * 91.1}]
    set x_fb [expr {$s * 92.4}]
    set x_ub [expr {$s * $ub_x}]
    set x_ground [expr {$s * 58.0}]
    array unset line_ends
    foreach {y p_roles n_roles} $side_rows {
        set roles [expr {$s < 0 ? $p_roles : $n_roles}]
        for {set j 0} {$j < 4} {incr j} {
            if {[lindex $roles $j] ne "-"} {
                unit [side_x $s $j] $y 0
            }
        }

        # Collectors. A lower diode takes 0.15 mA and the upper one
        # 1.2 mA, so mid joins on a Metal2 strap 0.6 um wide and idac on
        # one 1.0 um wide, widened upward clear of the emitter pad, each
        # through four Via1 cuts a unit (1.6 mA).
        foreach run [runs $roles 0] {
            lassign $run net first last
            set a [expr {[side_x $s $first] - $s * 0.925}]
            set b [expr {[side_x $s $last] + $s * 0.925}]
            set yc [expr {$y + 1.13}]
            switch $net {
                vcf {
                    set b [expr {$x_vcf + $s * 0.4}]
                    m1_to_m3 $x_vcf $yc
                    lappend line_ends(vcf) $yc
                }
                vb {
                    set b [expr {$gap12 + $s * 0.4}]
                    m1_to_m3 $gap12 $yc
                    lappend line_ends(vb) $yc
                }
                default {
                    set x_line [expr {$net eq "idac" ? $gap12 : $gap23}]
                    set above [expr {$net eq "idac" ? 0.7 : 0.3}]
                    set a [expr {$s * min($s * $a, $s * ($x_line - $s * 0.8))}]
                    set b [expr {$s * max($s * $b, $s * ($x_line + $s * 0.8))}]
                    set ym [expr {$y + 1.32}]
                    rect metal2 $a [expr {$ym - 0.3}] $b [expr {$ym + $above}]
                    for {set j $first} {$j <= $last} {incr j} {
                        collector_via [side_x $s $j] $y 0
                    }
                    drop $x_line $ym
                    lappend line_ends($net) $ym
                    continue
                }
            }
            rect metal1 $a [expr {$yc - 0.12}] $b [expr {$yc + 0.12}]
        }

        # bases, each run on a Metal1 bar to its line
        foreach run [runs $roles 1] {
            lassign $run net first last
            set a [expr {[side_x $s $first] - $s * 0.975}]
            set b [expr {[side_x $s $last] + $s * 0.975}]
            set yb [expr {$y - 1.14}]
            switch $net {
                fb {
                    set b [expr {$x_fb + $s * 0.4}]
                    set x_line $x_fb
                }
                ub {
                    set a [expr {$x_ub - $s * 0.4}]
                    set x_line $x_ub
                }
                default {
                    set x_line $gap01
                }
            }
            rect metal1 $a [expr {$yb - 0.12}] $b [expr {$yb + 0.12}]
            m1_to_m3 $x_line $yb
            lappend line_ends($net) $yb
        }

        # emitters, on Metal2: 0.7 um wide, and 1.2 um from the upper diode
        foreach run [runs $roles 2] {
            lassign $run net first last
            set a [expr {[side_x $s $first] - $s * 0.925}]
            set b [expr {[side_x $s $last] + $s * 0.925}]
            set half 0.35
            switch $net {
                vb {
                    set a [expr {min($s * $a, $s * ($gap12 - $s * 0.8)) * $s}]
                    drop $gap12 $y
                    lappend line_ends(vb) $y
                }
                mid {
                    set b [expr {$gap23 + $s * 0.8}]
                    set half 0.6
                    drop $gap23 $y
                    lappend line_ends(mid) $y
                }
                gnd {
                    # Lower diodes' emitters on 1.05 um, widened upward
                    # clear of the base drop, so that their ground sits
                    # within 0.5 mV of the sinks'.
                    set a [expr {$x_ground - $s * 2.0}]
                    if {[lindex $roles $first] eq "L"} {
                        rect metal2 $a [expr {$y - 0.45}] $b [expr {$y + 0.6}]
                        rect via2 [expr {$x_ground - 1.7}] [expr {$y - 0.35}] [expr {$x_ground + 1.7}] [expr {$y + 0.5}]
                    } else {
                        rect via2 [expr {$x_ground - 1.7}] [expr {$y - 0.25}] [expr {$x_ground + 1.7}] [expr {$y + 0.25}]
                    }
                }
            }
            rect metal2 $a [expr {$y - $half}] $b [expr {$y + $half}]
        }
    }

    # Metal3 lines
    set line_x [list vcf $x_vcf fb $x_fb vb $gap12 mid $gap23 idac $gap12 lb $gap01 ub $x_ub]
    foreach {net x} $line_x {
        set ys $line_ends($net)
        switch $net {
            fb {lappend ys $track_fb}
            mid {lappend ys $track_mid}
            idac {lappend ys $track_idac}
            lb {lappend ys $track_lb}
            ub {lappend ys $track_ub [expr {$s < 0 ? $y_ub_feed : $track_ub}]}
            vb {lappend ys -9.1}
            vcf {lappend ys -4.78}
        }
        set half [expr {$net in {mid idac} ? 1.0 : 0.3}]
        rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                    [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    foreach {x y half} [list $x_fb $track_fb 0.4 $gap23 $track_mid 0.5 $gap12 $track_idac 0.6 \
                             $gap01 $track_lb 0.4 $x_ub $track_ub 0.4] {
        column [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 3 5
    }

    # follower load, vcc above and vcf below
    set x [expr {$s * 95.0}]
    lassign [resistor $x -4.5 $follower_load] low high
    head_via $x $low 1
    rect metal2 $x [expr {$low - 0.2}] $x_vcf [expr {$low + 0.2}]
    rect via2 [expr {$x_vcf - 0.3}] [expr {$low - 0.1}] [expr {$x_vcf + 0.3}] [expr {$low + 0.1}]
    head_via $x $high 1
    column [expr {$x - 0.5}] [expr {$high - 0.15}] [expr {$x + 0.5}] [expr {$high + 0.85}] 2 5
    top_via [expr {$x - 0.5}] [expr {$high - 0.15}] [expr {$x + 0.5}] [expr {$high + 0.85}]
    rect metal6 [expr {$x - 1.0}] [lindex $supply_bar 0] [expr {$x + 1.0}] [expr {$high + 1.17}]

    # vb to the ballast strap: Metal2 under the ground column, and on the
    # p side a Metal1 bridge under the vcasc line
    set y_vb {-9.4 -8.8}
    if {$s < 0} {
        rect metal2 [expr {$gap12 - 0.3}] [lindex $y_vb 0] -54.9 [lindex $y_vb 1]
        rect via1 -56.4 -9.2 -55.1 -9.0
        rect metal1 -56.5 [lindex $y_vb 0] -52.4 [lindex $y_vb 1]
        rect via1 -53.2 -9.2 -52.4 -9.0
    } else {
        rect metal2 [expr {$gap12 + 0.3}] [lindex $y_vb 0] 53.0 [lindex $y_vb 1]
    }
    rect via2 [expr {$gap12 - 0.3}] [expr {[lindex $y_vb 0] + 0.1}] [expr {$gap12 + 0.3}] [expr {[lindex $y_vb 1] - 0.1}]
}

# Upper diodes' base resistor, p side, below the blocks: its upper head is
# the loop's reference, which the filter also takes on its own Metal2
# track, and it meets idac there; its lower head feeds ub. Both carry base
# currents only, so the drops along idac do not enter the loop.
set x [side_x -1 2]
set gap12 [side_x -1 1.5]
set y [expr {$y_reference - 0.28 - [lindex $base_feed 1]}]
lassign [resistor $x $y $base_feed] low high
head_via $x $high 2
head_via $x $low 2
rect metal2 [expr {$x - 0.95}] [expr {$y_reference - 0.2}] -48.2 [expr {$y_reference + 0.2}]
rect via2 [expr {$gap12 - 0.2}] [expr {$y_reference - 0.1}] [expr {$gap12 + 0.2}] [expr {$y_reference + 0.1}]
rect metal2 [expr {$x - 0.95}] [expr {$y_ub_feed - 0.2}] [expr {-$ub_x + 0.3}] [expr {$y_ub_feed + 0.2}]
rect via2 [expr {-$ub_x - 0.2}] [expr {$y_ub_feed - 0.1}] [expr {-$ub_x + 0.2}] [expr {$y_ub_feed + 0.1}]

# Lower diodes' base resistor, n side, below the blocks: rsil folded in
# four segments under columns 1 and 2, between the lb and mid lines.
set y_lower [expr {$y_reference - 1.0}]
set xs [folded_rsil $lower_feed [expr {[side_x 1 1] + 0.9}] 1.6 $y_lower]
foreach {x x_line} [list [lindex $xs 0] [side_x 1 0.5] [lindex $xs end] [side_x 1 2.5]] {
    via 1 $x [expr {$y_lower - 0.2}]
    rect metal2 [expr {min($x, $x_line) - 0.3}] [expr {$y_lower - 0.4}] [expr {max($x, $x_line) + 0.3}] [expr {$y_lower}]
    rect via2 [expr {$x_line - 0.2}] [expr {$y_lower - 0.3}] [expr {$x_line + 0.2}] [expr {$y_lower - 0.1}]
}

# ---------------------------------------------------------------------------
# Cascode divider, feeds and the follower filter
# ---------------------------------------------------------------------------
# vcasc runs on Metal2 up the p side past the plate's end, over the
# cascode row on Metal3 to the n side, and along the p band to the
# replica's feed.
set x_vcasc 54.0
set y_vcasc -16.28
set y_vcasc_top 12.0

# divider, 1.1 mA: top 560 ohm fed on TopMetal1 2 um from the supply bar,
# bottom 2 kohm to the ground column on Metal2 1 um
lassign [resistor -46.0 -16.0 $divider_top] low high
head_via -46.0 $low 2
head_via -46.0 $high 2
column -46.5 [expr {$high - 0.15}] -45.5 [expr {$high + 0.85}] 2 5
top_via -46.5 [expr {$high - 0.15}] -45.5 [expr {$high + 0.85}]
rect metal6 -47.0 [lindex $supply_bar 0] -45.0 [expr {$high + 1.17}]
lassign [resistor -52.5 -31.7 $divider_bottom] low high
head_via -52.5 $low 2
head_via -52.5 $high 2
rect metal2 -52.5 [expr {$low - 0.5}] -57.0 [expr {$low + 0.5}]
rect via2 -56.9 [expr {$low - 0.4}] -55.3 [expr {$low + 0.4}]

# replica feed, 400 ohm to the replica's cascode bases
lassign [resistor -30.0 -14.5 $replica_feed] low high
head_via -30.0 $low 1
rect metal1 -30.48 [expr {$high - 0.15}] -27.2 [expr {$y_replica_cascode + 1.47}]
rect metal2 -30.45 $y_vcasc -29.55 $low

rect metal2 -30.45 [expr {$y_vcasc - 0.35}] [expr {-$x_vcasc - 0.3}] [expr {$y_vcasc + 0.35}]   ;# 1.1 mA
foreach s {-1 1} {
    set x [expr {$s * $x_vcasc}]
    set bottom [expr {$s < 0 ? $y_vcasc - 0.2 : 1.4}]
    rect metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$y_vcasc_top + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y_vcasc_top - 0.2}] [expr {$x + 0.2}] [expr {$y_vcasc_top + 0.2}]

    # cascode feed, 200 ohm up into the cascode base strap
    set x [expr {$s * 56.5}]
    lassign [resistor $x 2.0 $cascode_feed] low high
    rect metal1 [expr {$x - 0.98}] [expr {$high - 0.15}] [expr {$x + 0.98}] [expr {$y_cascode - 2.0}]
    head_via $x $low 2
    rect metal2 $x [expr {$low - 0.2}] [expr {$s * ($x_vcasc - 0.3)}] [expr {$low + 0.2}]
}
rect metal3 [expr {-$x_vcasc - 0.3}] [expr {$y_vcasc_top - 0.3}] [expr {$x_vcasc + 0.3}] [expr {$y_vcasc_top + 0.3}]

# filter: rsil folded in twelve segments, idac at its far end, fb at its
# near end; the 0.5 pF cmim on the n side
set y_filter -33.0
set filter_x [folded_rsil $bias_filter -31.0 -1.6 $y_filter]
set x [lindex $filter_x 0]
via 1 $x [expr {$y_filter - 0.2}]
rect metal2 [expr {$x - 0.4}] [expr {$track_fb - 0.4}] [expr {$x + 0.4}] [expr {$y_filter - 0.05}]
column [expr {$x - 0.4}] [expr {$track_fb - 0.4}] [expr {$x + 0.4}] [expr {$track_fb + 0.4}] 2 5
set x [lindex $filter_x end]
via 1 $x [expr {$y_filter - 0.2}]
rect metal2 [expr {$x - 0.4}] [expr {$y_filter - 0.35}] [expr {$x + 0.4}] [expr {$y_reference + 0.2}]

set x_cap 32.5
set y_cap -31.5
lassign $filter columns cap_rows cap_side
place [cap_name cmim $cap_side] $x_cap $y_cap
rect metal5 [expr {$x_cap + $cap_side}] -24.0 [expr {$column_x + 0.5}] -20.0
rect metal6 40.6 [expr {$track_fb - 0.63}] 42.6 [expr {$y_cap + 0.6}]
top_via 41.29 [expr {$track_fb - 0.31}] 41.91 [expr {$track_fb + 0.31}]

# ---------------------------------------------------------------------------
# Tracks between the side blocks, bars and pins
# ---------------------------------------------------------------------------
# fb, ub and lb carry base currents only. idac carries 2.4 mA at the
# trimmed code, half of it to each side's upper diode; the loop takes its
# reference at the base resistor's head, so the track's drop stays out of
# it. mid carries only the mismatch between each side's upper diode and its
# eight lower ones.
rect metal5 -92.8 [expr {$track_fb - 0.3}] 92.8 [expr {$track_fb + 0.3}]
set ends [list $track_ub 0.3 [expr {$ub_x + 0.4}] \
               $track_lb 0.3 [expr {[side_x 1 0.5] + 0.4}] \
               $track_mid 0.5 [expr {[side_x 1 2.5] + 0.5}] \
               $track_idac 0.7 [expr {[side_x 1 1.5] + 0.6}]]
foreach {y half end} $ends {
    foreach layer {metal4 metal5} {
        rect $layer -$end [expr {$y - $half}] $end [expr {$y + $half}]
    }
    rect via4 [expr {-$end + 0.1}] [expr {$y - $half + 0.1}] [expr {$end - 0.1}] [expr {$y + $half - 0.1}]
}
set x_idac -15.4
column [expr {$x_idac - 0.8}] [expr {$track_idac - 0.6}] [expr {$x_idac + 0.8}] [expr {$track_idac + 0.6}] 3 5
rect metal3 [expr {$x_idac - 0.5}] [lindex $supply_bar 0] [expr {$x_idac + 0.5}] $track_idac
label_at idac metal3 [expr {$x_idac - 0.5}] [lindex $supply_bar 0] [expr {$x_idac + 0.5}] [expr {[lindex $supply_bar 0] + 1.0}]

# Ground bar, Metal4 and Metal5, 6 um: each column's 16 mA on 24 mA of
# rating. Supply bar, TopMetal1 2 um: 12 mA on 30 mA.
lassign $ground_bar low high
rect metal4 -96.0 $low 96.0 $high
rect metal5 -96.0 $low 96.0 $high
rect via4 -95.9 [expr {$low + 0.1}] 95.9 [expr {$high - 0.1}]
label_at gnd metal5 -96.0 $low 96.0 $high
lassign $supply_bar low high
rect metal6 -96.0 $low 96.0 $high
label_at vcc metal6 -96.0 $low 96.0 $high

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
gds write build/layout/output_core.gds
puts "output_core: size [box size]"
quit -noprompt
