# ----------------------------------------------------------------------------
# read_check.tcl   judges a whole-macro run against its expectations
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/read_check.tcl EXPECT [FOLDER]
# The folder defaults to SIGNOFF_DIR, where the deck wrote its table.
source [file join [file dirname [file normalize [info script]]] kea_measure.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: read_check.tcl EXPECT \[FOLDER\]"
    exit 2
}
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} {
    puts stderr "read_check.tcl: no folder (set SIGNOFF_DIR or give it)"
    exit 2
}

if {[catch {
    set expect [kea::read_expect [lindex $argv 0]]
    set table [kea::read_table [file join $folder [dict get $expect data]]]
    set figures [kea::check_run $table $expect]
} message]} {
    puts stderr "read_check.tcl: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
