#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gen_benches.tcl   writes the whole-macro benches
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/gen_benches.tcl [output folder]

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "bench"}]
set bits 16
set rows 16

proc range {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result $i }
    return $result
}

proc names {prefix count} {
    set result {}
    foreach i [range $count] { lappend result $prefix$i }
    return $result
}

proc checkerboard {word phase} {
    expr {(($word + $phase) % 2) ? 0xAAAA : 0x5555}
}

# ============================================================================
# Stimulus
# ============================================================================
# Operations are {write address data}, {read address expected} or {idle}.
# Inputs change at the falling clock edge ending the previous cycle, so every
# register sees half a period of setup and of hold. An idle cycle has no
# clock pulse and leaves the pins as they were, with WE low.

proc pin_source {name levels} {
    set points "0 {[lindex $levels 0]*vddh}"
    set previous [lindex $levels 0]
    set cycle 0
    foreach level $levels {
        if {$level != $previous} {
            append points " {$cycle*per-0.5n} {$previous*vddh} {$cycle*per+0.5n} {$level*vddh}"
            set previous $level
        }
        incr cycle
    }
    return "v$name ${name}_s 0 pwl($points)\nr$name ${name}_s $name 1k\n"
}

proc clock_source {operations} {
    set points "0 0"
    set cycle 0
    foreach operation $operations {
        if {[lindex $operation 0] ne "idle"} {
            append points " {($cycle+0.5)*per} 0 {($cycle+0.5)*per+1n} {vddh}"
            append points " {($cycle+1)*per} {vddh} {($cycle+1)*per+1n} 0"
        }
        incr cycle
    }
    return "vclk clk_s 0 pwl($points)\nrclk clk_s clk 1k\n"
}

proc stimulus {operations} {
    global bits
    foreach name {we a0 a1 a2 a3} { set level($name) {} }
    foreach bit [range $bits] { set level(d$bit) {} }
    set data 0
    set address 0
    foreach operation $operations {
        lassign $operation kind next value
        if {$kind ne "idle"} { set address $next }
        lappend level(we) [expr {$kind eq "write"}]
        foreach bit [range 4] { lappend level(a$bit) [expr {($address >> $bit) & 1}] }
        if {$kind eq "write"} { set data $value }
        foreach bit [range $bits] { lappend level(d$bit) [expr {($data >> $bit) & 1}] }
    }

    set text "\n* clock and pins, 1 kOhm source and 1 ns edges\n"
    append text [clock_source $operations]
    foreach name [lsort -dictionary [array names level]] {
        append text [pin_source $name $level($name)]
    }
    return $text
}

# Supplies and reference are lines of SPICE, so that the standby deck can
# lower VDDA after its accesses.
proc fixture {supply reference {array ""}} {
    global bits rows
    set pins {}
    set controls {}
    set outputs {}
    foreach bit [range 4] { lappend pins a$bit; lappend controls ca$bit }
    foreach bit [range $bits] { lappend pins d$bit; lappend controls cd$bit; lappend outputs q$bit }
    set text "\n* supplies\n$supply\nvddh vddh 0 {vddh}\n"
    append text "\n* read reference through its bench resistor\n$reference\nrref vref_s vref 10k\n"
    append text "\n* test mode off, controller inputs held low\n"
    append text "vtm tm_s 0 0\nrtm tm_s tm 1k\n"
    foreach control [concat $controls cwe] { append text "r$control $control tm_s 10k\n" }
    append text "\n* output pin loads\n"
    foreach output $outputs { append text "c$output $output 0 10f\n" }
    append text "\n* macro\n"
    set array_nets [concat [names wbl $bits] [names wblb $bits] [names rbl $bits] \
                        [names wwl $rows] [names rwl $rows] [names foot $rows] [names vvdd $rows]]
    append text "xdut vref vdda vddh 0 clk [join $pins] we tm [join $controls] cwe [join $outputs] [join $array_nets] kea_core\n"
    if {$array eq ""} {
        append text "xarray [join $array_nets] vdda 0 kea_array\n"
    } else {
        append text $array
    }
    return $text
}

set plain_supply    "vdda vdda 0 {vdd}"
set plain_reference "vref vref_s 0 {vdd-0.15}"

# ============================================================================
# Decks and expectations
# ============================================================================

# Every cell starts from a definite state, the complement of the first
# checkerboard. From the operating point alone the cells of unwritten rows sat
# half-way between their states and resolved one by one during the run.
proc start_data {} {
    global rows bits
    set text "\n* start data of every cell\n"
    foreach row [range $rows] {
        set line ".ic"
        foreach column [range $bits] {
            set cell xarray.xr${row}c$column
            set one [expr {1 - (([checkerboard $row 0] >> $column) & 1)}]
            append line " v($cell.q)=[expr {$one ? "{vdd}" : 0}] v($cell.qb)=[expr {$one ? 0 : "{vdd}"}]"
        }
        append text "$line\n"
    }
    return $text
}

# The SR output latches are set to 0 as well. Left metastable by the operating
# point, they resolved on their own before the first read and stopped ss runs.
proc latch_start {} {
    global bits
    set line ".ic"
    foreach column [range $bits] {
        append line " v(xdut.sq$column)=0 v(xdut.sqb$column)={vdd}"
    }
    return "\n* output latches\n$line\n"
}

proc deck {title operations body {supply ""} {reference ""} {start 1} {array ""}} {
    global plain_supply plain_reference
    if {$supply eq ""} { set supply $plain_supply }
    if {$reference eq ""} { set reference $plain_reference }
    set text "$title\n"
    append text "* Generated by scripts/gen_benches.tcl, do not edit.\n"
    append text ".include \$ROOT/cells/kea_array.spice\n.include \$ROOT/cells/kea_core.spice\n"
    append text "\n* clock period, longer below 0.55 V\n.param per = {vdd < 0.55 ? 2u : 1u}\n"
    append text [fixture $supply $reference $array]
    append text [stimulus $operations]
    if {$start} { append text [start_data] }
    append text [latch_start]
    append text $body
    append text ".end\n"
    return $text
}

# Transient and its cost
# On the extracted array, trapezoidal runs of these benches stopped with
# 'timestep too small' while 16 cells flipped on a floated row supply, and
# ran through with a charge tolerance of 1e-15 C at twice the timepoints.
# The pattern and unique benches keep the default charge tolerance, since
# twice their cost does not fit CI; their stand-ins carry the tight one.
#
# The pattern runs at a looser Newton tolerance, with its step control close
# to the header's (reltol times trtol 1e-3 against 7e-4). At tt, 0.6 V its
# reads, smallest sense margin and shortest write window agreed with the
# header's setting within 0.1 mV and 0.5 ns, at 12% fewer Newton iterations.
set options {
    access        chgtol=1e-15
    model_access  chgtol=1e-15
    disturb       chgtol=1e-15
    standby       chgtol=1e-15
    standby_write chgtol=1e-15
    pattern_tight chgtol=1e-15
    unique_tight  chgtol=1e-15
    pattern       "reltol=1e-3 trtol=1"
}

proc solve {end name} {
    global options
    if {![regexp {^[0-9.]+[a-z]*$} $end]} { set end "\{$end\}" }
    set text ""
    if {[dict exists $options $name]} { append text "\n.option [dict get $options $name]" }
    append text "\n.tran 1n $end 0 100n\n.control\nrun\n"
    append text "rusage time\nrusage tranpoints\nrusage traniter\n"
    return $text
}

# Waveforms for scripts/read_check.tcl: pins, SAE, VREF and every RBL.
proc wave_body {name end file {saves ""} {measures ""} {rowlines 0}} {
    global bits rows
    set vectors [concat clk vdda vddh vref [names q $bits]]
    append saves " v(clk) v(vdda) v(vddh) v(vref) v(xdut.sae)"
    foreach bit [range $bits] { append saves " v(q$bit) v(rbl$bit)" }
    if {$rowlines} {
        foreach row [range $rows] { append saves " v(xdut.xrow$row.hdr) v(wwl$row)" }
    }
    set text "\n.save [string trim $saves]\n[solve "$end*per" $name]"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "let sae = v(xdut.sae)\n"
    foreach bit [range $bits] { append text "let rbl$bit = v(rbl$bit)\n" }
    lappend vectors sae {*}[names rbl $bits]
    if {$rowlines} {
        foreach row [range $rows] {
            append text "let hdr$row = v(xdut.xrow$row.hdr)\nlet wwl$row = v(wwl$row)\n"
            lappend vectors hdr$row wwl$row
        }
    }
    append text "wrdata $file [join $vectors]\n$measures.endc\n"
    return $text
}

# One line a read: the rising CLK edge that starts it, counted from 0, and
# the word it must return. With the flag window, one line a write with its
# edge and row.
proc expectations {operations end file flags} {
    set text "# Generated by scripts/gen_benches.tcl, do not edit.\n"
    append text "data $file\nend $end\n"
    foreach flag $flags { append text "$flag\n" }
    set edge 0
    foreach operation $operations {
        lassign $operation kind address value
        if {$kind eq "idle"} continue
        if {$kind eq "read"} { append text [format "read %d 0x%04X\n" $edge $value] }
        if {$kind eq "write" && "window" in $flags} { append text "write $edge $address\n" }
        incr edge
    }
    return $text
}

# banner lines of the decks, below the title line that ngspice reads first
set descriptions {
    access        "clock to data over alternate full-word reads"
    decode        "WLEN against the last row select"
    disturb       "unaddressed rows through 16 writes to one row"
    flips         "every address bit switching, as in March C-"
    model_access  "transistor reference of the model's access time"
    pattern       "checkerboard and complement over 256 bits"
    pattern_tight "pattern at a tight charge tolerance"
    read_energy   "one 16-bit read from both supplies"
    standby       "both supplies idle at the retention level"
    standby_write "retention entered after a write"
    unique        "a distinct word at every address, then rewrites"
    unique_tight  "unique sequence at a tight charge tolerance"
}

proc write_file {name text} {
    global folder descriptions
    if {[file extension $name] eq ".sp"} {
        set rule "* [string repeat - 76]"
        set banner [list $rule "* $name   [dict get $descriptions [file rootname $name]]" $rule]
        set text [join [linsert [split $text \n] 1 {*}$banner] \n]
    }
    set file [open [file join $folder $name] w]
    puts -nonewline $file $text
    close $file
}

proc wave_bench {name title operations flags {saves ""} {measures ""}} {
    set end [expr {[llength $operations] + 0.25}]
    set rowlines [expr {"window" in $flags}]
    write_file $name.sp [deck $title $operations [wave_body $name $end $name.dat $saves $measures $rowlines]]
    write_file $name.expect [expectations $operations $end $name.dat $flags]
}

# ============================================================================
# pattern
# ============================================================================
set operations {}
foreach phase {0 1} {
    foreach word [range 16] { lappend operations [list write $word [checkerboard $word $phase]] }
    foreach word [range 16] { lappend operations [list read $word [checkerboard $word $phase]] }
}
wave_bench pattern "kea_lowrail pattern: checkerboard and complement over 256 bits" \
    $operations {margin window}

# The same pattern with the tight charge tolerance, run outside CI where the
# pattern stops (make pattern_standin).
wave_bench pattern_tight "kea_lowrail pattern: checkerboard at a tight charge tolerance" \
    $operations {margin window}

# ============================================================================
# unique
# ============================================================================
# Every word differs and so does every bit column, so a decoder that folds
# addresses or a crossed column reads back wrong. The word's nibbles are its
# address, its complement and two 4-bit S-boxes (PRESENT and its inverse),
# whose bit columns share nothing with the plain ones. Two single-bit
# rewrites follow, the hardest write for a floated row supply.
set sbox    {12 5 6 11 9 0 10 13 3 14 15 8 4 7 1 2}
set inverse {5 14 15 8 12 1 2 13 11 4 6 3 0 7 9 10}

proc unique_word {word} {
    global sbox inverse
    expr {$word | (($word ^ 0xF) << 4) | ([lindex $inverse $word] << 8) | ([lindex $sbox $word] << 12)}
}

set words {}
foreach word [range 16] { lappend words [unique_word $word] }
set columns {}
foreach bit [range $bits] {
    set column 0
    foreach word [range 16] { set column [expr {$column | ((([lindex $words $word] >> $bit) & 1) << $word)}] }
    lappend columns $column
}
if {[llength [lsort -unique $words]] != 16 || [llength [lsort -unique $columns]] != 16} {
    error "unique: the word set does not tell every address and every column apart"
}

set operations {}
foreach word [range 16] { lappend operations [list write $word [lindex $words $word]] }
foreach word [range 16] { lappend operations [list read $word [lindex $words $word]] }
set first [expr {[lindex $words 0] ^ 0x0001}]
set last  [expr {[lindex $words 15] ^ 0x8000}]
lappend operations [list write 0 $first] [list write 15 $last] [list read 0 $first] [list read 15 $last]
wave_bench unique "kea_lowrail unique: a distinct word at every address, then one-bit rewrites" \
    $operations margin

# The same sequence with the tight charge tolerance, run outside CI where the
# unique run stops (make unique_standin).
wave_bench unique_tight "kea_lowrail unique: distinct words at a tight charge tolerance" \
    $operations margin

# ============================================================================
# access
# ============================================================================
# Words 0 and 15 differ in every address bit, and alternate reads of 0xFFFF
# and 0x0000 toggle every output.
set operations [list {write 0 0xFFFF} {write 15 0x0000}]
foreach repeat [range 3] { lappend operations {read 0 0xFFFF} {read 15 0x0000} }
wave_bench access "kea_lowrail access: clock to data over alternate reads of 0xFFFF and 0x0000" \
    $operations {margin access void}

# ============================================================================
# flips
# ============================================================================
# The March C- controller steps the address up and down, so every address bit
# changes from 7 to 8 and from 15 to 0. At those edges all 20 address and data
# registers switch together, where the pattern at ss, 0.6 V once stopped.
set operations [list {write 7 0x5A5A} {write 8 0xA5A5} {write 15 0xFFFF} {write 0 0x0000} \
                    {read 7 0x5A5A} {read 8 0xA5A5} {read 15 0xFFFF} {read 0 0x0000}]
wave_bench flips "kea_lowrail flips: every address bit switching, as in March C-" \
    $operations {margin window}

# ============================================================================
# model_access
# ============================================================================
# The behavioural model's transistor reference: one write, then reads of row
# 15's start data (0x5555) around the written word, so that eight outputs rise
# in one read and fall in the next. A second table holds the read rows' RWL
# and FOOT, RBLR, SAE and the latch outputs, so that each model term can be
# set against its own span of the read.
set operations [list {write 0 0xFFFF} {read 15 0x5555} {read 0 0xFFFF} {read 15 0x5555}]
set saves "v(xdut.rblr) v(rwl0) v(rwl15) v(foot0) v(foot15)"
set measures "let rblr = v(xdut.rblr)\nlet rwl0 = v(rwl0)\nlet rwl15 = v(rwl15)\nlet foot0 = v(foot0)\nlet foot15 = v(foot15)\n"
set latches {}
foreach bit [range $bits] {
    append saves " v(xdut.sq$bit)"
    append measures "let sq$bit = v(xdut.sq$bit)\n"
    lappend latches sq$bit
}
append measures "wrdata model_path.dat clk vdda vddh sae rblr rwl0 rwl15 foot0 foot15 [join $latches]\n"
wave_bench model_access "kea_lowrail model_access: clock to data after one write, cut for the model bench" \
    $operations {margin access void} $saves $measures

# ============================================================================
# disturb
# ============================================================================
# Every cell starts with a checkerboard. Row 6 is then written 16 times with
# 0xFFFF and 0x0000 in turn, so every bitline swings in every cycle, and the
# storage nodes of the other 240 cells are compared with their start data.
set victim 6
set operations {}
foreach repeat [range 8] { lappend operations {write 6 0xFFFF} {write 6 0x0000} }
set end [expr {[llength $operations] + 0.25}]

set body "\n* checkerboard start data\n"
foreach row [range $rows] {
    set line ".ic"
    foreach column [range $bits] {
        set cell xarray.xr${row}c$column
        set one [expr {($row + $column) % 2}]
        append line " v($cell.q)=[expr {$one ? "{vdd}" : 0}] v($cell.qb)=[expr {$one ? 0 : "{vdd}"}]"
    }
    append body "$line\n"
}
append body "\n.save v(clk) v(vdda) v(vddh)"
set cells {}
foreach row [range $rows] {
    if {$row == $victim} continue
    foreach column [range $bits] {
        append body " v(xarray.xr${row}c$column.q) v(xarray.xr${row}c$column.qb)"
        lappend cells [list r${row}c$column [expr {($row + $column) % 2}]]
    }
}
append body "\n[solve "$end*per" disturb]set wr_singlescale\nset wr_vecnames\n"
set vectors {}
foreach cell $cells {
    set name [lindex $cell 0]
    append body "let $name = v(xarray.x$name.q) - v(xarray.x$name.qb)\n"
    lappend vectors $name
}
append body "wrdata disturb.dat clk vdda vddh [join $vectors]\n.endc\n"
write_file disturb.sp [deck "kea_lowrail disturb: unaddressed rows through 16 writes to one row" \
    $operations $body "" "" 0]

set text "# Generated by scripts/gen_benches.tcl, do not edit.\ndata disturb.dat\nend $end\n"
foreach cell $cells { append text "cell [lindex $cell 0] [lindex $cell 1]\n" }
write_file disturb.expect $text

# ============================================================================
# standby
# ============================================================================
# A write and a read at 0.6 V set every register and latch. The clock then
# stops low, VDDA and VREF fall to their retention levels, and both supplies
# are averaged over the last 5 us of 20 us.
set supply    "vdda vdda 0 pwl(0 0.6 3u 0.6 4u {vdd})"
set reference "vref vref_s 0 pwl(0 0.45 3u 0.45 4u {vdd-0.15})"

proc standby_body {name} {
    set body "\n.save v(vdda) v(vddh) i(vdda) i(vddh) v(q0) v(q1) v(wbl0) v(wblb0)\n[solve 24u $name]"
    append body "meas tran i_vdda avg i(vdda) from=19u to=24u\n"
    append body "meas tran i_vddh avg i(vddh) from=19u to=24u\n"
    append body "let i_vdda_na = -i_vdda * 1e9\nlet i_vddh_na = -i_vddh * 1e9\n"
    append body "let i_standby_na = i_vdda_na + i_vddh_na\n"
    append body "echo \"i_vdda_na = \$&i_vdda_na\"\necho \"i_vddh_na = \$&i_vddh_na\"\n"
    append body "echo \"i_standby_na = \$&i_standby_na\"\n.endc\n"
    return $body
}

set operations [list {write 3 0x5A5A} {read 3 0x5A5A} idle]
write_file standby.sp [deck "kea_lowrail standby: both supplies idle at the retention level" \
    $operations [standby_body standby] $supply $reference]

# Retention entered after a write. The registered WE stays 1 with the clock
# stopped, and the other 15 rows hold the complement of the written word, so
# a bitline left driven would leak through every access device of its column.
set word 0x5A5A
set complement [expr {$word ^ 0xFFFF}]
set body "\n* start data, every row the complement of the written word\n"
foreach row [range $rows] {
    set line ".ic"
    foreach column [range $bits] {
        set cell xarray.xr${row}c$column
        set one [expr {($complement >> $column) & 1}]
        append line " v($cell.q)=[expr {$one ? "{vdd}" : 0}] v($cell.qb)=[expr {$one ? 0 : "{vdd}"}]"
    }
    append body "$line\n"
}
append body [standby_body standby_write]
set operations [list [list write 3 $word] [list read 3 $word] [list write 3 $word] idle]
write_file standby_write.sp [deck "kea_lowrail standby_write: retention entered after a write" \
    $operations $body $supply $reference 0]

# ============================================================================
# read_energy
# ============================================================================
# Reads 3 and 4 toggle every output, one falling and one rising. Each read is
# charged from its rising edge to the next, and an idle period of the same
# length, with the clock stopped, is taken off.
set operations [list {write 0 0xFFFF} {write 15 0x0000} {read 0 0xFFFF} {read 15 0x0000} \
                    {read 0 0xFFFF} idle idle]
set body "let vdd = v(vdda)\[0\]\nlet vddh = v(vddh)\[0\]\n"
append body "let per = 1e-6\nif vdd lt 0.55\n  let per = 2e-6\nend\n"
set windows {fall 3 rise 4 idle 5}
foreach {name cycle} $windows {
    append body "let from = ($cycle + 0.5) * per - 1n\nlet to = from + per\n"
    append body "meas tran qa_$name integ i(vdda) from=\$&from to=\$&to\n"
    append body "meas tran qh_$name integ i(vddh) from=\$&from to=\$&to\n"
    append body "let e_$name = -(vdd * qa_$name + vddh * qh_$name)\n"
}
append body "let e_fall_pj = (e_fall - e_idle) * 1e12\nlet e_rise_pj = (e_rise - e_idle) * 1e12\n"
append body "let e_read_pj = e_fall_pj\nif e_rise_pj gt e_fall_pj\n  let e_read_pj = e_rise_pj\nend\n"
append body "echo \"e_fall_pj = \$&e_fall_pj\"\necho \"e_rise_pj = \$&e_rise_pj\"\n"
append body "echo \"e_read_pj = \$&e_read_pj\"\n"
wave_bench read_energy "kea_lowrail read_energy: one 16-bit read from both supplies" \
    $operations void "i(vdda) i(vddh)" $body

# ============================================================================
# decode
# ============================================================================
# WLEN must rise after the last row select has settled, or the row left
# behind fires with the new one. The addresses step 7, 8, 15, 0, 15, so the
# selects change with every address bit switching and with three of four.
# The array's lines sit behind the row drivers and the column circuits and
# do not bear on the row selects or WLEN, so each carries only its estimated
# wire (0.25 fF/um) in place of the extracted array.
set operations [list {write 7 0x5A5A} {read 8 0x0000} {write 15 0xA5A5} {read 0 0x0000} {write 15 0xFFFF}]
set array "\n* array lines, wire estimate only\n"
foreach bit [range $bits] {
    foreach line {wbl wblb rbl} { append array "xw$line$bit $line$bit 0 kea_wire um=[expr {$rows * 2.70}]\n" }
}
foreach row [range $rows] {
    foreach line {wwl rwl foot vvdd} { append array "xw$line$row $line$row 0 kea_wire um=[expr {$bits * 7.04}]\n" }
}

set saves "v(clk) v(vdda) v(xdut.xtim.wlen) v(xdut.w1) v(xdut.r1)"
foreach row {0 7 8 15} { append saves " v(xdut.row$row)" }
set body "\n.save $saves\n[solve "5.25*per" decode]"
append body "let vdd = v(vdda)\[0\]\nlet half = vdd / 2\nlet per = 1e-6\nif vdd lt 0.55\n  let per = 2e-6\nend\n"
append body "let lead_ns = 1e3\nlet enable_ns = 1e3\n"
set previous [lindex $operations 0 1]
set edge 0
foreach operation [lrange $operations 1 end] {
    incr edge
    lassign $operation kind address
    set enable [expr {$kind eq "write" ? "w1" : "r1"}]
    append body "\n* edge $edge, row $previous to row $address\n"
    append body "let from = ($edge + 0.5) * per\n"
    append body "meas tran old$edge when v(xdut.row$previous)=\$&half fall=1 td=\$&from\n"
    append body "meas tran new$edge when v(xdut.row$address)=\$&half rise=1 td=\$&from\n"
    append body "meas tran wlen$edge when v(xdut.xtim.wlen)=\$&half rise=1 td=\$&from\n"
    append body "meas tran en$edge when v(xdut.$enable)=\$&half rise=1 td=\$&from\n"
    append body "let last = old$edge\nif new$edge gt old$edge\n  let last = new$edge\nend\n"
    append body "let lead$edge = (wlen$edge - last) * 1e9\nlet enable$edge = (en$edge - last) * 1e9\n"
    append body "echo \"lead${edge}_ns = \$&lead$edge\"\necho \"enable${edge}_ns = \$&enable$edge\"\n"
    append body "if lead$edge lt lead_ns\n  let lead_ns = lead$edge\nend\n"
    append body "if enable$edge lt enable_ns\n  let enable_ns = enable$edge\nend\n"
    set previous $address
}
append body "\necho \"lead_ns = \$&lead_ns\"\necho \"enable_ns = \$&enable_ns\"\n.endc\n"
write_file decode.sp [deck "kea_lowrail decode: WLEN against the last row select" \
    $operations $body "" "" 0 $array]
