#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gen_benches.tcl   writes the whole-macro benches
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/gen_benches.tcl [output folder]

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "bench"}]
set bits 16

proc range {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result $i }
    return $result
}

proc checkerboard {word phase} {
    expr {(($word + $phase) % 2) ? 0xAAAA : 0x5555}
}

# ============================================================================
# Stimulus
# ============================================================================
# Operations are {write address data} or {read address expected}. Inputs
# change at the falling clock edge ending the previous cycle, so every
# register sees half a period of setup and of hold.

proc pin_source {name levels} {
    set points "0 {[lindex $levels 0]*vddh}"
    set previous [lindex $levels 0]
    set cycle 0
    foreach level $levels {
        if {$level != $previous} {
            append points " {$cycle*per-0.5n} {$previous*vddh} {$cycle*per+0.5n} {$level*vddh}"
            set previous $level
        }
        incr cycle
    }
    return "v$name ${name}_s 0 pwl($points)\nr$name ${name}_s $name 1k\n"
}

proc stimulus {operations} {
    global bits
    foreach name {we a0 a1 a2 a3} { set level($name) {} }
    foreach bit [range $bits] { set level(d$bit) {} }
    set data 0
    foreach operation $operations {
        lassign $operation kind address value
        lappend level(we) [expr {$kind eq "write"}]
        foreach bit [range 4] { lappend level(a$bit) [expr {($address >> $bit) & 1}] }
        if {$kind eq "write"} { set data $value }
        foreach bit [range $bits] { lappend level(d$bit) [expr {($data >> $bit) & 1}] }
    }

    set text "\n* clock and pins, 1 kOhm source and 1 ns edges\n"
    append text "vclk clk_s 0 pulse(0 {vddh} {per/2} 1n 1n {per/2-1n} {per})\nrclk clk_s clk 1k\n"
    foreach name [lsort -dictionary [array names level]] {
        append text [pin_source $name $level($name)]
    }
    return $text
}

proc fixture {} {
    global bits
    set pins {}
    set controls {}
    set outputs {}
    foreach bit [range 4] { lappend pins a$bit; lappend controls ca$bit }
    foreach bit [range $bits] { lappend pins d$bit; lappend controls cd$bit; lappend outputs q$bit }
    set text "\n* supplies\n"
    append text "vdda vdda 0 {vdd}\nvddh vddh 0 {vddh}\n"
    append text "\n* read reference through its bench resistor\n"
    append text "vref vref_s 0 {vdd-0.15}\nrref vref_s vref 10k\n"
    append text "\n* test mode off, controller inputs held low\n"
    append text "vtm tm_s 0 0\nrtm tm_s tm 1k\n"
    foreach control [concat $controls cwe] { append text "r$control $control tm_s 10k\n" }
    append text "\n* output pin loads\n"
    foreach output $outputs { append text "c$output $output 0 10f\n" }
    append text "\n* macro\n"
    append text "xdut clk [join $pins] we tm [join $controls] cwe [join $outputs] vref vdda vddh 0 kea_core\n"
    return $text
}

# ============================================================================
# Read check
# ============================================================================
# Every read bit is sampled at the falling clock edge that ends its cycle and
# compared with VDDH/2. The smallest distance from VDDH/2 is printed as well.

proc read_check {operations} {
    global bits
    set cycles {}
    set expected {}
    set cycle 0
    foreach operation $operations {
        lassign $operation kind address value
        if {$kind eq "read"} {
            lappend cycles $cycle
            lappend expected $value
        }
        incr cycle
    }
    set text "compose cycles values $cycles\n"
    foreach bit [range $bits] {
        set values {}
        foreach word $expected { lappend values [expr {($word >> $bit) & 1}] }
        append text "compose expect$bit values $values\n"
    }
    append text "let errors = 0\nlet margin = vddh\nlet index = 0\n"
    append text "while index lt [llength $cycles]\n"
    append text "  let sample = (cycles\[index\] + 1) * per - 1n\n"
    foreach bit [range $bits] {
        append text "  meas tran level find v(q$bit) at=\$&sample\n"
        append text "  let high = level gt vddh / 2\n"
        append text "  if high ne expect$bit\[index\]\n    let errors = errors + 1\n  end\n"
        append text "  let distance = abs(level - vddh / 2)\n"
        append text "  if distance lt margin\n    let margin = distance\n  end\n"
    }
    append text "  let index = index + 1\nend\n"
    return $text
}

proc period_lines {} {
    return "let vdd = v(vdda)\[0\]\nlet vddh = v(vddh)\[0\]\nlet per = 1e-6\nif vdd lt 0.55\n  let per = 2e-6\nend\n"
}

proc deck {title operations saves measures} {
    set cycles [llength $operations]
    set text "$title\n"
    append text "* Generated by scripts/gen_benches.tcl, do not edit.\n"
    append text ".include \$ROOT/cells/kea_array.spice\n.include \$ROOT/cells/kea_core.spice\n"
    append text "\n* clock period, longer below 0.55 V\n.param per = {vdd < 0.55 ? 2u : 1u}\n"
    append text [fixture]
    append text [stimulus $operations]
    append text "\n.tran 1n {[expr {$cycles + 0.25}]*per} 0 20n\n.save $saves\n"
    append text "\n.control\nset nomeasout\nrun\n"
    append text [period_lines]
    append text $measures
    append text ".endc\n.end\n"
    return $text
}

proc write_deck {name text} {
    global folder
    set file [open [file join $folder $name.sp] w]
    puts -nonewline $file $text
    close $file
}

set outputs {}
foreach bit [range $bits] { lappend outputs v(q$bit) }
set probes "v(vdda) v(vddh) [join $outputs]"

# ============================================================================
# pattern
# ============================================================================
set operations {}
foreach phase {0 1} {
    foreach word [range 16] { lappend operations [list write $word [checkerboard $word $phase]] }
    foreach word [range 16] { lappend operations [list read $word [checkerboard $word $phase]] }
}
set measures [read_check $operations]
append measures "echo \"errors = \$&errors\"\n"
append measures "let margin_mv = margin * 1000\necho \"q_margin_mv = \$&margin_mv\"\n"
write_deck pattern [deck "kea_lowrail pattern: checkerboard and complement over 256 bits" \
    $operations "$probes v(xdut.xrow0.hdr) v(xdut.wwl0)" $measures]
