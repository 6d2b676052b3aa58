# write_margin.tcl   post script of bench write_margin: reads run.log in $SIGNOFF_DIR (or
# the folder given), where bench/write_margin.sp printed the bisected margins of both data
# polarities, and prints margin_mv, the worse of the two. Exits non-zero when a polarity is
# missing or the start-up write of the measured cell failed.
source [file join [file dirname [file normalize [info script]]] kea_measure.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {[catch {
    set v [kea::log_values [file join $dir run.log]]
    foreach key {wm_w0_mv wm_w1_mv init_w0_ok init_w1_ok} {
        if {![dict exists $v $key]} {error "run.log has no $key"}
    }
    if {[dict get $v init_w0_ok] != 1 || [dict get $v init_w1_ok] != 1} {
        error "the start-up write of the measured cell failed"
    }
    set m [kea::worst min [list [dict get $v wm_w0_mv] [dict get $v wm_w1_mv]]]
} msg]} {
    puts stderr "write_margin.tcl: $msg"
    exit 1
}
puts [format "margin_mv = %.3f" $m]
