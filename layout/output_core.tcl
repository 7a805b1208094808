# ---------------------------------------------------------------------------
# output_core.tcl  drawn output core: quad, replica and bias
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile <kit magicrc> layout/output_core.tcl
# Writes build/layout/output_core.gds from the project's root.

# ---------------------------------------------------------------------------
# Sizes, as in the schematics
# ---------------------------------------------------------------------------
set quad_units          8       ;# npn13G2 units per side, common emitter and common base each
set replica_units       4       ;# replica common-emitter units per side, as many common base above
set bias_stack          8       ;# diode-connected units in each of the two stacks
set follower_units      8       ;# emitter followers per side
set resistor_dummies    1       ;# dummy rppd units at each end of the Rs and Rr row

# Each resistor is a count of identical units: parallel branches of units
# in series. LVS merges them back into the schematic's value. The ballast
# units are drawn 1.865 um long, not 1.867 um, to keep the body on the 5 nm
# grid, which LVS accepts because it holds sizes to 1%.
# resistors                w       l       series  parallel
set quad_ballast        {  2       1.865   1       4  }   ;# per side, outer end of each half
set replica_ballast     {  2       1.865   1       2  }   ;# per replica side, at its block's outer end
set divider_top         {  2       3.73    1       1  }
set divider_bottom      {  1       7.47    1       1  }
set cascode_feed        {  2       1.27    1       1  }   ;# per side, outer end of each half
set replica_feed        {  1       1.28    1       1  }   ;# on the symmetry line
set follower_load       {  1       5       1       1  }   ;# per side
set rs                  {  2       1.665   1       8  }
set rr                  {  2       1.665   12      1  }
set bias_filter         {  0.5     24      6       1  }   ;# rsil, folded

# capacitors               columns rows    side    device
set bypass              {  3       2       10.5    rfcmim }   ;# per side, over its own half
set filter              {  1       1       18.2    cmim   }

# The replica sits at the quad's centroid. Its units continue the quad's
# two rows in a centre block between the mirrored halves, p units left of
# the symmetry line and n units right of it, with its feed resistor on the
# line itself and each side's ballast branches in columns at the block's
# outer end, nearest the quad's ballast. Its nets leave downward between
# the input lanes, which flank the block, so that none of them runs under
# an RF lane; only its ballast feeds cross under the lanes, on Metal5.

# The followers and their sinks stand at the quad's outer ends, beside the
# ballast resistors, so that vbp and vbn are short local straps. Only their
# DC feeds, to the replica's ballast and the follower bases, run far.

# ---------------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------------
set npn_pitch           6.7     ;# pSD rings abut
set element_gap         1.0
set row_floor           2.0     ;# room under a row for the stacks down to Metal4
set row_roof            0.6
set track_width         0.4
set track_pitch         0.8
set spine_width         0.6
set spine_pitch         1.4
set replica_core        3.7     ;# symmetry line to the first replica unit
set replica_column      2.0     ;# last replica unit's edge to the inner replica ballast
set replica_sense       0.85    ;# symmetry line to the vsense drop, p side
set quad_gap            3.0     ;# replica block to each half of the quad
set lane_inset          2.0     ;# replica block to the centre of each RF lane
set lane_width          3.0     ;# TopMetal2
set lane_clearance      4.0     ;# output lane to the bypass rings
set bus_width           2.5     ;# TopMetal2 collector bus
set riser_width         2.0     ;# Metal5 bypass and return risers
set ring                5.63    ;# rfcmim substrate ring beyond the plate
set ring_side           2.0
set cap_gap             1.0     ;# between neighbouring rings
set feed_level          6.0     ;# cascode base bypass via, over the common-base row
set bus_level           7.2     ;# bypass buses, over the lower rings
set quad_to_bias        4.0
set follower_gap        1.5     ;# substrate tap to the first follower
set feed_rise           0.6     ;# row base to the Metal5 feed of the replica's ballast
set feed_width          0.2     ;# that feed, at Metal5's minimum width
set rsil_pitch          1.6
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
                   $replica_feed $follower_load $rs $rr] {
    lappend requests "[size_name rppd $size]=rppd:w=[lindex $size 0],l=[lindex $size 1],b=0"
}
lappend requests "[size_name rsil $bias_filter]=rsil:w=[lindex $bias_filter 0],l=[lindex $bias_filter 1],b=0"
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

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A via tile of 0.2 um gets one 0.19 um cut with a 5 nm border.
proc via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to Metal5 at (x, y), 2 by 2 cuts on every level, with pads.
proc stack_wide {x y top} {
    rect metal1 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    for {set level 1} {$level < $top} {incr level} {
        rect metal[expr {$level + 1}] [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# Metal5 up to TopMetal2, centred at (x, y).
proc stack_top {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc repeat {count element} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $element
    }
    return $list
}

# ---------------------------------------------------------------------------
# Elements of the bias rows
# ---------------------------------------------------------------------------
# Each element proc draws its device and local vias at (x, y), the lower
# left of its box, and returns its width, height and pins. A pin is
# {net x y up|down}: an up pin continues as a Metal2 stub from y upward, a
# down pin as a Metal4 stub from y downward.

# From a via tile whose top edge is y, down to a Metal4 stub.
proc stack_down {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] $y
    via 1 $x [expr {$y - 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 1.7}] [expr {$x + 0.2}] [expr {$y - 0.6}]
    via 2 $x [expr {$y - 0.8}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 1.7}] [expr {$x + 0.2}] [expr {$y - 1.3}]
    via 3 $x [expr {$y - 1.5}]
    return [list $x [expr {$y - 1.5}]]
}

# An npn13G2 unit, upright (collector on top) or flipped about x. Its upper
# pin goes up, its lower pin down, and its emitter either way.
proc npn {x y draw flip emitter_way collector base emitter} {
    global npn_pitch
    set cx [expr {$x + $npn_pitch / 2.0}]
    set cy [expr {$y + ($flip ? 3.78 : 3.33)}]
    lassign [expr {$flip ? [list $base $collector] : [list $collector $base]}] upper lower
    if {$draw} {
        place [expr {$flip ? "npn_flipped" : "npn_unit"}] $cx $cy
        rect metal1 [expr {$cx + 0.9}] [expr {$cy + 1.02}] [expr {$cx + 1.65}] [expr {$cy + 1.25}]
        rect metal2 [expr {$cx + 1.25}] [expr {$cy + 1.03}] [expr {$cx + 1.65}] [expr {$cy + 1.4}]
        via 1 [expr {$cx + 1.45}] [expr {$cy + 1.13}]
        stack_down $cx [expr {$cy - 1.04}]
        if {$emitter_way eq "up"} {
            rect metal2 [expr {$cx - 0.2}] [expr {$cy + 0.5}] [expr {$cx + 0.2}] [expr {$cy + 1.4}]
        } else {
            rect metal3 [expr {$cx - 1.65}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
            via 2 $cx $cy
            rect metal4 [expr {$cx - 1.65}] [expr {$cy - 0.2}] [expr {$cx - 1.25}] [expr {$cy + 0.2}]
            via 3 [expr {$cx - 1.45}] $cy
        }
    }
    set pins [list [list $upper [expr {$cx + 1.45}] [expr {$cy + 1.2}] up] \
                   [list $lower $cx [expr {$cy - 2.54}] down]]
    if {$emitter_way eq "up"} {
        lappend pins [list $emitter $cx [expr {$cy + 1.2}] up]
    } else {
        lappend pins [list $emitter [expr {$cx - 1.45}] $cy down]
    }
    return [list $npn_pitch 7.11 $pins]
}

# A resistor unit with its top pin up and its bottom pin down. A dummy has
# both ends on one net and is shorted by Metal1, so the match drops it.
proc rppd {x y draw size top bottom} {
    lassign $size width length
    set ox [expr {$x + 0.2}]
    set oy [expr {$y + 0.61}]
    set mid [expr {$ox + $width / 2.0}]
    if {$draw} {
        place [size_name rppd $size] $ox $oy
        rect metal2 [expr {$mid - 0.2}] [expr {$oy + $length + 0.18}] [expr {$mid + 0.2}] [expr {$oy + $length + 0.6}]
        via 1 $mid [expr {$oy + $length + 0.28}]
        if {$top eq $bottom} {
            rect metal1 [expr {$ox + 0.02}] [expr {$oy - 0.43}] [expr {$ox + $width - 0.02}] [expr {$oy + $length + 0.43}]
        } else {
            stack_down $mid [expr {$oy - 0.18}]
        }
    }
    set pins [list [list $top $mid [expr {$oy + $length + 0.4}] up]]
    if {$top ne $bottom} {
        lappend pins [list $bottom $mid [expr {$oy - 1.68}] down]
    }
    return [list [expr {$width + 0.4}] [expr {$length + 1.275}] $pins]
}

# Straight rsil segments side by side, joined at alternate ends in Metal1.
proc rsil {x y draw size left right} {
    global rsil_pitch
    lassign $size width length count
    set oy [expr {$y + 0.6}]
    set pins {}
    for {set i 0} {$i < $count} {incr i} {
        set ox [expr {$x + 0.18 + $i * $rsil_pitch}]
        set mid [expr {$ox + $width / 2.0}]
        if {$draw} {
            place [size_name rsil $size] $ox $oy
            if {$i < $count - 1} {
                set band [expr {$i % 2 ? [list [expr {$oy - 0.33}] [expr {$oy - 0.07}]] \
                                       : [list [expr {$oy + $length + 0.07}] [expr {$oy + $length + 0.33}]]}]
                rect metal1 [expr {$ox + 0.02}] [lindex $band 0] [expr {$ox + $rsil_pitch + $width - 0.02}] [lindex $band 1]
            }
        }
        if {$i == 0} {
            if {$draw} {
                stack_down $mid [expr {$oy - 0.1}]
            }
            lappend pins [list $left $mid [expr {$oy - 1.6}] down]
        }
        if {$i == $count - 1 && $count % 2 == 0} {
            if {$draw} {
                stack_down $mid [expr {$oy - 0.1}]
            }
            lappend pins [list $right $mid [expr {$oy - 1.6}] down]
        } elseif {$i == $count - 1} {
            if {$draw} {
                rect metal2 [expr {$mid - 0.2}] [expr {$oy + $length + 0.1}] [expr {$mid + 0.2}] [expr {$oy + $length + 0.6}]
                via 1 $mid [expr {$oy + $length + 0.2}]
            }
            lappend pins [list $right $mid [expr {$oy + $length + 0.4}] up]
        }
    }
    return [list [expr {$count * $rsil_pitch}] [expr {$length + 1.2}] $pins]
}

# A MIM capacitor: top plate up through TopVia1, bottom plate down.
proc cmim {x y draw side top bottom} {
    set ox [expr {$x + 0.6}]
    set oy [expr {$y + 0.6}]
    set mid [expr {$ox + $side / 2.0}]
    set up [expr {$oy + $side}]
    if {$draw} {
        place [cap_name cmim $side] $ox $oy
        rect metal6 [expr {$mid - 0.9}] [expr {$up - 1.0}] [expr {$mid + 0.9}] [expr {$up + 2.8}]
        rect metal5 [expr {$mid - 0.45}] [expr {$up + 1.3}] [expr {$mid + 0.45}] [expr {$up + 3.0}]
        rect via5 [expr {$mid - 0.31}] [expr {$up + 1.4}] [expr {$mid + 0.31}] [expr {$up + 2.02}]
        rect metal4 [expr {$mid - 0.2}] [expr {$up + 2.4}] [expr {$mid + 0.2}] [expr {$up + 3.7}]
        via 4 $mid [expr {$up + 2.7}]
        rect metal3 [expr {$mid - 0.2}] [expr {$up + 3.2}] [expr {$mid + 0.2}] [expr {$up + 4.4}]
        via 3 $mid [expr {$up + 3.4}]
        rect metal2 [expr {$mid - 0.2}] [expr {$up + 4.0}] [expr {$mid + 0.2}] [expr {$up + 4.6}]
        via 2 $mid [expr {$up + 4.2}]
        rect metal5 [expr {$mid - 0.3}] [expr {$oy - 1.6}] [expr {$mid + 0.3}] $oy
        rect metal4 [expr {$mid - 0.2}] [expr {$oy - 1.6}] [expr {$mid + 0.2}] [expr {$oy - 1.1}]
        via 4 $mid [expr {$oy - 1.35}]
    }
    return [list [expr {$side + 1.2}] [expr {$side + 5.2}] [list \
        [list $top $mid [expr {$up + 4.4}] up] [list $bottom $mid [expr {$oy - 1.35}] down]]]
}

proc ptap {x y draw net} {
    set x [expr {$x + 0.5}]
    if {$draw} {
        place ptap_unit $x $y
        rect metal2 [expr {$x + 0.3}] [expr {$y + 0.4}] [expr {$x + 0.7}] [expr {$y + 1.2}]
        via 1 [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    return [list 1.5 1.0 [list [list $net [expr {$x + 0.5}] [expr {$y + 1.0}] up]]]
}

# A resistor value as rppd units: each parallel branch is its own series
# chain, whose units turn at alternate ends so that its inner nodes
# alternate between the channels above and below the row.
proc network {spec from to name} {
    lassign $spec width length series parallel
    set elements {}
    for {set branch 0} {$branch < $parallel} {incr branch} {
        set chain [list $from]
        for {set i 1} {$i < $series} {incr i} {
            lappend chain ${name}_${branch}_$i
        }
        lappend chain $to
        for {set i 0} {$i < $series} {incr i} {
            set a [lindex $chain $i]
            set b [lindex $chain [expr {$i + 1}]]
            lappend elements [list rppd [list $width $length] {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]]
        }
    }
    return $elements
}

# Spread the shorter list evenly through the longer one.
proc interleave {long short} {
    set result {}
    set placed 0
    set spacing [expr {[llength $long] / ([llength $short] + 1.0)}]
    for {set i 0} {$i < [llength $long]} {incr i} {
        if {$placed < [llength $short] && $i >= round(($placed + 1) * $spacing)} {
            lappend result [lindex $short $placed]
            incr placed
        }
        lappend result [lindex $long $i]
    }
    return [concat $result [lrange $short $placed end]]
}

# ---------------------------------------------------------------------------
# Quad
# ---------------------------------------------------------------------------
# The two halves mirror about the symmetry line, with the replica block
# between them. In each half the common-emitter row (bases on the input,
# emitters on the shared ground strap) lies under the common-base row, and
# the bypass capacitors lie above it. The ballast and cascode feed
# resistors stand at the outer end, with the follower block beyond the
# substrate tap. The ballast ends join the followers' emitters on a local
# strap, and a Metal5 feed carries their DC to the replica's ballast; only
# the cascode feed, the ground and the follower block's DC nets reach the
# channel under the quad.

# Series units of a resistor stacked downward from the via of the top head.
proc resistor_column {mid top_via spec} {
    lassign $spec width length series
    set x [expr {$mid - $width / 2.0}]
    set via_y $top_via
    for {set i 0} {$i < $series} {incr i} {
        set oy [expr {$via_y - 0.28 - $length}]
        place [size_name rppd [list $width $length]] $x $oy
        if {$i > 0} {
            rect metal1 [expr {$x + 0.02}] [expr {$oy + $length + 0.13}] [expr {$x + $width - 0.02}] [expr {$previous - 0.13}]
        }
        set previous $oy
        set via_y [expr {$oy - 0.28 - 0.9}]
    }
    lassign [stack_down $mid [expr {$previous - 0.18}]] px py
    return $py
}

# Distances from the symmetry line: replica block edge, first quad unit,
# resistor columns, substrate tap and the inner ring edge of each bypass
# column.
proc quad_extent {} {
    global quad_units replica_units npn_pitch replica_core quad_gap quad_ballast cascode_feed
    global bypass ring cap_gap lane_inset lane_width lane_clearance follower_gap follower_units
    global replica_ballast
    lassign $replica_ballast width length series parallel
    set block [expr {[lindex [replica_drops] 3] + ($parallel - 1) * ($width + 1.4) + $width / 2.0 + 1.0}]
    set inner [expr {$block + $quad_gap}]
    set u [expr {$inner + $quad_units * $npn_pitch + 0.8}]
    set columns {}
    foreach {spec role} [list $quad_ballast ballast $cascode_feed feed] {
        set width [lindex $spec 0]
        for {set branch 0} {$branch < [lindex $spec 3]} {incr branch} {
            lappend columns $role [expr {$u + 0.2 + $width / 2.0}]
            set u [expr {$u + $width + 1.4}]
        }
    }
    set tap [expr {$u + 0.5}]
    set followers [expr {$tap + $follower_gap}]
    lassign $bypass count rows side
    set footprint [expr {$side + 2 * $ring}]
    set near [expr {$block + $lane_inset + $lane_width / 2.0 + $lane_clearance}]
    set plates {}
    for {set i 0} {$i < $count} {incr i} {
        lappend plates [expr {$near + $i * ($footprint + $cap_gap)}]
    }
    set reach [expr {$followers + ($follower_units + 1) * $npn_pitch + 0.5}]
    set half [expr {max($reach, [lindex $plates end] + $footprint + 1.0)}]
    return [list $half $columns $tap $plates $block $inner $followers]
}

# Units of one side's follower block, inner to outer, as role and distance
# of the centre from the symmetry line. The sink's collector faces the
# followers on both sides: outermost on the p side, innermost on the n side.
proc follower_sites {s} {
    global follower_units npn_pitch
    set start [lindex [quad_extent] 6]
    set roles [repeat $follower_units follower]
    set roles [expr {$s < 0 ? [concat $roles sink] : [concat sink $roles]}]
    set sites {}
    for {set k 0} {$k < [llength $roles]} {incr k} {
        lappend sites [lindex $roles $k] [expr {$start + $npn_pitch / 2.0 + $k * $npn_pitch}]
    }
    return $sites
}

# x offsets from the symmetry line: the vcfp or vcfn drop past the last
# follower, and the vbp or vbn jog down to the ballast strap.
proc follower_ends {s} {
    set cx {}
    foreach {role d} [follower_sites $s] {
        lappend cx [expr {$s * $d}]
    }
    if {$s < 0} {
        return [list [expr {[lindex $cx end-1] - 2.5}] [expr {[lindex $cx 0] + 2.5}]]
    }
    return [list [expr {[lindex $cx end] + 2.5}] [expr {[lindex $cx 0] + 1.45}]]
}

# Follower block nets that reach the channel, as net and offset.
proc follower_drops {s collector} {
    set drops {}
    foreach {role d} [follower_sites $s] {
        set cx [expr {$s * $d}]
        if {$role eq "follower"} {
            lappend drops fb $cx
        } else {
            lappend drops mid $cx gnd [expr {$cx - 1.45}]
        }
    }
    return [concat $drops [list $collector [lindex [follower_ends $s] 0]]]
}

# Replica nets that drop to the channel under the quad, as net and offset.
proc replica_drops {} {
    global replica_core replica_units npn_pitch replica_column replica_sense
    set ballast [expr {$replica_core + $replica_units * $npn_pitch + $replica_column}]
    return [list vbp [expr {-$ballast}] vbn $ballast vcasc 0 vsense [expr {-$replica_sense}]]
}

proc quad {x0 y0} {
    global quad_units replica_units npn_pitch lane_inset lane_width bus_width riser_width ring ring_side
    global quad_ballast cascode_feed replica_ballast replica_feed replica_column replica_core
    global bypass feed_level bus_level cap_gap feed_rise feed_width
    lassign [quad_extent] half columns tap plates block inner
    lassign $bypass count rows side device
    set footprint [expr {$side + 2 * $ring}]
    set ballast_depth [expr {[lindex $quad_ballast 2] * ([lindex $quad_ballast 1] + 1.46) + 1.9}]
    set y_ce [expr {$y0 + max(1.14 + $ballast_depth, 3.6)}]
    set y_cb [expr {$y_ce + 7.11}]
    set y_feed [expr {$y_cb + $feed_level}]
    set y_bus [expr {$y_cb + $bus_level}]
    set y_rings [expr {$y_bus - 0.03}]
    set top [expr {$y_rings + $rows * $footprint + ($rows - 1) * $cap_gap}]
    set xc [expr {$x0 + $half}]
    set first [expr {$inner + $npn_pitch / 2.0}]
    set last [expr {$first + ($quad_units - 1) * $npn_pitch}]
    set replica_first [expr {$replica_core + $npn_pitch / 2.0}]
    set replica_last [expr {$replica_first + ($replica_units - 1) * $npn_pitch}]
    set pins {}

    # emitter ground of the quad and the replica
    rect metal2 [expr {$xc - $last - 0.6}] [expr {$y_ce - 0.55}] [expr {$xc + $last + 0.6}] [expr {$y_ce + 0.55}]
    rect metal3 [expr {$xc - $tap - 0.5}] [expr {$y_ce - 0.8}] [expr {$xc + $tap + 0.5}] [expr {$y_ce + 0.8}]

    # unit pairs, each common-emitter collector joined to the emitter above
    set centres {}
    for {set k 0} {$k < $replica_units} {incr k} {
        lappend centres [expr {$replica_first + $k * $npn_pitch}]
    }
    for {set k 0} {$k < $quad_units} {incr k} {
        lappend centres [expr {$first + $k * $npn_pitch}]
    }
    foreach s {-1 1} {
        foreach d $centres {
            set cx [expr {$xc + $s * $d}]
            place npn_unit $cx $y_ce
            place npn_unit $cx $y_cb
            rect via2 [expr {$cx - 0.31}] [expr {$y_ce - 0.31}] [expr {$cx + 0.31}] [expr {$y_ce + 0.31}]
            rect via1 [expr {$cx - 0.31}] [expr {$y_ce + 1.03}] [expr {$cx + 0.31}] [expr {$y_ce + 1.23}]
            rect metal2 [expr {$cx - 0.41}] [expr {$y_ce + 1.03}] [expr {$cx + 0.41}] [expr {$y_cb - 0.5}]
        }
    }

    # replica straps: bases to their ballast, midpoint, cascode base, collectors
    set reach [expr {$replica_last + 0.975}]
    set start [expr {$replica_first - 0.975}]
    lassign $replica_ballast width length series parallel
    set head [expr {[lindex [replica_drops] 3] + ($parallel - 1) * ($width + 1.4) + $width / 2.0 - 0.02}]
    rect metal1 [expr {$xc - $head}] [expr {$y_ce - 1.26}] [expr {$xc - $start}] [expr {$y_ce - 1.02}]
    rect metal1 [expr {$xc + $start}] [expr {$y_ce - 1.26}] [expr {$xc + $head}] [expr {$y_ce - 1.02}]
    rect metal1 [expr {$xc - $reach}] [expr {$y_ce + 1.01}] [expr {$xc + $reach}] [expr {$y_ce + 1.25}]
    rect metal1 [expr {$xc - $reach}] [expr {$y_cb - 1.26}] [expr {$xc + $reach}] [expr {$y_cb - 1.02}]
    rect metal1 [expr {$xc - $reach}] [expr {$y_cb + 1.01}] [expr {$xc + $reach}] [expr {$y_cb + 1.25}]

    # replica feed on the symmetry line, ballasts outward, drops to the channel
    array set drop [replica_drops]
    foreach {net s spec level} [list vbp -1 $replica_ballast $y_ce vbn 1 $replica_ballast $y_ce vcasc 1 $replica_feed $y_cb] {
        set heads($net) {}
        for {set branch 0} {$branch < [lindex $spec 3]} {incr branch} {
            set x [expr {$xc + $drop($net) + $s * $branch * ([lindex $spec 0] + 1.4)}]
            set end($net) [resistor_column $x [expr {$level - 1.14}] $spec]
            lappend heads($net) $x
        }
        if {$net eq "vcasc"} {
            lappend pins [list $net [lindex $heads($net) 0] $end($net) down]
        }
    }

    # Metal5 feeds from each ballast strap to the replica's ballast, low
    # over the substrate and clear of the channel's tracks
    set y_line [expr {$y0 + $feed_rise}]
    foreach {s net} {-1 vbp 1 vbn} {
        set inner_ballast [lindex $columns 1]
        foreach x [concat $heads($net) [list [expr {$xc + $s * $inner_ballast}]]] {
            rect metal4 [expr {$x - 0.2}] [expr {$y_line - 0.2}] [expr {$x + 0.2}] $end($net)
            via 4 $x $y_line
        }
        rect metal5 [expr {$xc + $drop($net) - $s * 0.2}] [expr {$y_line - $feed_width / 2.0}] \
                    [expr {$xc + $s * ($inner_ballast + 0.2)}] [expr {$y_line + $feed_width / 2.0}]
    }
    set x [expr {$xc + $drop(vsense)}]
    stack_wide $x [expr {$y_cb + 1.13}] 4
    lappend pins [list vsense $x [expr {$y_cb + 1.13}] down]

    foreach {s in mid out base bias} {-1 inp mp outp cbp vbp 1 inn mn outn cbn vbn} {
        # collector stacks up to the bus
        for {set k 0} {$k < $quad_units} {incr k} {
            set cx [expr {$xc + $s * ($first + $k * $npn_pitch)}]
            set yc [expr {$y_cb + 1.13}]
            for {set level 1} {$level <= 4} {incr level} {
                rect metal[expr {$level + 1}] [expr {$cx - 0.41}] [expr {$yc - 0.1}] [expr {$cx + 0.41}] [expr {$yc + 0.15}]
                rect via$level [expr {$cx - 0.31}] [expr {$yc - 0.1}] [expr {$cx + 0.31}] [expr {$yc + 0.1}]
            }
            stack_top $cx $yc
        }
        set near_edge [expr {$xc + $s * ($first - 0.975)}]
        set far_edge [expr {$xc + $s * ($last + 0.975)}]

        # collector bus and output lane
        set lane [expr {$xc + $s * ($block + $lane_inset)}]
        set yc [expr {$y_cb + 1.13}]
        rect metal7 [expr {$xc + $s * ($last + 0.95)}] [expr {$yc - $bus_width / 2.0}] \
                    [expr {$lane - $s * $lane_width / 2.0}] [expr {$yc + $bus_width / 2.0}]
        rect metal7 [expr {$lane - $lane_width / 2.0}] [expr {$yc - $bus_width / 2.0}] \
                    [expr {$lane + $lane_width / 2.0}] $top
        box [grid [expr {$lane - $lane_width / 2.0}]]um [grid [expr {$top - 1.0}]]um \
            [grid [expr {$lane + $lane_width / 2.0}]]um [grid $top]um
        label $out c metal7

        # midpoint strap over the common-emitter collectors
        rect metal1 $near_edge [expr {$y_ce + 1.01}] $far_edge [expr {$y_ce + 1.25}]

        # base strap, input stack and input lane
        set far $far_edge
        foreach {role column} $columns {
            if {$role eq "ballast"} {
                set far [expr {$xc + $s * ($column + [lindex $quad_ballast 0] / 2.0 - 0.02)}]
            }
        }
        rect metal1 [expr {$lane - $s * 0.2}] [expr {$y_ce - 1.26}] $far [expr {$y_ce - 1.02}]
        rect metal1 [expr {$lane - 0.2}] [expr {$y_ce - 2.71}] [expr {$lane + 0.2}] [expr {$y_ce - 1.02}]
        stack_wide $lane [expr {$y_ce - 2.3}] 5
        stack_top $lane [expr {$y_ce - 2.3}]
        rect metal7 [expr {$lane - $lane_width / 2.0}] 0 [expr {$lane + $lane_width / 2.0}] [expr {$y_ce - 1.35}]
        box [grid [expr {$lane - $lane_width / 2.0}]]um 0um [grid [expr {$lane + $lane_width / 2.0}]]um 1um
        label $in c metal7

        # cascode base strap
        set far $far_edge
        foreach {role column} $columns {
            if {$role eq "feed"} {
                set far [expr {$xc + $s * ($column + [lindex $cascode_feed 0] / 2.0 - 0.02)}]
            }
        }
        rect metal1 $near_edge [expr {$y_cb - 1.26}] $far [expr {$y_cb - 1.02}]

        # ballast and feed resistors
        foreach {role column} $columns {
            set x [expr {$xc + $s * $column}]
            if {$role eq "ballast"} {
                set y_strap [resistor_column $x [expr {$y_ce - 1.14}] $quad_ballast]
            } else {
                lappend pins [list vcasc $x [resistor_column $x [expr {$y_cb - 1.14}] $cascode_feed] down]
            }
        }

        # substrate tap and ground to the channel
        set x [expr {$xc + $s * $tap}]
        place ptap_unit [expr {$x - 0.5}] [expr {$y_ce - 0.5}]
        rect metal2 [expr {$x - 0.3}] [expr {$y_ce - 0.3}] [expr {$x + 0.3}] [expr {$y_ce + 0.3}]
        via 1 $x $y_ce
        via 2 $x $y_ce
        rect metal4 [expr {$x - 0.3}] [expr {$y_ce - 0.3}] [expr {$x + 0.3}] [expr {$y_ce + 0.3}]
        via 3 $x $y_ce
        lappend pins [list gnd $x $y_ce down]

        # Follower block: emitters and the sink's collector on a Metal3
        # strap, which drops to a Metal3 strap over the ballast ends, and
        # collectors on a Metal2 strap to one drop. Bases reach the channel.
        set collector [expr {$s < 0 ? "vcfp" : "vcfn"}]
        lassign [follower_ends $s] drop_at jog_at
        set x_drop [expr {$xc + $drop_at}]
        set x_jog [expr {$xc + $jog_at}]
        set emitter_ends [list [expr {$x_jog - 0.2}] [expr {$x_jog + 0.2}]]
        set collector_ends [list [expr {$x_drop - 0.2}] [expr {$x_drop + 0.2}]]
        foreach {role d} [follower_sites $s] {
            set cx [expr {$xc + $s * $d}]
            if {$role eq "follower"} {
                npn [expr {$cx - $npn_pitch / 2.0}] [expr {$y_ce - 3.33}] 1 0 down $collector fb $bias
                lappend pins [list fb $cx [expr {$y_ce - 2.54}] down]
                lappend emitter_ends [expr {$cx - 1.65}] [expr {$cx + 0.2}]
                lappend collector_ends [expr {$cx + 1.25}] [expr {$cx + 1.65}]
            } else {
                npn [expr {$cx - $npn_pitch / 2.0}] [expr {$y_ce - 3.33}] 1 0 down $bias mid gnd
                lappend pins [list mid $cx [expr {$y_ce - 2.54}] down] [list gnd [expr {$cx - 1.45}] $y_ce down]
                lappend emitter_ends [expr {$cx + 1.25}] [expr {$cx + 1.65}]
                rect metal3 [expr {$cx + 1.25}] [expr {$y_ce - 0.2}] [expr {$cx + 1.65}] [expr {$y_ce + 1.4}]
                via 2 [expr {$cx + 1.45}] [expr {$y_ce + 1.2}]
            }
        }
        rect metal3 [tcl::mathfunc::min {*}$emitter_ends] [expr {$y_ce - 0.2}] \
                    [tcl::mathfunc::max {*}$emitter_ends] [expr {$y_ce + 0.2}]
        rect metal4 [expr {$x_jog - 0.2}] [expr {$y_strap - 0.2}] [expr {$x_jog + 0.2}] [expr {$y_ce + 0.2}]
        via 3 $x_jog $y_ce
        via 3 $x_jog $y_strap
        set inner_ballast [expr {$xc + $s * [lindex $columns 1]}]
        rect metal3 [expr {$inner_ballast - $s * 0.2}] [expr {$y_strap - 0.2}] \
                    [expr {$x_jog + $s * 0.2}] [expr {$y_strap + 0.2}]
        set y_drop [expr {$y_ce + 1.55}]
        rect metal2 [tcl::mathfunc::min {*}$collector_ends] [expr {$y_drop - 0.2}] \
                    [tcl::mathfunc::max {*}$collector_ends] [expr {$y_drop + 0.2}]
        rect metal3 [expr {$x_drop - 0.2}] [expr {$y_drop - 0.2}] [expr {$x_drop + 0.2}] [expr {$y_drop + 0.2}]
        rect metal4 [expr {$x_drop - 0.2}] [expr {$y_drop - 0.2}] [expr {$x_drop + 0.2}] [expr {$y_drop + 0.2}]
        via 2 $x_drop $y_drop
        via 3 $x_drop $y_drop
        lappend pins [list $collector $x_drop $y_drop down]

        # Risers between the unit columns alternate: even ones feed the
        # cascode base up to TopMetal1, odd ones return the emitter ground
        # on Metal5. Both end in buses under the capacitors.
        set half_riser [expr {$riser_width / 2.0}]
        for {set k 1} {$k < $quad_units} {incr k} {
            set x [expr {$xc + $s * ($inner + $k * $npn_pitch)}]
            if {$k % 2 == 0} {
                stack_wide $x [expr {$y_cb - 1.14}] 5
                rect metal5 [expr {$x - $half_riser}] [expr {$y_cb - 1.55}] [expr {$x + $half_riser}] [expr {$y_feed + 0.73}]
                rect via5 [expr {$x - 0.73}] [expr {$y_feed - 0.73}] [expr {$x + 0.73}] [expr {$y_feed + 0.73}]
                rect metal6 [expr {$x - 1.15}] [expr {$y_feed - 1.15}] [expr {$x + 1.15}] [expr {$y_bus + $riser_width}]
            } else {
                rect metal4 [expr {$x - 0.41}] [expr {$y_ce - 0.41}] [expr {$x + 0.41}] [expr {$y_ce + 0.41}]
                rect via3 [expr {$x - 0.31}] [expr {$y_ce - 0.31}] [expr {$x + 0.31}] [expr {$y_ce + 0.31}]
                rect via4 [expr {$x - 0.31}] [expr {$y_ce - 0.31}] [expr {$x + 0.31}] [expr {$y_ce + 0.31}]
                rect metal5 [expr {$x - $half_riser}] [expr {$y_ce - 0.41}] [expr {$x + $half_riser}] [expr {$y_bus + $riser_width}]
            }
        }
        set low [expr {$xc + $s * ([lindex $plates 0] + 0.03)}]
        set high [expr {$xc + $s * ([lindex $plates end] + $footprint - 0.03)}]
        rect metal5 $low $y_bus $high [expr {$y_bus + $riser_width}]
        rect metal6 $low $y_bus $high [expr {$y_bus + $riser_width}]

        # Bypass capacitors, mirrored on the n side so that every feed
        # faces outward. The ground spine runs over the inner side of each
        # ring and the feed spine over the outer side, where the pins are.
        set offset [expr {$side + $ring}]
        foreach d0 $plates {
            for {set r 0} {$r < $rows} {incr r} {
                set y_ring [expr {$y_rings + $r * ($footprint + $cap_gap)}]
                set x [expr {$xc + $s * ($d0 + $offset)}]
                if {$s < 0} {
                    place [cap_name $device $side] $x [expr {$y_ring + $ring}]
                } else {
                    box 0 0 0 0
                    getcell [cap_name $device $side] h child 0 0 parent [grid $x]um [grid [expr {$y_ring + $ring}]]um
                }
                stack_wide [expr {$xc + $s * ($d0 + 0.03 + $ring_side / 2.0)}] [expr {$y_ring + 0.03 + $ring_side / 2.0}] 5
            }
            rect metal5 [expr {$xc + $s * ($d0 + 0.03)}] $y_bus \
                        [expr {$xc + $s * ($d0 + 0.03 + $ring_side)}] [expr {$top - 0.03}]
            rect metal6 [expr {$xc + $s * ($d0 + $footprint - 0.03 - $ring_side)}] $y_bus \
                        [expr {$xc + $s * ($d0 + $footprint - 0.03)}] [expr {$top - 0.03}]
        }
    }
    return [list [expr {2 * $half}] [expr {$top - $y0}] $pins]
}

# ---------------------------------------------------------------------------
# Bias rows beside the quad, bottom to top
# ---------------------------------------------------------------------------
set rows {}

# lower diode stack, then the upper stack; the followers and their sinks
# stand in the quad
lappend rows [list [list ptap gnd] {*}[repeat $bias_stack [list npn 0 up mid mid gnd]] [list ptap gnd]]
lappend rows [list [list ptap gnd] {*}[repeat $bias_stack [list npn 0 up idac idac mid]] [list ptap gnd]]

# Rs and Rr interleaved between dummies
set dummies [repeat $resistor_dummies [list rppd [lrange $rr 0 1] gnd gnd]]
lappend rows [list [list ptap gnd] {*}$dummies \
                   {*}[interleave [network $rr vcc vref rr] [network $rs vcc vsense rs]] \
                   {*}$dummies [list ptap gnd]]

# cascode-base divider and follower loads
lappend rows [list [list ptap gnd] \
    {*}[network $divider_top vcc vcasc top] {*}[network $divider_bottom vcasc gnd bottom] \
    {*}[network $follower_load vcc vcfp loadp] {*}[network $follower_load vcc vcfn loadn] \
    [list ptap gnd]]

# bias filter
set row [list [list ptap gnd] [list rsil $bias_filter idac fb]]
for {set i 0} {$i < [lindex $filter 0] * [lindex $filter 1]} {incr i} {
    lappend row [list cmim [lindex $filter 2] fb gnd]
}
lappend rows [concat $row [list [list ptap gnd]]]

set ports {idac vsense vref vcc gnd}

# ---------------------------------------------------------------------------
# Pins in x, and the tracks of each channel
# ---------------------------------------------------------------------------
# Channel r lies under row r; the last one lies over the top row. The quad
# stands left of the rows on the base of row 0 and reaches channel 0 only.
proc element_call {element x y draw} {
    set kind [lindex $element 0]
    return [$kind $x $y $draw {*}[lrange $element 1 end]]
}

set quad_width [expr {2 * [lindex [quad_extent] 0]}]
set rows_left [expr {$quad_width + $quad_to_bias}]

set widest 0
set row_height {}
set row_pins {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set x $rows_left
    set height 0
    set pins {}
    foreach element [lindex $rows $r] {
        lassign [element_call $element $x 0 0] width tall found
        lappend pins {*}$found
        set x [expr {$x + $width + ([lindex $element 0] eq "npn" ? 0 : $element_gap)}]
        set height [expr {max($height, $tall)}]
    }
    set widest [expr {max($widest, $x)}]
    lappend row_height $height
    lappend row_pins $pins
}

# the quad's pins in x, for the tracks of channel 0
lassign [quad_extent] half columns tap
set quad_pins {}
foreach {s collector} {-1 vcfp 1 vcfn} {
    foreach {role column} $columns {
        if {$role eq "feed"} {
            lappend quad_pins [list vcasc [expr {$half + $s * $column}] 0 down]
        }
    }
    lappend quad_pins [list gnd [expr {$half + $s * $tap}] 0 down]
    foreach {net offset} [follower_drops $s $collector] {
        lappend quad_pins [list $net [expr {$half + $offset}] 0 down]
    }
}
# vbp and vbn stay inside the quad
foreach {net offset} [replica_drops] {
    if {$net ni {vbp vbn}} {
        lappend quad_pins [list $net [expr {$half + $offset}] 0 down]
    }
}
lset row_pins 0 [concat [lindex $row_pins 0] $quad_pins]

# nets in more than one channel, and ports, get a Metal4 spine
array set channels_of {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach pin [lindex $row_pins $r] {
        lassign $pin net px py direction
        set channel [expr {$direction eq "up" ? $r + 1 : $r}]
        lappend channels_of($net) $channel
    }
}
set spine_x [expr {$widest + 3.0}]
array set spine {}
foreach net [lsort [array names channels_of]] {
    if {[llength [lsort -unique $channels_of($net)]] > 1 || $net in $ports} {
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + $spine_pitch}]
    }
}

# left-edge track assignment in each channel
array set track {}
array set span {}
set channel_tracks {}
for {set c 0} {$c <= [llength $rows]} {incr c} {
    array unset left
    array unset right
    foreach r [list [expr {$c - 1}] $c] {
        if {$r < 0 || $r >= [llength $rows]} continue
        foreach pin [lindex $row_pins $r] {
            lassign $pin net px py direction
            if {($direction eq "up") != ($r == $c - 1)} continue
            set low [expr {$px - 0.4}]
            set high [expr {[info exists spine($net)] ? $spine($net) + 0.4 : $px + 0.4}]
            set left($net) [expr {[info exists left($net)] ? min($left($net), $low) : $low}]
            set right($net) [expr {[info exists right($net)] ? max($right($net), $high) : $high}]
        }
    }
    set ends {}
    foreach net [lsort -command {apply {{a b} {upvar left left; expr {$left($a) < $left($b) ? -1 : $left($a) > $left($b)}}}} [array names left]] {
        for {set t 0} {$t < [llength $ends] && [lindex $ends $t] > $left($net) - 0.6} {incr t} {}
        if {$t == [llength $ends]} {
            lappend ends $right($net)
        } else {
            lset ends $t $right($net)
        }
        set track($c,$net) $t
        set span($c,$net) [list $left($net) $right($net)]
    }
    lappend channel_tracks [llength $ends]
}

# ---------------------------------------------------------------------------
# Rows and channels in y, then drawing
# ---------------------------------------------------------------------------
set y 0.0
set row_base {}
set channel_base {}
for {set c 0} {$c <= [llength $rows]} {incr c} {
    lappend channel_base [expr {$y + 0.6}]
    set y [expr {$y + 0.6 + [lindex $channel_tracks $c] * $track_pitch + 0.4}]
    if {$c < [llength $rows]} {
        set y [expr {$y + $row_floor}]
        lappend row_base $y
        set y [expr {$y + [lindex $row_height $c] + $row_roof}]
    }
}

proc track_y {c net} {
    global channel_base track track_pitch
    return [expr {[lindex $channel_base $c] + $track($c,$net) * $track_pitch + $track_pitch / 2.0}]
}

proc pin_stub {pin r} {
    lassign $pin net px py direction
    if {$direction eq "up"} {
        set ty [track_y [expr {$r + 1}] $net]
        rect metal2 [expr {$px - 0.2}] $py [expr {$px + 0.2}] [expr {$ty + 0.2}]
        via 2 $px $ty
    } else {
        set ty [track_y $r $net]
        rect metal4 [expr {$px - 0.2}] [expr {$ty - 0.2}] [expr {$px + 0.2}] $py
        via 3 $px $ty
    }
}

lassign [quad 0 [lindex $row_base 0]] width quad_height pins
foreach pin $pins {
    pin_stub $pin 0
}

for {set r 0} {$r < [llength $rows]} {incr r} {
    set x $rows_left
    foreach element [lindex $rows $r] {
        lassign [element_call $element $x [lindex $row_base $r] 1] width tall pins
        foreach pin $pins {
            pin_stub $pin $r
        }
        set x [expr {$x + $width + ([lindex $element 0] eq "npn" ? 0 : $element_gap)}]
    }
}

set half_track [expr {$track_width / 2.0}]
foreach key [array names track] {
    lassign [split $key ,] c net
    lassign $span($key) low high
    set ty [track_y $c $net]
    rect metal3 $low [expr {$ty - $half_track}] $high [expr {$ty + $half_track}]
    if {[info exists spine($net)]} {
        rect metal4 [expr {$spine($net) - 0.3}] [expr {$ty - 0.3}] [expr {$spine($net) + 0.3}] [expr {$ty + 0.3}]
        via 3 $spine($net) $ty
        lappend spine_y($net) $ty
    }
}

set half_spine [expr {$spine_width / 2.0}]
foreach net [array names spine] {
    set low [tcl::mathfunc::min {*}$spine_y($net)]
    set high [tcl::mathfunc::max {*}$spine_y($net)]
    if {$high - $low < 1.0} {
        set high [expr {$low + 1.0}]
    }
    rect metal4 [expr {$spine($net) - $half_spine}] [expr {$low - 0.3}] [expr {$spine($net) + $half_spine}] [expr {$high + 0.3}]
    if {$net in $ports} {
        box [grid [expr {$spine($net) - $half_spine}]]um [grid [expr {$low - 0.3}]]um \
            [grid [expr {$spine($net) + $half_spine}]]um [grid [expr {$high + 0.3}]]um
        label $net c metal4
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
gds write build/layout/output_core.gds
puts "output_core: quad [format %.1f $quad_width] by [format %.1f $quad_height] um,\
 [llength $rows] bias rows, [array size spine] spines, size [box size]"
quit -noprompt
