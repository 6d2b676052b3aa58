# kea_measure.tcl   measurement procs of the kea-lowrail cell benches
#
#   kea::read_sweep PATH          two-column sweep (forced node, read node) written by ngspice wrdata
#   kea::seevinck A B             lobes and margin of a butterfly, in volts
#   kea::worst min|max VALUES     the worst of a list
#   kea::ratio_db NUM DEN         20 log10 |NUM / DEN|
#   kea::log_values PATH          {name value ...} of the 'name = number' lines of an ngspice log
#
# Every proc raises an error on input it cannot trust; the post scripts turn that into a
# non-zero exit.
package require Tcl 8.6
package provide kea_measure 1.0

namespace eval kea {
    namespace export read_sweep seevinck worst ratio_db log_values
    variable min_points 20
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
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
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
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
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
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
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
