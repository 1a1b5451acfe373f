#!/usr/bin/env tclsh
# ==============================================================================
# decks.tcl : types out the macro and core benches
# ==============================================================================
# Run from bench/: tclsh decks.tcl

source [file join [file dirname [info script]] .. spice netlist.tcl]

set columns 16
set rows    16
set edge_ns 0.1

# Checkerboard word of an address: 0x5555 on even rows, 0xaaaa on odd ones
proc checkerboard {address} {
    return [expr {($address & 1) ? 0xaaaa : 0x5555}]
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# A cycle is {write address word} or {read address word}, the word being the
# data to write or the data expected. Inputs move at 0.6 of the previous cycle,
# well inside the low phase, and CLK rises at first_ns + k * period_ns.
proc pwl_points {levels first_ns period_ns} {
    global edge_ns
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    set k 0
    foreach level $levels {
        if {$level != $previous} {
            set start [expr {$first_ns + ($k - 0.4) * $period_ns}]
            lappend points [format %.3fn $start] $previous [format %.3fn [expr {$start + $edge_ns}]] $level
            set previous $level
        }
        incr k
    }
    set text ""
    foreach {time level} $points {
        append text " $time [expr {$level ? {VDD} : 0}]"
    }
    return $text
}

proc input_levels {cycles} {
    global columns
    set levels(ce) {}
    set levels(we) {}
    for {set b 0} {$b < 4} {incr b} { set levels(a$b) {} }
    for {set b 0} {$b < $columns} {incr b} { set levels(d$b) {} }
    foreach cycle $cycles {
        lassign $cycle kind address word
        lappend levels(ce) 1
        lappend levels(we) [expr {$kind eq "write"}]
        for {set b 0} {$b < 4} {incr b} { lappend levels(a$b) [expr {($address >> $b) & 1}] }
        for {set b 0} {$b < $columns} {incr b} {
            # data holds its last written value through reads
            if {$kind eq "write"} { set bit [expr {($word >> $b) & 1}] } else {
                set bit [expr {[llength $levels(d$b)] ? [lindex $levels(d$b) end] : 0}]
            }
            lappend levels(d$b) $bit
        }
    }
    return [array get levels]
}

proc stimulus {cycles first_ns period_ns {drivers 1}} {
    global columns
    array set levels [input_levels $cycles]
    set pins [list ce we a0 a1 a2 a3]
    for {set b 0} {$b < $columns} {incr b} { lappend pins d$b }
    set high [expr {$period_ns / 2 - 0.1}]
    if {$drivers} {
        set text "\n* clock and inputs, each through 1 kOhm into a kit buffer\n"
    } else {
        set text "\n* clock and inputs\n"
    }
    append text [format "vclk_src  clk_src 0 pulse(0 {vdd} %.3fn 0.1n 0.1n %.3fn %.3fn)\n" \
        [expr {$first_ns - 0.05}] $high $period_ns]
    if {$drivers} {
        append text "rclk      clk_src clk_in 1k\n"
        append text "xdrive_clk clk clk_in vddio 0 sg13g2_buf_4\n"
    }
    foreach pin $pins {
        set points [wrap [list ( {*}[pwl_points $levels($pin) $first_ns $period_ns] )]]
        append text "vsrc_$pin ${pin}_src 0 pwl\n[string map {VDD {{vdd}}} $points]\n"
        if {$drivers} {
            append text [format "r%-4s     %s_src %s_in 1k\n" $pin $pin $pin]
            append text [format "xdrive_%-4s %s %s_in vddio 0 sg13g2_buf_2\n" $pin $pin $pin]
        }
    }
    return $text
}

# The macro decks skip the operating point, which costs more than a cycle on
# 4,300 transistors, and start from the stored states with the lines idle.
# KLU and reltol 1e-3 keep a cycle near 25 CPU-seconds.
set options ".options klu reltol=1e-3"

proc macro_lines {} {
    global columns rows
    set pins [list clk ce we a0 a1 a2 a3]
    for {set b 0} {$b < $columns} {incr b} { lappend pins d$b }
    for {set b 0} {$b < $columns} {incr b} { lappend pins q$b }
    set text "$::options\n\n* macro and output loads\n"
    append text "vdd   vdd   0 {vdd}\n"
    append text "vddio vddio 0 {vdd}\n"
    append text "xdut\n[wrap [concat $pins vdd 0 duiret]]\n"
    for {set b 0} {$b < $columns} {incr b} {
        append text [format "xload%-2d qn%-2d q%-2d vddio 0 sg13g2_inv_1\n" $b $b $b]
        append text [format "cload%-2d q%-2d 0 10f\n" $b $b]
    }
    return $text
}

# Title, banner, kit cells and the macro with its loads
proc macro_head {name title text} {
    return "$title\n[banner $name $text].include sg13g2_stdcell.spice\n[macro_lines]\n"
}

# Inverse checkerboard, the starting words of the macro decks
proc inverse_words {} {
    set words {}
    for {set r 0} {$r < $::rows} {incr r} { lappend words [expr {0xffff ^ [checkerboard $r]}] }
    return $words
}

# Every cell starts with the given word of its row. The core brings out cell
# (15, 15) and the plain cell as ports, whose nets are the deck's own.
proc state_pair {node_q node_qb bit} {
    set q  [expr {$bit ? {{vdd}} : 0}]
    set qb [expr {$bit ? 0 : {{vdd}}}]
    return " v($node_q)=$q v($node_qb)=$qb"
}

proc initial_state {words {prefix xdut.xarray} {core 0}} {
    global columns rows
    set text "\n* stored state of every cell, lines idle\n"
    set lines [expr {$core ? [string range $prefix 0 [string first . $prefix]-1] : "xdut"}]
    set line ".ic"
    for {set c 0} {$c < $columns} {incr c} {
        append line " v($lines.bl$c)={vdd} v($lines.blb$c)={vdd}"
        if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
    }
    for {set r 0} {$r < $rows} {incr r} {
        append line " v($lines.wl$r)=0 v($lines.wlb$r)={vdd}"
        if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
    }
    if {$core} { append line " v(blp)={vdd} v(blbp)={vdd}" }
    append text "$line\n"
    for {set r 0} {$r < $rows} {incr r} {
        set word [lindex $words $r]
        set line ".ic"
        for {set c 0} {$c < $columns} {incr c} {
            set bit [expr {($word >> $c) & 1}]
            if {$core && $r == $rows - 1 && $c == $columns - 1} {
                append line [state_pair qh qbh $bit]
            } else {
                append line [state_pair $prefix.q_r${r}_c${c} $prefix.qb_r${r}_c${c} $bit]
            }
            if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
        }
        if {$core} {
            if {$r == $rows - 1} {
                append line [state_pair qp qbp [expr {($word >> 15) & 1}]]
            } else {
                append line [state_pair $prefix.qd_r$r $prefix.qbd_r$r [expr {$r & 1}]]
            }
        }
        append text "$line\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# pattern.sp
# ------------------------------------------------------------------------------
# Checkerboard to every word, then at each address a read of it and a write
# of its inverse, then every inverse read back: 64 cycles. An address that
# aliases another then reads the inverse written there. The order runs upward
# at 1.15 V and above and downward below.
proc pattern_cycles {order} {
    set cycles {}
    foreach address $order { lappend cycles [list write $address [checkerboard $address]] }
    foreach address $order {
        lappend cycles [list read  $address [checkerboard $address]]
        lappend cycles [list write $address [expr {0xffff ^ [checkerboard $address]}]]
    }
    foreach address $order { lappend cycles [list read $address [expr {0xffff ^ [checkerboard $address]}]] }
    return $cycles
}

proc expected_points {cycles first_ns period_ns} {
    # level of the even bits expected at each read strobe
    set text " 0 0"
    set k 0
    foreach cycle $cycles {
        lassign $cycle kind address word
        if {$kind eq "read"} {
            set start [expr {$first_ns + $k * $period_ns}]
            set level [expr {($word & 1) ? 1 : 0}]
            append text [format " %.3fn %d %.3fn %d" [expr {$start + 0.05 * $period_ns}] $level \
                [expr {$start + 0.95 * $period_ns}] $level]
        }
        incr k
    }
    return $text
}

set period   10.0
set first    5.0
set upward   {}
for {set a 0} {$a < $rows} {incr a} { lappend upward $a }
set downward [lreverse $upward]
set up_cycles   [pattern_cycles $upward]
set down_cycles [pattern_cycles $downward]
set count [llength $up_cycles]

set file [open pattern.sp w]
puts -nonewline $file [macro_head pattern.sp "Duiret checkerboard pattern on the macro top" \
    "checkerboard and inverse, write and read back"]
set start_words [inverse_words]
puts $file [initial_state $start_words]
puts $file ".if (vdd >= 1.15)"
puts -nonewline $file [stimulus $up_cycles $first $period]
puts $file "vexpect expect 0 pwl\n[wrap [list ( {*}[expected_points $up_cycles $first $period] )]]"
puts $file ".else"
puts -nonewline $file [stimulus $down_cycles $first $period]
puts $file "vexpect expect 0 pwl\n[wrap [list ( {*}[expected_points $down_cycles $first $period] )]]"
puts $file ".endif"

set stop [expr {$first + $count * $period}]
set saved {v(vdd) v(expect)}
for {set b 0} {$b < $columns} {incr b} { lappend saved v(q$b) }
puts $file "\n.control\nset num_threads=1"
puts $file "save [join $saved]"
puts $file [format "tran 100p %.1fn 0 1n uic" $stop]
puts $file "\n* strobe each read at 0.9 of its cycle\nlet correct = 0\nlet half = v(vdd)\[0\]/2"
set k 0
foreach cycle $up_cycles {
    lassign $cycle kind
    if {$kind eq "read"} {
        set time [format %.3fn [expr {$first + ($k + 0.9) * $period}]]
        puts $file "meas tran expect$k find v(expect) at=$time"
        for {set b 0} {$b < $columns} {incr b} {
            puts $file "meas tran q${k}_$b find v(q$b) at=$time"
            if {$b & 1} { set want "(expect$k lt 0.5)" } else { set want "(expect$k gt 0.5)" }
            puts $file "let correct = correct + ((q${k}_$b gt half) eq $want)"
        }
    }
    incr k
}
puts $file "echo \"bits_correct = \$&correct\""
puts $file ".endc\n.end"
close $file

# ------------------------------------------------------------------------------
# supply.sp
# ------------------------------------------------------------------------------
# 50 MHz, alternating write and read of one word with inverted data each
# write, so that every write flips all 16 cells. Two cycles settle the
# circuit; the current is averaged over the next four.
set period 20.0
set first  5.0
set cycles {}
foreach word {0x5555 0xaaaa 0x5555} {
    lappend cycles [list write 5 $word] [list read 5 $word]
}
set file [open supply.sp w]
puts -nonewline $file [macro_head supply.sp "Duiret supply current at 50 MHz, alternating write and read" \
    "supply current, 50 MHz write and read"]
set start_words [inverse_words]
lset start_words 5 0xaaaa
puts $file [initial_state $start_words]
puts -nonewline $file [stimulus $cycles $first $period]
set from [expr {$first + 2 * $period - 1.0}]
set to   [expr {$from + 4 * $period}]
puts $file "\n.control\nset num_threads=1\nsave i(vdd)"
puts $file [format "tran 100p %.1fn 0 1n uic" [expr {$to + 0.5}]]
puts $file [format "meas tran supply_avg avg i(vdd) from=%.1fn to=%.1fn" $from $to]
puts $file "let current_ua = -supply_avg*1e6\necho \"current_ua = \$&current_ua\""
puts $file ".endc\n.end"
close $file

# ------------------------------------------------------------------------------
# Timing decks on the core fixture
# ------------------------------------------------------------------------------
# Each window ends shortly after its last measure at ss_cold: the second
# clock edge is at 12 ns and the slowest output moves by 13.7 ns; SAE of the
# single read rises by 3.3 ns.
proc fixture_lines {} {
    global columns
    set pins [list clk_src ce_src we_src a0_src a1_src a2_src a3_src]
    for {set b 0} {$b < $columns} {incr b} { lappend pins d${b}_src }
    for {set b 0} {$b < $columns} {incr b} { lappend pins q$b }
    set text ".include bench/core_fixture.spice\n$::options\n"
    append text "\n* macro supply apart from the drivers\n"
    append text "vdd   vdd   0 {vdd}\nvddio vddio 0 {vdd}\n"
    append text "xfix\n[wrap [concat $pins blp blbp qh qbh qp qbp vdd vddio 0 core_fixture]]\n"
    return $text
}

proc timing_deck {name title text cycles words control} {
    set file [open $name w]
    puts $file $title
    puts -nonewline $file [banner $name $text]
    puts $file [fixture_lines]
    puts $file [initial_state $words xfix.xcore 1]
    puts -nonewline $file [stimulus $cycles 2.0 10.0 0]
    puts $file "\n.control\nset num_threads=1"
    puts -nonewline $file $control
    puts $file ".endc\n.end"
    close $file
}

# write.sp: a read of row 15, then a write of ones into it. The read leaves
# the plain column's bitlines split, so the write shows whether both pairs
# were restored by the clock edge that ends the precharge.
set words [lrepeat $rows 0x0000]
timing_deck write.sp "Duiret write time, hardened cell against plain cell" \
    "write time of cell (15, 15) and the plain cell" \
    [list {read 15 0x0000} {write 15 0xffff}] $words {save v(vdd) v(xfix.clk) v(xfix.wl15) v(qh) v(qbh) v(qp) v(qbp) v(xfix.bl15) v(xfix.blb15) v(blp) v(blbp)
tran 100p 16n 0 1n uic
let half = v(vdd)[0]/2
let full = v(vdd)[0]

* second clock edge and second WL15 pulse are the write
meas tran clk_write when v(xfix.clk)=$&half rise=2
meas tran wl_rise when v(xfix.wl15)=$&half rise=2
meas tran hard_flip when v(qh)=v(qbh) cross=1 td=11n
meas tran plain_flip when v(qp)=v(qbp) cross=1 td=11n
meas tran bl_start find v(xfix.bl15) at=$&clk_write
meas tran blb_start find v(xfix.blb15) at=$&clk_write
meas tran blp_start find v(blp) at=$&clk_write
meas tran blbp_start find v(blbp) at=$&clk_write

* both bitline pairs within 5% of the supply when the precharge ends
let precharged = (bl_start gt 0.95*full) and (blb_start gt 0.95*full) and (blp_start gt 0.95*full) and (blbp_start gt 0.95*full)
let hard_ps = (hard_flip - wl_rise)*1e12
let plain_ps = (plain_flip - wl_rise)*1e12
echo "hard_ps = $&hard_ps"
echo "plain_ps = $&plain_ps"
if precharged
  let ratio = hard_ps/plain_ps
  echo "ratio = $&ratio"
else
  echo "write: a bitline pair was not precharged when the write cycle began"
end
}

# access.sp: a read of row 0, then of row 15 holding the opposite word, so
# that every output moves in the second cycle.
set words [lrepeat $rows 0xaaaa]
lset words 15 0x5555
set measures ""
for {set b 0} {$b < $columns} {incr b} {
    append measures "meas tran q_edge$b when v(q$b)=\$&half cross=1 td=12n\n"
    append measures "let last = (q_edge$b gt last) ? q_edge$b : last\n"
    append measures "let counted = counted + (q_edge$b eq q_edge$b)\n"
}
timing_deck access.sp "Duiret clock to valid data" \
    "clock to output of a read of row 15" \
    [list {read 0 0xaaaa} {read 15 0x5555}] $words "save v(vdd) v(xfix.clk) [join [lmap b [lsearch -all [lrepeat $columns x] x] {string cat v(q$b)}]]
tran 100p 16n 0 1n uic
let half = v(vdd)\[0\]/2

meas tran clk_rise when v(xfix.clk)=\$&half rise=2
let last = 0
let counted = 0
$measures
* a failed measure leaves last at an older edge, so every edge must count
if counted eq $columns
  let clk_to_q_ns = (last - clk_rise)*1e9
  echo \"clk_to_q_ns = \$&clk_to_q_ns\"
else
  echo \"access: an output did not move, no figure\"
end
"

# bitline.sp: one read of row 15; the split of every column at SAE, taken in
# the direction of the stored bit.
set words [lrepeat $rows 0xaaaa]
lset words 15 0x5555
set saved "v(vdd) v(xfix.xperiphery.sae)"
set measures ""
for {set b 0} {$b < $columns} {incr b} {
    append saved " v(xfix.bl$b) v(xfix.blb$b)"
    set sign [expr {(0x5555 >> $b) & 1 ? 1 : -1}]
    append measures "meas tran bl_at$b find v(xfix.bl$b) at=\$&sae_rise\n"
    append measures "meas tran blb_at$b find v(xfix.blb$b) at=\$&sae_rise\n"
    append measures "let split = $sign*(bl_at$b - blb_at$b)*1e3\n"
    append measures "let worst = (split lt worst) ? split : worst\n"
    append measures "let counted = counted + (bl_at$b eq bl_at$b)*(blb_at$b eq blb_at$b)\n"
}
timing_deck bitline.sp "Duiret bitline differential at sense enable" \
    "bitline split at sense enable, one read" \
    [list {read 15 0x5555}] $words "save $saved
tran 100p 4.5n 0 1n uic
let half = v(vdd)\[0\]/2

meas tran sae_rise when v(xfix.xperiphery.sae)=\$&half rise=1
let worst = 1e6
let counted = 0
$measures
* a failed measure leaves worst at its start value, so every column must count
if counted eq $columns
  echo \"diff_mv = \$&worst\"
else
  echo \"bitline: a column was not measured, no figure\"
end
"
