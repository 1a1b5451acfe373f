#!/usr/bin/env tclsh
# ==============================================================================
# decoder.tcl : writes decoder.sp, the row decoder's one-hot bench
# ==============================================================================
# The row decoder alone steps through the 16 addresses. Each wordline pair
# carries the drawn core's WL and WLB wire and the gates of the 16 hardened
# cells of its row. With WLEN high only the addressed row may have WL high and
# WLB low, and with WLEN low no row may. The bench counts every line at the
# wrong level at both instants of every step and prints decoder.rows_wrong.

source [file join [file dirname [info script]] .. spice netlist.tcl]

set rows      16
set step_ns   4.0   ;# a third of the macro's 6 ns period is enough for one decode
set wlen_on   1.5   ;# the address settles 1.5 ns before WLEN rises
set wlen_off  3.5   ;# WLEN high for 2 ns, longer than a read's wordline pulse
set check_off 1.3   ;# just before WLEN rises: every row must be off
set check_on  3.3   ;# just before WLEN falls: the addressed row must be on
set edge_ps   50    ;# about the edge of the macro's input latches

# Each line carries a row of the drawn core as make layout writes it: the
# extracted cell taken once for each column, whose own lengths of the WL and
# WLB straps make up the row's wire, every capacitor on the corner's wire
# param.
set row_load build/netlist/duiret_row.spice

set text "Duiret row decoder: one row a decoded address\n"
append text [banner decoder.sp "row decoder alone over the 16 addresses"]
append text "\n* supply\nvdd vdd 0 {vdd}\n"

# Address bit b is bit b of the step count, so each source is a pulse of
# twice the period of the bit below it. Addresses move while WLEN is low.
append text "\n* address and enable, ideal edges of $edge_ps ps\n"
for {set b 0} {$b < 4} {incr b} {
    set span [expr {$step_ns * (1 << $b)}]
    append text [format "va%d a%d 0 pulse(0 {vdd} %.1fn %dp %dp %.3fn %.1fn)\n" \
        $b $b $span $edge_ps $edge_ps [expr {$span - $edge_ps / 1000.0}] [expr {2 * $span}]]
}
append text [format "vwlen wlen 0 pulse(0 {vdd} %.1fn %dp %dp %.3fn %.1fn)\n" \
    $wlen_on $edge_ps $edge_ps [expr {$wlen_off - $wlen_on - $edge_ps / 1000.0}] $step_ns]

set wl {}
set wlb {}
for {set r 0} {$r < $rows} {incr r} { lappend wl wl$r; lappend wlb wlb$r }
append text "\n* decoder\nxdec\n[wrap [concat a0 a1 a2 a3 wlen $wl $wlb vdd 0 row_decoder]]\n"

append text "\n* loads: a row of the drawn core on each wordline pair\n"
append text ".include $row_load\n"
set ic ""
for {set r 0} {$r < $rows} {incr r} {
    append text [format "xrow%-2d vdd vdd wl%-2d wlb%-2d q%-2d qb%-2d vdd 0 duiret_row\n" $r $r $r $r $r]
    append ic ".ic v(q$r)=0 v(qb$r)={vdd}\n"
}
append text $ic

set stop [expr {$rows * $step_ns}]
append text "\n.control\nset num_threads=1\n"
set saved {v(vdd)}
foreach net [concat $wl $wlb] { lappend saved v($net) }
set line "save"
foreach vector $saved {
    if {[string length "$line $vector"] > 78} { append text "$line\n"; set line "save" }
    append line " $vector"
}
append text "$line\n"
# 20 ps steps at most, under half an edge, so no edge is stepped over
append text [format "tran 10p %.1fn 0 20p uic\n" $stop]
append text {let half = v(vdd)[0]/2}
append text "\n"

# Every line at both instants of every step: WL high and WLB low only for
# the addressed row while WLEN is high. ngspice goes on after a failed
# measure and after a let that names the missing vector, so the sum counts
# the lines at the right level, each measure under a name of its own, and a
# line not measured counts as wrong.
append text "\n* lines at the right level\nlet right = 0\n"
set checks 0
for {set k 0} {$k < $rows} {incr k} {
    foreach {instant on tag} [list $check_off 0 off $check_on 1 on] {
        set at [format %.3fn [expr {$k * $step_ns + $instant}]]
        for {set r 0} {$r < $rows} {incr r} {
            set selected [expr {$on && $r == $k}]
            set name wl${r}_${tag}$k
            append text "meas tran $name find v(wl$r) at=$at\n"
            append text "let right = right + [expr {$selected ? "($name gt half)" : "($name lt half)"}]\n"
            set name wlb${r}_${tag}$k
            append text "meas tran $name find v(wlb$r) at=$at\n"
            append text "let right = right + [expr {$selected ? "($name lt half)" : "($name gt half)"}]\n"
            incr checks 2
        }
    }
}
append text "let wrong = $checks - right\n"
append text "echo \"rows_wrong = \$&wrong\"\n"
append text "rusage all\n.endc\n.end\n"

set handle [open [file join [file dirname [info script]] decoder.sp] w]
puts -nonewline $handle $text
close $handle
