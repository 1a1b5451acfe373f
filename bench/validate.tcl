#!/usr/bin/env tclsh
# ==============================================================================
# validate.tcl : solver settings against tighter tolerances
# ==============================================================================
# Run from the project root: tclsh bench/validate.tcl [jobs]

set jobs   [expr {$argc > 0 ? [lindex $argv 0] : 2}]
set root   [pwd]
set work   [file join $root build validate]
set config [file join $root signoff duiret.toml]

# Option sets: the configuration's own, a tighter reference, and the
# landed settings with ngspice's default chgtol
set sets {
    chosen  ""
    fine    "method=gear reltol=1e-5 chgtol=1e-17 klu"
    landed  "method=gear reltol=1e-4 klu"
}

# Runs: {set bench corner}
set runs {
    {chosen pattern16_full sf_cold} {chosen pattern16_count sf_cold} {landed pattern16_count sf_cold}
    {chosen write tt} {fine write tt} {chosen write ss_cold} {fine write ss_cold}
    {chosen access tt} {fine access tt} {chosen access ss_cold} {fine access ss_cold}
    {chosen bitline tt} {fine bitline tt} {chosen bitline ss_cold} {fine bitline ss_cold}
    {chosen address_count tt} {chosen address_full tt} {chosen address_count ss_cold} {chosen address_full ss_cold}
    {chosen address_count ff_hot} {chosen address_full ff_hot}
}
if {[info exists env(VALIDATE_RUNS)]} { set runs $env(VALIDATE_RUNS) }

# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------
proc read_file {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# A copy of a count deck beside the configuration: the count decks' reltol
# line taken out or put in after the include line, where they carry it, and
# the least margin of every check printed. A check compares a sampled level
# with half_level; its margin is how far the level lies on the right side,
# so the two solver settings can be compared by more than a count.
set strip "* reltol of a count deck, see the design faults record\n.options reltol=1e-3\n"
set include ".include sg13g2_stdcell.spice\n"
proc count_copy {source target reltol} {
    global root work strip include
    set deck [read_file [file join $root bench $source]]
    if {[string first $include $deck] < 0} { error "validate: $source has no include line" }
    set deck [string map [list $strip ""] $deck]
    if {$reltol eq "count"} { set deck [string map [list $include "$include$strip"] $deck] }
    set pattern {^let (\w+) = \1 \+ \((v\([^)]+\)\[\d+\]) (gt|lt) \$half_level\)$}
    set text ""
    set checks 0
    foreach line [split $deck "\n"] {
        append text "$line\n"
        if {$line eq "linearize"} { append text "let least = 10\n" }
        if {![regexp $pattern $line -> - level compare]} { continue }
        set margin [expr {$compare eq "gt" ? "$level - \$half_level" : "\$half_level - $level"}]
        append text "let margin = $margin\nif margin lt least\n  let least = margin\nend\n"
        incr checks
    }
    if {$checks == 0} { error "validate: $source has no level check" }
    if {[string first "linearize\nlet least" $text] < 0} { error "validate: $source has no linearize line" }
    set marker "rusage all\n"
    if {[string first $marker $text] < 0} { error "validate: $source has no rusage line" }
    set text [string map [list $marker "echo \"least_margin_v = \$&least\"\n$marker"] $text]
    set file [open [file join $work $target.sp] w]
    puts -nonewline $file [string range $text 0 end-1]
    close $file
    return "\n\[\[bench\]\]\nname = \"$target\"\ndeck = \"build/validate/$target.sp\"\nminutes = 120\n"
}

file mkdir $work
set base [read_file $config]
foreach {source target reltol} {
    address.sp   address_full   configuration
    address.sp   address_count  count
    pattern16.sp pattern16_full configuration
    pattern16.sp pattern16_count count
} {
    append base [count_copy $source $target $reltol]
}

# The tighter runs take several times longer than a bench's default limit
regsub -all {(name = "(write|access|bitline)"\n)} $base "\\1minutes = 120\n" base
foreach {name options} $sets {
    set text $base
    if {$options ne ""} {
        if {![regsub -line {^options = ".*"$} $text "options = \"$options\"" text]} {
            error "validate: no \[spice\] options line in $config"
        }
    }
    foreach run $runs {
        lassign $run set bench corner
        if {$set ne $name} { continue }
        set path [file join $work "${set}_${bench}_$corner.toml"]
        set file [open $path w]
        puts -nonewline $file $text
        close $file
    }
}

# ------------------------------------------------------------------------------
# Job pool
# ------------------------------------------------------------------------------
# Each run has a configuration of its own, so its signoff folder is its own.
set pending $runs
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $pending]} {
        lassign [lindex $pending 0] set bench corner
        set pending [lrange $pending 1 end]
        set path [file join build validate "${set}_${bench}_$corner.toml"]
        set channel [open "| signoff sim $path $bench --corner $corner --samples 0 2>@1" r]
        lappend running [list $set $bench $corner $channel]
    }
    lassign [lindex $running 0] set bench corner channel
    set running [lrange $running 1 end]
    read $channel
    catch {close $channel}
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# Every 'name = number' line of each run's log; a run that printed none fails.
set failed 0
puts "| set | bench | corner | figures |"
puts "|---|---|---|---|"
foreach run $runs {
    lassign $run set bench corner
    set log [file join $root build signoff "${set}_${bench}_$corner.sim.$bench" spec $bench $corner run.log]
    set figures {}
    if {[file exists $log]} {
        foreach {- name value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} [read_file $log]] {
            lappend figures "$name $value"
        }
    }
    if {![llength $figures]} {
        set figures [list "no figure, see $log"]
        set failed 1
    }
    puts "| $set | $bench | $corner | [join $figures {, }] |"
}
exit $failed
