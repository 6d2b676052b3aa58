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

# Read path events: CLK at 20.5 ns, RWL0 at 60.5 ns, trip at 70.5 ns; column c
# latches 5 + c/10 ns after the trip and reaches its pin 3 + c/100 ns later.
proc path_times {} {
    set times [dict create clk 20.5e-9 rwl 60.5e-9 trip 70.5e-9]
    for {set c 0} {$c < 16} {incr c} {
        set latch [expr {70.5e-9 + (5 + $c / 10.0) * 1e-9}]
        dict set times sq$c $latch
        dict set times q$c [expr {$latch + (3 + $c / 100.0) * 1e-9}]
    }
    return $times
}

# ============================================================================
# Figures
# ============================================================================

test figures-1 {the block log gives its five figures} -body {
    set values [kea::model::figures [file join $cases blocks_ok.log] {vtrip q_replica q_rbl i_replica i_cell}]
    list [near [dict get $values vtrip] 0.3 1e-12] [near [dict get $values i_cell] -1.25e-6 1e-15]
} -result {1 1}

test figures-2 {a missing or non-numeric figure fails and is named} -body {
    kea::model::figures [file join $cases blocks_missing.log] {vtrip q_replica q_rbl i_replica i_cell}
} -returnCodes error -match glob -result {*lacks q_rbl, i_replica}

test figures-3 {a missing log fails} -body {
    kea::model::figures [file join $cases nothing.log] {vtrip}
} -returnCodes error -match glob -result {*missing}

# Replica: 30 fC over 0.6 - 0.3 V is 100 fF, 5 uA drawn is 5000 nA. Column:
# 2 fC over 0.2 V is 10 fF, 1.25 uA is 1250 nA.
test blocks-1 {known block figures in the model's units} -body {
    set values [kea::model::figures [file join $cases blocks_ok.log] {vtrip q_replica q_rbl i_replica i_cell}]
    set terms [kea::model::block_terms $values 0.6 0.2]
    list [near [dict get $terms C_REPLICA] 100.0 1e-9] [near [dict get $terms V_TRIP] 0.3 1e-12] \
        [near [dict get $terms I_REPLICA] 5000.0 1e-9] [near [dict get $terms C_RBL] 10.0 1e-9] \
        [near [dict get $terms I_WEAK] 1250.0 1e-9] [dict get $terms V_SENSE]
} -result {1 1 1 1 1 0.2}

test blocks-2 {a read current of the wrong sign fails} -body {
    kea::model::block_terms {vtrip 0.3 q_replica 3e-14 q_rbl 2e-15 i_replica 5e-6 i_cell -1.25e-6} 0.6 0.2
} -returnCodes error -match glob -result {I_REPLICA is not positive*}

test blocks-3 {a trip level outside the supply fails} -body {
    kea::model::block_terms {vtrip 0.7 q_replica 3e-14 q_rbl 2e-15 i_replica -5e-6 i_cell -1.25e-6} 0.6 0.2
} -returnCodes error -match glob -result {*outside the supply}

# ============================================================================
# Read path
# ============================================================================

test path-1 {known terms, the slowest column taken} -body {
    set terms [kea::model::path_terms [path_times]]
    list [near [dict get $terms t_decode_ns] 40.0 1e-6] [near [dict get $terms t_replica_sim_ns] 10.0 1e-6] \
        [near [dict get $terms t_sense_ns] 6.5 1e-6] [near [dict get $terms t_shift_ns] 3.15 1e-6]
} -result {1 1 1 1}

test path-2 {the slowest column is found first or last} -body {
    set times [path_times]
    dict set times sq0 [expr {70.5e-9 + 9e-9}]
    dict set times q0 [expr {70.5e-9 + 9e-9 + 4e-9}]
    set first [kea::model::path_terms $times]
    set times [path_times]
    dict set times sq15 [expr {70.5e-9 + 9e-9}]
    dict set times q15 [expr {70.5e-9 + 9e-9 + 4e-9}]
    set last [kea::model::path_terms $times]
    list [near [dict get $first t_sense_ns] 9.0 1e-6] [near [dict get $first t_shift_ns] 4.0 1e-6] \
        [near [dict get $last t_sense_ns] 9.0 1e-6] [near [dict get $last t_shift_ns] 4.0 1e-6]
} -result {1 1 1 1}

test path-3 {a column whose latch never moved fails} -body {
    set times [path_times]
    dict set times sq7 -1
    kea::model::path_terms $times
} -returnCodes error -match glob -result {column 7 did not switch*}

test path-4 {a trip before the wordline fails} -body {
    set times [path_times]
    dict set times trip 50e-9
    kea::model::path_terms $times
} -returnCodes error -match glob -result {*out of order*}

test path-5 {a missing column fails} -body {
    set times [path_times]
    dict unset times q12
    kea::model::path_terms $times
} -returnCodes error -result {the read path gives no q12 time}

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
