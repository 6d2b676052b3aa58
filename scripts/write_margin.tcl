# ----------------------------------------------------------------------------
# write_margin.tcl   write margin from the bisection log
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/write_margin.tcl [FOLDER]
# The folder defaults to SIGNOFF_DIR, where bench/write_margin.sp wrote run.log.
source [file join [file dirname [file normalize [info script]]] kea_measure.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]

if {[catch {
    set values [kea::log_values [file join $dir run.log]]
    set keys {wm_w0_mv wm_w1_mv init_w0_ok init_w1_ok keeps_at_vdda_w0 keeps_at_vdda_w1
              flips_at_bottom_w0 flips_at_bottom_w1 search_top_mv search_bottom_mv search_step_mv}
    foreach key $keys {
        if {![dict exists $values $key]} { error "run.log has no $key" }
    }
    set margins {}
    foreach polarity {w0 w1} {
        if {[dict get $values init_${polarity}_ok] != 1} {
            error "the start-up write of the measured cell failed ($polarity)"
        }
        if {[dict get $values keeps_at_vdda_${polarity}] != 1} {
            error "the cell flipped with both bitlines at VDDA ($polarity)"
        }
        if {[dict get $values flips_at_bottom_${polarity}] != 1} {
            error "the cell did not flip at the bottom of the search ($polarity)"
        }
        lappend margins [dict get $values wm_${polarity}_mv]
    }

    # ends of the search
    # A search that flipped at every level stops one step below the top, and
    # one that never flipped stops at the bottom, so neither is a margin. The
    # half step of slack covers the rounding of the printed levels.
    set top [dict get $values search_top_mv]
    set bottom [dict get $values search_bottom_mv]
    set step [dict get $values search_step_mv]
    if {!($step > 0 && $top - $bottom > 2 * $step)} {
        error "the search range $bottom to $top mV in steps of $step mV is not usable"
    }
    foreach polarity {w0 w1} margin $margins {
        if {$margin < $bottom + 1.5 * $step || $margin > $top - 1.5 * $step} {
            error [format "the %s margin %.3f mV lies within one step of an end of the search (%.3f to %.3f mV)" \
                       $polarity $margin $bottom $top]
        }
    }
    set margin [kea::worst min $margins]
} message]} {
    puts stderr "write_margin.tcl: $message"
    exit 1
}
puts [format "margin_mv = %.3f" $margin]
