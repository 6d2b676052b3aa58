# ----------------------------------------------------------------------------
# make_cases.tcl   synthetic sweeps and whole-macro runs for the tests
# ----------------------------------------------------------------------------
# Usage: tclsh tests/cases/make_cases.tcl
# The files are committed, and each test recomputes its expected values from
# the same formulas rather than from these files.
set here [file dirname [file normalize [info script]]]

# An ideal-ish inverter: vdd/2 (1 - tanh(g (x - t)))
proc inv {vdd g t x} {expr {$vdd / 2.0 * (1.0 - tanh($g * ($x - $t)))}}

# wrdata-style sweep file with a vector-name header, 1 mV steps
proc sweep {path vdd g t readname} {
    set f [open $path w]
    puts $f [format " %-17s %-17s" v-sweep $readname]
    for {set i 0} {$i <= round($vdd * 1000)} {incr i} {
        set x [expr {$i / 1000.0}]
        puts $f [format " %.10e  %.10e " $x [inv $vdd $g $t $x]]
    }
    close $f
}

# symmetric butterfly, vdd 0.4 V, both halves alike
file mkdir $here/sym
sweep $here/sym/snm_force_q.dat  0.4 40.0 0.20 v(x1.qb)
sweep $here/sym/snm_force_qb.dat 0.4 40.0 0.20 v(x1.q)
# unequal lobes: the Q-to-QB half (f2) trips at 0.20 V, the QB-to-Q half (f1) at 0.15 V, gentler
file mkdir $here/unequal
sweep $here/unequal/snm_force_q.dat  0.4 40.0 0.20 v(x1.qb)
sweep $here/unequal/snm_force_qb.dat 0.4 25.0 0.15 v(x1.q)
# the same two halves given the other way round
file mkdir $here/swapped
sweep $here/swapped/snm_force_q.dat  0.4 25.0 0.15 v(x1.qb)
sweep $here/swapped/snm_force_qb.dat 0.4 40.0 0.20 v(x1.q)
# garbled: a good forward sweep, a reverse sweep cut off in a line and with text in it
file mkdir $here/garbled
sweep $here/garbled/snm_force_q.dat 0.4 40.0 0.20 v(x1.qb)
sweep $here/garbled/snm_force_qb.dat 0.4 40.0 0.20 v(x1.q)
set f [open $here/garbled/snm_force_qb.dat r]; set lines [split [string trimright [read $f] \n] \n]; close $f
set lines [lreplace $lines 150 150 " 1.4900000000e-01  ERROR: timestep too small"]
set f [open $here/garbled/snm_force_qb.dat w]; puts $f [join $lines \n]; close $f
# missing: only the forward sweep
file mkdir $here/missing
sweep $here/missing/snm_force_q.dat 0.4 40.0 0.20 v(x1.qb)

# ---------------------------------------------------------------------------
# Whole-macro runs for kea::check_run: five 1 us cycles, two writes, then
# reads of 0xFFFF, 0x0000 and 0xFFFF at edges 2, 3 and 4. SAE rises 50 ns after
# each read's CLK edge with VREF at 0.45 V. In the read at edge $slow, output
# b steps 100 + 5 b ns after the edge, except bit 8 at 250 ns; in the other
# reads 80 + 5 b ns. Every
# bit's margin is 100 + 5 b mV, except bit 7 of the read at edge $slow, 40 mV.
# Rows stand every 50 ns and 1 ps either side of each step. $wrong names a
# bit {edge bit} that keeps its old value.
proc macro_value {t slow wrong} {
    set reads {2 0xFFFF 3 0x0000 4 0xFFFF}
    set cycle [expr {int(floor($t / 1e-6))}]
    set phase [expr {$t - $cycle * 1e-6}]
    set clock [expr {$phase < 0.5e-6 ? 0.0 : ($phase < 0.501e-6 ? 1.2 * ($phase - 0.5e-6) / 1e-9 : 1.2)}]
    set sae 0.0
    for {set b 0} {$b < 16} {incr b} { set q($b) 0.0; set rbl($b) 0.6 }
    foreach {edge word} $reads {
        set rise [expr {($edge + 0.5) * 1e-6}]
        set fall [expr {($edge + 1) * 1e-6}]
        for {set b 0} {$b < 16} {incr b} {
            set level [expr {($word >> $b) & 1}]
            if {$wrong eq "$edge $b"} { set level [expr {1 - $level}] }
            if {$t >= $rise + [macro_delay $edge $b $slow]} { set q($b) [expr {1.2 * $level}] }
            if {$t >= $rise + 20e-9 && $t < $fall} {
                set margin [expr {$edge == $slow && $b == 7 ? 0.040 : 0.100 + 0.005 * $b}]
                set rbl($b) [expr {(($word >> $b) & 1) ? 0.45 - $margin : 0.45 + $margin}]
            }
        }
        if {$t >= $rise + 50e-9 && $t < $fall} { set sae 0.6 }
    }
    set row [list $t $clock 0.6 1.2 0.45]
    for {set b 0} {$b < 16} {incr b} { lappend row $q($b) }
    lappend row $sae
    for {set b 0} {$b < 16} {incr b} { lappend row $rbl($b) }
    return $row
}

proc macro_delay {edge bit slow} {
    if {$edge != $slow} { return [expr {80e-9 + 5e-9 * $bit}] }
    expr {$bit == 8 ? 250e-9 : 100e-9 + 5e-9 * $bit}
}

proc macro_case {dir slow {wrong ""}} {
    file mkdir $dir
    set f [open [file join $dir run.expect] w]
    puts $f "data run.dat\nend 5.25\nmargin\naccess\nvoid"
    foreach {edge word} {2 0xFFFF 3 0x0000 4 0xFFFF} { puts $f "read $edge $word" }
    close $f

    set times {}
    for {set i 0} {$i <= 105} {incr i} { lappend times [expr {$i * 50e-9}] }
    foreach edge {0 1 2 3 4} {
        set rise [expr {($edge + 0.5) * 1e-6}]
        lappend times [expr {$rise + 1e-9}] [expr {$rise + 20e-9 + 1e-12}] [expr {$rise + 50e-9 + 1e-12}] \
            [expr {($edge + 1) * 1e-6 - 1e-12}] [expr {($edge + 1) * 1e-6 + 1e-9}]
        for {set b 0} {$b < 16} {incr b} {
            set step [expr {$rise + [macro_delay $edge $b $slow]}]
            lappend times [expr {$step - 1e-12}] [expr {$step + 1e-12}]
        }
    }
    set names {time clk vdda vddh vref}
    for {set b 0} {$b < 16} {incr b} { lappend names q$b }
    lappend names sae
    for {set b 0} {$b < 16} {incr b} { lappend names rbl$b }
    set f [open [file join $dir run.dat] w]
    puts $f " [join $names {  }]"
    foreach t [lsort -real -unique $times] {
        puts $f [join [lmap v [macro_value $t $slow $wrong] {format %.9e $v}] " "]
    }
    close $f
}

macro_case $here/macro_ok 3
macro_case $here/macro_swapped 4
macro_case $here/macro_wrong 3 {3 5}
