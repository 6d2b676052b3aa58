#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_costs.tcl   end time and cost of every whole-macro run
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/run_costs.tcl [build/signoff/kea_lowrail]
set benches {pattern unique flips disturb access standby standby_write read_energy model}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# last match of a pattern's first group, or empty
proc figure {text pattern} {
    set found [regexp -all -inline -- $pattern $text]
    if {[llength $found] == 0} { return "" }
    return [lindex $found end]
}

# ============================================================================
# One run folder
# ============================================================================
proc run_row {bench folder} {
    set log [file join $folder run.log]
    if {![file exists $log]} { return {} }
    set text [slurp $log]
    set post [file join $folder post.log]
    set post [expr {[file exists $post] ? [slurp $post] : ""}]

    set analysis [figure $text {Total analysis time \(seconds\) = ([0-9.]+)}]
    set points   [figure $text {Transient timepoints = ([0-9]+)}]
    set end      [figure $post {end_time_us = ([0-9.eE+-]+)}]
    if {[string match "*imestep too small*" $text]} {
        set stop [figure $text {[Tt]imestep too small; time = ([0-9.eE+-]+)}]
        set ending [expr {$stop ne "" ? [format "stopped at %.5g us" [expr {$stop * 1e6}]] : "stopped"}]
    } elseif {$end ne ""} {
        set ending "$end us"
    } else {
        set ending "no end time printed"
    }
    if {$analysis eq ""} { set analysis "not printed" }
    if {$points eq ""} { set points "not printed" }
    return [list $bench [file tail $folder] $ending $analysis $points]
}

# ============================================================================
# Table
# ============================================================================
set root [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/kea_lowrail"}]
set rows {}
foreach bench $benches {
    set folder [file join $root spec $bench]
    if {![file isdirectory $folder]} continue
    foreach name [lsort [glob -nocomplain -tails -directory $folder *]] {
        set row [run_row $bench [file join $folder $name]]
        if {[llength $row]} { lappend rows $row }
    }
}
if {[llength $rows] == 0} {
    puts stderr "run_costs.tcl: no whole-macro run under $root"
    exit 1
}

puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
foreach row [concat [list {Bench Run End {Analysis (s)} Timepoints}] $rows] {
    puts "   * - [lindex $row 0]"
    foreach cell [lrange $row 1 end] { puts "     - $cell" }
}
