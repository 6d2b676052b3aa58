# make_cases.tcl   writes the synthetic inputs of tests/measure.test into tests/cases/.
# Run once from anywhere: tclsh tests/cases/make_cases.tcl. The files are committed; the test
# recomputes every expected value from the same formulas, not from these files.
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
