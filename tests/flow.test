# ----------------------------------------------------------------------------
# flow.test   cases of the flow's figure readers
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases flow]
source [file join $root flow flow_figures.tcl]

# ============================================================================
# Router markers
# ============================================================================
test violations-clean {an empty report holds no markers} -body {
    kea_flow::count_violations [file join $cases route_clean.rpt]
} -result 0

test violations-count {three records of different types count three} -body {
    kea_flow::count_violations [file join $cases route_three.rpt]
} -result 3

test violations-missing {a missing report fails} -body {
    kea_flow::count_violations [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {no router report*}

test violations-garbled {a report with foreign lines fails} -body {
    kea_flow::count_violations [file join $cases route_garbled.rpt]
} -returnCodes error -match glob -result {unexpected line*}

test violations-cut {a record without its box fails} -body {
    kea_flow::count_violations [file join $cases route_cut.rpt]
} -returnCodes error -match glob -result {2 markers but 1 boxes*}

test router-log-clean {the last count before completion is taken} -body {
    kea_flow::router_log_violations [file join $cases route_log_clean.log]
} -result 0

test router-log-three {a route that ends with three markers counts three} -body {
    kea_flow::router_log_violations [file join $cases route_log_three.log]
} -result 3

test router-log-cut {a log that stops in an iteration fails} -body {
    kea_flow::router_log_violations [file join $cases route_log_cut.log]
} -returnCodes error -match glob -result {detailed routing did not complete*}

test router-log-garbled {a count that is not a number fails} -body {
    kea_flow::router_log_violations [file join $cases route_log_garbled.log]
} -returnCodes error -match glob -result {unreadable marker count*}

test router-log-missing {a missing log fails} -body {
    kea_flow::router_log_violations [file join $cases no_such.log]
} -returnCodes error -match glob -result {no router log*}

test markers-clean {an empty report with a log of no markers is a clean route} -body {
    kea_flow::route_markers [file join $cases route_clean.rpt] [file join $cases route_log_clean.log]
} -result 0

test markers-three {a report and a log of three markers count three} -body {
    kea_flow::route_markers [file join $cases route_three.rpt] [file join $cases route_log_three.log]
} -result 3

test markers-empty {an empty report against a log of three markers fails} -body {
    kea_flow::route_markers [file join $cases route_clean.rpt] [file join $cases route_log_three.log]
} -returnCodes error -match glob -result {0 markers in * but 3 in *}

test markers-no-log {an empty report without the router's log fails} -body {
    kea_flow::route_markers [file join $cases route_clean.rpt] [file join $cases no_such.log]
} -returnCodes error -match glob -result {no router log*}

# ============================================================================
# Antenna
# ============================================================================
test antenna-clean {a clean check counts no nets} -body {
    kea_flow::antenna_violations [file join $cases route_log_clean.log]
} -result 0

test antenna-last {the last check's nets are taken, not its pins or an earlier check} -body {
    kea_flow::antenna_violations [file join $cases route_log_three.log]
} -result 2

test antenna-garbled {a count that is not a number fails} -body {
    kea_flow::antenna_violations [file join $cases route_log_garbled.log]
} -returnCodes error -match glob -result {unreadable antenna count*}

test antenna-absent {a log without the check fails} -body {
    kea_flow::antenna_violations [file join $cases route_log_no_antenna.log]
} -returnCodes error -match glob -result {no antenna check*}

test antenna-odd {violating pins without a violating net fail} -body {
    kea_flow::antenna_violations [file join $cases route_log_antenna_odd.log]
} -returnCodes error -match glob -result {0 nets but 4 pins*}

test antenna-missing {a missing log fails} -body {
    kea_flow::antenna_violations [file join $cases no_such.log]
} -returnCodes error -match glob -result {no route log*}

# ============================================================================
# KLayout DRC
# ============================================================================
test drc-clean {a report without items and a total of 0 count 0} -body {
    kea_flow::drc_count [file join $cases drc_clean.lyrdb] [file join $cases drc_clean.log]
} -result 0

test drc-three {three items and a total of 3 count 3} -body {
    kea_flow::drc_count [file join $cases drc_three.lyrdb] [file join $cases drc_three.log]
} -result 3

test drc-cut {a report cut short fails} -body {
    kea_flow::drc_count [file join $cases drc_cut.lyrdb] [file join $cases drc_three.log]
} -returnCodes error -match glob -result {damaged DRC report*}

test drc-crashed {a log without the deck's total fails} -body {
    kea_flow::drc_count [file join $cases drc_clean.lyrdb] [file join $cases drc_crashed.log]
} -returnCodes error -match glob -result {no DRC total*}

test drc-disagree {items and total that differ fail} -body {
    kea_flow::drc_count [file join $cases drc_three.lyrdb] [file join $cases drc_clean.log]
} -returnCodes error -match glob -result {3 markers in * but 0 in *}

test drc-empty {an empty report fails} -body {
    kea_flow::drc_count [file join $cases route_clean.rpt] [file join $cases drc_clean.log]
} -returnCodes error -match glob -result {damaged DRC report*}

test drc-missing {a missing report fails} -body {
    kea_flow::drc_count [file join $cases no_such.lyrdb] [file join $cases drc_clean.log]
} -returnCodes error -match glob -result {no DRC report*}

# ============================================================================
# Slew, capacitance and fanout
# ============================================================================
test limit-slew {the slew count is read from its own line} -body {
    kea_flow::limit_violations [file join $cases finish_counts.rpt] slew
} -result 2

test limit-cap {the capacitance count is read from its own line} -body {
    kea_flow::limit_violations [file join $cases finish_counts.rpt] cap
} -result 5

test limit-fanout {the fanout count is read from its own line} -body {
    kea_flow::limit_violations [file join $cases finish_counts.rpt] fanout
} -result 0

test limit-garbled {a count that is not a number fails} -body {
    kea_flow::limit_violations [file join $cases finish_garbled.rpt] cap
} -returnCodes error -match glob -result {unreadable cap count*}

test limit-twice {two counts of one kind fail} -body {
    kea_flow::limit_violations [file join $cases finish_twice.rpt] slew
} -returnCodes error -match glob -result {2 slew counts*}

test limit-absent {a report without the count fails} -body {
    kea_flow::limit_violations [file join $cases route_three.rpt] fanout
} -returnCodes error -match glob -result {0 fanout counts*}

test limit-empty {an empty report fails} -body {
    kea_flow::limit_violations [file join $cases route_clean.rpt] slew
} -returnCodes error -match glob -result {0 slew counts*}

test limit-missing {a missing report fails} -body {
    kea_flow::limit_violations [file join $cases no_such.rpt] slew
} -returnCodes error -match glob -result {no final report*}

test limit-kind {an unknown limit fails} -body {
    kea_flow::limit_violations [file join $cases finish_counts.rpt] transition
} -returnCodes error -match glob -result {no limit named*}

# ============================================================================
# Slack
# ============================================================================
test slack-positive {a slack keeps its value and sign} -body {
    kea_flow::format_slack 497.12345
} -result 497.123

test slack-negative {a negative slack stays negative} -body {
    kea_flow::format_slack -0.25
} -result -0.250

test slack-garbled {a word in place of a slack fails} -body {
    kea_flow::format_slack INF
} -returnCodes error -match glob -result {slack is not*}

test slack-empty {an empty slack fails} -body {
    kea_flow::format_slack ""
} -returnCodes error -match glob -result {slack is not*}

test slack-huge {an unconstrained slack of 1e30 or more fails} -body {
    kea_flow::format_slack 1e31
} -returnCodes error -match glob -result {slack is not*}

cleanupTests
