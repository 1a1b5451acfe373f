#!/usr/bin/env tclsh
# ==============================================================================
# sweep.tcl : cell sizing sweep of Qcrit, write and leakage ratios
# ==============================================================================
# Run from the project root: tclsh sweep/sweep.tcl [jobs]

set jobs     [expr {$argc > 0 ? [lindex $argv 0] : 4}]
set root     [pwd]
set work     [file join $root build sweep]
set kit      [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set env(PDK) ihp-sg13g2

# ------------------------------------------------------------------------------
# Sweep points
# ------------------------------------------------------------------------------
# Corners as in the locked limits: process, vdd, temperature
set corners {
    fs_hot  {fs 1.08 125}
    sf_cold {sf 1.08 -40}
    ff_hot  {ff 1.32 125}
}
# Tri-state NMOS/PMOS widths, um
set widths {0.15/0.15 0.22/0.22 0.30/0.30 0.45/0.45 0.15/0.22 0.22/0.15 0.18/0.22}
set edges  {30 60 120}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
proc write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_file {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc header {process vdd temp} {
    set models [file join $::kit models]
    set text "* sweep header, $process $vdd V $temp C\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_$process\n"
    append text ".temp $temp\n.param vdd=$vdd\n.param vret=0.8\n"
    return $text
}

# duiret_cell with its tri-state widths changed, and plain_cell
proc cells {width} {
    lassign [split $width /] nmos pmos
    set hard [read_file [file join $::root spice duiret_cell.spice]]
    regsub {wtn=[0-9.]+u wtp=[0-9.]+u} $hard "wtn=${nmos}u wtp=${pmos}u" hard
    return "$hard\n[read_file [file join $::root spice plain_cell.spice]]"
}

# A bench deck with its own includes of project files replaced by the folder's
proc deck {name folder} {
    set text [read_file [file join $::root $name]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include spice/(duiret_cell|plain_cell)\.spice} $line]} { continue }
        if {[regexp {^\.include spice/(\S+)} $line -> file]} {
            set line ".include [file join $::root spice $file]"
        }
        lappend lines $line
        if {[llength $lines] == 1} {
            lappend lines ".include [file join $folder header.spice]" ".include [file join $folder cells.spice]"
        }
    }
    return [join $lines \n]
}

proc prepare {corner width} {
    lassign [dict get $::corners $corner] process vdd temp
    set folder [file join $::work $corner w[string map {/ _} $width]]
    write_file [file join $folder header.spice] [header $process $vdd $temp]
    write_file [file join $folder cells.spice] [cells $width]
    write_file [file join $folder .spiceinit] [read_file [file join $::kit .spiceinit]]
    return $folder
}

# ------------------------------------------------------------------------------
# Job pool
# ------------------------------------------------------------------------------
# Each job is {key folder command}; its output is kept as key.log in the folder.
set queue {}
proc add_job {key folder command} { lappend ::queue [list $key $folder $command] }

proc run_jobs {} {
    set running {}
    set results {}
    set pending $::queue
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $::jobs && [llength $pending]} {
            lassign [lindex $pending 0] key folder command
            set pending [lrange $pending 1 end]
            set channel [open "| sh -c [list "cd $folder && $command"] 2>@1" r]
            lappend running [list $key $folder $channel]
        }
        lassign [lindex $running 0] key folder channel
        set running [lrange $running 1 end]
        set output [read $channel]
        if {[catch {close $channel} message]} {
            puts stderr "sweep: $key failed: [lindex [split $message \n] end]"
        }
        write_file [file join $folder $key.log] $output
        dict set results $key $output
    }
    return $results
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)" $output -> value]} { return [format %.3f $value] }
    return "failed"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set qcrit [file join $root tools qcrit.py]
dict for {corner setting} $corners {
    foreach width $widths {
        set folder [prepare $corner $width]
        foreach supply {1.08 0.8} {
            add_job qcrit_$corner.$width.$supply $folder \
                "SPICE_USERINIT_DIR=$folder python3 $qcrit ratio --hard duiret_cell --plain plain_cell --jobs 1 --header header.spice --netlist cells.spice --dir qcrit_$supply --vdd $supply"
        }
        write_file [file join $folder leakage.sp] [deck bench/leakage.sp $folder]
        add_job leakage_$corner.$width $folder "ngspice -b leakage.sp"
        foreach edge $edges {
            set text [deck sweep/write_cell.sp $folder]
            regsub {\.param edge=\S+} $text ".param edge=${edge}p" text
            write_file [file join $folder write_$edge.sp] $text
            add_job write_$corner.$width.$edge $folder "ngspice -b write_$edge.sp"
        }
    }
}
set results [run_jobs]

# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------
set table "| corner | tri-state NMOS/PMOS width (um) | WL edge (ps) | Qcrit ratio 1.08 V | Qcrit ratio 0.8 V | write ratio | hard write (ps) | leakage ratio 0.8 V |\n"
append table "|---|---|---|---|---|---|---|---|\n"
dict for {corner setting} $corners {
    set symmetric ""
    foreach width $widths {
        set hold      [figure [dict get $results qcrit_$corner.$width.1.08] ratio]
        set retention [figure [dict get $results qcrit_$corner.$width.0.8] ratio]
        set leakage   [figure [dict get $results leakage_$corner.$width] ratio]
        lassign [split $width /] nmos pmos
        foreach edge $edges {
            set output [dict get $results write_$corner.$width.$edge]
            set write  [figure $output ratio]
            set time   [figure $output hard_ps]
            append table "| $corner | $width | $edge | $hold | $retention | $write | $time | $leakage |\n"
            if {$nmos == $pmos && $edge == 120} {
                append symmetric "$nmos $hold $retention $write $leakage\n"
            }
        }
    }
    write_file [file join $work $corner.dat] $symmetric
}
write_file [file join $root sweep results.md] \
    "Made by `make sweep` (tclsh sweep/sweep.tcl), schematic cells, 5 ps decay.\n\n$table"

# Plot of the equal-width points at a 120 ps WL edge
set plot [file join $root sweep sweep.png]
set script "set terminal pngcairo size 760,440 font ',10' noenhanced\nset output '$plot'\n"
append script "set xlabel 'tri-state width, NMOS and PMOS (um)'\nset ylabel 'hardened over plain'\n"
append script "set key outside right\nset grid\nset yrange \[1:3\]\n"
append script "set title 'Cell sizing sweep, schematic, 120 ps WL edge'\n"
set curves {}
foreach corner [dict keys $corners] {
    set data [file join $work $corner.dat]
    lappend curves "'$data' using 1:2 with linespoints title '$corner Qcrit, 1.08 V'"
    lappend curves "'$data' using 1:4 with linespoints dt 2 title '$corner write time'"
    lappend curves "'$data' using 1:5 with linespoints dt 3 title '$corner leakage, 0.8 V'"
}
append script "plot 1.6 with lines lc 'black' dt 2 title 'Qcrit limit', 1.3 with lines lc 'red' dt 2 title 'write limit', 1.8 with lines lc 'blue' dt 2 title 'leakage limit', [join $curves {, }]\n"
write_file [file join $work plot.gp] $script
if {[catch {exec gnuplot [file join $work plot.gp]} message]} {
    puts stderr "sweep: plot failed: $message"
}
puts -nonewline $table
