#!/usr/bin/env tclsh
# ==============================================================================
# decks.tcl : types out the macro and core benches
# ==============================================================================
# Run from bench/: tclsh decks.tcl

source [file join [file dirname [info script]] .. spice netlist.tcl]

set columns 16
set rows    16
set edge_ns 0.1

# Macro input timing at the bench sources, in ns
set setup_ns 0.5
set hold_ns  0.3

# Core of the timing decks: the drawn critical path, or duiret_core for the
# check of the path against the whole core
set timing_core [expr {$argc > 0 ? [lindex $argv 0] : "duiret_path"}]

# Retention dip: supply slew and time held at vret
set ramp_v_per_ns 0.004
set retention_ns  100.0

proc checkerboard {address} {
    return [expr {($address & 1) ? 0xaaaa : 0x5555}]
}

proc complement {word} {
    return [expr {0xffff ^ $word}]
}

# ------------------------------------------------------------------------------
# Cycles and clock edges
# ------------------------------------------------------------------------------
# A cycle is {kind address word}: kind is write, read, idle (CE low) or rest
# (CE low and no clock pulse), and word is the data written or expected. timed adds the rising clock edge of
# each cycle, period_ns apart from first_ns.
proc timed {cycles first_ns period_ns} {
    set out {}
    set k 0
    foreach cycle $cycles {
        lappend out [concat $cycle [expr {$first_ns + $k * $period_ns}]]
        incr k
    }
    return $out
}

proc last_edge {cycles} {
    return [lindex $cycles end 3]
}

# Level of every input pin in each cycle. Address and data keep their last
# value through idle and read cycles.
proc input_levels {cycles} {
    global columns
    set pins [list ce we a0 a1 a2 a3]
    for {set b 0} {$b < $columns} {incr b} { lappend pins d$b }
    foreach pin $pins { set levels($pin) {} }
    set address 0
    set word    0
    foreach cycle $cycles {
        lassign $cycle kind cycle_address cycle_word
        set access [expr {$kind eq "read" || $kind eq "write"}]
        if {$access} { set address $cycle_address }
        if {$kind eq "write"} { set word $cycle_word }
        lappend levels(ce) $access
        lappend levels(we) [expr {$kind eq "write"}]
        for {set b 0} {$b < 4} {incr b} { lappend levels(a$b) [expr {($address >> $b) & 1}] }
        for {set b 0} {$b < $columns} {incr b} { lappend levels(d$b) [expr {($word >> $b) & 1}] }
    }
    return [list $pins [array get levels]]
}

# PWL text from {time level} changes, each edge centred on its time
proc pwl_text {start changes} {
    global edge_ns
    set points [list 0 $start]
    set previous $start
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time level
        if {$level == $previous} { continue }
        lappend points [format %.4fn [expr {$time - $edge_ns / 2}]] $previous \
            [format %.4fn [expr {$time + $edge_ns / 2}]] $level
        set previous $level
    }
    set text ""
    foreach {time level} $points {
        append text " $time [expr {$level ? "VDD" : 0}]"
    }
    return $text
}

# Continuation lines of a PWL; wrap takes the text apart as a list, which
# would drop the braces of {vdd}
proc pwl_lines {start changes} {
    return [string map {VDD {{vdd}}} [wrap [list ( {*}[pwl_text $start $changes] )]]]
}

# Inputs move 0.4 of a period ahead of their clock edge and hold until the
# next change.
proc held_changes {levels cycles period_ns} {
    set changes {}
    foreach level $levels cycle $cycles {
        lappend changes [list [expr {[lindex $cycle 3] - 0.4 * $period_ns}] $level]
    }
    return $changes
}

# Inputs are valid from setup_ns before each clock edge to hold_ns after it,
# and inverted outside that window (CE low), so that any input taken early or
# late shows up as a wrong word.
proc window_changes {pin levels cycles} {
    set changes {}
    foreach level $levels cycle $cycles {
        set edge  [lindex $cycle 3]
        set other [expr {$pin eq "ce" ? 0 : !$level}]
        if {[lindex $cycle 0] ni {read write}} { set other $level }
        lappend changes [list [expr {$edge - $::setup_ns}] $level]
        lappend changes [list [expr {$edge + $::hold_ns}] $other]
    }
    return $changes
}

proc stimulus {cycles period_ns {drivers 1} {window 0}} {
    lassign [input_levels $cycles] pins level_list
    array set levels $level_list
    if {$drivers} {
        set text "\n* clock and inputs, each through 1 kOhm into a kit buffer\n"
    } else {
        set text "\n* clock and inputs\n"
    }
    set clock {}
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "rest"} { continue }
        set edge [lindex $cycle 3]
        lappend clock [list $edge 1] [list [expr {$edge + $period_ns / 2}] 0]
    }
    append text "vsrc_clk clk_src 0 pwl\n[pwl_lines 0 $clock]\n"
    if {$drivers} {
        append text "rclk      clk_src clk_in 1k\n"
        append text "xdrive_clk clk clk_in vddio 0 sg13g2_buf_4\n"
    }
    foreach pin $pins {
        if {$window} {
            set changes [window_changes $pin $levels($pin) $cycles]
        } else {
            set changes [held_changes $levels($pin) $cycles $period_ns]
        }
        set start [lindex $levels($pin) 0]
        append text "vsrc_$pin ${pin}_src 0 pwl\n[pwl_lines $start $changes]\n"
        if {$drivers} {
            append text [format "r%-4s     %s_src %s_in 1k\n" $pin $pin $pin]
            append text [format "xdrive_%-4s %s %s_in vddio 0 sg13g2_buf_2\n" $pin $pin $pin]
        }
    }
    return $text
}

# ------------------------------------------------------------------------------
# Macro top and its loads
# ------------------------------------------------------------------------------
# The macro decks skip the operating point, which costs more than a cycle on
# 4,300 transistors, and start from the stored states with the lines idle.
# Every deck begins with a cycle of CE low, so that the periphery settles
# through a real clock edge before the first access.
proc macro_lines {supply options} {
    global columns
    set pins [list clk ce we a0 a1 a2 a3]
    for {set b 0} {$b < $columns} {incr b} { lappend pins d$b }
    for {set b 0} {$b < $columns} {incr b} { lappend pins q$b }
    set text $options
    append text "\n* macro and output loads\n"
    append text "vdd   vdd   0 $supply\n"
    append text "vddio vddio 0 {vdd}\n"
    append text "xdut\n[wrap [concat $pins vdd 0 duiret]]\n"
    for {set b 0} {$b < $columns} {incr b} {
        append text [format "xload%-2d qn%-2d q%-2d vddio 0 sg13g2_inv_1\n" $b $b $b]
        append text [format "cload%-2d q%-2d 0 10f\n" $b $b]
    }
    return $text
}

proc macro_head {name title text {supply "{vdd}"} {options ""}} {
    if {$options ne ""} { set options "$options\n" }
    return "$title\n[banner $name $text].include sg13g2_stdcell.spice\n[macro_lines $supply $options]\n"
}

# ------------------------------------------------------------------------------
# Stored states
# ------------------------------------------------------------------------------
# The core brings out cell (15, 15) and the plain cell as ports, whose nets
# are the deck's own.
proc state_pair {node_q node_qb bit} {
    set q  [expr {$bit ? {{vdd}} : 0}]
    set qb [expr {$bit ? 0 : {{vdd}}}]
    return " v($node_q)=$q v($node_qb)=$qb"
}

# Storage node q of every cell with its bit, as {node bit} pairs. The core
# argument is 0 for the macro's array, 1 for the drawn core and path for its
# critical path, where only row 15 and column 15 hold cells.
proc cell_nodes {words prefix core} {
    global columns rows
    set nodes {}
    for {set r 0} {$r < $rows} {incr r} {
        set word [lindex $words $r]
        for {set c 0} {$c < $columns} {incr c} {
            set bit [expr {($word >> $c) & 1}]
            if {$core eq "path" && $r != $rows - 1 && $c != $columns - 1} { continue }
            if {$core ne 0 && $r == $rows - 1 && $c == $columns - 1} {
                lappend nodes [list qh qbh $bit]
            } else {
                lappend nodes [list $prefix.q_r${r}_c${c} $prefix.qb_r${r}_c${c} $bit]
            }
        }
        if {$core ne 0} {
            if {$r == $rows - 1} {
                lappend nodes [list qp qbp [expr {($word >> 15) & 1}]]
            } else {
                lappend nodes [list $prefix.qd_r$r $prefix.qbd_r$r [expr {$r & 1}]]
            }
        }
    }
    return $nodes
}

# Every cell starts with the given word of its row; lines and the control
# outputs start idle.
proc initial_state {words lines periphery prefix core} {
    global columns rows
    set text "\n* stored state of every cell, lines and control outputs idle\n"
    set line ".ic"
    foreach net {pre_b wen sae ole} { append line " v($lines.$net)=0" }
    append line " v($periphery.wlen)=0"
    append text "$line\n"
    set line ".ic"
    for {set c 0} {$c < $columns} {incr c} {
        append line " v($lines.bl$c)={vdd} v($lines.blb$c)={vdd}"
        if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
    }
    for {set r 0} {$r < $rows} {incr r} {
        append line " v($lines.wl$r)=0 v($lines.wlb$r)={vdd}"
        if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
    }
    if {$core ne 0} { append line " v(blp)={vdd} v(blbp)={vdd}" }
    append text "$line\n"
    set line ".ic"
    foreach node [cell_nodes $words $prefix $core] {
        append line [state_pair {*}$node]
        if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
    }
    if {$line ne ".ic"} { append text "$line\n" }
    return $text
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
# Edge measures have names of their own, because a failed measure keeps the
# value of an earlier one of the same name. ngspice goes on after a failed
# measure or a let that names a missing vector, and leaves that vector
# undefined or at its earlier value, so a figure built from one prints empty,
# which gives no figure, and a sum counts what held rather than what went
# wrong, so a term that fails counts as wrong. Static levels are read by index
# from a copy of the run linearized on its 100 ps step, which prints nothing.
proc sample_index {time_ns} {
    return [expr {round($time_ns / 0.1)}]
}

proc linearized {} {
    return "set main = \$curplot\nset half_level = \"\$&half\"\nlinearize\n"
}

# Adds to count every cell whose q holds its bit at time_ns, and the number
# of cells checked to ::checked(count); what did not count is wrong
proc cell_check {count words prefix core time_ns} {
    set index [sample_index $time_ns]
    set text ""
    foreach node [cell_nodes $words $prefix $core] {
        lassign $node q qb bit
        set compare [expr {$bit ? "gt" : "lt"}]
        append text "let $count = $count + (v($q)\[$index\] $compare \$half_level)\n"
        incr ::checked($count)
    }
    return $text
}

proc cell_saves {words prefix core} {
    set saved {}
    foreach node [cell_nodes $words $prefix $core] { lappend saved "v([lindex $node 0])" }
    return $saved
}

# One save command for every few vectors, since save adds to its list
proc save_lines {saved} {
    set text ""
    for {set i 0} {$i < [llength $saved]} {incr i 6} {
        append text "save [join [lrange $saved $i [expr {$i + 5}]]]\n"
    }
    return $text
}

# Adds to correct every output bit that matches the word read, strobed at 0.9
# of the read cycle
proc read_check {cycles period_ns} {
    global columns
    set text ""
    foreach cycle $cycles {
        lassign $cycle kind address word edge
        if {$kind ne "read"} { continue }
        set index [sample_index [expr {$edge + 0.9 * $period_ns}]]
        for {set b 0} {$b < $columns} {incr b} {
            set compare [expr {($word >> $b) & 1 ? "gt" : "lt"}]
            append text "let correct = correct + (v(q$b)\[$index\] $compare \$half_level)\n"
        }
    }
    return $text
}

proc output_saves {} {
    set saved {}
    for {set b 0} {$b < $::columns} {incr b} { lappend saved v(q$b) }
    return $saved
}

# ------------------------------------------------------------------------------
# pattern.sp
# ------------------------------------------------------------------------------
# After the settling cycle: the checkerboard written upward, then downward at
# each address a read of the checkerboard and a write of its inverse, then a
# retention dip, then every inverse read upward. An address that aliases
# another reads the inverse written through its twin, and both address
# directions run at every corner. Every cell is checked at the end of every
# cycle, which also validates the deck's looser reltol.
set period 6.0
set first  5.0
set upward {}
for {set a 0} {$a < $rows} {incr a} { lappend upward $a }
set downward [lreverse $upward]

set writes {}
foreach address $upward { lappend writes [list write $address [checkerboard $address]] }
set inverts {}
foreach address $downward {
    lappend inverts [list read  $address [checkerboard $address]]
    lappend inverts [list write $address [complement [checkerboard $address]]]
}
set reads {}
foreach address $upward { lappend reads [list read $address [complement [checkerboard $address]]] }

set start_words {}
set board_words {}
set inverse_words {}
for {set r 0} {$r < $rows} {incr r} {
    lappend board_words [checkerboard $r]
    lappend inverse_words [complement [checkerboard $r]]
}
set start_words $inverse_words

set before [timed [concat [list {idle 0 0}] $writes $inverts] $first $period]
set settled  [expr {$first + 0.9 * $period}]
set written  [expr {[lindex $before 16 3] + 0.9 * $period}]
set inverted [expr {[last_edge $before] + 0.9 * $period}]

# Supply ramps with CLK and CE low, from one period after the last write
set dip_start  [expr {[last_edge $before] + $period}]
set ramp "(vdd-vret)*[expr {1e-9 / $ramp_v_per_ns}]"
set dip_points [list 0 {{vdd}} [format %.1fn $dip_start] {{vdd}} \
    "{[format %.4g $dip_start]e-9+$ramp}" {{vret}} \
    "{[format %.4g [expr {$dip_start + $retention_ns}]]e-9+$ramp}" {{vret}} \
    "{[format %.4g [expr {$dip_start + $retention_ns}]]e-9+2*$ramp}" {{vdd}}]
lappend before [list rest 0 0 $dip_start]

# Worst-case ramp at 1.32 V, so that the read phase starts at the same time
# at every corner
set ramp_ns [expr {(1.32 - 0.8) / $ramp_v_per_ns}]
set dip_end [expr {$dip_start + 2 * $ramp_ns + $retention_ns}]
set restored [expr {$dip_end + 10.0}]
set after [timed $reads [expr {$restored + 0.1 * $period}] $period]
set cycles [concat $before $after]
set finished [expr {[last_edge $after] + 0.9 * $period}]
set stop [expr {[last_edge $after] + $period}]

set file [open pattern.sp w]
puts -nonewline $file [macro_head pattern.sp "Duiret checkerboard pattern on the macro top" \
    "checkerboard and inverse, both directions, retention dip" \
    "pwl\n[wrap [list ( {*}$dip_points )]]" \
    "* reltol of a count deck, see the design faults record\n.options reltol=1e-3"]
puts $file [initial_state $start_words xdut xdut.xperiphery xdut.xarray 0]
puts -nonewline $file [stimulus $cycles $period]

set saved [concat v(vdd) [output_saves] [cell_saves $start_words xdut.xarray 0]]
puts $file "\n.control\nset num_threads=1"
puts -nonewline $file [save_lines $saved]
puts $file [format "tran 100p %.1fn 0 1n uic" $stop]
puts $file "let half = v(vdd)\[0\]/2"
puts -nonewline $file [linearized]
puts $file "\n* every read, bit by bit\nlet correct = 0"
puts -nonewline $file [read_check $cycles $period]
puts $file "\n* every cell at the end of every cycle and after the supply returns\nlet held = 0"
set ::checked(held) 0
set words $start_words
foreach cycle $cycles {
    lassign $cycle kind address word edge
    if {$kind eq "rest"} {
        puts -nonewline $file [cell_check held $words xdut.xarray 0 $restored]
        continue
    }
    if {$kind eq "write"} { lset words $address $word }
    puts -nonewline $file [cell_check held $words xdut.xarray 0 [expr {$edge + 0.9 * $period}]]
}
puts $file "let wrong = $::checked(held) - held"
puts $file "echo \"bits_correct = \$&correct\""
puts $file "echo \"cells_wrong = \$&wrong\""
puts $file "rusage all\n.endc\n.end"
close $file

# ------------------------------------------------------------------------------
# pattern16.sp
# ------------------------------------------------------------------------------
# Solver validation outside CI: the checkerboard written downward from the
# inverse, the sequence in which whole unselected rows once flipped in single
# time steps at sf_cold, with every cell checked at the end of every cycle.
# It carries no solver line of its own: validate.tcl runs it at the
# configuration's settings and, in a copy, at the count decks' reltol.
set cycles [list {idle 0 0}]
foreach address $downward { lappend cycles [list write $address [checkerboard $address]] }
set cycles [timed $cycles $first $period]
set file [open pattern16.sp w]
puts -nonewline $file [macro_head pattern16.sp "Duiret checkerboard written downward, solver validation" \
    "downward checkerboard, every cell every cycle"]
puts $file [initial_state $inverse_words xdut xdut.xperiphery xdut.xarray 0]
puts -nonewline $file [stimulus $cycles $period]
puts $file "\n.control\nset num_threads=1"
puts -nonewline $file [save_lines [concat v(vdd) [cell_saves $inverse_words xdut.xarray 0]]]
puts $file [format "tran 100p %.1fn 0 1n uic" [expr {[last_edge $cycles] + $period}]]
puts $file "let half = v(vdd)\[0\]/2"
puts -nonewline $file [linearized]
puts $file "let held = 0"
set ::checked(held) 0
set words $inverse_words
foreach cycle $cycles {
    lassign $cycle kind address word edge
    if {$kind eq "write"} { lset words $address $word }
    puts -nonewline $file [cell_check held $words xdut.xarray 0 [expr {$edge + 0.9 * $period}]]
}
puts $file "let wrong = $::checked(held) - held"
puts $file "echo \"cells_wrong = \$&wrong\""
puts $file "rusage all\n.endc\n.end"
close $file

# ------------------------------------------------------------------------------
# address.sp
# ------------------------------------------------------------------------------
# Five distinct words at addresses 0, 1, 2, 4 and 8, written and read back,
# with every input valid only from the setup time before each clock edge to
# the hold time after it. A decoder that merges two of these addresses reads
# the word of the other.
set period 6.0
set first  3.0
set targets {0 1 2 4 8}
set values  {0x3c5a 0xc3a5 0x5a3c 0xa5c3 0x0ff0}
set cycles [list {idle 0 0}]
foreach address $targets word $values { lappend cycles [list write $address $word] }
foreach address $targets word $values { lappend cycles [list read  $address $word] }
set cycles [timed $cycles $first $period]

set start_words {}
for {set r 0} {$r < $rows} {incr r} { lappend start_words [checkerboard $r] }
foreach address $targets word $values { lset start_words $address [complement $word] }

set file [open address.sp w]
puts -nonewline $file [macro_head address.sp "Duiret address and input timing on the macro top" \
    "five words written and read at setup and hold" "{vdd}" \
    "* reltol of a count deck, see the design faults record\n.options reltol=1e-3"]
puts $file [initial_state $start_words xdut xdut.xperiphery xdut.xarray 0]
puts -nonewline $file [stimulus $cycles $period 1 1]
puts $file "\n.control\nset num_threads=1"
puts -nonewline $file [save_lines [concat v(vdd) [output_saves]]]
puts $file [format "tran 100p %.1fn 0 1n uic" [expr {[last_edge $cycles] + $period}]]
puts $file "let half = v(vdd)\[0\]/2"
puts -nonewline $file [linearized]
puts $file "let correct = 0"
puts -nonewline $file [read_check $cycles $period]
puts $file "echo \"bits_correct = \$&correct\""
puts $file "rusage all\n.endc\n.end"
close $file

# ------------------------------------------------------------------------------
# supply.sp
# ------------------------------------------------------------------------------
# 50 MHz, alternating write and read of one word with inverted data each
# write, so that every write flips all 16 cells. The settling cycle and two
# more settle the circuit; the current is averaged over the next four.
set period 20.0
set first  5.0
set cycles [list {idle 5 0}]
foreach word {0x5555 0xaaaa 0x5555} {
    lappend cycles [list write 5 $word] [list read 5 $word]
}
set cycles [timed $cycles $first $period]
set start_words $board_words
lset start_words 5 0xaaaa

set file [open supply.sp w]
puts -nonewline $file [macro_head supply.sp "Duiret supply current at 50 MHz, alternating write and read" \
    "supply current, 50 MHz write and read"]
puts $file [initial_state $start_words xdut xdut.xperiphery xdut.xarray 0]
puts -nonewline $file [stimulus $cycles $period]
set from [expr {[lindex $cycles 3 3] - 1.0}]
set to   [expr {$from + 4 * $period}]
puts $file "\n.control\nset num_threads=1\nsave i(vdd)"
puts $file [format "tran 100p %.1fn 0 1n uic" [expr {$to + 0.5}]]
puts $file [format "meas tran supply_avg avg i(vdd) from=%.1fn to=%.1fn" $from $to]
puts $file "let current_ua = -supply_avg*1e6\necho \"current_ua = \$&current_ua\""
puts $file "rusage all\n.endc\n.end"
close $file

# ------------------------------------------------------------------------------
# wire_loads.spice
# ------------------------------------------------------------------------------
# Magic extracts typical wiring at every corner, so each port net of the drawn
# cells and core gets (wire - 1) times its extracted capacitance to ground. At
# the fast corner the value is negative, which ngspice simulates as intended.
# These loads serve the leakage bench and the check of the critical path
# against the whole core. The critical path itself has a netlist whose every
# capacitor follows the wire param, so it gets none.
proc wire_loads {table target} {
    set handle [open $table]
    set lines [split [read $handle] "\n"]
    close $handle
    set blocks {}
    foreach line $lines {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "$table: cannot read '$line'"
        }
        lassign $line block net ff
        if {$block eq "duiret_path"} { continue }
        if {$block ni $blocks} { lappend blocks $block }
        lappend nets($block) $net $ff
    }
    set file [open $target w]
    puts -nonewline $file [banner $target "corner wiring of the drawn core's port nets"]
    foreach block $blocks {
        set ports {}
        foreach {net ff} $nets($block) { lappend ports $net }
        puts $file "\n.subckt ${block}_wire"
        puts $file [wrap [concat $ports vss]]
        foreach {net ff} $nets($block) {
            puts $file [format "cwire_%-5s %-5s vss {(wire-1)*%.4ge-15}" $net $net $ff]
        }
        puts $file ".ends ${block}_wire"
    }
    close $file
}
wire_loads wire_table.txt wire_loads.spice

# ------------------------------------------------------------------------------
# Timing decks on the core fixture
# ------------------------------------------------------------------------------
# The settling cycle has its clock edge at 2 ns and each access follows
# 10 ns apart. Every edge measure starts at the clock edge of its cycle.
proc fixture_lines {} {
    global columns timing_core
    set pins [list clk_src ce_src we_src a0_src a1_src a2_src a3_src]
    for {set b 0} {$b < $columns} {incr b} { lappend pins d${b}_src }
    for {set b 0} {$b < $columns} {incr b} { lappend pins q$b }
    set text ".include bench/[fixture_name $timing_core].spice\n"
    append text "\n* macro supply apart from the drivers\n"
    append text "vdd   vdd   0 {vdd}\nvddio vddio 0 {vdd}\n"
    append text "xfix\n[wrap [concat $pins blp blbp qh qbh qp qbp vdd vddio 0 [fixture_name $timing_core]]]\n"
    return $text
}

proc core_kind {} {
    return [expr {$::timing_core eq "duiret_core" ? 1 : "path"}]
}

proc fixture_name {core} {
    return [expr {$core eq "duiret_core" ? "core_fixture" : "path_fixture"}]
}

# A critical-path deck is the core deck with duiret_path in place of
# duiret_core. The banner line names the new file, and a line after the
# banner says where it came from. The map applies to every other line. The
# path's netlist carries every capacitor on the corner's wire param already,
# so its copy drops the core's port-net wiring and the include that brings it.
proc path_copy {source target about map} {
    set handle [open $source]
    set lines [split [read $handle] "\n"]
    close $handle
    set index [lsearch -glob $lines "\\* $source : *"]
    if {$index < 0 || [lindex $lines [expr {$index + 1}]] ne [lindex $lines [expr {$index - 1}]]} {
        error "$source: no ruled banner"
    }
    set map [concat {duiret_core duiret_path} $map]
    set head [string map $map [join [lrange $lines 0 [expr {$index - 1}]] "\n"]]
    set body [string map $map [join [lrange $lines [expr {$index + 2}] end] "\n"]]
    if {$source eq "core_fixture.spice"} {
        set dropped [regsub -line {^\.include bench/wire_loads\.spice\n} $body {} body]
        incr dropped [regsub {\n\* corner wiring of the core's port nets\n.*?\n\n} $body "\n" body]
        if {$dropped != 2} { error "$source: the core's port-net wiring was not found to drop" }
    }
    set file [open $target w]
    puts $file $head
    puts $file "* $target : $about"
    puts $file [lindex $lines [expr {$index + 1}]]
    puts $file "* Generated by decks.tcl from $source."
    puts -nonewline $file $body
    close $file
}
path_copy core_fixture.spice path_fixture.spice \
    "periphery, critical path, plain column, drivers" {core_fixture path_fixture}
path_copy layout_core_read.sp layout_path_read.sp \
    "read current of cell (15, 15) in duiret_path" \
    {"drawn core" "drawn critical path" layout_core_read layout_path_read}

# Every core cell must still hold its word after the settling cycle, or the
# deck gives no figure.
proc timing_deck {name title text cycles words saved stop control {extra ""}} {
    set file [open $name w]
    puts $file $title
    puts -nonewline $file [banner $name $text]
    puts $file [fixture_lines]
    if {$extra ne ""} { puts $file "$extra\n" }
    puts $file [initial_state $words xfix xfix.xperiphery xfix.xcore [core_kind]]
    puts -nonewline $file [stimulus [timed $cycles 2.0 10.0] 10.0 0]
    puts $file "\n.control\nset num_threads=1"
    puts -nonewline $file [save_lines [concat $saved [cell_saves $words xfix.xcore [core_kind]]]]
    puts $file "tran 100p ${stop}n 0 1n uic"
    puts $file "let half = v(vdd)\[0\]/2\nlet full = v(vdd)\[0\]"
    puts $file "\n* stored states after the settling cycle"
    puts -nonewline $file [linearized]
    puts $file "let kept = 0"
    set ::checked(kept) 0
    puts -nonewline $file [cell_check kept $words xfix.xcore [core_kind] 11.0]
    puts $file "let moved = $::checked(kept) - kept"
    puts $file "set moved_count = \"\$&moved\"\nsetplot \$main\nlet moved = \$moved_count"
    puts $file "\nif moved eq 0"
    puts -nonewline $file $control
    puts $file "else\n  echo \"$name: \$&moved cells moved while the periphery settled, no figure\"\nend"
    puts $file "rusage all\n.endc\n.end"
    close $file
}

# write.sp: a read of row 15, which leaves the plain column's bitlines split,
# then a write of ones and a write of zeros into row 15. Both bitline pairs
# must be precharged at each write's clock edge, and both cells must hold the
# written value after WL falls. A flip ahead of WL mid-rail is no write time,
# so it withholds the figure. The ratio is the worse of the two writes.
set words [lrepeat $rows 0x0000]
set control "let tenth = 0.1*full\nlet ninety = 0.9*full\n"
set checks ""
foreach direction {rise fall} edge {22 32} value {1 0} {
    set td "td=${edge}n"
    append control "
* write of $value, clock edge at $edge ns
meas tran wl_$direction when v(xfix.wl15)=\$&half rise=1 $td
meas tran wl10_$direction when v(xfix.wl15)=\$&tenth rise=1 $td
meas tran wl90_$direction when v(xfix.wl15)=\$&ninety rise=1 $td
meas tran hard_$direction when v(qh)=v(qbh) cross=1 $td
meas tran plain_$direction when v(qp)=v(qbp) cross=1 $td
meas tran bl_$direction find v(xfix.bl15) at=${edge}n
meas tran blb_$direction find v(xfix.blb15) at=${edge}n
meas tran blp_$direction find v(blp) at=${edge}n
meas tran blbp_$direction find v(blbp) at=${edge}n
meas tran qh_$direction find v(qh) at=[expr {$edge + 9}]n
meas tran qp_$direction find v(qp) at=[expr {$edge + 9}]n
let hard_${direction}_ps = (hard_$direction - wl_$direction)*1e12
let plain_${direction}_ps = (plain_$direction - wl_$direction)*1e12
let ratio_$direction = hard_${direction}_ps/plain_${direction}_ps
"
    set compare [expr {$value ? "gt ninety" : "lt tenth"}]
    append checks " and (bl_$direction gt 0.95*full) and (blb_$direction gt 0.95*full)"
    append checks " and (blp_$direction gt 0.95*full) and (blbp_$direction gt 0.95*full)"
    append checks " and (qh_$direction $compare) and (qp_$direction $compare)"
    append checks " and (hard_${direction}_ps gt 0) and (plain_${direction}_ps gt 0)"
}
append control "
* both pairs precharged at each write's clock edge, and both values held
let good = 1$checks
let ratio = (ratio_rise gt ratio_fall) ? ratio_rise : ratio_fall
let wl_edge_ps = (wl90_rise - wl10_rise)*1e12
echo \"hard_rise_ps = \$&hard_rise_ps\"
echo \"plain_rise_ps = \$&plain_rise_ps\"
echo \"hard_fall_ps = \$&hard_fall_ps\"
echo \"plain_fall_ps = \$&plain_fall_ps\"
echo \"wl_edge_ps = \$&wl_edge_ps\"
if good
  echo \"ratio = \$&ratio\"
else
  echo \"write: a bitline pair was not precharged or a cell lost its written value\"
end
"
timing_deck write.sp "Duiret write time, hardened cell against plain cell" \
    "write time of cell (15, 15) and the plain cell" \
    [list {idle 15 0} {read 15 0x0000} {write 15 0xffff} {write 15 0x0000}] $words \
    {v(vdd) v(xfix.wl15) v(qh) v(qbh) v(qp) v(qbp) v(xfix.bl15) v(xfix.blb15) v(blp) v(blbp)} \
    42 $control

# access.sp: reads of row 15 holding 0x0000 and, after a write, 0xffff, the
# words with the least bitline split. The output latches start at ones, so
# every output moves in both reads. Row 15 is the only whole row of the
# critical path. The figure is the later of the two reads' last output
# edges, and each window runs past the specification's 5 ns.
set worst_cycles [list {idle 15 0} {read 15 0x0000} {write 15 0xffff} {read 15 0xffff}]
set worst_reads  {0 0x0000 12 1 0xffff 32}

set words [lrepeat $rows 0x0000]
set measures ""
set outputs "* output latches holding ones from an earlier read\n"
for {set b 0} {$b < $columns} {incr b} {
    append outputs ".ic v(q$b)={vdd} v(xfix.xperiphery.xoutput$b.x_b)=0\n"
}
foreach {read word edge} $worst_reads {
    append measures "meas tran clk_rise$read when v(xfix.clk)=\$&half rise=1 td=[expr {$edge - 0.5}]n\n"
    for {set b 0} {$b < $columns} {incr b} {
        append measures "meas tran q_edge${read}_$b when v(q$b)=\$&half cross=1 td=${edge}n\n"
        append measures "let delay = q_edge${read}_$b - clk_rise$read\n"
        append measures "let last = (delay gt last) ? delay : last\n"
        append measures "let counted = counted + (q_edge${read}_$b eq q_edge${read}_$b)*(clk_rise$read eq clk_rise$read)\n"
    }
}
timing_deck access.sp "Duiret clock to valid data" \
    "clock to output of reads of 0x0000 and 0xffff in row 15" $worst_cycles $words \
    [concat v(vdd) v(xfix.clk) [output_saves]] \
    38.5 "let last = 0
let counted = 0
$measures
* a failed measure leaves last at an older edge, so every edge must count
if counted eq [expr {2 * $columns}]
  let clk_to_q_ns = last*1e9
  echo \"clk_to_q_ns = \$&clk_to_q_ns\"
else
  echo \"access: an output did not move, no figure\"
end
" [string trimright $outputs]

# bitline.sp: reads of row 15 holding 0x0000 and, after a write, 0xffff, the
# words in which every column discharges the same side and the coupling
# between neighbouring pairs works against the split. The split of every
# column is taken where SAE reaches the threshold of the sense amplifier's
# tail device, when the latch starts to conduct, and so is the split at the
# latch's own inputs. The threshold is the gate voltage of a probe device of
# the tail's size at a drain current of 100 nA times W/L, with its drain at
# vdd. A current source and the probe's own drain current, mirrored, charge
# its gate until the two agree, so the threshold is a settled level and not
# a point on a ramp that the time step would move. The bench runs on through
# the precharge after each read and also gives the largest voltage between
# two terminals of any device of the core and the column blocks, from the
# first read's clock edge on, the highest bitline above vdd, and the highest
# bitline above vdd from 1 ns after sensing to the clock fall. Each device's
# pairs of terminals are taken from the schematics.

# Ports and instance lines of every subcircuit in the given files
proc subcircuits {paths} {
    set ports [dict create]
    set bodies [dict create]
    foreach path $paths {
        set handle [open $path]
        set text [string map [list "\n+" " "] [read $handle]]
        close $handle
        set name ""
        foreach line [split $text "\n"] {
            set words {}
            foreach word [regexp -all -inline {\S+} [lindex [split $line "\$"] 0]] {
                if {[string first "=" $word] < 0} { lappend words $word }
            }
            set key [string tolower [lindex $words 0]]
            if {$key eq ".subckt"} {
                set name [lindex $words 1]
                dict set ports $name [lrange $words 2 end]
                dict set bodies $name {}
            } elseif {$key eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index $key 0] eq "x"} {
                dict lappend bodies $name $words
            }
        }
    }
    return [list $ports $bodies]
}

# Terminal pairs of every device below one instance, by ngspice node name.
# Extraction flattens the core, so a node inside one of its cells is named
# after the cell instance and the node. The dummy cells of the plain column
# (WL tied low) keep no internal names, so their tri-state devices, whose
# gates sit on the rails, are left out.
proc device_pairs {netlists model prefix map kind} {
    global terminal_pairs
    lassign $netlists ports bodies
    set nodes [dict create 0 0]
    foreach port [dict get $ports $model] node $map { dict set nodes $port $node }
    foreach words [dict get $bodies $model] {
        set instance [lindex $words 0]
        set child [lindex $words end]
        set names {}
        set unnamed 0
        foreach node [lrange $words 1 end-1] {
            if {[dict exists $nodes $node]} {
                lappend names [dict get $nodes $node]
            } elseif {$prefix eq ""} {
                set unnamed 1
            } else {
                lappend names $prefix$node
            }
        }
        if {[string match sg13_* $child]} {
            if {$kind eq "" || $unnamed} { continue }
            set names [lsort -unique $names]
            foreach first $names {
                foreach second $names {
                    set pair [list $first $second]
                    if {[string compare $first $second] >= 0 || $pair eq {0 vdd}} { continue }
                    if {![dict exists $terminal_pairs $pair]} { dict set terminal_pairs $pair $kind }
                }
            }
        } elseif {$child in {duiret_periphery precharge write_driver sense_amp output_latch}} {
            device_pairs $netlists $child $prefix$instance. $names column
        } elseif {$child in {duiret_path duiret_core}} {
            device_pairs $netlists $child $prefix$instance. $names core
        } elseif {$kind eq "core" && [dict exists $ports $child]} {
            set wordline [lindex $names [lsearch [dict get $ports $child] wl]]
            set inside [expr {$wordline eq "0" ? "" : "$prefix${instance}_"}]
            device_pairs $netlists $child $inside $names core
        }
    }
}

set terminal_pairs [dict create]
set fixture [fixture_name $timing_core]
set netlists [subcircuits [concat $fixture.spice [lmap block {
    duiret_periphery precharge write_driver sense_amp output_latch
    duiret_cell plain_cell load_cell} { string cat ../spice/$block.spice }] \
    ../spice/$timing_core.spice]]
set fixture_ports [dict get [lindex $netlists 0] $fixture]
device_pairs $netlists $fixture xfix. [lreplace $fixture_ports end end 0] ""
if {[dict size $terminal_pairs] == 0} { error "bitline.sp: no device found" }

set voltage_saves {}
set voltages "
* device voltages and bitline peak, from the read's clock edge on
let window = time ge 11.9n
let device_v_core = full
let device_v_column = full
let measured = 0
"
# Each pair and each peak has a vector of its own and counts once it is
# measured, so a missing node cannot leave an earlier pair's value in place
set measures 0
dict for {pair kind} $terminal_pairs {
    lassign $pair first second
    foreach node $pair { if {$node ne "0"} { lappend voltage_saves v($node) } }
    set difference [expr {$first eq "0" ? "v($second)" : "v($first)-v($second)"}]
    set name pair$measures
    append voltages "let $name = vecmax(abs($difference)*window)\n"
    append voltages "let device_v_$kind = ($name gt device_v_$kind) ? $name : device_v_$kind\n"
    append voltages "let measured = measured + ($name eq $name)\n"
    incr measures
}
append voltages "let device_v_max = (device_v_core gt device_v_column) ? device_v_core : device_v_column
let high = 0
let held = 0
let settled = (time ge 14n)*(time le 16.9n) + (time ge 34n)*(time le 36.9n)
"
set bitlines {blp blbp}
foreach line {bl blb} {
    for {set b 0} {$b < $columns} {incr b} { lappend bitlines xfix.$line$b }
}
foreach line $bitlines {
    foreach {window extreme} {window high settled held} {
        set name peak$measures
        append voltages "let $name = vecmax(v($line)*$window)\n"
        append voltages "let $extreme = ($name gt $extreme) ? $name : $extreme\n"
        append voltages "let measured = measured + ($name eq $name)\n"
        incr measures
    }
}
lappend voltage_saves v(blp) v(blbp)
append voltages "let bitline_peak_mv = (high - full)*1e3
let bitline_held_mv = (held - full)*1e3
* a pair or peak not measured leaves the maximum short of it, so all must count
if measured eq $measures
  echo \"device_v_core = \$&device_v_core\"
  echo \"device_v_column = \$&device_v_column\"
  echo \"device_v_max = \$&device_v_max\"
  echo \"bitline_peak_mv = \$&bitline_peak_mv\"
  echo \"bitline_held_mv = \$&bitline_held_mv\"
else
  echo \"bitline: a device voltage was not measured, no figure\"
end
"

set words [lrepeat $rows 0xaaaa]
lset words 15 0x0000
set saved "v(vdd) v(xfix.sae) v(tail_gate)"
set measures ""
foreach {read word edge} $worst_reads {
    append measures "\n* read of $word\n"
    append measures "meas tran sae_on$read when v(xfix.sae)=\$&tail_on rise=1 td=${edge}n\n"
    for {set b 0} {$b < $columns} {incr b} {
        set sign [expr {($word >> $b) & 1 ? 1 : -1}]
        set sense xfix.xperiphery.xsense$b
        foreach {name node} [list bl xfix.bl$b blb xfix.blb$b sa $sense.sa sab $sense.sab] {
            append measures "meas tran ${name}_at${read}_$b find v($node) at=\$&sae_on$read\n"
        }
        append measures "let split = $sign*(bl_at${read}_$b - blb_at${read}_$b)*1e3\n"
        append measures "let worst_word = (split lt worst) ? [expr {$word}] : worst_word\n"
        append measures "let worst_column = (split lt worst) ? $b : worst_column\n"
        append measures "let worst = (split lt worst) ? split : worst\n"
        append measures "let latch = $sign*(sa_at${read}_$b - sab_at${read}_$b)*1e3\n"
        append measures "let latch_worst = (latch lt latch_worst) ? latch : latch_worst\n"
        append measures "let counted = counted + (bl_at${read}_$b eq bl_at${read}_$b)*(blb_at${read}_$b eq blb_at${read}_$b)"
        append measures "*(sa_at${read}_$b eq sa_at${read}_$b)*(sab_at${read}_$b eq sab_at${read}_$b)\n"
    }
}
for {set b 0} {$b < $columns} {incr b} {
    append saved " v(xfix.bl$b) v(xfix.blb$b) v(xfix.xperiphery.xsense$b.sa) v(xfix.xperiphery.xsense$b.sab)"
}
set saved [split $saved]
foreach vector [lsort -unique $voltage_saves] {
    if {$vector ni $saved} { lappend saved $vector }
}
timing_deck bitline.sp "Duiret bitline differential at sense enable" \
    "bitline split at sense enable, words 0x0000 and 0xffff" $worst_cycles $words $saved \
    38.5 "
* probe threshold, settled well before the first read
meas tran tail_on find v(tail_gate) at=11.5n
meas tran tail_early find v(tail_gate) at=9.5n
let tail_drift = abs(tail_on - tail_early)
echo \"tail_threshold_v = \$&tail_on\"
let worst = 1e6
let worst_word = -1
let worst_column = -1
let latch_worst = 1e6
let counted = 0
$measures
* a failed measure leaves worst at its start value, so every column of both
* reads must count, and the probe must have settled
if (counted eq [expr {2 * $columns}]) and (tail_drift lt 1e-3)
  echo \"diff_mv = \$&worst\"
  echo \"diff_word = \$&worst_word\"
  echo \"diff_column = \$&worst_column\"
  echo \"latch_diff_mv = \$&latch_worst\"
else
  echo \"bitline: a column was not measured or the probe did not settle, no figure\"
end
$voltages" "* threshold probe of the sense amplifier's tail device, without a mismatch draw
* of its own, so that the sampling instant follows the column alone
vtail_drain  tail_drain 0 {vdd}
xtail_probe  tail_drain tail_gate 0 0 sg13_lv_nmos w=1.50u l=0.13u ng=1 mm_ok=0
* 10 fF against the probe's 30 uA/V or so at threshold settles the gate in
* about 0.3 ns, and 1.154 uA charges it to threshold within 5 ns
itail_target 0 tail_gate 1.154u
ftail_servo  tail_gate 0 vtail_drain -1
ctail_servo  tail_gate 0 10f"
