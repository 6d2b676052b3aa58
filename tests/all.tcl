# ----------------------------------------------------------------------------
# all.tcl   runs every test file and counts the cases
# ----------------------------------------------------------------------------
# Each tests/*.test runs in its own tclsh and the suite prints 'N passed, N failed'.
# Exits non-zero on any failure, or when a file reports no count.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set code [catch {exec [info nameofexecutable] $file 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        incr passed $p
        incr failed $f
    } else {
        puts "[file tail $file]: no tcltest summary"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
