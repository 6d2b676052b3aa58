# ----------------------------------------------------------------------------
# macro.test   cases of the whole-macro run checks
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts kea_measure.tcl]
set tclsh [info nameofexecutable]

proc near {a b tol} {expr {abs($a - $b) <= $tol}}

source [file join $here post.tcl]
proc case_run {name} {
    global cases
    set expect [kea::read_expect [file join $cases $name run.expect]]
    list $expect [kea::read_table [file join $cases $name [dict get $expect data]]]
}

# Slowest output: bit 8 of the slow read, 250 ns after a CLK edge that crosses
# VDDH/2 0.5 ns after it starts, with faster bits on either side. Smallest
# margin: bit 7, 40 mV.
set slowest 249.5
set smallest 40.0

# ============================================================================
# Reads
# ============================================================================

test reads-1 {a clean run: no error, the known margin and access time} -body {
    lassign [case_run macro_ok] expect table
    set figures [kea::check_run $table $expect]
    list [dict get $figures errors] [near [dict get $figures sense_margin_mv] $smallest 0.01] \
        [near [dict get $figures t_access_ns] $slowest 0.01] [near [dict get $figures end_time_us] 5.25 1e-6]
} -result {0 1 1 1}

test reads-2 {the slow read and the small margin in the other read give the same figures} -body {
    lassign [case_run macro_swapped] expect table
    set figures [kea::check_run $table $expect]
    list [near [dict get $figures sense_margin_mv] $smallest 0.01] [near [dict get $figures t_access_ns] $slowest 0.01]
} -result {1 1}

test reads-3 {a word expected the other way: 16 errors and a margin of the wrong sign} -body {
    lassign [case_run macro_ok] expect table
    dict set expect flags {margin}
    dict set expect reads {{2 0xFFFF} {3 0xFFFF} {4 0xFFFF}}
    set figures [kea::check_run $table $expect]
    list [dict get $figures errors] [near [dict get $figures sense_margin_mv] -175.0 0.01]
} -result {16 1}

test reads-4 {one wrong bit voids the figures} -body {
    lassign [case_run macro_wrong] expect table
    kea::check_run $table $expect
} -returnCodes error -result {1 wrong bits void the figures}

test reads-5 {without void, one wrong bit is counted} -body {
    lassign [case_run macro_wrong] expect table
    dict set expect flags {margin access}
    dict get [kea::check_run $table $expect] errors
} -result 1

test reads-6 {a run that stopped early fails} -body {
    lassign [case_run macro_ok] expect table
    set times [dict get $table time]
    set keep [expr {[lsearch -real -sorted -bisect $times 3.2e-6] + 1}]
    dict for {name column} $table { dict set table $name [lrange $column 0 [expr {$keep - 1}]] }
    kea::check_run $table $expect
} -returnCodes error -match glob -result {the run stopped at 3.2000 us*}

test reads-7 {a read with no sense enable fails} -body {
    lassign [case_run macro_ok] expect table
    dict set table sae [lrepeat [llength [dict get $table sae]] 0.0]
    kea::check_run $table $expect
} -returnCodes error -match glob -result {no sense enable*}

test reads-8 {a garbled or missing table fails} -setup {
    set garbled [makeFile " time clk\n 0 0\n 1e-9 timestep-too-small\n" garbled.dat]
} -body {
    list [catch {kea::read_table $garbled} one] [catch {kea::read_table [file join $cases nothing.dat]} two] \
        [string match *garbled* $one] [string match *missing* $two]
} -cleanup {removeFile garbled.dat} -result {1 1 1 1}

test reads-9 {an expectation line that is not understood fails} -setup {
    set bad [makeFile "data run.dat\nend 5.25\nread 2 0xFFFF\nsample 3 0x0000\n" bad.expect]
} -body {
    kea::read_expect $bad
} -cleanup {removeFile bad.expect} -returnCodes error -match glob -result {*not understood*}

test reads-10 {read_check.tcl exits 0 with the figures of a clean run, and 1 with no figure on a void run} -body {
    lassign [post read_check.tcl [file join $cases macro_ok run.expect] [file join $cases macro_ok]] status out err
    set access [regexp -line -inline {^t_access_ns = (\S+)$} $out]
    set good [list $status [regexp -line {^errors = 0$} $out] [near [lindex $access 1] $slowest 0.01] $err]
    lassign [post read_check.tcl [file join $cases macro_wrong run.expect] [file join $cases macro_wrong]] status out err
    list $good [list $status [regexp -line {^\w+ = } $out] [string match {*1 wrong bits void the figures*} $err]]
} -result {{0 1 1 {}} {1 0 1}}

test reads-11 {read_check.tcl exits 1 on a missing table and prints no figure} -body {
    lassign [post read_check.tcl [file join $cases macro_ok run.expect] [file join $cases nothing]] status out err
    list $status [regexp -line {^\w+ = } $out] [string match {*missing*} $err]
} -result {1 0 1}

# ============================================================================
# Held cells
# ============================================================================

proc cell_table {values} {
    set table [dict create time {0 0.5e-6 0.501e-6 1e-6 1.001e-6 1.5e-6 1.501e-6 2e-6 2.25e-6} \
                   clk {0 0 1.2 1.2 0 0 1.2 1.2 0} vdda [lrepeat 9 0.6] vddh [lrepeat 9 1.2]]
    set index 0
    foreach value $values {
        dict set table c$index [concat [lrepeat 8 0.6] $value]
        incr index
    }
    return $table
}

test cells-1 {a flipped cell is counted and the smallest signed margin found, both orders} -body {
    set expect [dict create data x end 2.25 flags {} reads {} cells {{c0 1} {c1 0} {c2 1}}]
    set one [kea::check_run [cell_table {0.55 -0.58 -0.02}] $expect]
    set two [kea::check_run [cell_table {-0.02 -0.58 0.55}] [dict replace $expect cells {{c0 1} {c1 0} {c2 1}}]]
    list [dict get $one flips] [near [dict get $one cell_margin_mv] -20.0 1e-6] \
         [dict get $two flips] [near [dict get $two cell_margin_mv] -20.0 1e-6]
} -result {1 1 1 1}

test cells-2 {cells that all hold give no flip and the weakest margin} -body {
    set expect [dict create data x end 2.25 flags {} reads {} cells {{c0 1} {c1 0}}]
    set figures [kea::check_run [cell_table {0.31 -0.59}] $expect]
    list [dict get $figures flips] [near [dict get $figures cell_margin_mv] 310.0 1e-6]
} -result {0 1}

# ============================================================================
# Write windows
# ============================================================================

# One write a 1 us cycle, write k at the CLK edge of k + 0.5 us to row k. The
# header gate of the written row is high from $hdr0 to $hdr1 after its edge
# and its WWL from $wwl0 to $wwl1, and both lines of write k fall the k-th
# entry of $shortenings (ns) earlier.
proc window_table {hdr0 hdr1 wwl0 wwl1 {shortenings {0 100}}} {
    set count [llength $shortenings]
    set clock {0 0}
    for {set k 0} {$k < $count} {incr k} {
        lappend clock [expr {($k + 0.5) * 1e-6}] 0 [expr {($k + 0.501) * 1e-6}] 1.2 \
            [expr {($k + 1) * 1e-6}] 1.2 [expr {($k + 1.001) * 1e-6}] 0
    }
    set end [expr {($count + 0.25) * 1e-6}]
    lappend clock $end 0
    set lines [dict create clk $clock]
    set row 0
    foreach shorten $shortenings {
        set start [expr {($row + 0.5) * 1e-6}]
        foreach name {hdr wwl} rise [list $hdr0 $wwl0] fall [list $hdr1 $wwl1] {
            set up [expr {$start + $rise}]
            set down [expr {$start + $fall - $shorten * 1e-9}]
            dict set lines $name$row [list 0 0.0 $up 0.0 [expr {$up + 1e-9}] 0.6 $down 0.6 [expr {$down + 1e-9}] 0.0 $end 0.0]
        }
        incr row
    }
    set grid {}
    dict for {name points} $lines { lappend grid {*}[dict keys $points] }
    set grid [lsort -real -unique $grid]
    set table [dict create time $grid vdda [lrepeat [llength $grid] 0.6] vddh [lrepeat [llength $grid] 1.2]]
    dict for {name points} $lines {
        dict set table $name [lmap t $grid {kea::value_at [dict keys $points] [dict values $points] $t}]
    }
    return $table
}

test window-1 {the overlap of header off and WWL high, whichever comes first, smallest write picked} -body {
    set expect [dict create data x end 2.25 flags window reads {} writes {{0 0} {1 1}} cells {}]
    set one [dict get [kea::check_run [window_table 10e-9 400e-9 30e-9 420e-9] $expect] write_window_ns]
    set two [dict get [kea::check_run [window_table 30e-9 420e-9 10e-9 400e-9] $expect] write_window_ns]
    list [near $one 270.0 0.01] [near $two 270.0 0.01]
} -result {1 1}

test window-3 {the shorter write first or second gives the same window} -body {
    set expect [dict create data x end 2.25 flags window reads {} writes {{0 0} {1 1}} cells {}]
    set first [dict get [kea::check_run [window_table 10e-9 400e-9 30e-9 420e-9 {100 0}] $expect] write_window_ns]
    set second [dict get [kea::check_run [window_table 10e-9 400e-9 30e-9 420e-9 {0 100}] $expect] write_window_ns]
    list [near $first 270.0 0.01] [near $second 270.0 0.01]
} -result {1 1}

test window-4 {three writes, the shortest in the middle, its neighbours in both orders} -body {
    set expect [dict create data x end 3.25 flags window reads {} writes {{0 0} {1 1} {2 2}} cells {}]
    set one [dict get [kea::check_run [window_table 10e-9 400e-9 30e-9 420e-9 {40 100 0}] $expect] write_window_ns]
    set two [dict get [kea::check_run [window_table 10e-9 400e-9 30e-9 420e-9 {0 100 40}] $expect] write_window_ns]
    list [near $one 270.0 0.01] [near $two 270.0 0.01]
} -result {1 1}

test window-2 {a WWL that never rises leaves no window} -body {
    set expect [dict create data x end 2.25 flags window reads {} writes {{0 0}} cells {}]
    set table [window_table 10e-9 400e-9 30e-9 420e-9]
    dict set table wwl0 [lrepeat [llength [dict get $table time]] 0.0]
    dict get [kea::check_run $table $expect] write_window_ns
} -result 0.0

cleanupTests
