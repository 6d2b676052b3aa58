# ----------------------------------------------------------------------------
# measure.test   cases of the measurement procs and post scripts
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts kea_measure.tcl]
set tclsh [info nameofexecutable]

# ---------------------------------------------------------------------------
# Independent reference: the largest axis-parallel square inside each lobe, by brute force
# on the analytic curves (no rotation). Curve A: y = f2(x) (force Q, read QB);
# curve B: x = f1(y) (force QB, read Q).
#   Q-low lobe:  square [x0,x0+s]x[y0,y0+s] with x0 = f1(y0) and y0 + s <= f2(x0 + s)
#   Q-high lobe: square with y0 = f2(x0) and x0 + s <= f1(y0 + s)
# For each start point the largest s is found by bisection; the start point by a fine scan.
proc inv {vdd g t x} {expr {$vdd / 2.0 * (1.0 - tanh($g * ($x - $t)))}}
proc ref_lobe {vdd gA tA gB tB which} {
    set best -1
    for {set i 0} {$i <= 4000} {incr i} {
        set p [expr {$vdd * $i / 4000.0}]
        set lo 0.0
        set hi $vdd
        for {set k 0} {$k < 50} {incr k} {
            set s [expr {($lo + $hi) / 2}]
            if {$which eq "qlow"} {
                set x0 [inv $vdd $gB $tB $p]
                set fits [expr {$p + $s <= [inv $vdd $gA $tA [expr {$x0 + $s}]]}]
            } else {
                set y0 [inv $vdd $gA $tA $p]
                set fits [expr {$p + $s <= [inv $vdd $gB $tB [expr {$y0 + $s}]]}]
            }
            if {$fits} {set lo $s} else {set hi $s}
        }
        if {$lo > $best} {set best $lo}
    }
    return $best
}
proc snm_of {dir} {
    kea::seevinck [kea::read_sweep [file join $dir snm_force_q.dat]] [kea::read_sweep [file join $dir snm_force_qb.dat]]
}
proc near {a b tol} {expr {abs($a - $b) <= $tol}}

source [file join $here post.tcl]

set ref_sym [ref_lobe 0.4 40.0 0.20 40.0 0.20 qlow]
set ref_ql  [ref_lobe 0.4 40.0 0.20 25.0 0.15 qlow]
set ref_qh  [ref_lobe 0.4 40.0 0.20 25.0 0.15 qhigh]

test snm-ref-1 {the reference itself: symmetric lobes are equal and below vdd/2} -body {
    list [near $ref_sym [ref_lobe 0.4 40.0 0.20 40.0 0.20 qhigh] 1e-6] [expr {$ref_sym > 0.1 && $ref_sym < 0.2}]
} -result {1 1}

test snm-sym-1 {symmetric tanh butterfly: margin within 0.5 mV of the brute-force square} -body {
    set m [snm_of [file join $cases sym]]
    list [near [dict get $m snm] $ref_sym 0.0005] [near [dict get $m lobe_qlow] [dict get $m lobe_qhigh] 0.0005]
} -result {1 1}

test snm-unequal-1 {unequal lobes: each lobe matches the reference, the smaller one is the margin} -body {
    set m [snm_of [file join $cases unequal]]
    list [near [dict get $m lobe_qlow] $ref_ql 0.0005] [near [dict get $m lobe_qhigh] $ref_qh 0.0005] \
        [near [dict get $m snm] [expr {min($ref_ql, $ref_qh)}] 0.0005] [expr {abs($ref_ql - $ref_qh) > 0.02}]
} -result {1 1 1 1}

test snm-unequal-2 {the same halves in the other order: lobes swap, the smaller is still picked} -body {
    set m [snm_of [file join $cases swapped]]
    list [near [dict get $m lobe_qlow] $ref_qh 0.0005] [near [dict get $m lobe_qhigh] $ref_ql 0.0005] \
        [near [dict get $m snm] [expr {min($ref_ql, $ref_qh)}] 0.0005]
} -result {1 1 1}

test snm-axes-1 {a curve given with its axes swapped does not give the true margin} -body {
    set fwd [kea::read_sweep [file join $cases unequal snm_force_q.dat]]
    set rev [kea::read_sweep [file join $cases unequal snm_force_qb.dat]]
    set flipped {}
    foreach p $rev {lappend flipped [list [lindex $p 1] [lindex $p 0]]}
    set bad [dict get [kea::seevinck $fwd [lsort -real -index 0 $flipped]] snm]
    expr {abs($bad - min($ref_ql, $ref_qh)) > 0.02}
} -result 1

test snm-mono-1 {one inverter that never switches: Q read high whatever QB: only the Q-high lobe is left} -body {
    set fwd [kea::read_sweep [file join $cases sym snm_force_q.dat]]
    set rev {}
    for {set i 0} {$i <= 400} {incr i} {lappend rev [list [expr {$i / 1000.0}] 0.38]}
    set m [kea::seevinck $fwd $rev]
    list [expr {[dict get $m snm] < 0.005}] [expr {[dict get $m lobe_qhigh] > 0.15}]
} -result {1 1}

test snm-garbled-1 {a garbled sweep fails} -body {
    snm_of [file join $cases garbled]
} -returnCodes error -match glob -result {*garbled*}

test snm-missing-1 {a missing sweep fails} -body {
    snm_of [file join $cases missing]
} -returnCodes error -match glob -result {*missing*}

test snm-short-1 {a sweep of a few points fails} -setup {
    set tmp [makeFile " 0 0.4\n 0.1 0.39\n 0.2 0.2\n" short.dat]
} -body {
    kea::read_sweep $tmp
} -cleanup {removeFile short.dat} -returnCodes error -match glob -result {*fewer than*}

test snm-post-1 {snm.tcl prints snm_mv for a good folder} -body {
    set out [exec $tclsh [file join $root scripts snm.tcl] [file join $cases unequal]]
    regexp {snm_mv = ([-0-9.]+)} $out -> mv
    near $mv [expr {1000 * min($ref_ql, $ref_qh)}] 0.5
} -result 1

test snm-post-2 {snm.tcl exits 1 without a figure on a garbled sweep} -body {
    lassign [post snm.tcl [file join $cases garbled]] status out err
    list $status [regexp -line {^\w+ = } $out] [expr {$err ne ""}]
} -result {1 0 1}

test snm-post-3 {snm.tcl exits 1 without a figure on a missing sweep, from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [file join $cases missing]
    set result [post snm.tcl]
    unset env(SIGNOFF_DIR)
    lassign $result status out err
    list $status [regexp -line {^\w+ = } $out] [expr {$err ne ""}]
} -result {1 0 1}

# ---------------------------------------------------------------------------
test worst-1 {worst min of unequal values, both orders} -body {
    list [kea::worst min {12.5 80}] [kea::worst min {80 12.5}]
} -result {12.5 12.5}

test worst-2 {worst max of unequal values, both orders} -body {
    list [kea::worst max {4e-15 6e-16}] [kea::worst max {6e-16 4e-15}]
} -result {4e-15 4e-15}

test worst-4 {sixteen values, the worst at bit 7, forward and reversed} -body {
    set leaks [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$bit == 7 ? 9e-15 : (1 + $bit) * 1e-16}}]
    set margins [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$bit == 7 ? 12.5 : 100.0 - $bit}}]
    list [kea::worst max $leaks] [kea::worst max [lreverse $leaks]] \
        [kea::worst min $margins] [kea::worst min [lreverse $margins]]
} -result {9e-15 9e-15 12.5 12.5}

test worst-3 {worst rejects a non-number and an unknown direction} -body {
    list [catch {kea::worst min {1 nan}}] [catch {kea::worst low {1 2}}] [catch {kea::worst min {}}]
} -result {1 1 1}

test wm-post-1 {write_margin.tcl prints the worse polarity, in both orders} -body {
    list [post write_margin.tcl [file join $cases wm_ok]] [post write_margin.tcl [file join $cases wm_swapped]]
} -result {{0 {margin_mv = 185.703} {}} {0 {margin_mv = 185.703} {}}}

test wm-post-2 {write_margin.tcl exits 1 without a figure when the start-up write failed} -body {
    lassign [post write_margin.tcl [file join $cases wm_badinit]] status out err
    list $status [regexp -line {^\w+ = } $out] [string match {*start-up write*} $err]
} -result {1 0 1}

test wm-ends-1 {a cell that flips with both bitlines at VDDA fails, though the search returned 598 mV} -body {
    lassign [post write_margin.tcl [file join $cases wm_allflip]] status out err
    list $status $out [string match {*flipped with both bitlines at VDDA (w1)*} $err]
} -result {1 {} 1}

test wm-ends-2 {a cell that does not flip at the bottom of the search fails} -body {
    lassign [post write_margin.tcl [file join $cases wm_noflip]] status out err
    list $status $out [string match {*did not flip at the bottom*} $err]
} -result {1 {} 1}

test wm-ends-3 {a result one step below the top or one step above the bottom fails} -body {
    lassign [post write_margin.tcl [file join $cases wm_top]] status_top out_top err_top
    lassign [post write_margin.tcl [file join $cases wm_bottom]] status_bottom out_bottom err_bottom
    list $status_top $out_top [string match {*w0 margin 598.242 mV lies within one step*} $err_top] \
        $status_bottom $out_bottom [string match {*w1 margin -298.242 mV lies within one step*} $err_bottom]
} -result {1 {} 1 1 {} 1}

# The search spans -300 to 600 mV in 512 steps of 1.758 mV. The case sits two
# steps inside each end, w0 below the top and w1 above the bottom.
test wm-ends-4 {two steps from either end is a margin: known answer bottom plus two steps} -body {
    set answer [format "margin_mv = %.3f" [expr {-300.0 + 2 * 900.0 / 512}]]
    list [post write_margin.tcl [file join $cases wm_inside]] $answer
} -result {{0 {margin_mv = -296.484} {}} {margin_mv = -296.484}}

test wm-ends-5 {a log without an end check, or no log, fails} -body {
    lassign [post write_margin.tcl [file join $cases wm_short]] status_short out_short err_short
    lassign [post write_margin.tcl [file join $cases missing]] status_missing out_missing err_missing
    list $status_short $out_short [string match {*no keeps_at_vdda_w1*} $err_short] \
        $status_missing $out_missing [string match {*missing*} $err_missing]
} -result {1 {} 1 1 {} 1}

# ---------------------------------------------------------------------------
test db-1 {a ratio of 50 is 33.98 dB} -body {
    format %.2f [kea::ratio_db 50 1]
} -result 33.98

test db-2 {femtoampere leak: 20 nA over 4 fA is 133.98 dB, sign ignored} -body {
    list [format %.2f [kea::ratio_db 20e-9 4e-15]] [format %.2f [kea::ratio_db 20e-9 -4e-15]]
} -result {133.98 133.98}

test db-3 {a zero or non-numeric current fails} -body {
    list [catch {kea::ratio_db 1e-6 0}] [catch {kea::ratio_db 1e-6 nan}]
} -result {1 1}

test rr-post-1 {read_ratio.tcl picks the larger femtoampere leak, in both orders} -body {
    list [post read_ratio.tcl [file join $cases rr_fa]] [post read_ratio.tcl [file join $cases rr_fa_swapped]]
} -result [lrepeat 2 [list 0 "i_read_ua = 0.02\ni_leak_pa = 0.004\nratio_db = 133.9794" {}]]

test rr-post-2 {read_ratio.tcl exits 1 without a figure when a cell lost its data} -body {
    lassign [post read_ratio.tcl [file join $cases rr_lost]] status out err
    list $status [regexp -line {^\w+ = } $out] [string match {*lost its data*} $err]
} -result {1 0 1}

cleanupTests
