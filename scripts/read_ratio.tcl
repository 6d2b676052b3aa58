# read_ratio.tcl   post script of bench read_ratio: reads run.log in $SIGNOFF_DIR (or the
# folder given), where bench/read_ratio.sp printed the signed read current and the signed
# leak sums of 15 unaccessed cells holding 1 and holding 0. Picks the larger leak (the worst
# data) and prints ratio_db = 20 log10 (i_read / i_leak) beside both currents.
# Exits non-zero when a current is missing, a cell lost its data, or the read current does
# not discharge RBL.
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
