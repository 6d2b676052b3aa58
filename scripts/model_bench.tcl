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

# VREF sits 0.15 V below VDDA, and the sense margin row asks for 50 mV past
# it, so a read of 1 has developed once RBL has fallen by their sum.
set swing [expr {0.15 + 0.050}]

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

# ============================================================================
# Blocks deck
# ============================================================================
# Replica column with the sense-enable chain, and one read column whose 16
# cells hold 1. Three steps: a DC sweep of RBLR gives the trip level; ramps
# of RBLR to the trip and of RBL by the sense swing, with every row off, give
# the two loads as charge over swing; row 0 on with both lines held mid-swing
# gives the replica and cell read currents.
proc blocks_deck {} {
    global vdd swing
    set half [expr {$vdd / 2.0}]
    set text [head "kea_lowrail model blocks: replica column and one read column"]
    append text "
.param vsr={vdd} vrep={vdd} vsb={vdd} vbit={vdd} von=0

* supplies, reference and idle rows
vvdda vdda 0 {vdd}
vvref vref 0 {vdd-0.15}
vpre  pre  0 {vdd}
vrwl0 rwl0 0 {von}
vfoot0 foot0 0 {vdd-von}

* replica column and its trip inverter
vrblr rblr 0 pwl(0 {vsr} 10n {vsr} 110n {vrep})
xrep rblr pre rwl0 [lrepeat 15 0] foot0 [lrepeat 15 vdda] vdda 0 kea_replica
xtim 0 vdda 0 vdda rblr w1 w2 r1 r2 tpre sae vdda 0 kea_timing

* read column, sense amplifier off
vrbl rbl 0 pwl(0 {vsb} 10n {vsb} 110n {vbit})
xc0 vdda vdda 0 rbl rwl0 foot0 vdda vdda 0 kea_bitcell
[repeat 1 15 "xm@ vdda vdda 0 rbl 0 vdda vdda vdda 0 kea_bitcell\n"]xpre rbl pre vdda kea_precharge
xsa rbl vref 0 sq sqb vdda 0 kea_sense
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc0.qbb)={vdd}
[repeat 1 15 ".ic v(xm@.q)={vdd} v(xm@.qb)=0 v(xm@.qbb)={vdd}\n"]
.control
let vtrip = -1
dc vrblr 0 $vdd 1m
meas dc vtrip when v(sae)=$half cross=1
echo \"vtrip = \$&vtrip\"
let mid = ($vdd + vtrip) / 2
set trip_level = \"\$&vtrip\"
set mid_level = \"\$&mid\"

alterparam vrep = \$trip_level
alterparam vbit = [expr {$vdd - $swing}]
reset
tran 0.1n 120n
let q_replica = 0
let q_rbl = 0
meas tran q_replica integ i(vrblr) from=10n to=110n
meas tran q_rbl integ i(vrbl) from=10n to=110n
echo \"q_replica = \$&q_replica\"
echo \"q_rbl = \$&q_rbl\"

alterparam von = $vdd
alterparam vsr = \$mid_level
alterparam vrep = \$mid_level
alterparam vsb = [expr {$vdd - $swing / 2}]
alterparam vbit = [expr {$vdd - $swing / 2}]
reset
tran 0.1n 40n
let i_replica = 0
let i_cell = 0
meas tran i_replica avg i(vrblr) from=30n to=40n
meas tran i_cell avg i(vrbl) from=30n to=40n
echo \"i_replica = \$&i_replica\"
echo \"i_cell = \$&i_cell\"
.endc
.end
"
    return $text
}

# ============================================================================
# Read path deck
# ============================================================================
# One read of row 0 from the CLK pin with the row already decoded: clock
# buffer, timing, row drivers, the array, replica, and every column's
# precharge, write driver, sense amplifier and level shifter. 21 registers
# load the clock. Every row holds 0x5555, so each column's mates hold its
# read value, the worst data for both reads, and each latch starts on the
# other value.
proc path_deck {trip flat} {
    global vdd vddh
    set half [expr {$vdd / 2.0}]
    # a read below 0.55 V outlasts 300 ns
    set stop [expr {$vdd < 0.55 ? 1500 : 300}]
    set pin [expr {$vddh / 2.0}]
    set array {}
    foreach prefix {wbl wblb rbl wwl rwl foot vvdd} { lappend array {*}[kea::model::names $prefix] }
    set text [head "kea_lowrail model read path: one read of row 0 from the clock pin"]
    append text "
* supplies, reference and clock
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
vvref vrefpin 0 {vdd-0.15}
rvref vrefpin vref 10k
xdecap vref 0 kea_vrefcap
vclk clkin 0 pwl(0 0 20n 0 21n {vddh})
rclk clkin clk 1k
vrow row0 0 {vdd}

* clock, timing and the registers' clock load
xclk clk ck ckb vdda 0 kea_clkbuf
xtim ck ckb 0 vdda rblr w1 w2 r1 r2 pre sae vdda 0 kea_timing
[repeat 1 21 "xff@ 0 ck ckb ffq@ ffqb@ vdda 0 kea_dff\n"]
* rows and array
xrow0 row0 w1 w2 r1 r2 wwl0 rwl0 foot0 vvdd0 vdda 0 kea_rowdrv
[repeat 1 15 "xrow@ 0 w1 w2 r1 r2 wwl@ rwl@ foot@ vvdd@ vdda 0 kea_rowdrv\n"]"
    append text "xarray [join $array] vdda 0 kea_array
xrep rblr pre [join [kea::model::names rwl]] [join [kea::model::names foot]] vdda 0 kea_replica

* columns
[repeat 0 15 "xwd@ 0 0 ck ckb wbl@ wblb@ vdda 0 kea_wdrv\nxpre@ rbl@ pre vdda kea_precharge\nxsa@ rbl@ vref sae sq@ sqb@ vdda 0 kea_sense\nxls@ sq@ sqb@ q@ vddh 0 kea_lshift\ncq@ q@ 0 10f\n"]
* stored data and latch start
"
    for {set row 0} {$row < 16} {incr row} {
        set line ".ic"
        for {set column 0} {$column < 16} {incr column} {
            set one [expr {$column % 2 == 0}]
            append line " v([kea::model::cell_node $flat $row $column q])=[expr {$one ? "{vdd}" : 0}]"
            append line " v([kea::model::cell_node $flat $row $column qb])=[expr {$one ? 0 : "{vdd}"}]"
        }
        append text "$line\n"
    }
    set line ".ic"
    for {set column 0} {$column < 16} {incr column} {
        set one [expr {$column % 2 == 0}]
        append line " v(sq$column)=[expr {$one ? 0 : "{vdd}"}] v(sqb$column)=[expr {$one ? "{vdd}" : 0}]"
    }
    append text "$line\n"

    append text "
.save v(clk) v(rwl0) v(rblr) [join [lmap c [kea::model::names sq] {string cat v( $c )}]] [join [lmap c [kea::model::names q] {string cat v( $c )}]]
.control
tran 0.5n ${stop}n
let t_clk = -1
let t_rwl = -1
let t_trip = -1
meas tran t_clk when v(clk)=$pin rise=1
meas tran t_rwl when v(rwl0)=$half rise=1 td=20n
meas tran t_trip when v(rblr)=$trip fall=1 td=20n
echo \"t_clk = \$&t_clk\"
echo \"t_rwl = \$&t_rwl\"
echo \"t_trip = \$&t_trip\"
"
    # A vector named as a node hides it from later measures, hence the t_.
    for {set column 0} {$column < 16} {incr column} {
        append text "let t_sq$column = -1\nlet t_q$column = -1\n"
        append text "meas tran t_sq$column when v(sq$column)=$half cross=1 td=20n\n"
        append text "meas tran t_q$column when v(q$column)=$pin cross=1 td=20n\n"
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

    set log [spice model_blocks [blocks_deck]]
    set values [kea::model::figures $log {vtrip q_replica q_rbl i_replica i_cell}]
    set blocks [kea::model::block_terms $values $vdd $swing]
    set parameters $blocks

    if {$mode in {access path}} {
        set flat [kea::model::flat_array $env(SIGNOFF_NETLIST)]
        set log [spice model_path [path_deck [dict get $values vtrip] $flat]]
        set names {t_clk t_rwl t_trip}
        foreach column [kea::model::names ""] { lappend names t_sq$column t_q$column }
        set times [dict create]
        dict for {name value} [kea::model::figures $log $names] { dict set times [string range $name 2 end] $value }
        set path [kea::model::path_terms $times]
        foreach {key name} {T_DECODE t_decode_ns T_SENSE t_sense_ns T_SHIFT t_shift_ns} {
            dict set parameters $key [dict get $path $name]
        }

        # The path mode feeds the long model records and skips the macro.
        if {$mode eq "access"} {
            set deck [read_text [file join $root bench model_access.sp]]
            spice model_access [kea::model::adapt_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $flat]
            set expect [kea::read_expect [file join $root bench model_access.expect]]
            set table [kea::read_table [file join $folder [dict get $expect data]]]
            set macro [kea::check_run $table $expect]
        }
    } else {
        # The margin needs no delay term, so the model's access time is
        # left out of this bench.
        foreach key {T_DECODE T_SENSE T_SHIFT} { dict set parameters $key 0.0 }
    }

    set options {}
    dict for {key value} $parameters { lappend options -Pkea_model_tb.$key=$value }
    exec iverilog -g2012 -Wall -Wno-timescale -s kea_model_tb -o model_tb.vvp {*}$options \
        [file join $root model kea_lowrail.sv] [file join $root tb kea_model_tb.sv] 2>@1
    set names {t_replica_ns t_develop_ns margin_ratio}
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
puts [format "t_replica_ns = %.6g" [dict get $model t_replica_ns]]
puts [format "t_develop_ns = %.6g" [dict get $model t_develop_ns]]
puts [format "margin_ratio = %.6g" [dict get $model margin_ratio]]
if {$mode in {access path}} {
    dict for {name value} $path { puts [format "%s = %.6g" $name $value] }
    puts [format "t_model_ns = %.6g" [dict get $model t_model_ns]]
}
if {$mode eq "access"} {
    set transistors [dict get $macro t_access_ns]
    set estimate [dict get $model t_model_ns]
    puts [format "t_transistor_ns = %.6g" $transistors]
    puts [format "access_error_pct = %.6g" [kea::model::error_pct $estimate $transistors]]
}
