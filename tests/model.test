# ----------------------------------------------------------------------------
# model.test   cases of the model bench's figures and decks
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
source [file join $root scripts kea_model.tcl]

proc near {a b tol} {expr {abs($a - $b) <= $tol}}

proc read_case {name} {
    global cases
    set file [open [file join $cases $name] r]
    set text [read $file]
    close $file
    return $text
}

# ============================================================================
# Figures
# ============================================================================

test figures-1 {the block log gives its five figures} -body {
    set values [kea::model::figures [file join $cases blocks_ok.log] {vtrip q_replica q_rbl i_replica i_cell foot0 row_state}]
    list [near [dict get $values vtrip] 0.3 1e-12] [near [dict get $values i_cell] -1.25e-6 1e-15]
} -result {1 1}

test figures-2 {a missing or non-numeric figure fails and is named} -body {
    kea::model::figures [file join $cases blocks_missing.log] {vtrip q_replica q_rbl i_replica i_cell foot0 row_state}
} -returnCodes error -match glob -result {*lacks q_rbl, i_replica}

test figures-3 {a missing log fails} -body {
    kea::model::figures [file join $cases nothing.log] {vtrip}
} -returnCodes error -match glob -result {*missing}

# Replica: 30 fC over 0.6 - 0.3 V is 100 fF, 5 uA drawn is 5000 nA. Column:
# 2 fC over 0.2 V is 10 fF, 1.25 uA is 1250 nA.
test blocks-1 {known block figures in the model's units} -body {
    set values [kea::model::figures [file join $cases blocks_ok.log] {vtrip q_replica q_rbl i_replica i_cell foot0 rwl0 row_state}]
    set terms [kea::model::block_terms $values 0.6 0.2]
    list [near [dict get $terms C_REPLICA] 100.0 1e-9] [near [dict get $terms V_TRIP] 0.3 1e-12] \
        [near [dict get $terms I_REPLICA] 5000.0 1e-9] [near [dict get $terms C_RBL] 10.0 1e-9] \
        [near [dict get $terms I_WEAK] 1250.0 1e-9] [dict get $terms V_SENSE]
} -result {1 1 1 1 1 0.2}

test blocks-2 {a read current of the wrong sign fails} -body {
    kea::model::block_terms {vtrip 0.3 q_replica 3e-14 q_rbl 2e-15 i_replica 5e-6 i_cell -1.25e-6 rwl0 0.5995 row_state 0.599} 0.6 0.2
} -returnCodes error -match glob -result {I_REPLICA is not positive*}

test blocks-3 {a trip level outside the supply fails} -body {
    kea::model::block_terms {vtrip 0.7 q_replica 3e-14 q_rbl 2e-15 i_replica -5e-6 i_cell -1.25e-6 rwl0 0.5995 row_state 0.599} 0.6 0.2
} -returnCodes error -match glob -result {*outside the supply}

test blocks-4 {a read row whose cell lost its 1 fails} -body {
    kea::model::block_terms {vtrip 0.3 q_replica 3e-14 q_rbl 2e-15 i_replica -5e-6 i_cell -1.25e-6 rwl0 0.5995 row_state -0.59} 0.6 0.2
} -returnCodes error -match glob -result {a cell of the read row lost its 1*}

test blocks-5 {a current bias with RWL0 off VDDA by more than 1% fails, at 0.5 percent it passes} -body {
    set values {vtrip 0.3 q_replica 3e-14 q_rbl 2e-15 i_replica -5e-6 i_cell -1.25e-6 rwl0 0.58 row_state 0.599}
    list [catch {kea::model::block_terms $values 0.6 0.2} message] $message \
        [catch {kea::model::block_terms [dict replace $values rwl0 0.597] 0.6 0.2}]
} -result {1 {RWL0 of the current bias is 0.58 V, not VDDA} 0}

# ============================================================================
# Delay terms
# ============================================================================

test decode-1 {CLK at 20.5 ns and RWL at 36.7 ns give 16.2 ns} -body {
    format %.3f [kea::model::decode_term 20.5e-9 36.7e-9]
} -result 16.200

test decode-2 {an RWL before the clock, or none, fails} -body {
    list [catch {kea::model::decode_term 20.5e-9 10e-9} one] $one [catch {kea::model::decode_term 20.5e-9 -1} two]
} -result {1 {the decode deck's events are out of order: clk 20.5e-9, rwl 10e-9} 1}

# RWL at VDDA/2 at 35.0 ns and at 90% at 36.5 ns.
test start-1 {a FOOT that falls after RWL has settled sets the start, 2.0 ns} -body {
    format %.3f [kea::model::start_term 35.0e-9 36.5e-9 37.0e-9]
} -result 2.000

test start-2 {a FOOT that falls first, or between the RWL crossings, leaves the RWL edge, 1.5 ns} -body {
    list [format %.3f [kea::model::start_term 35.0e-9 36.5e-9 34.0e-9]] \
        [format %.3f [kea::model::start_term 35.0e-9 36.5e-9 35.8e-9]]
} -result {1.500 1.500}

test start-3 {an RWL that never settled, or a FOOT that never fell, fails} -body {
    list [catch {kea::model::start_term 35.0e-9 -1 37.0e-9} one] $one \
        [catch {kea::model::start_term 35.0e-9 36.5e-9 -1} two] $two
} -result {1 {the decode deck's RWL did not settle after its midpoint: rwl 35.0e-9, settled -1} 1 {the decode deck's FOOT did not fall: '-1'}}

# Trip at 27 ns; column c latches 15 + c/10 ns later, except column 7 at 19 ns.
proc latches {} {
    set result {}
    for {set column 0} {$column < 16} {incr column} {
        lappend result [expr {27e-9 + ($column == 7 ? 19.0 : 15 + $column / 10.0) * 1e-9}]
    }
    return $result
}

test sense-1 {the slowest latch in the middle of the word sets the term} -body {
    format %.3f [kea::model::sense_term 27e-9 [latches]]
} -result 19.000

test sense-2 {the slowest latch first or last gives the same term} -body {
    set times [latches]
    set first [kea::model::sense_term 27e-9 [concat [lindex $times 7] [lreplace $times 7 7]]]
    set last [kea::model::sense_term 27e-9 [concat [lreplace $times 7 7] [lindex $times 7]]]
    list [format %.3f $first] [format %.3f $last]
} -result {19.000 19.000}

test sense-3 {a latch that never moved, or moved before the trip, fails and is named} -body {
    set times [latches]
    list [catch {kea::model::sense_term 27e-9 [lreplace $times 4 4 -1]} one] $one \
        [catch {kea::model::sense_term 27e-9 [lreplace $times 9 9 20e-9]} two] $two
} -result {1 {column 4 did not switch after the trip: sq -1} 1 {column 9 did not switch after the trip: sq 20e-9}}

test sense-4 {no trip time or no latch fails} -body {
    list [catch {kea::model::sense_term -1 [latches]}] [catch {kea::model::sense_term 27e-9 {}}]
} -result {1 1}

test shift-1 {the slower edge of the two, in both orders} -body {
    set rise {25.26e-9 27.20e-9}
    set fall {25.74e-9 26.96e-9}
    list [format %.3f [kea::model::shift_term [list $rise $fall]]] [format %.3f [kea::model::shift_term [list $fall $rise]]]
} -result {1.940 1.940}

test shift-2 {a pin that did not follow, or no edge, fails} -body {
    list [catch {kea::model::shift_term {{25e-9 24e-9}}} one] $one [catch {kea::model::shift_term {}}]
} -result {1 {the shifter output did not follow its latch: sq 25e-9, q 24e-9} 1}

# ============================================================================
# Whole-macro replica times
# ============================================================================

# Four 1 us cycles, CLK rising at 0.5, 1.5, 2.5 and 3.5 us, reads at edges 1,
# 2 and 3 of rows 15, 0 and 15. RWL of the read row crosses VDDA/2 21 ns
# after the edge. RBLR then falls linearly through the 0.3 V trip after the
# given delay, and SAE rises 2 ns after the trip.
proc replica_table {delays {trip 0.3}} {
    set lines [dict create clk {0 0 0.5e-6 0 0.501e-6 1.2 1e-6 1.2 1.001e-6 0 1.5e-6 0 1.501e-6 1.2 2e-6 1.2 2.001e-6 0
                                2.5e-6 0 2.501e-6 1.2 3e-6 1.2 3.001e-6 0 3.5e-6 0 3.501e-6 1.2 4e-6 1.2 4.001e-6 0 4.25e-6 0}]
    set rblr {0 0.6}
    set sae {0 0.0}
    set rows {rwl15 {0 0.0} rwl0 {0 0.0}}
    foreach edge {1 2 3} row {rwl15 rwl0 rwl15} delay $delays {
        set rise [expr {($edge + 0.5) * 1e-6}]
        set fall [expr {($edge + 1) * 1e-6}]
        set up [expr {$rise + 21e-9}]
        set tripped [expr {$up + $delay * 1e-9}]
        dict lappend rows $row [expr {$up - 1e-9}] 0.0 [expr {$up + 1e-9}] 0.6 [expr {$fall - 1e-9}] 0.6 $fall 0.0
        lappend rblr $up 0.6 [expr {2 * $tripped - $up}] [expr {2 * $trip - 0.6}] $fall 0.0 [expr {$fall + 2e-9}] 0.6
        lappend sae [expr {$tripped + 1.5e-9}] 0.0 [expr {$tripped + 2.5e-9}] 0.6 $fall 0.6 [expr {$fall + 1e-9}] 0.0
    }
    dict set lines rblr [concat $rblr 4.25e-6 0.6]
    dict set lines sae [concat $sae 4.25e-6 0.0]
    dict for {row points} $rows { dict set lines $row [concat $points 4.25e-6 0.0] }
    set grid {}
    dict for {name points} $lines { lappend grid {*}[dict keys $points] }
    set grid [lsort -real -unique $grid]
    set table [dict create time $grid vdda [lrepeat [llength $grid] 0.6] vddh [lrepeat [llength $grid] 1.2]]
    dict for {name points} $lines {
        dict set table $name [lmap t $grid {kea::value_at [dict keys $points] [dict values $points] $t}]
    }
    return $table
}

set replica_reads [dict create data x end 4.25 flags {} reads {{1 0x5555} {2 0xFFFF} {3 0x5555}} writes {} cells {}]

proc rounded {reads} {
    lmap read $reads { lmap value $read {format %.3f $value} }
}

test replica-1 {each read's replica and enable time, the slowest read in the middle} -body {
    set reads [kea::model::replica_times [replica_table {8.0 11.0 9.0}] $replica_reads 0.3]
    list [rounded $reads] [format %.3f [kea::model::replica_reference $reads]]
} -result {{{1.000 8.000 10.000} {2.000 11.000 13.000} {3.000 9.000 11.000}} 11.000}

test replica-2 {the slowest read first or last gives the same reference} -body {
    set first [kea::model::replica_times [replica_table {11.0 8.0 9.0}] $replica_reads 0.3]
    set last [kea::model::replica_times [replica_table {8.0 9.0 11.0}] $replica_reads 0.3]
    list [format %.3f [kea::model::replica_reference $first]] [format %.3f [kea::model::replica_reference $last]]
} -result {11.000 11.000}

test replica-3 {a trip level half as high gives the later crossing, 16.5 ns} -body {
    set reads [kea::model::replica_times [replica_table {8.0 11.0 9.0}] $replica_reads 0.15]
    format %.3f [kea::model::replica_reference $reads]
} -result 16.500

test replica-4 {a table without RBLR or without an RWL fails} -body {
    set table [replica_table {8.0 11.0 9.0}]
    list [catch {kea::model::replica_times [dict remove $table rblr] $replica_reads 0.3} one] $one \
        [catch {kea::model::replica_times [dict remove $table rwl0 rwl15] $replica_reads 0.3} two] $two
} -result {1 {the table has no column rblr} 1 {the table has no RWL column}}

test replica-5 {an RBLR that never reaches the trip fails and names the read} -body {
    set table [replica_table {8.0 11.0 9.0}]
    dict set table rblr [lrepeat [llength [dict get $table time]] 0.6]
    kea::model::replica_times $table $replica_reads 0.3
} -returnCodes error -result {RBLR did not reach the trip level in the read at edge 1}

test replica-6 {a read whose RWL never rose fails} -body {
    set table [replica_table {8.0 11.0 9.0}]
    dict set table rwl0 [lrepeat [llength [dict get $table time]] 0.0]
    kea::model::replica_times $table $replica_reads 0.3
} -returnCodes error -result {no RWL rose in the read at edge 2}

# A table with more columns, each given as {time value ...} points, on the
# union of both time grids.
proc with_lines {table points} {
    set old [dict get $table time]
    set times $old
    dict for {name list} $points { lappend times {*}[dict keys $list] }
    set times [lsort -real -unique $times]
    set result [dict create time $times]
    dict for {name values} [dict remove $table time] {
        dict set result $name [lmap t $times {kea::value_at $old $values $t}]
    }
    dict for {name list} $points {
        dict set result $name [lmap t $times {kea::value_at [dict keys $list] [dict values $list] $t}]
    }
    return $result
}

# FOOT of each read row falls through 0.3 V $lag ns after its RWL does, and
# rises again with the clock.
proc foot_table {lags} {
    set points [dict create foot15 {0 0.6} foot0 {0 0.6}]
    foreach edge {1 2 3} row {foot15 foot0 foot15} lag $lags {
        set down [expr {($edge + 0.5) * 1e-6 + 21e-9 + $lag * 1e-9}]
        set fall [expr {($edge + 1) * 1e-6}]
        dict lappend points $row [expr {$down - 1e-9}] 0.6 [expr {$down + 1e-9}] 0.0 $fall 0.0 [expr {$fall + 1e-9}] 0.6
    }
    dict for {row list} $points { dict lappend points $row 4.25e-6 0.6 }
    with_lines [replica_table {8.0 11.0 9.0}] $points
}

test foot-1 {each read's FOOT lag, the late FOOT in the middle and in both orders} -body {
    list [rounded [kea::model::foot_lags [foot_table {-1.0 2.5 -0.5}] $replica_reads]] \
        [rounded [kea::model::foot_lags [foot_table {-0.5 2.5 -1.0}] $replica_reads]]
} -result {{{1.000 -1.000} {2.000 2.500} {3.000 -0.500}} {{1.000 -0.500} {2.000 2.500} {3.000 -1.000}}}

test foot-2 {a table without the read row's FOOT, or a FOOT that stays high, fails} -body {
    set table [foot_table {-1.0 2.5 -0.5}]
    list [catch {kea::model::foot_lags [dict remove $table foot0] $replica_reads} one] $one \
        [catch {kea::model::foot_lags [dict replace $table foot15 [lrepeat [llength [dict get $table time]] 0.6]] $replica_reads} two] $two
} -result {1 {the table has no column foot0} 1 {foot15 did not fall in the read at edge 1}}

# Replica delays of 8, 11 and 9 ns. Every latch sqN toggles in every read,
# $sense ns after the trip, and its pin qN $shift ns after the latch.
proc path_table {sense shift} {
    set points [dict create]
    foreach bit {0 1 2} { dict set points sq$bit {0 0.0}; dict set points q$bit {0 0.0} }
    set level 0
    foreach edge {1 2 3} delay {8.0 11.0 9.0} latches $sense pins $shift {
        set tripped [expr {($edge + 0.5) * 1e-6 + (21.0 + $delay) * 1e-9}]
        set old $level
        set level [expr {1 - $level}]
        foreach bit {0 1 2} latch $latches pin $pins {
            set at [expr {$tripped + $latch * 1e-9}]
            dict lappend points sq$bit [expr {$at - 0.1e-9}] [expr {0.6 * $old}] [expr {$at + 0.1e-9}] [expr {0.6 * $level}]
            set at [expr {$at + $pin * 1e-9}]
            dict lappend points q$bit [expr {$at - 0.1e-9}] [expr {1.2 * $old}] [expr {$at + 0.1e-9}] [expr {1.2 * $level}]
        }
    }
    dict for {name list} $points { dict lappend points $name 4.25e-6 [lindex $list end] }
    with_lines [replica_table {8.0 11.0 9.0}] $points
}

set path_sense {{5 12 7} {6 4 9} {3 8 5}}
set path_shift {{2 3.5 1} {1.5 2.5 1} {2 2 4}}

test terms-1 {each read's four spans, the slowest latch and pin anywhere in the word} -body {
    rounded [kea::model::term_times [path_table $path_sense $path_shift] $replica_reads 0.3]
} -result {{1.000 20.500 8.000 12.000 3.500} {2.000 20.500 11.000 9.000 2.500} {3.000 20.500 9.000 8.000 4.000}}

test terms-2 {the bits in the other order give the same spans} -body {
    rounded [kea::model::term_times [path_table [lmap r $path_sense {lreverse $r}] [lmap r $path_shift {lreverse $r}]] \
                 $replica_reads 0.3]
} -result {{1.000 20.500 8.000 12.000 3.500} {2.000 20.500 11.000 9.000 2.500} {3.000 20.500 9.000 8.000 4.000}}

test terms-3 {a pin that does not follow its latch, or no latch that switches, fails} -body {
    set table [path_table $path_sense $path_shift]
    set flat [lrepeat [llength [dict get $table time]] 0.0]
    list [catch {kea::model::term_times [dict replace $table q1 $flat] $replica_reads 0.3} one] $one \
        [catch {kea::model::term_times [dict replace $table sq0 $flat sq1 $flat sq2 $flat] $replica_reads 0.3} two] $two
} -result {1 {q1 did not follow its latch in the read at edge 1} 1 {no latch switched in the read at edge 1}}

test replica-7 {the replica table of a garbled file fails} -setup {
    set garbled [makeFile " time clk vdda vddh sae rblr rwl0 rwl15\n 0 0 0.6 1.2 0 0.6 0 nan\n" replica.dat]
} -body {
    kea::read_table $garbled
} -cleanup {removeFile replica.dat} -returnCodes error -match glob -result {*garbled*}

# ============================================================================
# Access error
# ============================================================================

test error-1 {10 percent either side of the transistors, and a factor of 2} -body {
    list [near [kea::model::error_pct 110.0 100.0] 10.0 1e-9] [near [kea::model::error_pct 90.0 100.0] 10.0 1e-9] \
        [near [kea::model::error_pct 200.0 100.0] 100.0 1e-9] [near [kea::model::error_pct 100.0 200.0] 50.0 1e-9]
} -result {1 1 1 1}

test error-2 {no transistor access time fails} -body {
    list [catch {kea::model::error_pct 100.0 0.0}] [catch {kea::model::error_pct 100.0 nan}] \
        [catch {kea::model::error_pct x 100.0}]
} -result {1 1 1}

# ============================================================================
# Decks
# ============================================================================

test array-1 {the extracted array is flat, the schematic one is not} -body {
    list [kea::model::flat_array [file join $cases netlist_flat.spice]] \
        [kea::model::flat_array [file join $cases netlist_hier.spice]]
} -result {1 0}

test array-2 {a netlist without the array fails} -body {
    kea::model::flat_array [file join $cases netlist_none.spice]
} -returnCodes error -match glob -result {*has no kea_array}

test deck-1 {the header and netlist replace the array's include, cells flattened} -body {
    set text [kea::model::adapt_deck [read_case deck.sp] /run/header.spice /run/cells.spice /project 1]
    set lines [split $text \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -result {{.include /run/header.spice} {.include /run/cells.spice} {.include /project/cells/kea_core.spice} {.ic v(xarray.xr0c0_q)=0 v(xarray.xr15c12_qb)={vdd} v(xdut.sq0)=0}}

test deck-2 {on a schematic array the cells keep their hierarchy} -body {
    set text [kea::model::adapt_deck [read_case deck.sp] /run/header.spice /run/cells.spice /project 0]
    lindex [split $text \n] 5
} -result {.ic v(xarray.xr0c0.q)=0 v(xarray.xr15c12.qb)={vdd} v(xdut.sq0)=0}

test deck-3 {a deck without the array's include or a title fails} -body {
    set text [read_case deck.sp]
    list [catch {kea::model::adapt_deck [string map {kea_array.spice kea_arr.spice} $text] h n r 1} one] $one \
        [catch {kea::model::adapt_deck "\n$text" h n r 1} two] $two
} -result {1 {the deck does not include the array} 1 {the deck has no title line}}

cleanupTests
