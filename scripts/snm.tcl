# ----------------------------------------------------------------------------
# snm.tcl   Seevinck hold margin from the two sweeps
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/snm.tcl [FOLDER]
# The folder defaults to SIGNOFF_DIR, where bench/hold_snm.sp wrote its sweeps.
source [file join [file dirname [file normalize [info script]]] kea_measure.tcl]

if {[llength $argv] > 0} {
    set dir [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    puts stderr "snm.tcl: no folder (set SIGNOFF_DIR or give it)"
    exit 2
}
if {[catch {
    set fwd [kea::read_sweep [file join $dir snm_force_q.dat]]
    set rev [kea::read_sweep [file join $dir snm_force_qb.dat]]
    set m [kea::seevinck $fwd $rev]
} msg]} {
    puts stderr "snm.tcl: $msg"
    exit 1
}
puts [format "snm_lobe_qlow_mv = %.3f" [expr {1000 * [dict get $m lobe_qlow]}]]
puts [format "snm_lobe_qhigh_mv = %.3f" [expr {1000 * [dict get $m lobe_qhigh]}]]
puts [format "snm_mv = %.3f" [expr {1000 * [dict get $m snm]}]]
