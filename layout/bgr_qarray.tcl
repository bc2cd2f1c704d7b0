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
    1   {VA   VSS}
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

# row buses on Metal3, centre offsets from the emitter centre
set bus_width   0.50
array set bus_y {
    VA      3.15
    VB      2.25
    VREF    1.35
    VPTAT  -1.85
    VSS    -2.75
}

# column buses on Metal4, left and right of the array
set column_width 1.00
set column_pitch 2.00
set column_nets  {VA VB VPTAT VSS VREF}

set rows    [llength $map]
set columns [string length [lindex $map 0]]
set groups  [expr {$columns / $group}]
set width   [expr {$columns * $pitch_x + ($groups + 1) * $gap}]
set height  [expr {$rows * $pitch_y + 2 * $gap}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A via of 0.2 um gives one cut of 0.19 um in Magic's GDS output.
proc place_via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc unit_origin {row column} {
    global pitch_x pitch_y cell_left cell_bottom group gap rows
    set x [expr {$gap * (1 + $column / $group) + $column * $pitch_x + $cell_left}]
    set y [expr {$gap + ($rows - 1 - $row) * $pitch_y + $cell_bottom}]
    return [list $x $y]
}

# ------------------------------------------------------------------------------
# Units and their wiring
# ------------------------------------------------------------------------------
# Base and collector are joined on Metal1 0.425 um from the emitter's wide
# Metal1 plate, which needs 0.22 um. Each terminal reaches its row bus
# through a Metal2 stub and one Via2. Leave the leak units' emitters open:
# with base and emitter on one node, ngspice finds no operating point in
# the ac benches.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [string index [lindex $map $row] $column]
        lassign $unit_nets($kind) collector emitter
        lassign [unit_origin $row $column] x y

        getcell npn13G2 child 0 0 parent $x $y

        rect metal1 [expr {$x + 0.775}] [expr {$y - 1.26}] [expr {$x + 1.075}] [expr {$y + 1.25}]

        set collector_y [expr {$y + $bus_y($collector)}]
        place_via via1 $x [expr {$y + 1.13}]
        rect metal2 [expr {$x - 0.3}] [expr {$y + 1.01}] [expr {$x + 0.3}] [expr {$collector_y + $bus_width / 2}]
        place_via via2 $x $collector_y

        if {$emitter ne ""} {
            set emitter_y [expr {$y + $bus_y($emitter)}]
            rect metal2 [expr {$x - 0.3}] [expr {$emitter_y - $bus_width / 2}] [expr {$x + 0.3}] [expr {$y - 0.5}]
            place_via via2 $x $emitter_y
        }
    }
}

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# A ring of ptap around the array and a strip after every fourth column keep
# every N+ area of the units within 12 um of a tie.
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

# ------------------------------------------------------------------------------
# Row and column buses
# ------------------------------------------------------------------------------
set bus_left  [expr {-[llength $column_nets] * $column_pitch}]
set bus_right [expr {$width + [llength $column_nets] * $column_pitch}]

# VSS and the buses of the row's units
for {set row 0} {$row < $rows} {incr row} {
    set y [lindex [unit_origin $row 0] 1]
    set row_nets {VSS}
    foreach kind [split [lindex $map $row] ""] {
        foreach net $unit_nets($kind) {
            if {$net ne "" && $net ni $row_nets} {
                lappend row_nets $net
            }
        }
    }

    foreach net $row_nets {
        set centre [expr {$y + $bus_y($net)}]
        rect metal3 $bus_left [expr {$centre - $bus_width / 2}] $bus_right [expr {$centre + $bus_width / 2}]

        set index [lsearch $column_nets $net]
        set offset [expr {($index + 0.5) * $column_pitch}]
        foreach column_x [list [expr {-$offset}] [expr {$width + $offset}]] {
            place_via via3 $column_x $centre
        }
    }

    # VSS rows tie into every tap strip
    set centre [expr {$y + $bus_y(VSS)}]
    for {set strip 0} {$strip <= $groups} {incr strip} {
        set tie_x [expr {$strip * ($group * $pitch_x + $gap) + $gap / 2}]
        place_via via1 $tie_x $centre
        rect metal2 [expr {$tie_x - 0.25}] [expr {$centre - $bus_width / 2}] [expr {$tie_x + 0.25}] [expr {$centre + $bus_width / 2}]
        place_via via2 $tie_x $centre
    }
}

set column_low  [expr {[lindex [unit_origin [expr {$rows - 1}] 0] 1] + $bus_y(VSS) - $bus_width}]
set column_high [expr {[lindex [unit_origin 0 0] 1] + $bus_y(VA) + $bus_width}]
foreach net $column_nets {
    set offset [expr {([lsearch $column_nets $net] + 0.5) * $column_pitch}]
    foreach column_x [list [expr {-$offset}] [expr {$width + $offset}]] {
        rect metal4 [expr {$column_x - $column_width / 2}] $column_low \
            [expr {$column_x + $column_width / 2}] $column_high
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set port_y [expr {($column_low + $column_high) / 2}]
foreach net $column_nets {
    set column_x [expr {-([lsearch $column_nets $net] + 0.5) * $column_pitch}]
    box [expr {$column_x - 0.4}] [expr {$port_y - 0.4}] [expr {$column_x + 0.4}] [expr {$port_y + 0.4}]
    label $net c metal4
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write build/gds/bgr_qarray.gds
quit -noprompt
