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
test violations-clean {an empty report is a clean route} -body {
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
