# ==============================================================================
# bgr_qarray.tcl  common-centroid array of npn13G2 units
# ==============================================================================

# ------------------------------------------------------------------------------
# Kit cell
# ------------------------------------------------------------------------------
# Magic's own npn generator writes GDS that the kit's deck refuses, so the
# library cell is read unchanged and kept read-only.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bgr_qarray -silent

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# 1 is a unit of Q1, 2 a unit of Q2, L a leak unit on VA and V a leak unit on
# VREF. The first line is the top row. Q1 sits in four 2 x 2 quads, mirrored
# about both axes and ringed by Q2. The two outer rings of leak units on VA
# and the four rows of leak units on VREF above and below stand as dummies.
set map {
    VVVVVVVVVVVVVVVV
    VVVVVVVVVVVVVVVV
    VVVVVVVVVVVVVVVV
    VVVVVVVVVVVVVVVV
    LLLLLLLLLLLLLLLL
    LLLLLLLLLLLLLLLL
    LL222222222222LL
    LL222222222222LL
    LL221122221122LL
    LL221122221122LL
    LL222222222222LL
    LL222222222222LL
    LL222222222222LL
    LL222222222222LL
    LL221122221122LL
    LL221122221122LL
    LL222222222222LL
    LL222222222222LL
    LLLLLLLLLLLLLLLL
    LLLLLLLLLLLLLLLL
    VVVVVVVVVVVVVVVV
    VVVVVVVVVVVVVVVV
    VVVVVVVVVVVVVVVV
    VVVVVVVVVVVVVVVV
}

# collector and base, emitter
array set unit_nets {
    1   {VA   Q1_EMITTER}
    2   {VB   VPTAT}
    L   {VA   {}}
    V   {VREF {}}
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
# The pitch is the kit cell's pSD outline, whose origin is the emitter centre
# (-3.35 -3.33 3.35 3.78). A tap strip runs between every fourth column.
set pitch_x     6.70
set pitch_y     7.11
set cell_left   3.35
set cell_bottom 3.33
set group       4
set gap         1.50
set tap_inset   0.40

# Metal3 tracks along each row, bottom and top from the emitter centre. The
# emitter track lies over the cell's Metal2 emitter plate.
set emitter_track   {-0.85 0.80}
set collector_track { 1.20 3.65}
set track_setback   0.20

# Metal2 collector stub. Its foot stays 0.26 um clear of the emitter plate,
# because both are wide lines facing each other over more than 1 um.
set stub {-0.80 1.03 0.80 3.55}

# Metal4 straps: net, columns, top and bottom row, edges from the unit centre.
# Q2's units in Q1's columns reach the straps beside them along their tracks.
# Q1's collector straps meet Metal5 over the upper quads and its emitter
# straps over the lower quads, so every quad has one short and one long path.
set straps {
    VB          {2 3 6 7 8 9 12 13}   6 17  -3.05 -1.05
    VPTAT       {2 3 6 7 8 9 12 13}   6 17   1.05  3.05
    VA          {4 5 10 11}           8 15  -3.05 -0.25
    Q1_EMITTER  {4 5 10 11}           8 15   0.25  3.05
    VA          {1}                   4 19  -3.05 -1.05
    VA          {14}                  4 19   1.05  3.05
    VREF        {0}                   0 23  -3.05 -1.05
    VREF        {15}                  0 23   1.05  3.05
}

# Metal5 bands across the array: net, top and bottom row under it. Q1's
# bands reach two rows beyond the quads, to match Q2's side.
set bands {
    VA           6  9
    VB          10 11
    VPTAT       12 13
    Q1_EMITTER  14 17
}
set band_setback 0.40

# Metal5 port straps of VREF and VSS at the left edge: net, rows, right end
set port_straps {
    VREF   4  5  4.30
    VSS   18 19  2.40
}
set port_strap_height 4.00
set label_length      1.00

set rows    [llength $map]
set columns [string length [lindex $map 0]]
set groups  [expr {$columns / $group}]
set width   [expr {$columns * $pitch_x + ($groups + 1) * $gap}]
set height  [expr {$rows * $pitch_y + 2 * $gap}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via of 0.2 um gives one cut of 0.19 um in Magic's GDS output.
proc place_via {layer x y} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cuts fill the area given, centred. Arrays of more than three rows and
# columns need 0.29 um spaces in one direction, so one pitch is 0.48 um.
proc fill_vias {layer x1 y1 x2 y2 {across 0.41} {up 0.48}} {
    if {$x2 - $x1 < 0.19 || $y2 - $y1 < 0.19} {
        return
    }
    set count_x [expr {int(($x2 - $x1 - 0.19) / $across + 1e-6) + 1}]
    set count_y [expr {int(($y2 - $y1 - 0.19) / $up + 1e-6) + 1}]
    set left    [snap [expr {($x1 + $x2 - ($count_x - 1) * $across) / 2}]]
    set bottom  [snap [expr {($y1 + $y2 - ($count_y - 1) * $up) / 2}]]
    for {set i 0} {$i < $count_x} {incr i} {
        for {set j 0} {$j < $count_y} {incr j} {
            place_via $layer [expr {$left + $i * $across}] [expr {$bottom + $j * $up}]
        }
    }
}

proc unit_origin {row column} {
    global pitch_x pitch_y cell_left cell_bottom group gap rows
    set x [expr {$gap * (1 + $column / $group) + $column * $pitch_x + $cell_left}]
    set y [expr {$gap + ($rows - 1 - $row) * $pitch_y + $cell_bottom}]
    return [list $x $y]
}

proc unit_kind {row column} {
    global map
    return [string index [lindex $map $row] $column]
}

# consecutive columns on one net, as {net first last}
proc runs {nets} {
    set result {}
    set previous ""
    for {set column 0} {$column < [llength $nets]} {incr column} {
        set net [lindex $nets $column]
        if {$net ne "" && $net eq $previous} {
            lset result end 2 $column
        } elseif {$net ne ""} {
            lappend result [list $net $column $column]
        }
        set previous $net
    }
    return $result
}

# free intervals of low..high outside the blocked intervals
proc free_intervals {low high blocked} {
    set result {}
    foreach interval [lsort -real -index 0 $blocked] {
        lassign $interval start end
        if {$start > $low} {
            lappend result [list $low [expr {min($start, $high)}]]
        }
        set low [expr {max($low, $end)}]
    }
    if {$high > $low} {
        lappend result [list $low $high]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# Base and collector are joined on Metal1 0.425 um from the emitter's wide
# Metal1 plate, which needs 0.22 um. The collector strip takes four Via1 cuts
# under a Metal2 stub, and the stub and the emitter plate take Via2 arrays
# into their tracks. Leave the leak units' emitters open: with base and
# emitter on one node, ngspice finds no operating point in the ac benches.
lassign $stub stub_left stub_bottom stub_right stub_top
lassign $collector_track collector_low collector_high

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign $unit_nets([unit_kind $row $column]) collector emitter
        lassign [unit_origin $row $column] x y

        getcell npn13G2 child 0 0 parent $x $y

        rect metal1 [expr {$x + 0.775}] [expr {$y - 1.26}] [expr {$x + 1.075}] [expr {$y + 1.25}]

        foreach offset {-0.615 -0.205 0.205 0.615} {
            place_via via1 [expr {$x + $offset}] [expr {$y + 1.13}]
        }
        rect metal2 [expr {$x + $stub_left}] [expr {$y + $stub_bottom}] \
            [expr {$x + $stub_right}] [expr {$y + $stub_top}]
        fill_vias via2 [expr {$x + $stub_left + 0.06}] [expr {$y + max($stub_bottom, $collector_low) + 0.06}] \
            [expr {$x + $stub_right - 0.06}] [expr {$y + min($stub_top, $collector_high) - 0.06}]

        if {$emitter ne ""} {
            fill_vias via2 [expr {$x - 0.875}] [expr {$y - 0.735}] [expr {$x + 0.875}] [expr {$y + 0.72}] 0.48 0.41
        }
    }
}

# ------------------------------------------------------------------------------
# Row tracks
# ------------------------------------------------------------------------------
# Each run of neighbouring units on one net shares a piece of track.
for {set row 0} {$row < $rows} {incr row} {
    set y [lindex [unit_origin $row 0] 1]
    set collectors {}
    set emitters {}
    foreach kind [split [lindex $map $row] ""] {
        lassign $unit_nets($kind) collector emitter
        lappend collectors $collector
        lappend emitters $emitter
    }

    foreach track [list $collector_track $emitter_track] nets [list $collectors $emitters] {
        lassign $track low high
        foreach run [runs $nets] {
            lassign $run net first last
            set left  [expr {[lindex [unit_origin $row $first] 0] - $pitch_x / 2 + $track_setback}]
            set right [expr {[lindex [unit_origin $row $last] 0] + $pitch_x / 2 - $track_setback}]
            rect metal3 $left [expr {$y + $low}] $right [expr {$y + $high}]
        }
    }
}

# ------------------------------------------------------------------------------
# Metal5 bands and port straps
# ------------------------------------------------------------------------------
# Each entry of metal5 is {net x1 y1 x2 y2}, for the Via4 cuts below.
set metal5 {}
foreach {net top bottom} $bands {
    set low  [expr {[lindex [unit_origin $bottom 0] 1] - $cell_bottom + $band_setback}]
    set high [expr {[lindex [unit_origin $top 0] 1] - $cell_bottom + $pitch_y - $band_setback}]
    set right [expr {$width - $tap_inset}]
    rect metal5 $tap_inset $low $right $high
    lappend metal5 [list $net $tap_inset $low $right $high]
}

foreach {net top bottom right} $port_straps {
    set centre [expr {([lindex [unit_origin $bottom 0] 1] + [lindex [unit_origin $top 0] 1] + $pitch_y) / 2 - $cell_bottom}]
    set low  [expr {$centre - $port_strap_height / 2}]
    set high [expr {$centre + $port_strap_height / 2}]
    rect metal5 $tap_inset $low $right $high
    lappend metal5 [list $net $tap_inset $low $right $high]
}

# ------------------------------------------------------------------------------
# Metal4 straps
# ------------------------------------------------------------------------------
# Via3 cuts go where a strap crosses a track of its own net, clear of the
# unit's Via2 cuts, and Via4 cuts fill the rest of its crossings with Metal5
# of its net. Keep Via4 off the Via3 cuts, which Magic would merge with it
# into one stacked contact.
lassign $emitter_track emitter_low emitter_high

foreach {net strap_columns top bottom left right} $straps {
    foreach column $strap_columns {
        set x [lindex [unit_origin 0 $column] 0]
        set x1 [expr {$x + $left}]
        set x2 [expr {$x + $right}]
        set y1 [expr {[lindex [unit_origin $bottom $column] 1] + $emitter_low - 0.10}]
        set y2 [expr {[lindex [unit_origin $top $column] 1] + $collector_high + 0.10}]
        rect metal4 $x1 $y1 $x2 $y2

        if {$right < 0} {
            set cut_left  [expr {$x1 + 0.06}]
            set cut_right [expr {min($x2 - 0.06, $x - 0.95)}]
        } else {
            set cut_left  [expr {max($x1 + 0.06, $x + 0.95)}]
            set cut_right [expr {$x2 - 0.06}]
        }

        set blocked {}
        for {set row $top} {$row <= $bottom} {incr row} {
            lassign $unit_nets([unit_kind $row $column]) collector emitter
            set y [lindex [unit_origin $row $column] 1]
            foreach track [list $collector_track $emitter_track] track_net [list $collector $emitter] {
                if {$track_net ne $net} {
                    continue
                }
                lassign $track low high
                fill_vias via3 $cut_left [expr {$y + $low + 0.06}] $cut_right [expr {$y + $high - 0.06}]
                lappend blocked [list [expr {$y + $low}] [expr {$y + $high}]]
            }
        }

        foreach shape $metal5 {
            lassign $shape shape_net left5 low5 right5 high5
            if {$shape_net ne $net || $right5 <= $x1 || $left5 >= $x2} {
                continue
            }
            set low  [expr {max($low5, $y1) + 0.06}]
            set high [expr {min($high5, $y2) - 0.06}]
            foreach interval [free_intervals $low $high $blocked] {
                lassign $interval start end
                fill_vias via4 [expr {max($x1, $left5) + 0.06}] $start [expr {min($x2, $right5) - 0.06}] $end
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# A ring of ptap around the array and a strip after every fourth column keep
# every N+ area of the units within 12 um of a tie. VSS is the ties alone and
# carries no unit's current.
set tie_low  $tap_inset
set tie_high [expr {$height - $tap_inset}]
for {set strip 0} {$strip <= $groups} {incr strip} {
    set left [expr {$strip * ($group * $pitch_x + $gap) + $tap_inset}]
    set right [expr {$left + $gap - 2 * $tap_inset}]
    rect psd $left $tie_low $right $tie_high
    rect psc [expr {$left + 0.1}] [expr {$tie_low + 0.1}] [expr {$right - 0.1}] [expr {$tie_high - 0.1}]
    rect metal1 $left $tie_low $right $tie_high
}
foreach bottom [list $tap_inset [expr {$height - $gap + $tap_inset}]] {
    set top [expr {$bottom + $gap - 2 * $tap_inset}]
    rect psd $tap_inset $bottom [expr {$width - $tap_inset}] $top
    rect psc [expr {$tap_inset + 0.1}] [expr {$bottom + 0.1}] [expr {$width - $tap_inset - 0.1}] [expr {$top - 0.1}]
    rect metal1 $tap_inset $bottom [expr {$width - $tap_inset}] $top
}

# VSS port strap down to the left tap strip, each level's cuts at a height
# of their own so that no two stack
foreach shape $metal5 {
    lassign $shape net x1 y1 x2 y2
    if {$net ne "VSS"} {
        continue
    }
    set x2 [expr {$gap - $tap_inset}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set step [expr {($y2 - $y1) / 4}]
    foreach via {via1 via2 via3 via4} level {0 1 2 3} {
        fill_vias $via [expr {$x1 + 0.06}] [expr {$y1 + $level * $step + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y1 + ($level + 1) * $step - 0.06}]
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Each port is labelled at the left end of its own Metal5 strap.
foreach port {VA VB VPTAT VREF Q1_EMITTER VSS} {
    foreach shape $metal5 {
        lassign $shape net x1 y1 x2 y2
        if {$net eq $port} {
            box [um $x1] [um $y1] [um [expr {$x1 + $label_length}]] [um $y2]
            label $port c metal5
            port make
            break
        }
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write build/gds/bgr_qarray.gds
quit -noprompt
