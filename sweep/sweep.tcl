#!/usr/bin/env tclsh
# ==============================================================================
# sweep.tcl : hardened and upsized 6T cells, Qcrit, write, leakage
# ==============================================================================
# Run from the project root: tclsh sweep/sweep.tcl ?jobs? ?points.tcl?
# A points file, when given, is sourced after the sweep points below and can
# replace any of them. Its results stay in its own folder under build/sweep.

set jobs     [expr {$argc > 0 ? [lindex $argv 0] : 3}]
set override [expr {$argc > 1 ? [file normalize [lindex $argv 1]] : ""}]
set root     [pwd]
set work     [file join $root build sweep]
set destination [file join $root sweep]
if {$override ne ""} {
    set work   [file join $work [file rootname [file tail $override]]]
    set destination $work
}
set kit      [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Solver settings of signoff/duiret.toml [spice], never looser
set options  "method=gear reltol=1e-4 chgtol=1e-15 klu"
set env(PDK) ihp-sg13g2

# ------------------------------------------------------------------------------
# Sweep points
# ------------------------------------------------------------------------------
# Corners as in the locked limits: process, vdd, temperature
set corners {
    fs_hot  {fs 1.08 125}
    sf_cold {sf 1.08 -40}
    ff_hot  {ff 1.32 125}
    ss_cold {ss 1.08 -40}
}

# Leakage is judged at ff_hot, so the equal-leakage 6T is taken there
set judged ff_hot

# Plain cell with every width scaled
set scales {1.5 1.7 1.8 2.0}

# Hardened sizes: tri-state NMOS input and enable, PMOS input and enable,
# each width/length in um, over those of duiret_cell.spice. Point "cell" is
# duiret_cell.spice unchanged, "landed" the sizes of the first landing.
set points {
    cell         {}
    landed       {ni 0.22/0.13 ne 0.22/0.13 pi 0.15/0.13 pe 0.15/0.13}
    ne30_pe22    {ne 0.30/0.13 pe 0.22/0.13 pi 0.15/0.13}
    ne40_pe30    {pi 0.15/0.13}
    ne50_pe30    {ne 0.50/0.13}
    ne40_pe30l20 {pe 0.30/0.20}
}

# Last WL stage PMOS of the row decoder, um
set drivers {4.8 3.2 2.0}

# Tri-state groups and their instances
set groups {
    ni {xtni_q xtni_qb}
    ne {xtne_q xtne_qb}
    pi {xtpi_q xtpi_qb}
    pe {xtpe_q xtpe_qb}
}

if {$override ne ""} { source $override }

# The verdict and the edge table follow point "cell", or the first point
set reference [expr {[dict exists $points cell] ? "cell" : [lindex [dict keys $points] 0]}]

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
    append text ".options $::options\n"
    return $text
}

# Size one instance line, keeping the rest of it
proc resize {line width length} {
    regsub {\mw=[0-9.]+u} $line "w=${width}u" line
    regsub {\ml=[0-9.]+u} $line "l=${length}u" line
    return $line
}

# duiret_cell with its tri-state groups resized
proc hardened {sizes} {
    set lines {}
    foreach line [split [read_file [file join $::root spice duiret_cell.spice]] \n] {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        dict for {group size} $sizes {
            if {[lsearch -exact [dict get $::groups $group] $name] >= 0} {
                lassign [split $size /] width length
                set line [resize $line $width $length]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# plain_cell with every width scaled, under duiret_cell's name and ports
proc upsized {scale} {
    set lines {}
    foreach line [split [read_file [file join $::root spice plain_cell.spice]] \n] {
        if {[regexp {^\.subckt plain_cell} $line]} {
            set line ".subckt duiret_cell bl blb wl wlb q qb vdd vss"
        } elseif {[regexp {^\.ends} $line]} {
            set line ".ends duiret_cell"
        } elseif {[regexp {^x\S+.*\mw=([0-9.]+)u.*\ml=([0-9.]+)u} $line -> width length]} {
            set line [resize $line [format %.3f [expr {$width * $scale}]] $length]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# A deck with its own includes of project files replaced by the folder's
proc deck {name folder} {
    set lines {}
    foreach line [split [read_file [file join $::root $name]] \n] {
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

proc prepare {folder corner cell} {
    lassign [dict get $::corners $corner] process vdd temp
    write_file [file join $folder header.spice] [header $process $vdd $temp]
    write_file [file join $folder cells.spice] \
        "$cell\n[read_file [file join $::root spice plain_cell.spice]]"
    write_file [file join $folder .spiceinit] [read_file [file join $::kit .spiceinit]]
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
    set done 0
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $::jobs && [llength $pending]} {
            lassign [lindex $pending 0] key folder command
            set pending [lrange $pending 1 end]
            set channel [open "| sh -c [list "cd $folder && $command"] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list set ::ready $key]
            dict set running $key [list $folder $channel ""]
        }
        vwait ::ready
        set key $::ready
        lassign [dict get $running $key] folder channel output
        append output [read $channel]
        if {![eof $channel]} {
            dict set running $key [list $folder $channel $output]
            continue
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            puts stderr "sweep: $key failed: [lindex [split $message \n] end]"
        }
        dict unset running $key
        write_file [file join $folder $key.log] $output
        dict set results $key $output
        puts stderr "sweep: [incr done]/[llength $::queue] $key"
    }
    return $results
}

set failures 0
proc figure {name key {digits 3}} {
    if {[dict exists $::results $key] &&
        [regexp -line "^$name = (\[-0-9.eE+\]+)\\s*$" [dict get $::results $key] -> value]} {
        return [format %.${digits}f $value]
    }
    incr ::failures
    puts stderr "sweep: no $name in $key"
    return "failed"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set variants {}
foreach scale $scales { dict set variants s$scale [list plain $scale] }
dict for {name sizes} $points { dict set variants $name [list hard $sizes] }

set qcrit [file join $root tools qcrit.py]
proc search {key folder cell supply} {
    add_job $key $folder \
        "SPICE_USERINIT_DIR=$folder python3 $::qcrit search --cell $cell --jobs 1 --header header.spice --netlist cells.spice --dir qcrit_$supply --vdd $supply"
}

dict for {corner setting} $corners {
    dict for {name variant} $variants {
        lassign $variant kind value
        set folder [file join $work $corner $name]
        prepare $folder $corner [expr {$kind eq "plain" ? [upsized $value] : [hardened $value]}]
        foreach supply {1.08 0.8} {
            search qcrit.$corner.$name.$supply $folder duiret_cell $supply
            if {$name eq [lindex [dict keys $variants] 0]} {
                search qcrit.$corner.plain.$supply $folder plain_cell $supply
            }
        }
        write_file [file join $folder leakage.sp] [deck bench/leakage.sp $folder]
        add_job leakage.$corner.$name $folder "ngspice -b leakage.sp"
        foreach driver $drivers {
            set text [deck sweep/write_cell.sp $folder]
            regsub {\.param wl_wp=\S+} $text ".param wl_wp=${driver}u" text
            write_file [file join $folder write_$driver.sp] $text
            add_job write.$corner.$name.$driver $folder "ngspice -b write_$driver.sp"
        }
    }
}
set results [run_jobs]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Qcrit ratio of a variant against the unscaled plain cell
proc qcrit_ratio {corner name supply} {
    set hard  [figure qcrit_fc qcrit.$corner.$name.$supply 4]
    set plain [figure qcrit_fc qcrit.$corner.plain.$supply 4]
    if {$hard eq "failed" || $plain eq "failed"} { return failed }
    return [format %.3f [expr {$hard / $plain}]]
}

# Upsized 6T Qcrit ratio at a given judged-corner leakage ratio, linear between
# the scaled points and the unscaled cell (1, 1), extrapolated past the ends
proc equal_leakage {corner supply leakage} {
    set curve {{1.0 1.0}}
    foreach scale $::scales {
        set x [figure ratio leakage.$::judged.s$scale]
        set y [qcrit_ratio $corner s$scale $supply]
        if {$x eq "failed" || $y eq "failed"} { return failed }
        lappend curve [list $x $y]
    }
    set curve [lsort -real -index 0 $curve]
    set index 1
    while {$index < [llength $curve] - 1 && $leakage > [lindex $curve $index 0]} { incr index }
    lassign [lindex $curve [expr {$index - 1}]] x0 y0
    lassign [lindex $curve $index] x1 y1
    return [format %.3f [expr {$y0 + ($y1 - $y0) * ($leakage - $x0) / ($x1 - $x0)}]]
}

proc gain {hard plain} {
    if {$hard eq "failed" || $plain eq "failed"} { return failed }
    return [format %+.1f [expr {100.0 * ($hard / $plain - 1)}]]
}

# Tri-state sizes of duiret_cell.spice, from the first instance of each group
proc drawn_sizes {} {
    set sizes {}
    foreach line [split [read_file [file join $::root spice duiret_cell.spice]] \n] {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        dict for {group members} $::groups {
            if {[lsearch -exact $members $name] >= 0 && ![dict exists $sizes $group] &&
                [regexp {\mw=([0-9.]+)u.*\ml=([0-9.]+)u} $line -> width length]} {
                dict set sizes $group $width/$length
            }
        }
    }
    return $sizes
}

# Every group's size, the point's own over those of duiret_cell.spice
proc describe {name} {
    lassign [dict get $::variants $name] kind value
    if {$kind eq "plain"} { return "6T, widths x$value" }
    set sizes [dict merge [drawn_sizes] $value]
    set text {}
    foreach group [dict keys $::groups] { lappend text "$group [dict get $sizes $group]" }
    set text [join $text ", "]
    if {![dict size $value]} { append text " (duiret_cell.spice)" }
    return $text
}

set rows {}
dict for {corner setting} $corners {
    dict for {name variant} $variants {
        set row [dict create corner $corner name $name kind [lindex $variant 0]]
        foreach supply {1.08 0.8} {
            dict set row q$supply [qcrit_ratio $corner $name $supply]
        }
        dict set row leakage [figure ratio leakage.$corner.$name]
        dict set row judged [figure ratio leakage.$judged.$name]
        foreach driver $drivers {
            dict set row write$driver [figure ratio write.$corner.$name.$driver]
            dict set row edge$driver [figure edge_ps write.$corner.$name.$driver 0]
        }
        foreach supply {1.08 0.8} {
            set plain [expr {[dict get $row judged] eq "failed" ? "failed" :
                             [equal_leakage $corner $supply [dict get $row judged]]}]
            dict set row e$supply $plain
            dict set row g$supply [gain [dict get $row q$supply] $plain]
        }
        lappend rows $row
    }
}

# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------
proc cell {row key} { return [dict get $row $key] }

set wl_columns ""
set wl_rule ""
foreach driver $drivers {
    append wl_columns " write ratio, WL PMOS $driver um |"
    append wl_rule "---|"
}

# sizes and judged figures
set sizes "| point | tri-state sizes, W/L (um) | leakage ratio, $judged 0.8 V |\n|---|---|---|\n"
dict for {name variant} $variants {
    foreach row $rows {
        if {[cell $row name] eq $name && [cell $row corner] eq $judged} { break }
    }
    append sizes "| $name | [describe $name] | [cell $row leakage] |\n"
}

# one table for each corner
set tables ""
dict for {corner setting} $corners {
    lassign $setting process vdd temp
    append tables "\n### $corner ($process, $vdd V, $temp C)\n\n"
    append tables "Every ratio is taken against plain_cell at $corner. WL edges (10 to 90%) at this corner are given in the last table.\n\n"
    append tables "| point | Qcrit ratio 1.08 V | Qcrit ratio 0.8 V | equal-leakage 6T 1.08 V | equal-leakage 6T 0.8 V | gain 1.08 V (%) | gain 0.8 V (%) | leakage ratio 0.8 V |$wl_columns\n"
    append tables "|---|---|---|---|---|---|---|---|$wl_rule\n"
    foreach row $rows {
        if {[cell $row corner] ne $corner} { continue }
        set line "| [cell $row name] | [cell $row q1.08] | [cell $row q0.8] |"
        if {[cell $row kind] eq "plain"} {
            append line " | | | |"
        } else {
            append line " [cell $row e1.08] | [cell $row e0.8] | [cell $row g1.08] | [cell $row g0.8] |"
        }
        append line " [cell $row leakage] |"
        foreach driver $drivers { append line " [cell $row write$driver] |" }
        append tables "$line\n"
    }
}

# WL edges of the reference point
set edges "| corner |"
set rule "|---|"
foreach driver $drivers {
    append edges " WL PMOS $driver um, edge (ps) | WLB lead (ps) | WL delay (ps) |"
    append rule "---|---|---|"
}
append edges "\n$rule\n"
dict for {corner setting} $corners {
    append edges "| $corner |"
    foreach driver $drivers {
        set key write.$corner.$reference.$driver
        append edges " [figure edge_ps $key 0] | [figure lead_ps $key 0] | [figure delay_ps $key 0] |"
    }
    append edges "\n"
}

# verdict for the reference point
set wins {}
set losses {}
set worst ""
foreach row $rows {
    if {[cell $row name] ne $reference} { continue }
    foreach supply {1.08 0.8} {
        set value [cell $row g$supply]
        if {$value eq "failed"} { continue }
        set text "[cell $row corner] $supply V ($value%)"
        if {$value > 0} { lappend wins $text } else { lappend losses $text }
        if {$worst eq "" || $value < [lindex $worst 0]} { set worst [list $value [cell $row corner] $supply] }
    }
}
set subject [expr {$reference eq "cell" ? "duiret_cell as drawn" : "Point $reference"}]
set verdict "Against a 6T cell upsized to the same $judged leakage, $subject has the higher Qcrit at [llength $wins] of [expr {[llength $wins] + [llength $losses]}] corner and supply pairs: [join $wins {, }]."
if {[llength $losses]} {
    append verdict " It does not win at [join $losses {, }]."
}
append verdict " The smallest gain is [lindex $worst 0]% at [lindex $worst 1], [lindex $worst 2] V."

# worst write ratio of the reference point for each WL driver
set writes {}
foreach driver $drivers {
    set highest ""
    foreach row $rows {
        set value [cell $row write$driver]
        if {[cell $row name] ne $reference || $value eq "failed"} { continue }
        if {$highest eq "" || $value > [lindex $highest 0]} { set highest [list $value [cell $row corner]] }
    }
    if {$highest ne ""} { lappend writes "[lindex $highest 0] with a $driver um WL PMOS ([lindex $highest 1])" }
}
foreach row $rows {
    if {[cell $row name] eq $reference && [cell $row corner] eq $judged} { set held [cell $row leakage] }
}
append verdict " Its hold leakage ratio at $judged is $held, and its highest write ratio over the corners is [join $writes {, }]."

set notes [file join $destination notes.md]
set text "# Cell sizing sweep\n\n"
append text "Generated by sweep/sweep.tcl from spice/duiret_cell.spice and spice/plain_cell.spice with `tclsh sweep/sweep.tcl $jobs[expr {$override eq "" ? "" : " [file tail $override]"}]` (`make sweep` runs three jobs). Do not edit. The discussion is kept in sweep/notes.md and copied in below. Every figure is from schematic netlists, none from the extracted layout.\n\n"
append text "## 1. Result\n\n$verdict\n\n"
if {[file exists $notes]} { append text "[string trim [read_file $notes]]\n\n" }
append text "## 2. Method\n\n"
append text "Qcrit comes from tools/qcrit.py (search, 50 fs rise and 5 ps decay, the least of the four strikes) on schematic cells. "
append text "The write time runs from the WL 50% point to the cell flip on a row driven by spice/row_decoder.tcl, with 16 hardened cells, the plain cell and the drawn row wire (78.7 fF on WL, 49.9 fF on WLB). "
append text "Hold leakage is bench/leakage.sp at 0.8 V. "
append text "The upsized 6T is plain_cell with all six widths scaled. Its Qcrit ratio at the corner is interpolated linearly at the hardened point's $judged leakage ratio, between the scaled cells and the unscaled cell (1, 1), and the gain is the hardened Qcrit ratio over that figure.\n\n"
append text "## 3. Points\n\nThe swept points are listed with their leakage ratio at $judged, which sets the equal-leakage 6T.\n\n$sizes\n"
append text "## 4. Ratios by corner\n$tables\n"
append text "## 5. WL edge\n\nThe edges below were measured on $subject, in the write deck.\n\n$edges"
write_file [file join $destination results.md] $text

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
# Qcrit ratio against the judged leakage ratio: upsized 6T as lines, hardened
# points as markers, the cell as drawn filled.
set colours {fs_hot "#d62728" sf_cold "#1f77b4" ff_hot "#2ca02c" ss_cold "#9467bd"}
foreach supply {1.08 0.8} {
    dict for {corner setting} $corners {
        set plain "1 1\n"
        set hard ""
        set drawn ""
        foreach row $rows {
            if {[cell $row corner] ne $corner} { continue }
            set point "[cell $row judged] [cell $row q$supply]\n"
            if {[string match *failed* $point]} { continue }
            if {[cell $row kind] eq "plain"} {
                append plain $point
            } elseif {[cell $row name] eq $reference} {
                append drawn $point
            } else {
                append hard $point
            }
        }
        write_file [file join $work plot $corner.$supply.plain.dat] $plain
        write_file [file join $work plot $corner.$supply.hard.dat] $hard
        write_file [file join $work plot $corner.$supply.drawn.dat] $drawn
    }
}

set plot [file join $destination sweep.png]
set script "set terminal pngcairo size 900,400 font ',9' noenhanced\nset output '$plot'\n"
append script "set multiplot layout 1,2 title 'Hardened cell against upsized 6T, schematic'\n"
append script "set grid\nset xrange \[1:2.1\]\nset yrange \[1:2.4\]\nset key top left\n"
append script "set xlabel 'hold leakage ratio, $judged 0.8 V'\nset ylabel 'Qcrit ratio'\n"
foreach supply {1.08 0.8} {
    append script "set title 'Qcrit at $supply V'\n"
    set curves {}
    dict for {corner setting} $corners {
        set colour [dict get $colours $corner]
        set base [file join $work plot $corner.$supply]
        lappend curves "'$base.plain.dat' using 1:2 with lines lc rgb '$colour' title '$corner, 6T'"
        lappend curves "'$base.hard.dat' using 1:2 with points pt 6 ps 0.8 lc rgb '$colour' notitle"
        lappend curves "'$base.drawn.dat' using 1:2 with points pt 7 ps 1.4 lc rgb '$colour' notitle"
    }
    append script "plot [join $curves {, }]\n"
}
append script "unset multiplot\n"
write_file [file join $work plot plot.gp] $script
if {[catch {exec -ignorestderr gnuplot [file join $work plot plot.gp]} message]} {
    puts stderr "sweep: plot failed: $message"
    incr failures
}

if {$failures} {
    puts stderr "sweep: $failures figures missing"
    exit 1
}
puts "sweep: [llength $rows] rows, see sweep/results.md"
