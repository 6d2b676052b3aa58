# ----------------------------------------------------------------------------
# tile_array.tcl   tiles kea_bitcell into the 16 x 16 kea_array
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/tile_array.tcl
# Writes build/layout/kea_array.mag and the GDS of both cells.

set root [pwd]
set out  [file join $root build layout]
file mkdir $out

# ============================================================================
# Pitch
# ============================================================================
# Cell pitch in um and in the 10 nm units of kea_bitcell.mag
set width  7.04
set height 2.70
set rows   16
set cols   16
set pitch_x [expr {round($width * 100)}]
set pitch_y [expr {round($height * 100)}]

# port positions inside the cell, um
set column_x {wbl 0.50 wblb 2.48 rbl 4.07}
set row_y    {wwl {m2 0.95} rwl {m2 2.21} foot {m4 0.51} vvdd {m4 2.44}}

# ============================================================================
# Placement
# ============================================================================
# Odd columns mirror in x and odd rows in y, so neighbours share the taps,
# the supply rails and the n-well.
set mag [open [file join $out kea_array.mag] w]
puts $mag "magic\ntech ihp-sg13g2\ntimestamp 0"
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {$col % 2} {
            set xform "-1 0 [expr {($col + 1) * $pitch_x}]"
        } else {
            set xform "1 0 [expr {$col * $pitch_x}]"
        }
        if {$row % 2} {
            append xform " 0 -1 [expr {($row + 1) * $pitch_y}]"
        } else {
            append xform " 0 1 [expr {$row * $pitch_y}]"
        }
        puts $mag "use kea_bitcell r${row}c${col}"
        puts $mag "timestamp 0"
        puts $mag "transform $xform"
        puts $mag "box 0 0 $pitch_x $pitch_y"
    }
}
puts $mag "<< end >>"
close $mag

addpath [file join $root layout]
cd $out
load kea_array -silent
select top cell

proc absrect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set port_index 0
proc port_label {name layer x y} {
    global port_index
    incr port_index
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $port_index
    port class inout
    select clear
}

# column x of a cell's own x, in um
proc column_at {col x} {
    global width
    if {$col % 2} {return [expr {($col + 1) * $width - $x}]}
    return [expr {$col * $width + $x}]
}

proc row_at {row y} {
    global height
    if {$row % 2} {return [expr {($row + 1) * $height - $y}]}
    return [expr {$row * $height + $y}]
}

# ============================================================================
# Supply straps
# ============================================================================
# vss rails at even row boundaries join a strap on the left, vdda rails at
# odd boundaries one on the right, so neither strap crosses the other rails.
set array_w [expr {$cols * $width}]
set array_h [expr {$rows * $height}]
absrect m1 -1.00 -0.16 -0.60 [expr {$array_h + 0.16}]
absrect m1 [expr {$array_w + 0.60}] [expr {$height - 0.16}] [expr {$array_w + 1.00}] \
    [expr {$array_h - $height + 0.16}]
for {set k 0} {$k <= $rows} {incr k} {
    set y [expr {$k * $height}]
    if {$k % 2} {
        absrect m1 $array_w [expr {$y - 0.16}] [expr {$array_w + 1.00}] [expr {$y + 0.16}]
    } else {
        absrect m1 -1.00 [expr {$y - 0.16}] 0 [expr {$y + 0.16}]
    }
}

# ============================================================================
# Ports
# ============================================================================
foreach {name x} $column_x {
    for {set col 0} {$col < $cols} {incr col} {
        set xc [column_at $col $x]
        absrect m3 [expr {$xc - 0.10}] 0 [expr {$xc + 0.10}] 0.50
        port_label $name$col m3 $xc 0.25
    }
}
foreach {name spot} $row_y {
    lassign $spot layer y
    for {set row 0} {$row < $rows} {incr row} {
        set yc [row_at $row $y]
        absrect $layer 0 [expr {$yc - 0.10}] 0.50 [expr {$yc + 0.10}]
        port_label $name$row $layer 0.25 $yc
    }
}
port_label vdda m1 [expr {$array_w + 0.80}] [expr {$array_h / 2}]
port_label vss  m1 -0.80 [expr {$array_h / 2}]

save kea_array
gds write kea_array.gds

# Magic records the absolute folder of the bit cell; drop it so that the
# array is found through the search path (mag_path) in any checkout.
set file [open kea_array.mag]
set text [read $file]
close $file
regsub -all {(\nuse kea_bitcell +\S+) \S+} $text {\1} text
set file [open kea_array.mag w]
puts -nonewline $file $text
close $file
load kea_bitcell
gds write kea_bitcell.gds
quit -noprompt
