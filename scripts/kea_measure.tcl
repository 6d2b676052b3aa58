# ----------------------------------------------------------------------------
# kea_measure.tcl   measurement procs of the kea-lowrail benches
# ----------------------------------------------------------------------------
# Every proc raises an error on input it cannot trust, and the post scripts
# turn that into a non-zero exit.
package require Tcl 8.6
package provide kea_measure 1.0

namespace eval kea {
    namespace export finite read_sweep seevinck worst ratio_db log_values read_table column value_at crossings first_after overlap read_expect check_run
    variable min_points 20
}

# A number that is neither text, NaN nor infinite.
proc kea::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}

# Read a DC sweep written by 'wrdata' (with or without 'set wr_vecnames' / 'wr_singlescale').
# Returns a list of {forced read} pairs in file order. Fails on a missing, empty, short or
# garbled file, a non-finite number, or a forced column that does not rise strictly.
proc kea::read_sweep {path} {
    variable min_points
    if {![file readable $path]} {
        error "sweep $path is missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set points {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {$lineno == 1 && ![string is double -strict [lindex $words 0]]} {
            continue ;# vector-name header
        }
        if {[llength $words] < 2} {
            error "sweep $path line $lineno is garbled: '$line'"
        }
        # wrdata without wr_singlescale repeats the scale before each vector: the read node is the last column
        set x [lindex $words 0]
        set y [lindex $words end]
        foreach v [list $x $y] {
            if {![kea::finite $v]} {
                error "sweep $path line $lineno is garbled: '$line'"
            }
        }
        lappend points [list [expr {double($x)}] [expr {double($y)}]]
    }
    if {[llength $points] < $min_points} {
        error "sweep $path has [llength $points] points, fewer than $min_points"
    }
    set last ""
    foreach p $points {
        if {$last ne "" && [lindex $p 0] <= $last} {
            error "sweep $path: the forced column does not rise at [lindex $p 0]"
        }
        set last [lindex $p 0]
    }
    return $points
}

# Linear interpolation of a list of {u v} pairs sorted by u, at u.
proc kea::_interp {pts u} {
    set n [llength $pts]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $pts $m 0] <= $u} {set lo $m} else {set hi $m}
    }
    lassign [lindex $pts $lo] u0 v0
    lassign [lindex $pts $hi] u1 v1
    if {$u1 == $u0} {return $v0}
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# Seevinck's square of a butterfly.
#   fwd: pairs {q qb} from forcing Q and reading QB   (curve A: y = f2(x), x = Q, y = QB)
#   rev: pairs {qb q} from forcing QB and reading Q   (curve B: x = f1(y))
# In coordinates turned by 45 degrees, u = (y - x)/sqrt2 and v = (x + y)/sqrt2, the side of
# the largest square whose diagonal lies at a given u is |vA - vB|/sqrt2. The lobe where
# curve A lies above curve B (Q low, QB high) and the other one are maximised apart.
# Returns a dict: lobe_qlow, lobe_qhigh (side of each lobe's square, volts; negative when the
# lobe is missing) and snm, the smaller.
proc kea::seevinck {fwd rev} {
    set s2 [expr {sqrt(2.0)}]
    set a {}
    foreach p $fwd {
        lassign $p x y
        lappend a [list [expr {($y - $x) / $s2}] [expr {($x + $y) / $s2}]]
    }
    set b {}
    foreach p $rev {
        lassign $p y x
        lappend b [list [expr {($y - $x) / $s2}] [expr {($x + $y) / $s2}]]
    }
    set a [lsort -real -index 0 $a]
    set b [lsort -real -index 0 $b]
    set umin [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set umax [expr {min([lindex $a end 0], [lindex $b end 0])}]
    if {$umax <= $umin} {
        error "the two curves do not overlap"
    }
    set grid {}
    foreach p [concat $a $b] {
        set u [lindex $p 0]
        if {$u >= $umin && $u <= $umax} {lappend grid $u}
    }
    set up -1e9
    set down -1e9
    foreach u $grid {
        set d [expr {([kea::_interp $a $u] - [kea::_interp $b $u]) / $s2}]
        if {$d > $up} {set up $d}
        if {-$d > $down} {set down [expr {-$d}]}
    }
    # u > 0 is the Q-low corner (x small, y large)
    return [dict create lobe_qlow $up lobe_qhigh $down snm [expr {min($up, $down)}]]
}

# The worst of a list of numbers: 'min' when low is bad, 'max' when high is bad.
proc kea::worst {which values} {
    if {[llength $values] == 0} {error "no values to pick from"}
    foreach v $values {
        if {![kea::finite $v]} {
            error "not a finite number: '$v'"
        }
    }
    switch -- $which {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        default {error "worst takes min or max, not '$which'"}
    }
}

# 20 log10 of |num/den|; both must be finite and non-zero.
proc kea::ratio_db {num den} {
    foreach v [list $num $den] {
        if {![kea::finite $v]} {
            error "not a finite number: '$v'"
        }
    }
    if {$num == 0 || $den == 0} {
        error "a ratio in dB needs two non-zero currents (got $num and $den)"
    }
    return [expr {20.0 * log10(abs(double($num) / double($den)))}]
}

# {name value ...} of the lines 'name = number' of an ngspice log (the last value of a name
# wins). Fails on a missing log.
proc kea::log_values {path} {
    if {![file readable $path]} {error "log $path is missing"}
    set f [open $path r]
    set text [read $f]
    close $f
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# ============================================================================
# Transient tables
# ============================================================================

# A table written by 'wrdata' with wr_singlescale and wr_vecnames: a line of
# names, then one row a timepoint. Returns a dict of name to column. Fails on
# a missing, short or garbled file and on time that does not rise.
proc kea::read_table {path} {
    variable min_points
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "table $path has no line of names"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set lineno 1
    set last -1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "table $path line $lineno is garbled"
        }
        foreach word $words {
            if {![kea::finite $word]} {
                error "table $path line $lineno is garbled: '$word'"
            }
        }
        if {[lindex $words 0] <= $last} {
            error "table $path: time does not rise at line $lineno"
        }
        set last [lindex $words 0]
        set index 0
        foreach word $words {
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }
    if {$lineno - 1 < $min_points} {
        error "table $path has [expr {$lineno - 1}] rows, fewer than $min_points"
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc kea::column {table name} {
    if {![dict exists $table $name]} {
        error "the table has no column $name"
    }
    return [dict get $table $name]
}

# Linear interpolation of a column at time t, held at the ends.
proc kea::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times $last]} { return [lindex $values $last] }
    set lo 0
    set hi $last
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which a column crosses a level, rising or falling, interpolated.
proc kea::crossings {times values level direction} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# The first time after t in a sorted list, or the empty string.
proc kea::first_after {list t} {
    foreach item $list {
        if {$item > $t} { return $item }
    }
    return ""
}

# ============================================================================
# Whole-macro reads
# ============================================================================

# An expectation file of scripts/gen_benches.tcl: 'data FILE', 'end PERIODS',
# the flags 'margin', 'access', 'void' and 'window', and lines 'read EDGE
# WORD', 'write EDGE ROW' and 'cell NAME BIT'.
proc kea::read_expect {path} {
    if {![file readable $path]} {
        error "expectation file $path is missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set expect [dict create data "" end "" flags {} reads {} writes {} cells {}]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            data { dict set expect data [lindex $words 1] }
            end  { dict set expect end [lindex $words 1] }
            margin - access - void - window { dict lappend expect flags [lindex $words 0] }
            write { dict lappend expect writes [lrange $words 1 2] }
            read { dict lappend expect reads [list [lindex $words 1] [expr {[lindex $words 2]}]] }
            cell { dict lappend expect cells [lrange $words 1 2] }
            default { error "expectation file $path line $lineno is not understood: '$line'" }
        }
    }
    if {[dict get $expect data] eq "" || ![string is double -strict [dict get $expect end]]} {
        error "expectation file $path lacks its data file or end"
    }
    return $expect
}

# Judges a whole-macro run. The period is the spacing of the first two CLK
# edges. Each read is sampled 2 ns before the CLK fall that ends it; its sense
# margin is RBL - VREF for a stored 0 and VREF - RBL for a stored 1 when SAE
# rises through VDDA/2; its access time runs from the CLK rise to the output
# crossing VDDH/2, for every output that must change since the read before.
# A write's window is the time its row's header is off (gate above VDDA/2)
# while its WWL is above VDDA/2. A cell is judged by its last Q - QB.
# Returns a dict of figures.
proc kea::check_run {table expect} {
    set times [kea::column $table time]
    set clock [kea::column $table clk]
    set vddh [lindex [kea::column $table vddh] 0]
    set vdda [lindex [kea::column $table vdda] 0]
    set rises [kea::crossings $times $clock [expr {$vddh / 2}] rise]
    set falls [kea::crossings $times $clock [expr {$vddh / 2}] fall]
    if {[llength $rises] < 2} {
        error "fewer than two clock edges"
    }
    set period [expr {[lindex $rises 1] - [lindex $rises 0]}]
    set stop [expr {[dict get $expect end] * $period}]
    set last [lindex $times end]
    set figures [dict create end_time_us [expr {$last * 1e6}]]
    if {$last < $stop - 1e-9} {
        error [format "the run stopped at %.4f us, before its end at %.4f us" [expr {$last * 1e6}] [expr {$stop * 1e6}]]
    }
    set flags [dict get $expect flags]

    if {"margin" in $flags} {
        set enables [kea::crossings $times [kea::column $table sae] [expr {$vdda / 2}] rise]
    }
    set errors 0
    set margin ""
    set access ""
    set previous ""
    foreach read [dict get $expect reads] {
        lassign $read edge word
        if {$edge >= [llength $rises]} {
            error "no clock edge $edge"
        }
        set start [lindex $rises $edge]
        set finish [kea::first_after $falls $start]
        if {$finish eq ""} {
            error "the read at edge $edge has no falling clock edge"
        }
        set sample [expr {$finish - 2e-9}]
        if {"margin" in $flags} {
            set enable [kea::first_after $enables $start]
            if {$enable eq "" || $enable > $finish} {
                error "no sense enable in the read at edge $edge"
            }
            set reference [kea::value_at $times [kea::column $table vref] $enable]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            set q [kea::column $table q$bit]
            set want [expr {($word >> $bit) & 1}]
            set got [expr {[kea::value_at $times $q $sample] > $vddh / 2}]
            if {$got != $want} { incr errors }
            if {"margin" in $flags} {
                set line [kea::value_at $times [kea::column $table rbl$bit] $enable]
                set distance [expr {$want ? $reference - $line : $line - $reference}]
                if {$margin eq "" || $distance < $margin} { set margin $distance }
            }
            if {"access" in $flags && $previous ne "" && $want != (($previous >> $bit) & 1)} {
                set direction [expr {$want ? "rise" : "fall"}]
                if {![info exists edges($bit,$direction)]} {
                    set edges($bit,$direction) [kea::crossings $times $q [expr {$vddh / 2}] $direction]
                }
                set arrival [kea::first_after $edges($bit,$direction) $start]
                if {$arrival ne "" && $arrival <= $finish} {
                    set delay [expr {$arrival - $start}]
                    if {$access eq "" || $delay > $access} { set access $delay }
                }
            }
        }
        set previous $word
    }
    if {[llength [dict get $expect reads]]} {
        dict set figures errors $errors
    }
    if {$margin ne ""} {
        dict set figures sense_margin_mv [expr {$margin * 1e3}]
    }
    if {"access" in $flags} {
        if {$access eq ""} {
            error "no output changed in any read"
        }
        dict set figures t_access_ns [expr {$access * 1e9}]
    }

    if {"window" in $flags} {
        set window ""
        foreach write [dict get $expect writes] {
            lassign $write edge row
            set start [lindex $rises $edge]
            set open [kea::overlap $times [kea::column $table hdr$row] [kea::column $table wwl$row] \
                          [expr {$vdda / 2}] $start]
            if {$window eq "" || $open < $window} { set window $open }
        }
        if {$window eq ""} {
            error "no write to time"
        }
        dict set figures write_window_ns [expr {$window * 1e9}]
    }

    set flips 0
    set hold ""
    foreach cell [dict get $expect cells] {
        lassign $cell name want
        set difference [lindex [kea::column $table $name] end]
        set signed [expr {$want ? $difference : -$difference}]
        if {$signed <= 0} { incr flips }
        if {$hold eq "" || $signed < $hold} { set hold $signed }
    }
    if {$hold ne ""} {
        dict set figures flips $flips
        dict set figures cell_margin_mv [expr {$hold * 1e3}]
    }
    if {"void" in $flags && $errors > 0} {
        error "$errors wrong bits void the figures"
    }
    return $figures
}

# How long two columns stay above a level together, from their first rises
# after t; zero when either never rises.
proc kea::overlap {times first second level t} {
    set bounds {}
    foreach values [list $first $second] {
        set up [kea::first_after [kea::crossings $times $values $level rise] $t]
        if {$up eq ""} { return 0.0 }
        set down [kea::first_after [kea::crossings $times $values $level fall] $up]
        if {$down eq ""} { set down [lindex $times end] }
        lappend bounds [list $up $down]
    }
    lassign $bounds one two
    set begin [expr {max([lindex $one 0], [lindex $two 0])}]
    set end [expr {min([lindex $one 1], [lindex $two 1])}]
    return [expr {max(0.0, $end - $begin)}]
}
