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

# Percent error of a model figure against the transistors' own.
proc kea::model::error_pct {model transistors} {
    kea::model::positive "the transistor figure" $transistors
    if {![kea::finite $model]} {
        error "the model figure is not a number: '$model'"
    }
    expr {abs($model - $transistors) / $transistors * 100.0}
}

# Block figures of the replica deck in the model's units (fF, V, nA). The
# read row's weakest Q - QB must show that every cell kept its 1, and RWL0
# must sit at VDDA in the current bias.
proc kea::model::block_terms {values vdd swing} {
    set trip [dict get $values vtrip]
    if {!($trip > 0 && $trip < $vdd)} {
        error "the sense-enable trip level $trip V lies outside the supply"
    }
    if {[dict get $values row_state] < $vdd / 2} {
        error "a cell of the read row lost its 1 (Q - QB [dict get $values row_state] V)"
    }
    if {abs([dict get $values rwl0] - $vdd) > 0.01 * $vdd} {
        error "RWL0 of the current bias is [dict get $values rwl0] V, not VDDA"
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
# Delay terms
# ============================================================================
# Times of the block decks are in seconds, and every term is returned in ns.

# CLK pin at VDDH/2 to RWL at VDDA/2.
proc kea::model::decode_term {clock wordline} {
    if {!([kea::finite $clock] && [kea::finite $wordline] && $clock > 0 && $wordline > $clock)} {
        error "the decode deck's events are out of order: clk $clock, rwl $wordline"
    }
    expr {($wordline - $clock) * 1e9}
}

# RWL at VDDA/2 to the later of RWL at 90% of VDDA and FOOT falling through
# VDDA/2, when the read stacks draw their current. A FOOT that falls ahead of
# RWL leaves the RWL edge alone.
proc kea::model::start_term {wordline settled foot} {
    if {!([kea::finite $wordline] && [kea::finite $settled] && $wordline > 0 && $settled > $wordline)} {
        error "the decode deck's RWL did not settle after its midpoint: rwl $wordline, settled $settled"
    }
    if {![kea::finite $foot] || $foot <= 0} {
        error "the decode deck's FOOT did not fall: '$foot'"
    }
    expr {(max($settled, $foot) - $wordline) * 1e9}
}

# RBLR through the trip level to the slowest latch output at VDDA/2.
proc kea::model::sense_term {trip latches} {
    if {![kea::finite $trip] || $trip <= 0} {
        error "the comparator deck gives no trip time: '$trip'"
    }
    if {![llength $latches]} { error "the comparator deck gives no latch" }
    set delays {}
    set column 0
    foreach latch $latches {
        if {![kea::finite $latch] || $latch <= $trip} {
            error "column $column did not switch after the trip: sq $latch"
        }
        lappend delays [expr {($latch - $trip) * 1e9}]
        incr column
    }
    kea::worst max $delays
}

# Latch output at VDDA/2 to the pin at VDDH/2, slowest of the pairs.
proc kea::model::shift_term {pairs} {
    if {![llength $pairs]} { error "the shifter deck gives no edge" }
    set delays {}
    foreach pair $pairs {
        lassign $pair latch pin
        if {!([kea::finite $latch] && [kea::finite $pin] && $latch > 0 && $pin > $latch)} {
            error "the shifter output did not follow its latch: sq $latch, q $pin"
        }
        lappend delays [expr {($pin - $latch) * 1e9}]
    }
    kea::worst max $delays
}

# ============================================================================
# Whole-macro replica times
# ============================================================================
# The RWL column (rwl0, rwl15, ...) that rises through VDDA/2 first between
# start and finish, as {name time}; empty when none does.
proc kea::model::read_row {table start finish} {
    set times [kea::column $table time]
    set vdda [lindex [kea::column $table vdda] 0]
    set found {}
    foreach name [lsearch -all -inline -regexp [dict keys $table] {^rwl[0-9]+$}] {
        set up [kea::first_after [kea::crossings $times [dict get $table $name] [expr {$vdda / 2}] rise] $start]
        if {$up ne "" && $up < $finish && (![llength $found] || $up < [lindex $found 1])} {
            set found [list $name $up]
        }
    }
    return $found
}

# The clock-high window of the read at a rising edge, its row's RWL through
# VDDA/2 and the first trip of RBLR after it. Returns
# {start finish rwl_name wordline tripped}.
proc kea::model::read_window {table rises falls trips edge} {
    if {$edge >= [llength $rises]} { error "no clock edge $edge" }
    set start [lindex $rises $edge]
    set finish [kea::first_after $falls $start]
    if {$finish eq ""} { error "the read at edge $edge has no falling clock edge" }
    set row [kea::model::read_row $table $start $finish]
    if {![llength $row]} { error "no RWL rose in the read at edge $edge" }
    lassign $row name wordline
    return [list $start $finish $name $wordline [kea::first_after $trips $wordline]]
}

# For each read of the expectation, from its row's RWL rising through VDDA/2
# to RBLR falling through the trip level, and to SAE rising through VDDA/2.
# Returns a list of {edge replica_ns enable_ns}.
proc kea::model::replica_times {table expect trip} {
    set times [kea::column $table time]
    set vdda [lindex [kea::column $table vdda] 0]
    set vddh [lindex [kea::column $table vddh] 0]
    set clock [kea::column $table clk]
    if {!($trip > 0 && $trip < $vdda)} {
        error "the trip level $trip V lies outside the supply"
    }
    if {![llength [lsearch -all -regexp [dict keys $table] {^rwl[0-9]+$}]]} { error "the table has no RWL column" }
    set rises [kea::crossings $times $clock [expr {$vddh / 2}] rise]
    set falls [kea::crossings $times $clock [expr {$vddh / 2}] fall]
    set trips [kea::crossings $times [kea::column $table rblr] $trip fall]
    set enables [kea::crossings $times [kea::column $table sae] [expr {$vdda / 2}] rise]
    set result {}
    foreach read [dict get $expect reads] {
        set edge [lindex $read 0]
        lassign [kea::model::read_window $table $rises $falls $trips $edge] start finish row wordline tripped
        set enabled [kea::first_after $enables $wordline]
        if {$tripped eq "" || $tripped > $finish} { error "RBLR did not reach the trip level in the read at edge $edge" }
        if {$enabled eq "" || $enabled > $finish} { error "no sense enable in the read at edge $edge" }
        lappend result [list $edge [expr {($tripped - $wordline) * 1e9}] [expr {($enabled - $wordline) * 1e9}]]
    }
    if {![llength $result]} { error "the expectation has no read" }
    return $result
}

# For each read, FOOT of the read row through VDDA/2 falling, less RWL
# through VDDA/2 rising, in ns; negative when FOOT leads. Returns a list of
# {edge lag_ns}.
proc kea::model::foot_lags {table expect} {
    set times [kea::column $table time]
    set vdda [lindex [kea::column $table vdda] 0]
    set vddh [lindex [kea::column $table vddh] 0]
    set rises [kea::crossings $times [kea::column $table clk] [expr {$vddh / 2}] rise]
    set falls [kea::crossings $times [kea::column $table clk] [expr {$vddh / 2}] fall]
    set result {}
    foreach read [dict get $expect reads] {
        set edge [lindex $read 0]
        lassign [kea::model::read_window $table $rises $falls {} $edge] start finish name wordline
        set foot [string map {rwl foot} $name]
        set down [kea::first_after [kea::crossings $times [kea::column $table $foot] [expr {$vdda / 2}] fall] $start]
        if {$down eq "" || $down > $finish} { error "$foot did not fall in the read at edge $edge" }
        lappend result [list $edge [expr {($down - $wordline) * 1e9}]]
    }
    return $result
}

# First crossing of a level after t in either direction; empty when none.
proc kea::model::first_cross {times values level t} {
    set found {}
    foreach direction {rise fall} {
        set at [kea::first_after [kea::crossings $times $values $level $direction] $t]
        if {$at ne ""} { lappend found $at }
    }
    if {![llength $found]} { return "" }
    tcl::mathfunc::min {*}$found
}

# Each read's span of every model term, in ns: CLK at VDDH/2 to RWL at
# VDDA/2 (decode), RWL to RBLR through the trip level (replica), the trip to
# the last latch output sqN through VDDA/2 (sense), and the longest latch to
# pin qN through VDDH/2 (shift). Only latches that switch after the trip
# count. Returns a list of {edge decode replica sense shift}.
proc kea::model::term_times {table expect trip} {
    set times [kea::column $table time]
    set vdda [lindex [kea::column $table vdda] 0]
    set vddh [lindex [kea::column $table vddh] 0]
    set clock [kea::column $table clk]
    set rises [kea::crossings $times $clock [expr {$vddh / 2}] rise]
    set falls [kea::crossings $times $clock [expr {$vddh / 2}] fall]
    set trips [kea::crossings $times [kea::column $table rblr] $trip fall]
    set latches [lsearch -all -inline -regexp [dict keys $table] {^sq[0-9]+$}]
    if {![llength $latches]} { error "the table has no latch column" }
    set result {}
    foreach read [dict get $expect reads] {
        set edge [lindex $read 0]
        lassign [kea::model::read_window $table $rises $falls $trips $edge] start finish row wordline tripped
        if {$tripped eq "" || $tripped > $finish} { error "RBLR did not reach the trip level in the read at edge $edge" }
        set last ""
        set shift ""
        foreach latch $latches {
            set pin [string range $latch 1 end]
            set switched [kea::model::first_cross $times [dict get $table $latch] [expr {$vdda / 2}] $tripped]
            if {$switched eq "" || $switched > $finish} continue
            set followed [kea::model::first_cross $times [kea::column $table $pin] [expr {$vddh / 2}] $switched]
            if {$followed eq "" || $followed > $finish} { error "$pin did not follow its latch in the read at edge $edge" }
            if {$last eq "" || $switched > $last} { set last $switched }
            if {$shift eq "" || $followed - $switched > $shift} { set shift [expr {$followed - $switched}] }
        }
        if {$last eq ""} { error "no latch switched in the read at edge $edge" }
        lappend result [lmap value [list [expr {$wordline - $start}] [expr {$tripped - $wordline}] \
                                        [expr {$last - $tripped}] $shift] {expr {$value * 1e9}}]
        set result [lreplace $result end end [linsert [lindex $result end] 0 $edge]]
    }
    return $result
}

# The slowest read's replica time of a replica_times list.
proc kea::model::replica_reference {reads} {
    kea::worst max [lmap read $reads {lindex $read 1}]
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
