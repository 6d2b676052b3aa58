# ----------------------------------------------------------------------------
# read_ratio.tcl   read current over the worse leak, in dB
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/read_ratio.tcl [FOLDER]
# The folder defaults to SIGNOFF_DIR, where bench/read_ratio.sp wrote run.log.
# The leak sums of 15 cells holding 1 and of 15 holding 0 are signed, and the
# larger magnitude is the worse data.
source [file join [file dirname [file normalize [info script]]] kea_measure.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {[catch {
    set v [kea::log_values [file join $dir run.log]]
    foreach key {i_read i_leak_q1 i_leak_q0 data_ok} {
        if {![dict exists $v $key]} {error "run.log has no $key"}
    }
    if {[dict get $v data_ok] != 1} {error "a cell of the column lost its data"}
    set iread [dict get $v i_read]
    if {$iread <= 0} {error "the accessed cell does not discharge RBL (i_read = $iread)"}
    set leaks [list [expr {abs([dict get $v i_leak_q1])}] [expr {abs([dict get $v i_leak_q0])}]]
    set ileak [kea::worst max $leaks]
    set db [kea::ratio_db $iread $ileak]
} msg]} {
    puts stderr "read_ratio.tcl: $msg"
    exit 1
}
puts [format "i_read_ua = %.6g" [expr {$iread * 1e6}]]
puts [format "i_leak_pa = %.6g" [expr {$ileak * 1e12}]]
puts [format "ratio_db = %.4f" $db]
