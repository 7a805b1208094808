# ---------------------------------------------------------------------------
# output_core.tcl  drawn output core: quad, replica and bias
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile <kit magicrc> layout/output_core.tcl
# Writes build/layout/output_core.gds from the project's root.

# ---------------------------------------------------------------------------
# Sizes, as in the schematics
# ---------------------------------------------------------------------------
set quad_units          8       ;# npn13G2 units per side, common emitter and common base each
set replica_units       2       ;# replica common-emitter units per side, twice as many common base
set bias_stack          8       ;# diode-connected units in each of the two stacks
set follower_units      4       ;# emitter followers per side
set rs_units            4       ;# Rs, rppd units in parallel from vcc
set rr_units            12      ;# Rr, rppd units in series from vcc
set replica_ballast     4       ;# rppd units in series to each replica base
set resistor_dummies    1       ;# dummy rppd units at each end of the resistor row
set bypass_caps         1       ;# cascode-base bypass capacitors per side

# resistors                w       l
set rppd_unit           {  2       1.665  }
set quad_ballast        {  2       1.665  }
set divider_top         {  2       2.045  }
set divider_bottom      {  1       7.47   }
set cascode_feed        {  2       1.27   }
set replica_feed        {  1       1.28   }
set bias_pull_down      {  1       15.2   }
set bias_filter         {  0.5     144    }   ;# rsil

# capacitors               side
set bypass_side         26
set filter_side         18.2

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
set library             build/layout/output_core_devices.gds

# ---------------------------------------------------------------------------
# Kit devices, drawn by the kit's PCells
# ---------------------------------------------------------------------------
proc size_name {prefix size} {
    return [string map {. p} "${prefix}_w[lindex $size 0]_l[lindex $size 1]"]
}

set requests [list npn_unit=npn13G2 npn_flipped=npn13G2:flip=1 ptap_unit=ptap1:w=1,l=1]
foreach size [list $rppd_unit $quad_ballast $divider_top $divider_bottom $cascode_feed \
                   $replica_feed $bias_pull_down] {
    lappend requests "[size_name rppd $size]=rppd:w=[lindex $size 0],l=[lindex $size 1],b=0"
}
lappend requests "[size_name rsil $bias_filter]=rsil:w=[lindex $bias_filter 0],l=[lindex $bias_filter 1],b=0,turn=90"
foreach side [list $bypass_side $filter_side] {
    lappend requests "[string map {. p} cmim_$side]=cmim:w=$side,l=$side"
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

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# ---------------------------------------------------------------------------
# Elements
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
    set s [expr {$flip ? -1 : 1}]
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

# A resistor with its top pin up and its bottom pin down. A dummy has both
# ends on one net and is shorted by Metal1, so the match drops it.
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

# The rsil is turned on its side, both pins up.
proc rsil {x y draw size left right} {
    lassign $size width length
    set pin_y [expr {$y + $width / 2.0 + 0.18}]
    set left_x [expr {$x + 0.33}]
    set right_x [expr {$x + $length + 0.73}]
    if {$draw} {
        place [size_name rsil $size] $x $y
        foreach px [list $left_x $right_x] {
            rect metal2 [expr {$px - 0.2}] [expr {$pin_y - 0.1}] [expr {$px + 0.2}] [expr {$pin_y + 0.6}]
            via 1 $px $pin_y
        }
    }
    return [list [expr {$length + 1.06}] [expr {$width + 0.36}] [list \
        [list $left $left_x [expr {$pin_y + 0.5}] up] [list $right $right_x [expr {$pin_y + 0.5}] up]]]
}

# A MIM capacitor: top plate up through TopVia1, bottom plate down.
proc cmim {x y draw side top bottom} {
    set ox [expr {$x + 0.6}]
    set oy [expr {$y + 0.6}]
    set mid [expr {$ox + $side / 2.0}]
    set up [expr {$oy + $side}]
    if {$draw} {
        place [string map {. p} cmim_$side] $ox $oy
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

# ---------------------------------------------------------------------------
# Rows, bottom to top
# ---------------------------------------------------------------------------
proc repeat {count element} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $element
    }
    return $list
}

set rows {}

# bypass and filter capacitors
set row [list [list ptap gnd]]
for {set i 0} {$i < $bypass_caps} {incr i} {
    lappend row [list cmim $bypass_side cbp gnd] [list cmim $bypass_side cbn gnd]
}
lappend row [list cmim $filter_side fb gnd] [list ptap gnd]
lappend rows $row

# bias filter
lappend rows [list [list rsil $bias_filter idac fb]]

# Rs and Rr interleaved in one row of rppd units between dummies; the Rr
# chain turns at alternate ends, so its nodes alternate between the channels.
set resistors [repeat $resistor_dummies [list rppd $rppd_unit gnd gnd]]
set chain {}
for {set i 0} {$i <= $rr_units} {incr i} {
    lappend chain [expr {$i == 0 ? "vcc" : $i == $rr_units ? "vref" : "rr$i"}]
}
set spacing [expr {$rr_units / ($rs_units + 1.0)}]
set placed_rs 0
for {set i 0} {$i < $rr_units} {incr i} {
    if {$placed_rs < $rs_units && $i >= round(($placed_rs + 1) * $spacing)} {
        lappend resistors [list rppd $rppd_unit vcc vsense]
        incr placed_rs
    }
    set from [lindex $chain $i]
    set to [lindex $chain [expr {$i + 1}]]
    lappend resistors [list rppd $rppd_unit {*}[expr {$i % 2 ? [list $to $from] : [list $from $to]}]]
}
for {} {$placed_rs < $rs_units} {incr placed_rs} {
    lappend resistors [list rppd $rppd_unit vcc vsense]
}
lappend resistors {*}[repeat $resistor_dummies [list rppd $rppd_unit gnd gnd]]

# replica ballast chains
foreach side {p n} {
    set chain [list vb$side]
    for {set i 1} {$i < $replica_ballast} {incr i} {
        lappend chain bal$side$i
    }
    lappend chain b$side
    for {set i 0} {$i < $replica_ballast} {incr i} {
        set from [lindex $chain $i]
        set to [lindex $chain [expr {$i + 1}]]
        lappend resistors [list rppd $rppd_unit {*}[expr {$i % 2 ? [list $to $from] : [list $from $to]}]]
    }
}

# quad ballast, cascode-base divider, replica feed and bias pull-downs
lappend resistors \
    [list rppd $quad_ballast vbp inp] [list rppd $quad_ballast vbn inn] \
    [list rppd $divider_top vcc vcasc] [list rppd $divider_bottom vcasc gnd] \
    [list rppd $cascode_feed vcasc cbp] [list rppd $cascode_feed vcasc cbn] \
    [list rppd $replica_feed vcasc cr] \
    [list rppd $bias_pull_down vbp gnd] [list rppd $bias_pull_down vbn gnd] \
    [list ptap gnd]
lappend rows [linsert $resistors 0 [list ptap gnd]]

# quad with the replica at its centroid, mirrored about the middle rows;
# alternate rows are flipped so that each cascode midpoint and the common
# emitters of both halves meet in the channel between their own two rows
set half [expr {$quad_units / 2}]
foreach {way quad replica} {
    {0 up}    {outn cbn mn}  {vsense cr m}
    {1 up}    {mn inn gnd}   {m bn gnd}
    {0 down}  {mp inp gnd}   {m bp gnd}
    {1 down}  {outp cbp mp}  {vsense cr m}
} {
    lappend rows [list [list ptap gnd] {*}[repeat $half [list npn {*}$way {*}$quad]] \
                       {*}[repeat $replica_units [list npn {*}$way {*}$replica]] \
                       {*}[repeat [expr {$quad_units - $half}] [list npn {*}$way {*}$quad]] [list ptap gnd]]
}

# adaptive bias: the two diode stacks, then the followers
lappend rows [list [list ptap gnd] {*}[repeat $bias_stack [list npn 0 up mid mid gnd]] \
                   {*}[repeat $bias_stack [list npn 0 up idac idac mid]] [list ptap gnd]]
lappend rows [list [list ptap gnd] {*}[repeat $follower_units [list npn 0 up vcc fb vbp]] \
                   {*}[repeat $follower_units [list npn 0 up vcc fb vbn]] [list ptap gnd]]

set ports {inp inn outp outn idac vsense vref vcc gnd}

# ---------------------------------------------------------------------------
# Pins in x, and the tracks of each channel
# ---------------------------------------------------------------------------
# Channel r lies under row r; the last one lies over the top row.
proc element_call {element x y draw} {
    set kind [lindex $element 0]
    return [$kind $x $y $draw {*}[lrange $element 1 end]]
}

set widest 0
set row_height {}
set row_pins {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set x 0.0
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

for {set r 0} {$r < [llength $rows]} {incr r} {
    set x 0.0
    foreach element [lindex $rows $r] {
        lassign [element_call $element $x [lindex $row_base $r] 1] width tall pins
        foreach pin $pins {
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
puts "output_core: [llength $rows] rows, [array size spine] spines, size [box size]"
quit -noprompt
