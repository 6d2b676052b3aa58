# ----------------------------------------------------------------------------
# draw_bitcell.tcl   draws kea_bitcell in Magic
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/draw_bitcell.tcl
# Coordinates are in um. Rows of the array mirror about y = 0 (vss rail) and
# y = height (vdda rail); columns mirror about x = 0 and x = width, where the
# substrate and well taps sit on the corners and are shared by four cells.

set here [file dirname [file normalize [info script]]]
cd $here
drc off
catch {cellname delete kea_bitcell}
load kea_bitcell -silent
select top cell
erase *

# ============================================================================
# Grid
# ============================================================================
set x0     0.26    ;# left contact column (wbl)
set width  7.04
set height 2.70

proc rect {layer x1 y1 x2 y2} {
    global x0
    box values [expr {$x0 + $x1}]um ${y1}um [expr {$x0 + $x2}]um ${y2}um
    paint $layer
}

proc absrect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# diffusion contact, centre x, bottom of its row
proc dcont {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y + 0.07}] [expr {$x + 0.08}] [expr {$y + 0.23}]
}

# ============================================================================
# Wells and taps
# ============================================================================
# The n-well starts left of the cell edge to enclose the long pull-ups; in the
# array it merges with the well of the mirrored neighbour.
absrect nwell -0.15 1.10 [expr {$width + 0.45}] [expr {$height + 0.40}]

# substrate tap on the vss corner, well tap on the vdda corner
# The substrate tap is square so that its implant meets the pSD area rule
# (pSD.k). The long read stack sets the cell width.
absrect psd [expr {$width - 0.23}] -0.23 [expr {$width + 0.23}] 0.23
absrect psc [expr {$width - 0.08}] -0.08 [expr {$width + 0.08}] 0.08
absrect m1  [expr {$width - 0.13}] -0.16 [expr {$width + 0.13}] 0.16
absrect nsd [expr {$width - 0.21}] [expr {$height - 0.15}] [expr {$width + 0.21}] [expr {$height + 0.15}]
absrect nsc [expr {$width - 0.08}] [expr {$height - 0.08}] [expr {$width + 0.08}] [expr {$height + 0.08}]
absrect m1  [expr {$width - 0.13}] [expr {$height - 0.16}] [expr {$width + 0.13}] [expr {$height + 0.16}]

# ============================================================================
# nMOS row
# ============================================================================
# write port and pull-downs, mirror image about x = 1.11
rect ndiff -0.15 0.36 0.69 0.72
rect ndiff  0.69 0.36 0.96 0.51
rect ndiff  0.96 0.36 1.26 0.66
rect ndiff  1.26 0.36 1.53 0.51
rect ndiff  1.53 0.36 2.37 0.72

# read-buffer pull-down
rect ndiff 2.58 0.36 2.88 0.66
rect ndiff 2.88 0.36 3.15 0.51
rect ndiff 3.15 0.36 3.45 0.66

# The read stack sits higher than the other nMOS, so that it clears the
# substrate tap on the corner (Act.b) by its height alone. Its long, narrow
# channel widens only under the two end contacts.
rect ndiff 3.66 0.45 3.96 0.75
rect ndiff 3.96 0.45 6.12 0.62
rect ndiff 6.12 0.45 6.42 0.75

# ============================================================================
# pMOS row
# ============================================================================
# pull-ups, mirror image about x = 1.11
rect pdiff -0.08 1.65 0.22 1.95
rect pdiff  0.22 1.65 0.96 1.80
rect pdiff  0.96 1.65 1.26 1.95
rect pdiff  1.26 1.65 2.00 1.80
rect pdiff  2.00 1.65 2.30 1.95

# read-buffer pull-up
rect pdiff 2.58 1.65 2.88 1.95
rect pdiff 2.88 1.65 3.15 1.80
rect pdiff 3.15 1.65 3.45 1.95

# ============================================================================
# Gates
# ============================================================================
# write access, contacted beside the q and qb columns
rect poly 0.19 0.18 0.35 1.10
rect poly -0.01 0.80 0.29 1.10
rect poly 1.87 0.18 2.03 1.10
rect poly 1.93 0.80 2.23 1.10

# Inverter gates qb (left) and q (right): a minimum stem over the pull-down,
# widened to the long pull-up above it. The qb gate is contacted above its
# pull-up and the q gate beside its stem, both clear of the wwl line.
rect poly 0.76 0.18 0.89 1.47
rect poly 0.29 1.47 0.89 1.98
rect poly 0.43 1.98 0.73 2.36
rect poly 1.33 0.18 1.46 1.47
rect poly 1.33 1.47 1.93 1.98
rect poly 1.15 1.19 1.45 1.49

# read buffer
rect poly 2.95 0.18 3.08 1.98
rect poly 2.76 1.28 3.06 1.58

# read stack, rwl then qbb, each a 0.92 um gate with a minimum stem to its contact
rect poly 4.03 0.27 4.95 0.80
rect poly 4.03 0.80 4.16 2.36
rect poly 3.85 2.06 4.16 2.36
rect poly 5.13 0.27 6.05 0.80
rect poly 5.13 0.80 5.26 1.95
rect poly 5.13 1.65 5.43 1.95

# ============================================================================
# Contacts
# ============================================================================
foreach x {0 0.54 1.11 1.68 2.22 2.73 3.30} {
    dcont ndc $x 0.36
}
foreach x {3.81 6.27} {
    dcont ndc $x 0.45
}
foreach x {0.07 1.11 2.15 2.73 3.30} {
    dcont pdc $x 1.65
}
rect pc 0.06 0.87 0.22 1.03
rect pc 2.00 0.87 2.16 1.03
rect pc 0.50 2.13 0.66 2.29
rect pc 1.22 1.26 1.38 1.42
rect pc 2.83 1.35 2.99 1.51
rect pc 3.92 2.13 4.08 2.29
rect pc 5.20 1.72 5.36 1.88

# ============================================================================
# Metal1
# ============================================================================
# rails
absrect m1 0 -0.16 $width 0.16
absrect m1 0 [expr {$height - 0.16}] $width [expr {$height + 0.16}]

# q: column, pull-up drain, track to the q gate
rect m1 0.46 0.38 0.62 1.88
rect m1 -0.06 1.72 0.62 1.88
rect m1 0.46 1.26 1.38 1.42
rect m1 1.22 1.21 1.38 1.47

# qb: column, pull-up drain, track to the qb gate over the pull-ups
rect m1 1.60 0.38 1.76 2.29
rect m1 1.60 1.72 2.28 1.88
rect m1 0.45 2.13 1.76 2.29

# qb to the read-buffer gate
rect m1 1.60 1.35 3.04 1.51

# qbb from both drains to the stack gate
rect m1 3.22 0.38 3.38 1.93
rect m1 3.22 1.72 5.41 1.88

# supply taps of the cell
rect m1 1.03 0.00 1.19 0.64
rect m1 2.65 0.00 2.81 0.64
rect m1 2.60 1.72 2.86 1.88
rect m1 2.65 1.72 2.81 [expr {$height}]

# ============================================================================
# Vias and the row and column lines
# ============================================================================
# wwl and rwl on metal2, far apart
absrect m2 0 0.85 $width 1.05
absrect m2 0 2.11 $width 2.31

# wwl, both access gates
rect m1 -0.14 0.80 0.25 1.10
rect v1  0.04 0.85 0.24 1.05
rect m1  1.97 0.80 2.36 1.10
rect v1  1.98 0.85 2.18 1.05

# rwl
rect m1 3.75 2.10 4.17 2.32
rect v1 3.90 2.11 4.10 2.31

# The row supply and the foot run on metal4. The row supply sits at the top
# of the cell, as far from the wwl line as the row allows, since every fF
# that wwl couples into the floated supply lifts it when the write starts.
absrect m4 0 0.41 $width 0.61
absrect m4 0 2.34 $width 2.54

# foot, stacked just below its contact
rect m1 6.10 0.34 6.44 0.73
rect m2 6.12 0.11 6.42 0.61
rect m3 6.12 0.11 6.42 0.61
rect v1 6.17 0.41 6.37 0.61
rect v2 6.17 0.41 6.37 0.61
rect v3 6.17 0.41 6.37 0.61

# vvdd, source of both pull-ups, up to metal4 over the rwl line
rect m1 0.95 1.65 1.27 1.95
rect m2 0.73 1.70 1.49 1.90
rect m3 1.01 1.65 1.21 2.59
rect v1 1.01 1.70 1.21 1.90
rect v2 1.01 1.70 1.21 1.90
rect v3 1.01 2.34 1.21 2.54

# column lines on metal3
# First-metal pads are grown to the minimum area. The wbl line is set off
# its contact, away from the wbl line of the mirrored neighbour column.
rect m1 -0.15 0.34 0.18 0.62
rect m1  2.04 0.34 2.37 0.62
rect m1  3.63 0.34 3.99 0.73
rect m2 -0.15 0.34 0.39 0.64
rect v1 -0.10 0.41 0.10 0.61
rect v2  0.14 0.41 0.34 0.61
rect m3  0.14 0.00 0.34 $height
foreach x {2.22 3.81} {
    rect m2 [expr {$x - 0.15}] 0.11 [expr {$x + 0.15}] 0.61
    rect v1 [expr {$x - 0.10}] 0.41 [expr {$x + 0.10}] 0.61
    rect v2 [expr {$x - 0.10}] 0.41 [expr {$x + 0.10}] 0.61
    rect m3 [expr {$x - 0.10}] 0.00 [expr {$x + 0.10}] $height
}

# ============================================================================
# Ports
# ============================================================================
set ports {
    wbl   m3 0.24 1.40
    wblb  m3 2.22 1.40
    wwl   m2 2.60 0.95
    rbl   m3 3.81 1.40
    rwl   m2 2.60 2.21
    foot  m4 2.60 0.51
    vvdd  m4 2.60 2.44
    vdda  m1 1.60 2.70
    vss   m1 1.60 0.00
}
set index 0
foreach {name layer x y} $ports {
    incr index
    set xa [expr {$x0 + $x}]
    box values ${xa}um ${y}um ${xa}um ${y}um
    label $name c $layer
    select area label
    port make $index
    port class inout
    if {$name eq "vdda"} {port use power}
    if {$name eq "vss"} {port use ground}
    select clear
}

# abutment box, in internal units
box values 0um 0um ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns
property GENERATOR "written by layout/draw_bitcell.tcl"
save kea_bitcell
quit -noprompt
