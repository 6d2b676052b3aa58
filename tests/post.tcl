# ----------------------------------------------------------------------------
# post.tcl   runs a post script for the tests
# ----------------------------------------------------------------------------
# A post script's exit status, stdout and stderr, kept apart. The caller sets
# tclsh and root.
proc post {script args} {
    global tclsh root
    set errors [file join [::tcltest::temporaryDirectory] post_stderr.txt]
    set status 0
    if {[catch {exec $tclsh [file join $root scripts $script] {*}$args 2> $errors} out options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    set file [open $errors r]
    set err [string trim [read $file]]
    close $file
    file delete $errors
    return [list $status $out $err]
}
