# ----------------------------------------------------------------------------
# flow_figures.tcl   readers for the flow's sign-off figures
# ----------------------------------------------------------------------------
namespace eval kea_flow {}

# whole text of a file that must be there
proc kea_flow::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ============================================================================
# Router markers
# ============================================================================
# The detailed router writes one record a marker, a type line, a sources line
# and a box line. It leaves the report empty after a clean route, so an empty
# report counts only against the router's log. A record without its box, or
# any other line, is taken as a damaged report.
proc kea_flow::count_violations {path} {
    set text [read_text $path "router report"]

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

# The router prints its count after every iteration and a completion line
# at the end, so the last count ahead of that line is the final one.
proc kea_flow::router_log_violations {path} {
    set text [read_text $path "router log"]

    set count    ""
    set complete 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> count]} {
                error "unreadable marker count in $path: $line"
            }
            set complete 0
        } elseif {[string match {*DRT-0198*Complete detail routing*} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "no marker count in $path"
    }
    if {!$complete} {
        error "detailed routing did not complete in $path"
    }
    return [scan $count %d]
}

proc kea_flow::route_markers {report log} {
    set markers [count_violations $report]
    set logged  [router_log_violations $log]
    if {$markers != $logged} {
        error "$markers markers in $report but $logged in $log"
    }
    return $markers
}

# ============================================================================
# Antenna
# ============================================================================
# The route stage ends with a check of every net, which logs the violating
# nets and pins. Nets are the figure. A count of one without the other is
# taken as a damaged log.
proc kea_flow::antenna_violations {path} {
    set text [read_text $path "route log"]

    set nets ""
    set pins ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {*ANT-0002*} $line]} {
            if {![regexp {ANT-0002\]\s+Found (\d+) net violations\.$} $line -> nets]} {
                error "unreadable antenna count in $path: $line"
            }
        } elseif {[string match {*ANT-0001*} $line]} {
            if {![regexp {ANT-0001\]\s+Found (\d+) pin violations\.$} $line -> pins]} {
                error "unreadable antenna count in $path: $line"
            }
        }
    }
    if {$nets eq "" || $pins eq ""} {
        error "no antenna check in $path"
    }
    set nets [scan $nets %d]
    set pins [scan $pins %d]
    if {($nets == 0) != ($pins == 0)} {
        error "$nets nets but $pins pins with antenna violations in $path"
    }
    return $nets
}

# ============================================================================
# KLayout DRC
# ============================================================================
# KLayout writes one item a marker into its report database and the deck
# prints its own total as its last count. Both must be there and agree.
proc kea_flow::drc_count {database log} {
    set text [read_text $database "DRC report"]
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>.*</report-database>\s*$} $text]} {
        error "damaged DRC report $database"
    }
    set items [regexp -all {<item>} $text]

    set total ""
    foreach line [split [read_text $log "DRC log"] \n] {
        set line [string trim $line]
        if {[string match {Number of DRC errors*} $line]} {
            if {![regexp {^Number of DRC errors: (\d+)$} $line -> total]} {
                error "unreadable DRC total in $log: $line"
            }
        }
    }
    if {$total eq ""} {
        error "no DRC total in $log"
    }
    if {$items != [scan $total %d]} {
        error "$items markers in $database but $total in $log"
    }
    return $items
}

# ============================================================================
# Slew, capacitance and fanout
# ============================================================================
# The flow's final report gives each count once, as "max KIND violation count N".
proc kea_flow::limit_violations {path kind} {
    if {$kind ni {slew cap fanout}} {
        error "no limit named $kind"
    }
    set text [read_text $path "final report"]

    set counts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "max $kind violation count*" $line]} {
            if {![regexp "^max $kind violation count (\\d+)\$" $line -> count]} {
                error "unreadable $kind count in $path: $line"
            }
            lappend counts [scan $count %d]
        }
    }
    if {[llength $counts] != 1} {
        error "[llength $counts] $kind counts in $path"
    }
    return [lindex $counts 0]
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
