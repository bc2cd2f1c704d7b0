# ==============================================================================
# bgr_rarray.tcl  interdigitated rppd strings R1, R2A, R2B and R3
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------
set units(R1)   5
set units(R2A)  39
set units(R2B)  39
set units(R3)   22
set units(R3H)  2
set dummies     1

# ------------------------------------------------------------------------------
# Unit and array geometry
# ------------------------------------------------------------------------------
# The generator spaces rppd bars 0.48 um apart and puts the contact centre
# 0.28 um beyond the end of the body.
set unit_w      0.5
set unit_l      10
set pitch       [expr {$unit_w + 0.48}]
set contact_y   [expr {$unit_l / 2.0 + 0.28}]
set ring_gap    1.0
set ring_y      [expr {$unit_l / 2.0 + 0.43 + $ring_gap + 0.08}]
set m1_track    [expr {$contact_y + 0.35}]
set m2_track    [expr {$contact_y + 0.54}]
set edge_y      [expr {$ring_y + 0.6}]

# Each string joins its units on one side and links them on the other, with
# the links of R2A and R2B on Metal1 and those of R1 and R3 on Metal2, so that
# no two links on one layer and side overlap.
array set link_side  {R2A -1  R2B 1  R1 1  R3 -1}
array set link_layer {R2A m1  R2B m1  R1 m2  R3 m2}
array set port_name  {R2A VA  R2B VB  R1 VPTAT  R3 VREF}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc span {layer x1 x2 y1 y2 half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2)}]
}

proc column_x {column} {
    global pitch columns
    return [expr {($column - ($columns - 1) / 2.0) * $pitch}]
}

proc pad {column side} {
    global contact_y
    set x [column_x $column]
    set y [expr {$side * $contact_y}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
}

proc via_stack {x y top} {
    square m1 $x $y 0.15
    square m2 $x $y 0.2
    square via1 $x $y 0.1
    if {$top eq "m3"} {
        square via2 $x $y 0.1
        square m3 $x $y 0.15
    }
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
proc join_pads {first last side} {
    global contact_y
    set y [expr {$side * $contact_y}]
    span m1 [column_x $first] [column_x $last] [expr {$y - 0.15}] [expr {$y + 0.15}] 0.23
}

proc link {first last side layer} {
    global contact_y m1_track m2_track
    set x1 [column_x $first]
    set x2 [column_x $last]
    set y  [expr {$side * $contact_y}]
    if {$layer eq "m1"} {
        set track [expr {$side * $m1_track}]
        span m1 $x1 $x1 $y $track 0.23
        span m1 $x2 $x2 $y $track 0.23
        span m1 $x1 $x2 $track [expr {$track + $side * 0.2}] 0.23
    } else {
        set track [expr {$side * $m2_track}]
        via_stack $x1 $y m2
        via_stack $x2 $y m2
        span m2 $x1 $x1 $y $track 0.1
        span m2 $x2 $x2 $y $track 0.1
        span m2 $x1 $x2 $track [expr {$track + $side * 0.2}] 0.1
    }
}

proc port_out {column side name} {
    global contact_y edge_y
    set x [column_x $column]
    set y [expr {$side * $contact_y}]
    set edge [expr {$side * $edge_y}]
    via_stack $x $y m3
    span m3 $x $x [expr {$y - $side * 0.15}] $edge 0.15
    box [um [expr {$x - 0.15}]] [um [expr {$edge - $side * 0.3}]] [um [expr {$x + 0.15}]] [um $edge]
    label $name c m3
    port make
}

proc ground_out {column side} {
    global contact_y ring_y
    set x [column_x $column]
    set y [expr {$side * $contact_y}]
    set ring [expr {$side * $ring_y}]
    via_stack $x $y m3
    span m3 $x $x [expr {$y - $side * 0.15}] [expr {$ring + $side * 0.15}] 0.15
    via_stack $x $ring m3
    rect m1 [expr {$x - 0.23}] [expr {$ring - 0.15}] [expr {$x + 0.23}] [expr {$ring + 0.15}]
}

# ------------------------------------------------------------------------------
# Elements of each string
# ------------------------------------------------------------------------------
# An element is a single unit, a pair joined at one end, or the parallel units
# of R3H. A single unit may only start or end its string, which keeps the
# string's links on one side, so R2B ends with its single where the others
# start with theirs.
array set single_at {R1 first  R2A first  R2B last  R3 first}

proc string_elements {name count where} {
    set elements {}
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend elements [list $name pair 2]
    }
    if {$count % 2} {
        if {$where eq "first"} {
            set elements [linsert $elements 0 [list $name single 1]]
        } else {
            lappend elements [list $name single 1]
        }
    }
    return $elements
}

foreach name {R1 R2A R2B R3} {
    set queue($name) [string_elements $name $units($name) $single_at($name)]
}
lappend queue(R3) [list R3 shunt $units(R3H)]

# ------------------------------------------------------------------------------
# Element order
# ------------------------------------------------------------------------------
# Each element of R1 and R3 goes into the gap between R2 elements that spreads
# its string's units evenly, rounded the same way from either end.
set r2_elements [expr {[llength $queue(R2A)] + [llength $queue(R2B)]}]
foreach name {R1 R3} {
    set done 0
    set string_units 0
    foreach element $queue($name) {
        incr string_units [lindex $element 2]
    }
    foreach element $queue($name) {
        set width [lindex $element 2]
        set fraction [expr {($done + $width / 2.0) / $string_units}]
        if {$fraction <= 0.5} {
            set gap [expr {int(floor($fraction * $r2_elements + 0.5))}]
        } else {
            set gap [expr {$r2_elements - int(floor((1.0 - $fraction) * $r2_elements + 0.5))}]
        }
        lappend inserts($gap) [list $fraction $element]
        incr done $width
    }
}

# R2A and R2B repeat the pattern over the left half, and the right half is the
# left half mirrored with A and B exchanged.
proc build_order {pattern} {
    global queue inserts r2_elements
    set half [expr {($r2_elements + 1) / 2}]
    set sequence {}
    for {set i 0} {$i < $half} {incr i} {
        lappend sequence [lindex $pattern [expr {$i % [llength $pattern]}]]
    }
    for {set i $half} {$i < $r2_elements} {incr i} {
        set mirror [lindex $sequence [expr {$r2_elements - 1 - $i}]]
        lappend sequence [expr {$mirror eq "R2A" ? "R2B" : "R2A"}]
    }

    set next(R2A) 0
    set next(R2B) 0
    set order {}
    for {set gap 0} {$gap <= $r2_elements} {incr gap} {
        if {[info exists inserts($gap)]} {
            foreach insert [lsort -real -index 0 $inserts($gap)] {
                lappend order [lindex $insert 1]
            }
        }
        if {$gap == $r2_elements} {
            break
        }
        set name [lindex $sequence $gap]
        if {$next($name) >= [llength $queue($name)]} {
            set name [expr {$name eq "R2A" ? "R2B" : "R2A"}]
        }
        lappend order [lindex $queue($name) $next($name)]
        incr next($name)
    }
    return $order
}

proc centroid_gap {order} {
    set column 0
    foreach name {R2A R2B} {
        set sum($name) 0.0
        set count($name) 0
    }
    foreach element $order {
        lassign $element name kind width
        for {set i 0} {$i < $width} {incr i} {
            if {[info exists sum($name)]} {
                set sum($name) [expr {$sum($name) + $column + $i}]
                incr count($name)
            }
        }
        incr column $width
    }
    return [expr {abs($sum(R2A) / $count(R2A) - $sum(R2B) / $count(R2B))}]
}

# A single unit in R2A and R2B favours pairs that alternate, even counts the
# palindrome, so the pattern that brings their centroids closer is kept.
set order {}
foreach pattern {{R2A R2B} {R2A R2B R2B R2A}} {
    set candidate [build_order $pattern]
    if {$order eq {} || [centroid_gap $candidate] < [centroid_gap $order]} {
        set order $candidate
    }
}

# ------------------------------------------------------------------------------
# Columns and centroids
# ------------------------------------------------------------------------------
set column $dummies
foreach element $order {
    lassign $element name kind width
    lappend start($name) [list $column $kind $width]
    for {set i 0} {$i < $width} {incr i} {
        lappend unit_columns($name) [expr {$column + $i}]
    }
    incr column $width
}
set columns [expr {$column + $dummies}]

foreach name {R1 R2A R2B R3} {
    set total 0.0
    foreach c $unit_columns($name) {
        set total [expr {$total + [column_x $c]}]
    }
    puts [format "centroid %-4s %3d units  %+.3f um" $name \
        [llength $unit_columns($name)] [expr {$total / [llength $unit_columns($name)]}]]
}

# column, kind and width of each element, in string order from the port
foreach name {R1 R2A R2B R3} {
    puts [format "string %-4s %-5s %s" $name $port_name($name) $start($name)]
}

# ------------------------------------------------------------------------------
# Bars and guard ring
# ------------------------------------------------------------------------------
load bgr_rarray
set bars [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l nx $columns m 1 \
    bar 0 guard 1 vias 0 doports 0 end_spacing $ring_gap]
cellname rename $bars bgr_rarray_bars
box 0 0 0 0
getcell bgr_rarray_bars child 0 0 parent 0 0
select clear

for {set c 0} {$c < $columns} {incr c} {
    pad $c 1
    pad $c -1
}

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
set ring_x [expr {[column_x 0] - $unit_w / 2.0 - 0.48 - 0.08}]
for {set i 0} {$i < $dummies} {incr i} {
    foreach c [list $i [expr {$columns - 1 - $i}]] {
        foreach side {1 -1} {
            set y [expr {$side * $contact_y}]
            span m1 [column_x $c] [expr {[column_x $c] < 0 ? $ring_x : -$ring_x}] \
                [expr {$y - 0.15}] [expr {$y + 0.15}] 0.08
        }
    }
}
box [um [expr {$ring_x - 0.08}]] [um -0.5] [um [expr {$ring_x + 0.08}]] [um 0.5]
paint m1
label VSS c m1
port make

# ------------------------------------------------------------------------------
# Strings
# ------------------------------------------------------------------------------
foreach name {R1 R2A R2B R3} {
    set side  $link_side($name)
    set layer $link_layer($name)
    set previous {}
    foreach element $start($name) {
        lassign $element c kind width
        if {$previous ne {}} {
            link $previous $c $side $layer
            set exit_side [expr {-$side}]
        } elseif {$kind eq "single"} {
            port_out $c [expr {-$side}] $port_name($name)
            set exit_side $side
        } else {
            port_out $c $side $port_name($name)
        }
        switch $kind {
            single {
                set previous $c
            }
            pair {
                join_pads $c [expr {$c + 1}] [expr {-$side}]
                set previous [expr {$c + 1}]
                set exit_side $side
            }
            shunt {
                join_pads $c [expr {$c + $width - 1}] $side
                join_pads $c [expr {$c + $width - 1}] [expr {-$side}]
                set previous $c
                set exit_side [expr {-$side}]
            }
        }
    }
    ground_out $previous $exit_side
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
file mkdir build/gds
gds write build/gds/bgr_rarray.gds
quit -noprompt
