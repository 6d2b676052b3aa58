#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_bench.tcl   behavioural model against the transistors
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/model_bench.tcl access|margin|path
source [file join [file dirname [file normalize [info script]]] kea_model.tcl]

set mode [lindex $argv 0]
if {$mode ni {access margin path}} {
    puts stderr "usage: model_bench.tcl access|margin|path"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDH PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model_bench.tcl: $name is not set"
        exit 2
    }
}
set root   [pwd]
set folder $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set vddh   $env(SIGNOFF_VDDH)
set half   [expr {$vdd / 2.0}]
set pin    [expr {$vddh / 2.0}]

# VREF sits 0.15 V below VDDA, and the sense margin row asks for 50 mV past
# it, so a read of 1 has developed once RBL has fallen by their sum.
set swing [expr {0.15 + 0.050}]

# A read below 0.55 V outlasts 300 ns.
set limit [expr {$vdd < 0.55 ? 1500 : 300}]

# whole-macro table of RWL, RBLR, SAE and the latches, beside model_access.dat
set path_table model_path.dat

# ============================================================================
# Simulation
# ============================================================================
proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# ngspice in batch mode on one deck. A non-zero exit or an error line in the
# log fails the bench.
proc spice {name text} {
    global folder
    write_text [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "ngspice $name failed: [lindex [split $message \n] 0] (see $log)"
    }
    set lines [split [read_text $log] \n]
    set bad [lsearch -all -inline -regexp $lines {(?i)^\s*error|timestep too small}]
    if {[llength $bad]} {
        error "ngspice $name: [lindex $bad 0] (see $log)"
    }
    return $log
}

proc head {title} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}

# body once for each index from first to last, with @ standing for it
proc repeat {first last body} {
    set text ""
    for {set i $first} {$i <= $last} {incr i} { append text [string map [list @ $i] $body] }
    return $text
}

# Column c reads bit c of 0x5555, the word of row 15 in the macro's run.
proc reads_one {column} { expr {$column % 2 == 0} }

# ============================================================================
# Replica deck
# ============================================================================
# Replica column with the sense-enable chain, the read row 0 behind its own
# row driver, and one read column whose 16 cells hold 1. A DC sweep of RBLR
# gives the trip level. Ramps of RBLR to the trip and of RBL by the sense
# swing, with every row off, give the two loads as charge over swing. An
# operating point with row 0 read gives both currents: RWL0 at VDDA, FOOT0
# at the lift that the row's 16 cells and the replica's four stacks give
# through the foot driver, RBLR in the middle of its swing and every RBL of
# the row half a sense swing below VDDA.
#
# The operating point is the one that opens a 1 ps transient, because that
# one keeps each cell's QB at its .ic value. A plain op needed gmin stepping
# at fs, which drops node sets, and every cell of the row came out
# metastable. QB sits within 0.1 uV of ground in the true solution, so the
# hold carries no current that counts.
proc replica_deck {} {
    global vdd swing half
    set text [head "kea_lowrail model replica: replica column, read row and one read column"]
    append text "
.param vsr={vdd} vrep={vdd} vsb={vdd} vbit={vdd} von=0

* supplies, reference and precharge off
vvdda vdda 0 {vdd}
vvref vref 0 {vdd-0.15}
vpre  pre  0 {vdd}

* row 0 driver, read while von is VDDA
vrow0 row0 0 {von}
vr1   r1   0 {von}
vr2   r2   0 {von}
vw1   w1   0 0
vw2   w2   0 0
xrow0 row0 w1 w2 r1 r2 wwl0 rwl0 foot0 vvdd0 vdda 0 kea_rowdrv

* replica column, its wire and the sense-enable chain
vrblr rblr 0 pwl(0 {vsr} 10n {vsr} 30n {vrep})
xrep rblr pre rwl0 [lrepeat 15 0] foot0 [lrepeat 15 vdda] vdda 0 kea_replica
xwrblr rblr 0 kea_wire um=43.2   $ RBLR along 16 rows, as in the core
xtim 0 vdda 0 vdda rblr tw1 tw2 tr1 tr2 tpre sae vdda 0 kea_timing
xwsae sae 0 kea_wire um=112.6    $ SAE across 16 comparators, as in the core

* row 0, bitlines held as the write drivers hold them in a read
vrow  rblrow 0 {vbit}
[repeat 1 15 "xr@ 0 0 wwl0 rblrow rwl0 foot0 vvdd0 vdda 0 kea_bitcell\n"]
* read column, row 0 in it, comparator off
vrbl rbl 0 pwl(0 {vsb} 10n {vsb} 30n {vbit})
xc0 0 0 wwl0 rbl rwl0 foot0 vvdd0 vdda 0 kea_bitcell
[repeat 1 15 "xm@ vdda vdda 0 rbl 0 vdda vdda vdda 0 kea_bitcell\n"]xpre rbl pre vdda kea_precharge
xsa rbl vref 0 sq sqb vdda 0 kea_sense

* stored ones
.ic v(xc0.qb)=0 [join [lmap row [lrange [kea::model::names ""] 1 end] {string cat "v(xm$row.qb)=0 v(xr$row.qb)=0"}]]

.control
let vtrip = -1
dc vrblr 0 $vdd 2m
meas dc vtrip when v(sae)=$half cross=1
echo \"vtrip = \$&vtrip\"
let mid = ($vdd + vtrip) / 2
set trip_level = \"\$&vtrip\"
set mid_level = \"\$&mid\"

* loads
alterparam vrep = \$trip_level
alterparam vbit = [expr {$vdd - $swing}]
reset
tran 0.1n 40n
let q_replica = 0
let q_rbl = 0
meas tran q_replica integ i(vrblr) from=10n to=30n
meas tran q_rbl integ i(vrbl) from=10n to=30n
echo \"q_replica = \$&q_replica\"
echo \"q_rbl = \$&q_rbl\"

* currents
alterparam von = $vdd
alterparam vsr = \$mid_level
alterparam vrep = \$mid_level
alterparam vsb = [expr {$vdd - $swing / 2}]
alterparam vbit = [expr {$vdd - $swing / 2}]
reset
tran 1p 1p
let i_replica = i(vrblr)\[0\]
let i_cell = i(vrbl)\[0\]
let foot = v(foot0)\[0\]
let wordline = v(rwl0)\[0\]
let state = vector(16)
let state\[0\] = v(xc0.q)\[0\] - v(xc0.qb)\[0\]
[repeat 1 15 "let state\[@\] = v(xr@.q)\[0\] - v(xr@.qb)\[0\]\n"]let weakest = vecmin(state)
echo \"i_replica = \$&i_replica\"
echo \"i_cell = \$&i_cell\"
echo \"foot0 = \$&foot\"
echo \"rwl0 = \$&wordline\"
echo \"row_state = \$&weakest\"
.endc
.end
"
    return $text
}

# ============================================================================
# Decode deck
# ============================================================================
# A read of row 0 after a write of row 15, from the CLK pin: clock buffer
# with every register and write driver on CK and CKB, address registers,
# decoder, timing block and the 16 row drivers. Row 0 carries its 16 cells
# and the replica's stacks. The estimated wires are those of the core. The
# registered WE falls at the edge, the slowest case of the read enables
# (R1 then trails R2), so FOOT0 may fall after RWL0 has risen. The run stops
# once RWL0 has settled and FOOT0 is down.
proc decode_deck {} {
    global vdd vddh limit half pin
    set high [expr {0.95 * $vdd}]
    set low [expr {0.25 * $vdd}]
    set settled [expr {0.9 * $vdd}]
    set text [head "kea_lowrail model decode: clock pin to RWL0 and FOOT0 in a read of row 0 after a write of row 15"]
    append text "
* supplies and clock pin
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
vclk clkin 0 pwl(0 0 20n 0 21n {vddh})
rclk clkin clk 1k

* clock buffer and wires, lengths as in the core
xclk clk ck ckb vdda 0 kea_clkbuf
xwck  ck  0 kea_wire um=155.8
xwckb ckb 0 kea_wire um=155.8

* registers: address 15 to 0, data 0, WE 1 to 0
vlow low 0 0
[repeat 0 3 "xra@ low ck ckb a@q a@n vdda 0 kea_dff\n"][repeat 0 15 "xrd@ low ck ckb d@q d@n vdda 0 kea_dff\n"]xrwe low ck ckb weq wen vdda 0 kea_dff
xwweq weq 0 kea_wire um=112.6
.ic [join [lmap bit {0 1 2 3} {string cat "v(a${bit}q)=\{vdd\} v(a${bit}n)=0"}]]
.ic [join [lmap bit [kea::model::names ""] {string cat "v(d${bit}q)=0 v(d${bit}n)=\{vdd\}"}]] v(weq)={vdd} v(wen)=0

* decoder and row selects
xdec a0q a0n a1q a1n a2q a2n a3q a3n [join [kea::model::names row]] vdda 0 kea_rowdec
[repeat 0 15 "xwrow@ row@ 0 kea_wire um=20\n"]
* timing; RBLR held high, so SAE stays low
vrblr rblr 0 {vdd}
xtim ck ckb weq wen rblr w1 w2 r1 r2 pre sae vdda 0 kea_timing
xww1  w1  0 kea_wire um=43.2
xww2  w2  0 kea_wire um=43.2
xwr1  r1  0 kea_wire um=43.2
xwr2  r2  0 kea_wire um=43.2
xwpre pre 0 kea_wire um=112.6
xwsae sae 0 kea_wire um=112.6

* row drivers
[repeat 0 15 "xrow@ row@ w1 w2 r1 r2 wwl@ rwl@ foot@ vvdd@ vdda 0 kea_rowdrv\n"]
* row 0 and the replica; RBLs held at VDDA
* The row line carries no estimate. Its wire comes with the 16 extracted
* cells (26.0 fF, against 29.0 fF on rwl0 of the extracted array).
vrbl rbl 0 {vdd}
[repeat 0 15 "xc@ wbl@ wblb@ wwl0 rbl rwl0 foot0 vvdd0 vdda 0 kea_bitcell\n"]xrep rblr pre [join [kea::model::names rwl]] [join [kea::model::names foot]] vdda 0 kea_replica
.ic [join [lmap column [kea::model::names ""] {string cat "v(xc${column}.q)=\{vdd\} v(xc${column}.qb)=0"}]]

* columns: precharge and write drivers
[repeat 0 15 "xpre@ rbl pre vdda kea_precharge\nxwd@ d@q weq ck ckb wbl@ wblb@ vdda 0 kea_wdrv\n"]
.save v(clk) v(rwl0) v(foot0)
.control
stop when time > 21n when v(rwl0) > $high when v(foot0) < $low
tran 0.1n ${limit}n
let t_clk = -1
let t_rwl = -1
let t_settled = -1
let t_foot = -1
meas tran t_clk when v(clk)=$pin rise=1
meas tran t_rwl when v(rwl0)=$half rise=1 td=20n
meas tran t_settled when v(rwl0)=$settled rise=1 td=20n
meas tran t_foot when v(foot0)=$half fall=1 td=20n
echo \"t_clk = \$&t_clk\"
echo \"t_rwl = \$&t_rwl\"
echo \"t_settled = \$&t_settled\"
echo \"t_foot = \$&t_foot\"
.endc
.end
"
    return $text
}

# ============================================================================
# Comparator deck
# ============================================================================
# The sense-enable chain of the timing block and 16 comparators with their
# loads: SAE and VREF wires, the decoupled VREF through its pin resistor,
# latch output wires and the level shifters with their pins. RBLR falls from
# VDDA at the model's own rate, replica current over replica load. Each RBL is
# held 150 mV from VREF, the input a stored 0 gives, read 1 on the even
# columns, and each latch starts on the other value. The run stops once every
# latch output has crossed 90% of its swing.
proc comparator_deck {trip rate} {
    global vdd vddh limit half pin
    set fall [expr {$vdd / $rate}]
    set conditions "stop when time > 21n"
    foreach column [kea::model::names ""] {
        append conditions [expr {[reads_one $column] ? " when v(sq$column) > [expr {0.9 * $vdd}]" : " when v(sq$column) < [expr {0.1 * $vdd}]"}]
    }
    set text [head "kea_lowrail model comparator: sense enable and 16 comparators from a falling RBLR"]
    append text "
* supplies and reference
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
vvref vrefpin 0 {vdd-0.15}
rvref vrefpin vref 10k
xdecap vref 0 kea_vrefcap
xwvref vref 0 kea_wire um=112.6   $ as in the core

* replica bitline at the model's rate, [format %.4g [expr {$rate * 1e-9}]] V/ns
vrblr rblr 0 pwl(0 {vdd} 20n {vdd} [format %.6g [expr {20e-9 + $fall}]] 0)

* sense enable
xtim 0 vdda 0 vdda rblr tw1 tw2 tr1 tr2 tpre sae vdda 0 kea_timing
xwsae sae 0 kea_wire um=112.6     $ as in the core

* columns, wires as in the core
"
    foreach column [kea::model::names ""] {
        set level [expr {[reads_one $column] ? "{vdd-0.3}" : "{vdd}"}]
        append text "vrbl$column rbl$column 0 $level\n"
        append text [string map [list @ $column] "xsa@ rbl@ vref sae sq@ sqb@ vdda 0 kea_sense\nxwsq@ sq@ 0 kea_wire um=12\nxwsqb@ sqb@ 0 kea_wire um=12\nxls@ sq@ sqb@ q@ vddh 0 kea_lshift\ncq@ q@ 0 10f\n"]
    }
    set line ".ic"
    foreach column [kea::model::names ""] {
        set one [reads_one $column]
        append line " v(sq$column)=[expr {$one ? 0 : "{vdd}"}] v(sqb$column)=[expr {$one ? "{vdd}" : 0}]"
    }
    append text "$line\n"
    append text "
.save v(rblr) [join [lmap c [kea::model::names sq] {string cat v( $c )}]]
.control
$conditions
tran 0.1n [format %.6g [expr {20 + $fall * 1e9 + $limit}]]n
let t_trip = -1
meas tran t_trip when v(rblr)=$trip fall=1
echo \"t_trip = \$&t_trip\"
"
    # A vector named as a node hides it from later measures, hence the t_.
    foreach column [kea::model::names ""] {
        append text "let t_sq$column = -1\n"
        append text "meas tran t_sq$column when v(sq$column)=$half cross=1 td=20n\n"
        append text "echo \"t_sq$column = \$&t_sq$column\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ============================================================================
# Shifter deck
# ============================================================================
# Two level shifters, each driven by the SR latch of its own comparator as
# in the core, one reading 1 and one reading 0, with the latch output wires
# and the pin load. SAE comes from the bench through 1 kOhm with a 1 ns edge.
proc shifter_deck {} {
    global vdd vddh limit half pin
    set text [head "kea_lowrail model shifter: two level shifters driven by their latches"]
    append text "
* supplies, reference and sense enable
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
vvref vrefpin 0 {vdd-0.15}
rvref vrefpin vref 10k
vsae saein 0 pwl(0 0 20n 0 21n {vdd})
rsae saein sae 1k

* column 0 reads 1, column 1 reads 0
vrbl0 rbl0 0 {vdd-0.3}
vrbl1 rbl1 0 {vdd}
[repeat 0 1 "xsa@ rbl@ vref sae sq@ sqb@ vdda 0 kea_sense\nxwsq@ sq@ 0 kea_wire um=12\nxwsqb@ sqb@ 0 kea_wire um=12\nxls@ sq@ sqb@ q@ vddh 0 kea_lshift\ncq@ q@ 0 10f\n"].ic v(sq0)=0 v(sqb0)={vdd} v(sq1)={vdd} v(sqb1)=0

.save v(sq0) v(sq1) v(q0) v(q1)
.control
stop when time > 21n when v(q0) > [expr {0.9 * $vddh}] when v(q1) < [expr {0.1 * $vddh}]
tran 0.05n ${limit}n
"
    foreach column {0 1} direction {rise fall} {
        append text "let t_sq$column = -1\nlet t_q$column = -1\n"
        append text "meas tran t_sq$column when v(sq$column)=$half $direction=1 td=20n\n"
        append text "meas tran t_q$column when v(q$column)=$pin $direction=1 td=20n\n"
        append text "echo \"t_sq$column = \$&t_sq$column\"\necho \"t_q$column = \$&t_q$column\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ============================================================================
# Runs
# ============================================================================
if {[catch {
    write_text [file join $folder .spiceinit] [kea::model::spiceinit $env(PDK_ROOT)]
    set env(SPICE_USERINIT_DIR) $folder
    cd $folder

    set log [spice model_replica [replica_deck]]
    set values [kea::model::figures $log {vtrip q_replica q_rbl i_replica i_cell foot0 rwl0 row_state}]
    set blocks [kea::model::block_terms $values $vdd $swing]
    set parameters $blocks
    set lift [expr {[dict get $values foot0] * 1e3}]

    if {$mode in {access path}} {
        set log [spice model_decode [decode_deck]]
        set times [kea::model::figures $log {t_clk t_rwl t_settled t_foot}]
        set decode [kea::model::decode_term [dict get $times t_clk] [dict get $times t_rwl]]
        set start [kea::model::start_term [dict get $times t_rwl] [dict get $times t_settled] [dict get $times t_foot]]
        set foot_lag [expr {([dict get $times t_foot] - [dict get $times t_rwl]) * 1e9}]

        set rate [expr {[dict get $blocks I_REPLICA] / [dict get $blocks C_REPLICA] * 1e6}]
        set log [spice model_comparator [comparator_deck [dict get $values vtrip] $rate]]
        set names [concat t_trip [lmap column [kea::model::names ""] {string cat t_sq $column}]]
        set times [kea::model::figures $log $names]
        set sense [kea::model::sense_term [dict get $times t_trip] [lrange [dict values $times] 1 end]]

        set log [spice model_shifter [shifter_deck]]
        set times [kea::model::figures $log {t_sq0 t_q0 t_sq1 t_q1}]
        set shift [kea::model::shift_term [list [list [dict get $times t_sq0] [dict get $times t_q0]] \
                                              [list [dict get $times t_sq1] [dict get $times t_q1]]]]

        dict set parameters T_DECODE $decode
        dict set parameters T_START $start
        dict set parameters T_SENSE $sense
        dict set parameters T_SHIFT $shift

        # The path mode feeds the long model records and skips the macro.
        if {$mode eq "access"} {
            set flat [kea::model::flat_array $env(SIGNOFF_NETLIST)]
            set deck [read_text [file join $root bench model_access.sp]]
            spice model_access [kea::model::adapt_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $flat]
            set expect [kea::read_expect [file join $root bench model_access.expect]]
            set pins [kea::read_table [file join $folder [dict get $expect data]]]
            set macro [kea::check_run $pins $expect]
            set table [kea::read_table [file join $folder $path_table]]
            set replica [kea::model::replica_times $table $expect [dict get $values vtrip]]
            set lags [kea::model::foot_lags $table $expect]

            # Both tables hold the same timepoints of the one run.
            if {[dict get $pins time] ne [dict get $table time]} {
                error "$path_table and [dict get $expect data] do not share their timepoints"
            }
            foreach column [lsearch -all -inline -regexp [dict keys $pins] {^q[0-9]+$}] {
                dict set table $column [dict get $pins $column]
            }
            set spans [kea::model::term_times $table $expect [dict get $values vtrip]]
        }
    } else {
        # The margin needs no delay term, so the model's access time is
        # left out of this bench.
        foreach key {T_DECODE T_START T_SENSE T_SHIFT} { dict set parameters $key 0.0 }
    }

    set options {}
    dict for {key value} $parameters { lappend options -Pkea_model_tb.$key=$value }
    exec iverilog -g2012 -Wall -Wno-timescale -s kea_model_tb -o model_tb.vvp {*}$options \
        [file join $root model kea_lowrail.sv] [file join $root tb kea_model_tb.sv] 2>@1
    set names {t_replica_ns t_discharge_ns t_develop_ns margin_ratio}
    if {$mode in {access path}} {
        exec vvp -n model_tb.vvp > model_tb.log 2>@1
        lappend names t_model_ns
    } else {
        exec vvp -n model_tb.vvp +margin > model_tb.log 2>@1
    }
    set model [kea::model::figures model_tb.log $names]
} message]} {
    puts stderr "model_bench.tcl: $message"
    exit 1
}

# ============================================================================
# Figures
# ============================================================================
dict for {key value} $blocks { puts [format "%s = %.6g" [string tolower $key] $value] }
puts [format "foot_lift_mv = %.6g" $lift]
dict for {name value} [dict remove $model t_model_ns] { puts [format "%s = %.6g" $name $value] }
if {$mode in {access path}} {
    puts [format "t_decode_ns = %.6g" $decode]
    puts [format "t_start_ns = %.6g" $start]
    puts [format "foot_after_rwl_ns = %.6g" $foot_lag]
    puts [format "t_sense_ns = %.6g" $sense]
    puts [format "t_shift_ns = %.6g" $shift]
    puts [format "t_model_ns = %.6g" [dict get $model t_model_ns]]
}
if {$mode eq "access"} {
    set transistors [dict get $macro t_access_ns]
    puts [format "t_transistor_ns = %.6g" $transistors]
    puts [format "access_error_pct = %.6g" [kea::model::error_pct [dict get $model t_model_ns] $transistors]]

    # replica term against the slowest read's replica time
    foreach read $replica {
        lassign $read edge trip enable
        puts [format "t_replica_edge%d_ns = %.6g" $edge $trip]
        puts [format "t_enable_edge%d_ns = %.6g" $edge $enable]
    }
    foreach lag $lags {
        puts [format "foot_after_rwl_edge%d_ns = %.6g" {*}$lag]
    }

    # each term's span in the whole macro, by read and at its slowest
    foreach span $spans {
        lassign $span edge decode trip sense shift
        puts [format "macro_decode_edge%d_ns = %.6g" $edge $decode]
        puts [format "macro_sense_edge%d_ns = %.6g" $edge $sense]
        puts [format "macro_shift_edge%d_ns = %.6g" $edge $shift]
    }
    foreach name {decode sense shift} index {1 3 4} {
        puts [format "macro_%s_ns = %.6g" $name [kea::worst max [lmap span $spans {lindex $span $index}]]]
    }
    set slowest [kea::model::replica_reference $replica]
    puts [format "t_replica_macro_ns = %.6g" $slowest]
    puts [format "replica_error_pct = %.6g" [kea::model::error_pct [dict get $model t_replica_ns] $slowest]]
}
