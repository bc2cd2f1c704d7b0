# ==============================================================================
# bgr_mirror.tcl  common-centroid PMOS mirror with three cascodes
# ==============================================================================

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

proc via {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Mirror units sit in one column at x = 0 with sources to the right, cascodes
# in a column to the left with sources to the right, and the three drain
# trunks between them. All figures are in um, and the cell is moved to the
# origin at the end.
set order        {D A B O O B A D}
set unit_pitch   4.6
set unit_base    2.0
set cascode_x    -12.47
set cascode_y    {A 5.645 B 18.265 O 30.885}
set cascode_stub {A 3.0   B 18.0   O 32.5}
set trunk_x      {A -7.5  B -8.7   O -9.9}
set drain_name   {A VA    B VB     O VREF}
set left         -14.44
set right        8.4
set bottom       0.285
set top          36.945

# Offsets from each generated device's origin, as its generator draws them
set unit_sd_inner   6.06
set unit_sd_outer   6.32
set unit_gate_end   5.98
set unit_well_outer 6.96
set unit_well_low   -1.715
set unit_well_high  1.525
set cascode_sd_in   0.82
set cascode_ring_in 1.12
set cascode_strip   3.93
set cascode_drain   0.59
set cascode_gate    4.075

cellname create bgr_mirror_draft
load bgr_mirror_draft

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The units get no vias of their own, so that the gate strip of a dummy can
# carry VDD under the G trunk. The cascodes keep both gate contacts, because
# with one the guard ring cuts into the pSD around the gate (pSD.i1).
set mirror_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 2 l 12 nf 1 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 8 l 1 nf 1 guard 1 botc 1 viasrc 0 viadrn 100 viagate 100]
load bgr_mirror_draft

for {set i 0} {$i < [llength $order]} {incr i} {
    place $mirror_unit 0 [expr {$unit_base + $i * $unit_pitch}]
}
foreach {branch y} $cascode_y {
    place $cascode $cascode_x $y
}

# ------------------------------------------------------------------------------
# Mirror well and its VDD tie
# ------------------------------------------------------------------------------
# The tie stays 0.62 um inside the well edge, the thick-oxide enclosure of
# NW.e1, since Magic puts every hv diffusion under ThickGateOx.
set last_y      [expr {$unit_base + ([llength $order] - 1) * $unit_pitch}]
set well_bottom [expr {$unit_base + $unit_well_low}]
set well_top    [expr {$last_y + $unit_well_high}]
rect nwell  -$unit_well_outer $well_bottom $right $well_top
rect hvnsd  6.9  [expr {$well_bottom + 0.62}] 7.7  [expr {$well_top - 0.62}]
rect hvnsc  7.12 [expr {$well_bottom + 0.82}] 7.48 [expr {$well_top - 0.82}]
rect metal1 6.9  [expr {$well_bottom + 0.62}] 7.7  [expr {$well_top - 0.62}]

# ------------------------------------------------------------------------------
# Mirror sources, gates and drains
# ------------------------------------------------------------------------------
for {set i 0} {$i < [llength $order]} {incr i} {
    set branch [lindex $order $i]
    set y [expr {$unit_base + $i * $unit_pitch}]
    set stub_low  [expr {$y - 0.345}]
    set stub_high [expr {$y + 0.155}]
    rect metal1 $unit_sd_inner $stub_low 7.7 $stub_high

    if {$branch eq "D"} {
        rect metal1 [expr {$unit_gate_end - 0.08}] [expr {$y + 0.7}] 7.7 [expr {$y + 1.205}]
        rect metal1 -$unit_sd_outer [expr {$y + 0.7}] [expr {0.08 - $unit_gate_end}] [expr {$y + 1.205}]
        continue
    }

    rect metal1 -0.4 [expr {$y + 0.925}] 0.4 [expr {$y + 1.325}]
    via 0 [expr {$y + 1.125}]
    set trunk [dict get $trunk_x $branch]
    rect metal1 [expr {$trunk - 0.3}] $stub_low -$unit_sd_inner $stub_high
    via $trunk [expr {$y - 0.095}]
}

rect metal2 -0.3 [expr {$unit_base + $unit_pitch + 0.9}] 0.3 $top

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------
# Each cascode keeps the guard ring of its generator as the tie of its own
# well, joined to its source strip, which puts the bulk on the source.
foreach {branch y} $cascode_y {
    set x $cascode_x
    rect metal1 [expr {$x + $cascode_sd_in}] [expr {$y - $cascode_strip}] \
                [expr {$x + $cascode_ring_in}] [expr {$y + $cascode_strip}]

    set trunk [dict get $trunk_x $branch]
    set stub  [dict get $cascode_stub $branch]
    rect metal1 [expr {$x + $cascode_ring_in}] [expr {$stub - 0.25}] \
                [expr {$trunk + 0.3}] [expr {$stub + 0.25}]
    via $trunk $stub

    rect metal2 $left [expr {$y - 0.3}] [expr {$x - $cascode_drain}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.25}] [expr {$y + $cascode_gate}] [expr {$x + 0.25}] [expr {$y + 6.06}]
    rect metal2 $left [expr {$y + 5.56}] [expr {$x + 0.25}] [expr {$y + 6.06}]
}

# ------------------------------------------------------------------------------
# Drain trunks
# ------------------------------------------------------------------------------
foreach branch {A B O} {
    set trunk [dict get $trunk_x $branch]
    set high  [dict get $cascode_stub $branch]
    for {set i 0} {$i < [llength $order]} {incr i} {
        if {[lindex $order $i] eq $branch} {
            set high [expr {max($high, $unit_base + $i * $unit_pitch - 0.095)}]
        }
    }
    rect metal2 [expr {$trunk - 0.3}] $bottom [expr {$trunk + 0.3}] [expr {$high + 0.3}]
}

# ------------------------------------------------------------------------------
# Flat cell and ports
# ------------------------------------------------------------------------------
# The generators label their own terminals D, S, G and B. Flattening without
# labels keeps those names out of the extracted netlist.
select top cell
flatten -nolabels bgr_mirror
load bgr_mirror

pin VDD metal1 7.3 [expr {$well_bottom + 1.0}]
pin G   metal2 0   [expr {$top - 0.2}]
foreach {branch y} $cascode_y {
    set trunk [dict get $trunk_x $branch]
    pin X$branch metal2 $trunk [expr {$bottom + 0.2}]
    pin [dict get $drain_name $branch] metal2 [expr {$left + 0.2}] $y
    pin Y$branch metal2 [expr {$left + 0.2}] [expr {$y + 5.81}]
}

# ------------------------------------------------------------------------------
# Origin and output
# ------------------------------------------------------------------------------
box [um $left] [um $bottom] [um $right] [um $top]
select area
move to 0 0
select clear

file mkdir build/gds
gds write build/gds/bgr_mirror.gds
quit -noprompt
