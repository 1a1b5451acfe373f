#!/usr/bin/env tclsh
# ==============================================================================
# array.tcl : types out duiret_array.spice and duiret_core.spice
# ==============================================================================
# Run from spice/: tclsh array.tcl

source [file join [file dirname [info script]] netlist.tcl]

set rows    16
set columns 16

# ------------------------------------------------------------------------------
# Estimated wire loads
# ------------------------------------------------------------------------------
# Cell pitch taken as 3.0 um wide and 2.5 um tall, at about 0.12 fF/um of
# Metal2 for bitlines and Metal3 for the row lines. The drawn core carries
# none of these: its loads come from extraction.
set bitline_wire_ff  5.0
set row_wire_ff      6.0
set node_wire_ff     0.2

proc port_list {rows columns} {
    set names {}
    foreach prefix {bl blb} {
        for {set c 0} {$c < $columns} {incr c} { lappend names $prefix$c }
    }
    foreach prefix {wl wlb} {
        for {set r 0} {$r < $rows} {incr r} { lappend names $prefix$r }
    }
    return $names
}

proc cell_lines {rows columns} {
    set out ""
    for {set r 0} {$r < $rows} {incr r} {
        append out "\n* row $r\n"
        for {set c 0} {$c < $columns} {incr c} {
            append out [format "xr%dc%-3d bl%-2d blb%-2d wl%-2d wlb%-2d q_r%d_c%d qb_r%d_c%d vdd vss duiret_cell\n" \
                $r $c $c $c $r $r $r $c $r $c]
        }
    }
    return $out
}

proc wire_lines {rows columns bitline_ff row_ff} {
    set out ""
    for {set c 0} {$c < $columns} {incr c} {
        append out [format "cw_bl%-3d bl%-3d vss %.1ff\n" $c $c $bitline_ff]
        append out [format "cw_blb%-2d blb%-2d vss %.1ff\n" $c $c $bitline_ff]
    }
    for {set r 0} {$r < $rows} {incr r} {
        append out [format "cw_wl%-3d wl%-3d vss %.1ff\n" $r $r $row_ff]
        append out [format "cw_wlb%-2d wlb%-2d vss %.1ff\n" $r $r $row_ff]
    }
    return $out
}

# Storage node wiring of each cell
proc node_lines {rows columns node_ff} {
    set out ""
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            append out [format "cw_q_r%d_c%d q_r%d_c%d vss %.1ff\n" $r $c $r $c $node_ff]
            append out [format "cw_qb_r%d_c%d qb_r%d_c%d vss %.1ff\n" $r $c $r $c $node_ff]
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
# duiret_array
# ------------------------------------------------------------------------------
set ports [port_list $rows $columns]
set file [open duiret_array.spice w]
puts -nonewline $file [banner duiret_array.spice "16 x 16 hardened cells"]
puts $file ".subckt duiret_array"
puts $file [wrap [concat $ports vdd vss]]
puts -nonewline $file [cell_lines $rows $columns]
puts $file "\n* wire loads, estimated"
puts -nonewline $file [wire_lines $rows $columns $bitline_wire_ff $row_wire_ff]
puts -nonewline $file [node_lines $rows $columns $node_wire_ff]
puts $file ".ends duiret_array"
close $file

# ------------------------------------------------------------------------------
# duiret_core
# ------------------------------------------------------------------------------
# The 17th column carries the plain cell on row 15 and 15 hardened dummies
# above it, held with WL low, so that blp and blbp see 16 cells like bl15.
set last [expr {$rows - 1}]
set file [open duiret_core.spice w]
puts -nonewline $file [banner duiret_core.spice "array, plain column and strike nodes"]
puts $file ".subckt duiret_core"
puts $file [wrap [concat $ports blp blbp qh qbh qp qbp vdd vss]]
set body [cell_lines $rows $columns]
set body [string map [list "q_r${last}_c15 qb_r${last}_c15" "qh qbh"] $body]
puts -nonewline $file $body
puts $file "\n* plain column"
for {set r 0} {$r < $last} {incr r} {
    puts $file [format "xr%dp     blp blbp vss vdd qd_r%d qbd_r%d vdd vss duiret_cell" $r $r $r]
}
puts $file [format "xr%dp     blp blbp wl%d qp qbp vdd vss plain_cell" $last $last]
puts $file ".ends duiret_core"
close $file
