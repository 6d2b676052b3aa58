# ----------------------------------------------------------------------------
# kea_model.tcl   decks and figures of the model benches
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] kea_measure.tcl]

namespace eval kea::model {
    variable columns 16
}

# ============================================================================
# Figures
# ============================================================================

# The named figures of an ngspice log as a dict. Fails when one is missing or
# not a finite number.
proc kea::model::figures {path names} {
    set found [kea::log_values $path]
    set result [dict create]
    set missing {}
    foreach name $names {
        if {![dict exists $found $name] || ![kea::finite [dict get $found $name]]} {
            lappend missing $name
            continue
        }
        dict set result $name [expr {double([dict get $found $name])}]
    }
    if {[llength $missing]} {
        error "$path lacks [join $missing {, }]"
    }
    return $result
}

# A figure that must be above zero, such as a capacitance, current or swing.
proc kea::model::positive {name value} {
    if {![kea::finite $value] || $value <= 0} {
        error "$name is not positive: '$value'"
    }
    return $value
}

# Percent error of the model's access time against the transistors'.
proc kea::model::error_pct {model transistors} {
    kea::model::positive "the transistor access time" $transistors
    if {![kea::finite $model]} {
        error "the model access time is not a number: '$model'"
    }
    expr {abs($model - $transistors) / $transistors * 100.0}
}

# Delay terms of the read path deck. Times are in seconds: clk (pin edge),
# rwl (RWL0 at VDDA/2), trip (RBLR through the trip level), and per column
# sqN (latch output at VDDA/2) and qN (pin at VDDH/2). The sense and shifter
# terms take the slowest column. Returns the terms in ns.
proc kea::model::path_terms {times} {
    variable columns
    foreach name {clk rwl trip} {
        if {![dict exists $times $name]} { error "the read path gives no $name time" }
        set $name [dict get $times $name]
    }
    if {!($clk > 0 && $rwl > $clk && $trip > $rwl)} {
        error "the read path's events are out of order: clk $clk, rwl $rwl, trip $trip"
    }
    set sense {}
    set shift {}
    for {set column 0} {$column < $columns} {incr column} {
        foreach name [list sq$column q$column] {
            if {![dict exists $times $name]} { error "the read path gives no $name time" }
        }
        set latch [dict get $times sq$column]
        set pin [dict get $times q$column]
        if {!($latch > $trip && $pin > $latch)} {
            error "column $column did not switch after the trip: sq $latch, q $pin"
        }
        lappend sense [expr {($latch - $trip) * 1e9}]
        lappend shift [expr {($pin - $latch) * 1e9}]
    }
    dict create t_decode_ns [expr {($rwl - $clk) * 1e9}] t_replica_sim_ns [expr {($trip - $rwl) * 1e9}] \
        t_sense_ns [kea::worst max $sense] t_shift_ns [kea::worst max $shift]
}

# Block figures of the blocks deck in the model's units (fF, V, nA).
proc kea::model::block_terms {values vdd swing} {
    set trip [dict get $values vtrip]
    if {!($trip > 0 && $trip < $vdd)} {
        error "the sense-enable trip level $trip V lies outside the supply"
    }
    set rail [expr {$vdd - $trip}]
    dict create \
        C_REPLICA [kea::model::positive C_REPLICA [expr {abs([dict get $values q_replica]) / $rail * 1e15}]] \
        V_TRIP    $rail \
        I_REPLICA [kea::model::positive I_REPLICA [expr {-[dict get $values i_replica] * 1e9}]] \
        C_RBL     [kea::model::positive C_RBL [expr {abs([dict get $values q_rbl]) / $swing * 1e15}]] \
        V_SENSE   $swing \
        I_WEAK    [kea::model::positive I_WEAK [expr {-[dict get $values i_cell] * 1e9}]]
}

# ============================================================================
# Decks
# ============================================================================

# 1 when the netlist's kea_array is flat (extracted, xr0c0_q), 0 when it
# instantiates the bit cell. Fails when the netlist has no kea_array.
proc kea::model::flat_array {path} {
    if {![file readable $path]} { error "netlist $path is missing" }
    set file [open $path r]
    set text [read $file]
    close $file
    if {![regexp -nocase -indices {\n\.subckt\s+kea_array\s} "\n$text" start]} {
        error "netlist $path has no kea_array"
    }
    set body [string range "\n$text" [lindex $start 0] end]
    set end [string first "\n.ends" [string tolower $body]]
    if {$end >= 0} { set body [string range $body 0 $end] }
    if {[regexp {\mxr0c0_q\M} $body]} { return 1 }
    if {[regexp -nocase {\mkea_bitcell\M} $body]} { return 0 }
    error "netlist $path: kea_array neither is flat nor holds kea_bitcell"
}

# Node of one array cell as the deck must name it.
proc kea::model::cell_node {flat row column node} {
    if {$flat} { return "xarray.xr${row}c${column}_$node" }
    return "xarray.xr${row}c$column.$node"
}

# A whole-macro deck of scripts/gen_benches.tcl made to run on its own: the
# header and cell netlist take the place of the array's include, $ROOT
# becomes the project folder, and on a flat array the cells' nodes lose their
# hierarchy.
proc kea::model::adapt_deck {text header netlist root flat} {
    set lines [split $text \n]
    if {[string index [lindex $lines 0] 0] in {* . ""}} {
        error "the deck has no title line"
    }
    set array {.include $ROOT/cells/kea_array.spice}
    set at [lsearch -exact $lines $array]
    if {$at < 0} { error "the deck does not include the array" }
    set lines [lreplace $lines $at $at ".include $header" ".include $netlist"]
    set text [string map [list {$ROOT} $root] [join $lines \n]]
    if {$flat} {
        regsub -all {(xarray\.xr[0-9]+c[0-9]+)\.([A-Za-z0-9_]+)} $text {\1_\2} text
    }
    return $text
}

proc kea::model::spiceinit {pdk} {
    set text "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi $model.osdi]\n"
    }
    return $text
}

# prefix0 to prefix15, for the columns and equally for the rows
proc kea::model::names {prefix} {
    variable columns
    set result {}
    for {set i 0} {$i < $columns} {incr i} { lappend result $prefix$i }
    return $result
}
