# ==============================================================================
# bgr_rarray.tcl  rppd strings R1, R2A, R2B and R3 in one row
# ==============================================================================

# An earlier run's GDS is removed first, so that a failed check below leaves
# none for the steps after Magic.
file delete -force build/gds/bgr_rarray.gds

proc fail {message} {
    puts stderr "bgr_rarray.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# One character a bar, from column k = -54 on the left to k = +54: D dummy,
# 1 R1, A R2A, B R2B, 3 R3 in series and H the parallel pair of R3. The right
# half of R2A and R2B is the left half mirrored with A and B exchanged.
set map "DABBAABBAABBAABBAABBAABBAABBAAAABBAABBBB33333333333H11111H33333333333AAAABBAABBBBAABBAABBAABBAABBAABBAABBAABD"
set half_columns 54

array set bar_string {1 R1  A R2A  B R2B  3 R3  H R3}

# A gradient moves the pair's R/2 by half the mean change of its two bars, so
# each bar of H weighs a quarter of a series bar.
array set bar_weight {1 1.0  A 1.0  B 1.0  3 1.0  H 0.25}
set centroid_limit 0.1

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
# T and B are the top and bottom heads. Level 0 joins two adjacent heads at
# the pads, and levels 1 to 3 are Metal1 tracks beyond the heads, level 1
# nearest. Each string is listed from its top port to its foot.
#   string  side  from  to  level
set straps {
    R1   B  -2  -1  0
    R1   T  -1   0  0
    R1   B   0   1  0
    R1   T   1   2  0

    R3   T  -3   3  1
    R3   B   3  -3  1
    R3   B   3   4  0
    R3   T   4   5  0
    R3   B   5   6  0
    R3   T   6   7  0
    R3   B   7   8  0
    R3   T   8   9  0
    R3   B   9  10  0
    R3   T  10  11  0
    R3   B  11  12  0
    R3   T  12  13  0
    R3   B  13  14  0
    R3   T  14  -4  2
    R3   B  -4  -5  0
    R3   T  -5  -6  0
    R3   B  -6  -7  0
    R3   T  -7  -8  0
    R3   B  -8  -9  0
    R3   T  -9 -10  0
    R3   B -10 -11  0
    R3   T -11 -12  0
    R3   B -12 -13  0
    R3   T -13 -14  0

    R2A  B -53 -50  1
    R2A  T -50 -49  0
    R2A  B -49 -46  1
    R2A  T -46 -45  0
    R2A  B -45 -42  1
    R2A  T -42 -41  0
    R2A  B -41 -38  1
    R2A  T -38 -37  0
    R2A  B -37 -34  1
    R2A  T -34 -33  0
    R2A  B -33 -30  1
    R2A  T -30 -29  0
    R2A  B -29 -26  1
    R2A  T -26 -25  0
    R2A  B -25 -24  0
    R2A  T -24 -23  0
    R2A  B -23 -20  1
    R2A  T -20 -19  0
    R2A  B -19  15  2
    R2A  T  15  16  0
    R2A  B  16  17  0
    R2A  T  17  18  0
    R2A  B  18  21  1
    R2A  T  21  22  0
    R2A  B  22  27  1
    R2A  T  27  28  0
    R2A  B  28  31  1
    R2A  T  31  32  0
    R2A  B  32  35  1
    R2A  T  35  36  0
    R2A  B  36  39  1
    R2A  T  39  40  0
    R2A  B  40  43  1
    R2A  T  43  44  0
    R2A  B  44  47  1
    R2A  T  47  48  0
    R2A  B  48  51  1
    R2A  T  51  52  0

    R2B  B -52 -51  0
    R2B  T -51 -48  1
    R2B  B -48 -47  0
    R2B  T -47 -44  1
    R2B  B -44 -43  0
    R2B  T -43 -40  1
    R2B  B -40 -39  0
    R2B  T -39 -36  1
    R2B  B -36 -35  0
    R2B  T -35 -32  1
    R2B  B -32 -31  0
    R2B  T -31 -28  1
    R2B  B -28 -27  0
    R2B  T -27 -22  1
    R2B  B -22 -21  0
    R2B  T -21 -18  1
    R2B  B -18 -17  0
    R2B  T -17 -16  0
    R2B  B -16 -15  0
    R2B  T -15  19  3
    R2B  B  19  20  0
    R2B  T  20  23  1
    R2B  B  23  24  0
    R2B  T  24  25  0
    R2B  B  25  26  0
    R2B  T  26  29  1
    R2B  B  29  30  0
    R2B  T  30  33  1
    R2B  B  33  34  0
    R2B  T  34  37  1
    R2B  B  37  38  0
    R2B  T  38  41  1
    R2B  B  41  42  0
    R2B  T  42  45  1
    R2B  B  45  46  0
    R2B  T  46  49  1
    R2B  B  49  50  0
    R2B  T  50  53  1
}

# The stubs of the long tracks widen beyond the pad joins over free columns,
# from the first to the last column named.
#   side  stub  first  last
set risers {
    T  -15  -15  -11
    T   -4  -10   -4
    T   14   14   15
    T   19   16   19
    B  -19  -19  -15
    B   15   11   15
}

# ------------------------------------------------------------------------------
# Geometry (um, y as the distance from the row's axis)
# ------------------------------------------------------------------------------
# The generator spaces rppd bars 0.48 um apart, ends the head 0.43 um beyond
# the body and puts the contact centre 0.28 um beyond it.
set unit_w          0.5
set unit_l          10
set pitch           [expr {$unit_w + 0.48}]
set head_end        [expr {$unit_l / 2.0 + 0.43}]
set contact_y       [expr {$unit_l / 2.0 + 0.28}]

set pad_half        0.23
set pad_near        [expr {$contact_y - 0.15}]
set pad_far         [expr {$contact_y + 0.15}]
set join_far        [expr {$pad_near + 1.0}]
set stub_half       0.35
set space           0.25
set via_inset       0.05
set track_base      [expr {$join_far + $space}]

# Tracks over R1 clear the landings of VPTAT and R1_FOOT, so they sit
# higher than the R2 links of the same level.
set landing_height  3.4
array set track_width {
    T,1  2.5
    T,2  2.0
    T,3  3.0
    B,1  2.5
    B,2  5.25
}
array set side_sign {T 1  B -1}

proc column_x {k} {
    global pitch
    return [expr {$k * $pitch}]
}

proc bar_at {k} {
    global map half_columns
    if {abs($k) > $half_columns} {
        return ""
    }
    return [string index $map [expr {$k + $half_columns}]]
}

proc is_central {from to} {
    return [expr {min($from, $to) <= 0 && max($from, $to) >= 0}]
}

proc track_band {side level central} {
    global track_base landing_height space track_width
    set near $track_base
    if {$central} {
        set near [expr {$near + $landing_height + $space}]
    }
    for {set m 1} {$m < $level} {incr m} {
        set near [expr {$near + $track_width($side,$m) + $space}]
    }
    return [list $near [expr {$near + $track_width($side,$level)}]]
}

# The guard ring's Metal1 starts 0.48 um beyond the outer bars, and its pSD
# ends 0.26 um further out. The port labels sit 0.3 um beyond the pSD.
set top_far 0.0
foreach {side level} {T 3  B 2} {
    set top_far [expr {max($top_far, [lindex [track_band $side $level 1] 1])}]
}
set ring_inner      [expr {$top_far + $space}]
set end_spacing     [expr {$ring_inner - $head_end}]
set ring_x          [expr {[column_x $half_columns] + $unit_w / 2.0 + 0.48}]
set edge_y          [expr {$ring_inner + 0.26 + 0.3}]

set zone_far        [expr {$track_base + $landing_height}]
set link_far        [lindex [track_band T 1 0] 1]
set centre_far      [lindex [track_band T 1 1] 1]

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------
if {[string length $map] != 2 * $half_columns + 1} {
    fail "the map has [string length $map] columns"
}
foreach name {R1 R2A R2B R3} {
    set moment($name) 0.0
    set weight($name) 0.0
    set bars($name) 0
}
for {set k -$half_columns} {$k <= $half_columns} {incr k} {
    set bar [bar_at $k]
    if {$bar eq "D"} {
        continue
    }
    if {![info exists bar_string($bar)]} {
        fail "unknown bar $bar at column $k"
    }
    set name $bar_string($bar)
    set moment($name) [expr {$moment($name) + $bar_weight($bar) * [column_x $k]}]
    set weight($name) [expr {$weight($name) + $bar_weight($bar)}]
    incr bars($name)
}
set off_centre {}
foreach name {R1 R2A R2B R3} {
    set centroid [expr {$moment($name) / $weight($name)}]
    if {abs($centroid) < 5e-4} {
        set centroid 0.0
    }
    puts [format "centroid %-4s %2d bars  %+.3f um" $name $bars($name) $centroid]
    if {abs($centroid) > $centroid_limit} {
        lappend off_centre $name
    }
}
if {$off_centre ne {}} {
    fail "centroid of $off_centre more than $centroid_limit um from the centre"
}

# ------------------------------------------------------------------------------
# Strap checks
# ------------------------------------------------------------------------------
# Every strap joins bars of its own string, a pad join joins neighbours, and
# no stub or riser passes through a track nearer the heads on its side.
set tracks {}
foreach {name side from to level} $straps {
    foreach k [list $from $to] {
        set bar [bar_at $k]
        if {![info exists bar_string($bar)] || $bar_string($bar) ne $name} {
            fail "$name strap $from $to on $side reaches column $k ($bar)"
        }
        if {[info exists head_string($k,$side)] && $head_string($k,$side) ne $name} {
            fail "head $k $side is on $head_string($k,$side) and $name"
        }
        set head_string($k,$side) $name
    }
    if {$level == 0} {
        if {abs($from - $to) != 1} {
            fail "$name pad join $from $to on $side joins no neighbours"
        }
        continue
    }
    if {![info exists track_width($side,$level)]} {
        fail "$name track $from $to on $side has no level $level"
    }
    set columns [list $from $to]
    foreach {riser_side stub first last} $risers {
        if {$riser_side eq $side && $stub in [list $from $to]} {
            for {set k $first} {$k <= $last} {incr k} {
                lappend columns $k
            }
        }
    }
    lassign [track_band $side $level [is_central $from $to]] near far
    lappend tracks [list $name $side [expr {min($from, $to)}] [expr {max($from, $to)}] \
        $near $far $columns]
    foreach k [list $from $to] {
        set stub_string($k,$side) $name
    }
}

foreach track $tracks {
    lassign $track name side low high near far columns
    foreach other $tracks {
        lassign $other other_name other_side other_low other_high other_near other_far
        if {$other eq $track || $other_side ne $side} {
            continue
        }
        if {$near < $other_far && $other_near < $far && $low <= $other_high && $other_low <= $high} {
            fail "$name track $low $high overlaps $other_name track $other_low $other_high on $side"
        }
        if {$other_far < $near} {
            foreach k $columns {
                if {$k >= $other_low && $k <= $other_high} {
                    fail "$name stub at $k on $side crosses $other_name track $other_low $other_high"
                }
            }
        }
    }
    foreach k [lrange $columns 2 end] {
        if {[info exists stub_string($k,$side)] && $stub_string($k,$side) ne $name} {
            fail "$name riser on $side covers the stub of $stub_string($k,$side) at $k"
        }
    }
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a rectangle on one side of the axis
proc area {layer side x1 x2 near far} {
    global side_sign
    set sign $side_sign($side)
    rect $layer $x1 [expr {$sign * $near}] $x2 [expr {$sign * $far}]
}

proc neck {side x1 x2 near far} {
    area m1 $side $x1 $x2 $near $far
}

# Metal1 and Metal2 with a Via1 array between them. The arrays are painted
# after every metal, which could otherwise cover their cuts.
set via_areas {}
proc landing {side x1 x2 near far} {
    global via_inset via_areas
    area m1 $side $x1 $x2 $near $far
    area m2 $side $x1 $x2 $near $far
    lappend via_areas [list $side [expr {$x1 + $via_inset}] [expr {$x2 - $via_inset}] \
        [expr {$near + $via_inset}] [expr {$far - $via_inset}]]
}

# Metal2 from a landing over the ring to the port label at the edge
proc strap {name side x1 x2 near} {
    global edge_y side_sign
    area m2 $side $x1 $x2 $near $edge_y
    set sign $side_sign($side)
    box [um $x1] [um [expr {min($sign * ($edge_y - 0.3), $sign * $edge_y)}]] \
        [um $x2] [um [expr {max($sign * ($edge_y - 0.3), $sign * $edge_y)}]]
    label $name c m2
    port make
}

# ------------------------------------------------------------------------------
# Bars and guard ring
# ------------------------------------------------------------------------------
load bgr_rarray
set cell [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l \
    nx [string length $map] m 1 bar 0 guard 1 vias 0 doports 0 end_spacing $end_spacing]
cellname rename $cell bgr_rarray_bars
box 0 0 0 0
getcell bgr_rarray_bars child 0 0 parent 0 0
select clear

for {set k -$half_columns} {$k <= $half_columns} {incr k} {
    set x [column_x $k]
    foreach side {T B} {
        area m1 $side [expr {$x - $pad_half}] [expr {$x + $pad_half}] $pad_near $pad_far
    }
}

# ------------------------------------------------------------------------------
# Dummies and VSS
# ------------------------------------------------------------------------------
foreach k [list -$half_columns $half_columns] {
    set x [column_x $k]
    set ring [expr {$k < 0 ? -$ring_x : $ring_x}]
    foreach side {T B} {
        area m1 $side [expr {min($x, $ring) - 0.08}] [expr {max($x, $ring) + 0.08}] $pad_near $pad_far
    }
}
rect m1 [expr {-$ring_x}] -0.5 [expr {-$ring_x - 0.16}] 0.5
label VSS c m1
port make

# ------------------------------------------------------------------------------
# Pad joins and tracks
# ------------------------------------------------------------------------------
foreach {name side from to level} $straps {
    set x1 [column_x [expr {min($from, $to)}]]
    set x2 [column_x [expr {max($from, $to)}]]
    if {$level == 0} {
        area m1 $side [expr {$x1 - $pad_half}] [expr {$x2 + $pad_half}] $pad_near $join_far
        continue
    }
    lassign [track_band $side $level [is_central $from $to]] near far
    area m1 $side [expr {$x1 - $stub_half}] [expr {$x2 + $stub_half}] $near $far
    foreach k [list $from $to] {
        set x [column_x $k]
        area m1 $side [expr {$x - $stub_half}] [expr {$x + $stub_half}] $pad_near $far
        foreach {riser_side stub first last} $risers {
            if {$riser_side eq $side && $stub == $k} {
                area m1 $side [expr {[column_x $first] - $stub_half}] \
                    [expr {[column_x $last] + $stub_half}] $track_base $far
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Port exits
# ------------------------------------------------------------------------------
# The centre landings lie between the stubs of R3H at k = -3 and +3. Each
# Metal2 strap stays under 10 um wide, beyond which its space to a neighbour
# would grow to 0.6 um.
set centre_left   [expr {[column_x -3] + $stub_half + $space}]
set centre_right  [expr {[column_x 3] - $stub_half - $space}]
set ring_inside   [expr {-$ring_x + $space}]
set link_clear    [expr {$link_far + $space}]

# VA on bar -53, over the dummy and up to the ring
set x [column_x -53]
set right [expr {($x + [column_x -52]) / 2 - 0.15}]
neck    T [expr {$x - $stub_half}] $right $pad_near [expr {$pad_far + $space}]
landing T $ring_inside $right [expr {$pad_far + $space}] $top_far
strap   VA T $ring_inside $right $top_far

# VB on bar -52, a neck beside the R2B stub at -51 and a landing beyond the
# R2B links. The neck has cuts of its own, which stop 0.3 um short of the
# landing's array to keep the arrays' spacing, and Metal2 bridges the gap.
set x [column_x -52]
set left [expr {($x + [column_x -53]) / 2 + 0.15}]
set right [expr {[column_x -51] - $stub_half - $space}]
neck    T $left $right $pad_near $link_clear
landing T $left $right [expr {$pad_far + $space}] [expr {$link_clear - 0.3}]
area m2 T $left $right [expr {$link_clear - 0.3}] $link_clear
landing T $left [expr {$x + 5.0}] $link_clear $top_far
strap   VB T $left [expr {$x + 5.0}] $top_far

# VPTAT on bar -2, below the R3H top link
neck    T $centre_left [expr {[column_x -1] - $pad_half - $space}] $pad_near $track_base
landing T $centre_left $centre_right $track_base $zone_far
strap   VPTAT T -7.40 $centre_right $track_base

# VREF on the R3H top link, widened towards the R3 stub at +14
set x1 [expr {[column_x 3] + $stub_half}]
set x2 [expr {[column_x 14] - $stub_half - $space}]
landing T $x1 $x2 $track_base $centre_far
strap   VREF T $x1 $x2 $centre_far

# R1_FOOT on bar +2, between the bottom heads and the R3H bottom link
set x [column_x 2]
neck    B [expr {$x - 0.50}] [expr {$x + 0.38}] $pad_near $track_base
landing B $centre_left $centre_right $track_base $zone_far
strap   R1_FOOT B $centre_left 7.30 $track_base

# R3_FOOT on bar -14, between the heads and the R2A crossing link
set left [expr {[column_x -15] + $stub_half + $space}]
neck    B $left [expr {[column_x -13] - $pad_half - $space}] $pad_near $track_base
landing B $left -6.00 $track_base $centre_far
strap   R3_FOOT B $left -6.00 $centre_far

# R2A_FOOT on bar +52 and R2B_FOOT on bar +53, as VB and VA point-mirrored
set x [column_x 52]
set left [expr {[column_x 51] + $stub_half + $space}]
set right [expr {($x + [column_x 53]) / 2 - 0.15}]
neck    B $left $right $pad_near $link_clear
landing B $left $right [expr {$pad_far + $space}] [expr {$link_clear - 0.3}]
area m2 B $left $right [expr {$link_clear - 0.3}] $link_clear
landing B [expr {$x - 5.0}] $right $link_clear $top_far
strap   R2A_FOOT B [expr {$x - 5.0}] $right $top_far

set x [column_x 53]
set left [expr {($x + [column_x 52]) / 2 + 0.15}]
neck    B $left [expr {$x + $stub_half}] $pad_near [expr {$pad_far + $space}]
landing B $left [expr {-$ring_inside}] [expr {$pad_far + $space}] $top_far
strap   R2B_FOOT B $left [expr {-$ring_inside}] $top_far

foreach via $via_areas {
    area via1 {*}$via
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
file mkdir build/gds
gds write build/gds/bgr_rarray.gds
quit -noprompt
