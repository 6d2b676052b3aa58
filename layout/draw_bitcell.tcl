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
set width  5.40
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
absrect nwell 0 1.10 [expr {$width + 0.45}] [expr {$height + 0.40}]

# substrate tap on the vss corner, well tap on the vdda corner
# The substrate tap is square so that its implant meets the pSD area rule
# (pSD.k), which sets the cell width.
absrect psd [expr {$width - 0.23}] -0.23 [expr {$width + 0.23}] 0.23
absrect psc [expr {$width - 0.08}] -0.08 [expr {$width + 0.08}] 0.08
absrect m1  [expr {$width - 0.13}] -0.16 [expr {$width + 0.13}] 0.16
absrect nsd [expr {$width - 0.21}] [expr {$height - 0.15}] [expr {$width + 0.21}] [expr {$height + 0.15}]
absrect nsc [expr {$width - 0.08}] [expr {$height - 0.08}] [expr {$width + 0.08}] [expr {$height + 0.08}]
absrect m1  [expr {$width - 0.13}] [expr {$height - 0.16}] [expr {$width + 0.13}] [expr {$height + 0.16}]

# ============================================================================
# nMOS row
# ============================================================================
# write port and pull-downs, mirror image about x = 1.08
rect ndiff -0.15 0.36 0.66 0.72
rect ndiff  0.66 0.36 0.93 0.51
rect ndiff  0.93 0.36 1.23 0.66
rect ndiff  1.23 0.36 1.50 0.51
rect ndiff  1.50 0.36 2.31 0.72

# read-buffer pull-down
rect ndiff 2.52 0.36 2.82 0.66
rect ndiff 2.82 0.36 3.09 0.51
rect ndiff 3.09 0.36 3.39 0.66

# read stack
rect ndiff 3.60 0.36 4.72 0.66

# ============================================================================
# pMOS row
# ============================================================================
rect pdiff 0.36 1.65 0.66 1.95
rect pdiff 0.66 1.65 0.93 1.80
rect pdiff 0.93 1.65 1.23 1.95
rect pdiff 1.23 1.65 1.50 1.80
rect pdiff 1.50 1.65 1.80 1.95

rect pdiff 2.52 1.65 2.82 1.95
rect pdiff 2.82 1.65 3.09 1.80
rect pdiff 3.09 1.65 3.39 1.95

# ============================================================================
# Gates
# ============================================================================
# write access, contacted beside the q and qb columns
rect poly 0.19 0.18 0.32 1.10
rect poly -0.01 0.80 0.29 1.10
rect poly 1.84 0.18 1.97 1.10
rect poly 1.87 0.80 2.17 1.10

# inverter gates qb (left) and q (right), pads on separate levels
rect poly 0.73 0.18 0.86 1.98
rect poly 0.70 0.80 1.00 1.10
rect poly 1.30 0.18 1.43 1.98
rect poly 1.16 1.19 1.46 1.49

# read buffer
rect poly 2.89 0.18 3.02 1.98
rect poly 2.70 1.28 3.00 1.58

# read stack, rwl then qbb
rect poly 3.94 0.18 4.07 2.36
rect poly 3.79 2.06 4.09 2.36
rect poly 4.25 0.18 4.38 1.95
rect poly 4.28 1.65 4.58 1.95

# ============================================================================
# Contacts
# ============================================================================
foreach x {0 0.51 1.08 1.65 2.16 2.67 3.24 3.75 4.57} {
    dcont ndc $x 0.36
}
foreach x {0.51 1.08 1.65 2.67 3.24} {
    dcont pdc $x 1.65
}
rect pc 0.06 0.87 0.22 1.03
rect pc 1.94 0.87 2.10 1.03
rect pc 0.77 0.87 0.93 1.03
rect pc 1.23 1.26 1.39 1.42
rect pc 2.77 1.35 2.93 1.51
rect pc 3.86 2.13 4.02 2.29
rect pc 4.35 1.72 4.51 1.88

# ============================================================================
# Metal1
# ============================================================================
# rails
absrect m1 0 -0.16 $width 0.16
absrect m1 0 [expr {$height - 0.16}] $width [expr {$height + 0.16}]

# storage nodes, q column and qb column with their gate tracks
rect m1 0.43 0.38 0.59 1.93
rect m1 1.57 0.38 1.73 1.93
rect m1 0.77 0.87 1.73 1.03
rect m1 0.77 0.82 0.93 1.08
rect m1 0.43 1.26 1.39 1.42
rect m1 1.23 1.21 1.39 1.47

# qb to the read-buffer gate
rect m1 1.57 1.35 2.98 1.51

# qbb from both drains to the stack gate
rect m1 3.16 0.38 3.32 1.93
rect m1 3.16 1.72 4.56 1.88

# supply taps of the cell
rect m1 1.00 0.00 1.16 0.64
rect m1 2.59 0.00 2.75 0.64
rect m1 2.54 1.72 2.80 1.88
rect m1 2.59 1.72 2.75 [expr {$height}]

# ============================================================================
# Vias and the row and column lines
# ============================================================================
# wwl and rwl on metal2, far apart
absrect m2 0 0.85 $width 1.05
absrect m2 0 2.11 $width 2.31

# wwl, both access gates
rect m1 -0.14 0.80 0.25 1.10
rect v1  0.04 0.85 0.24 1.05
rect m1  1.91 0.80 2.30 1.10
rect v1  1.92 0.85 2.12 1.05

# rwl
rect m1 3.69 2.10 4.11 2.32
rect v1 3.84 2.11 4.04 2.31

# The row supply and the foot run on metal4, clear of the metal2 row lines
# and of each other, to keep the row supply light for the 50 ns write with
# the header off.
absrect m4 0 0.41 $width 0.61
absrect m4 0 1.70 $width 1.90

# foot, stacked on its contact
rect m1 4.40 0.34 4.74 0.62
rect m2 4.42 0.11 4.72 0.61
rect m3 4.42 0.11 4.72 0.61
rect v1 4.47 0.41 4.67 0.61
rect v2 4.47 0.41 4.67 0.61
rect v3 4.47 0.41 4.67 0.61

# vvdd, source of both pull-ups
rect m1 0.97 1.65 1.19 2.07
rect m2 0.70 1.70 1.46 1.90
rect m3 0.70 1.70 1.46 1.90
rect v1 0.98 1.70 1.18 1.90
rect v2 0.98 1.70 1.18 1.90
rect v3 0.98 1.70 1.18 1.90

# column lines on metal3
# First-metal pads are grown to the minimum area. The wbl line is set off
# its contact, away from the wbl line of the mirrored neighbour column.
rect m1 -0.15 0.34 0.18 0.62
rect m1  1.98 0.34 2.31 0.62
rect m1  3.57 0.34 3.93 0.62
rect m2 -0.15 0.34 0.39 0.64
rect v1 -0.10 0.41 0.10 0.61
rect v2  0.14 0.41 0.34 0.61
rect m3  0.14 0.00 0.34 $height
foreach x {2.16 3.75} {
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
    wblb  m3 2.16 1.40
    wwl   m2 2.60 0.95
    rbl   m3 3.75 1.40
    rwl   m2 2.60 2.21
    foot  m4 2.60 0.51
    vvdd  m4 2.60 1.80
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
