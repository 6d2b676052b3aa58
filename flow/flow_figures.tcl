# ----------------------------------------------------------------------------
# flow_figures.tcl   readers for the flow's sign-off figures
# ----------------------------------------------------------------------------
namespace eval kea_flow {}

# ============================================================================
# Router markers
# ============================================================================
# The detailed router writes one record a marker, a type line, a sources line
# and a box line. An empty report means a clean route. A record without its
# box, or any other line, is taken as a damaged report.
proc kea_flow::count_violations {path} {
    if {![file isfile $path]} {
        error "no router report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set types 0
    set boxes 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[regexp {^violation type:\s*\S} $line]} {
            incr types
        } elseif {[regexp {^srcs:} $line]} {
            continue
        } elseif {[regexp {^bbox\s*=\s*\(.*\)\s*-\s*\(.*\)\s+on Layer\s+\S+$} $line]} {
            incr boxes
        } else {
            error "unexpected line in $path: $line"
        }
    }
    if {$types != $boxes} {
        error "$types markers but $boxes boxes in $path"
    }
    return $types
}

# ============================================================================
# Slack
# ============================================================================
proc kea_flow::format_slack {value} {
    if {![string is double -strict $value] || $value != $value
        || abs($value) > 1e30} {
        error "slack is not a finite number: '$value'"
    }
    return [format %.3f $value]
}
