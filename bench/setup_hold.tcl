#!/usr/bin/env tclsh
# ==============================================================================
# setup_hold.tcl : least setup and hold of the macro inputs
# ==============================================================================
# Run from the project root: tclsh bench/setup_hold.tcl [jobs] [point|group|kind ...]

set jobs   [expr {$argc > 0 ? [lindex $argv 0] : 2}]
set work   [file join build setup_hold]
set runs   [file join $work runs]
if {[info exists env(SETUP_HOLD_RUNS)]} { set runs $env(SETUP_HOLD_RUNS) }
set config [file join signoff duiret.toml]
set report [file join doc setup_hold.rst]
set record [file join doc setup_hold_steps.txt]

# Points: name, locked corner, at setting, conditions
set points {
    tt      tt      ""        "tt, 1.20 V, 25 C"
    ss_cold ss_cold ""        "ss, 1.08 V, -40 C"
    ff_hot  ff_hot  ""        "ff, 1.32 V, 125 C"
    sf_cold sf_cold ""        "sf, 1.08 V, -40 C"
    fs_hot  fs_hot  ""        "fs, 1.08 V, 125 C"
    ss_hot  ss_cold temp=125  "ss, 1.08 V, 125 C"
    ff_cold ff_hot  temp=-40  "ff, 1.32 V, -40 C"
}

# Input groups moved together
set data_pins {}
for {set b 0} {$b < 16} {incr b} { lappend data_pins d$b }
set groups [list address {a0 a1 a2 a3} data $data_pins we we ce ce]
set group_titles {address "a0 to a3" data "d0 to d15" we we ce ce}

# Searches chosen by point, group and kind, each all when none is named
set chosen        {}
set chosen_groups {}
set chosen_kinds  {}
foreach word [lrange $argv 1 end] {
    if {[lsearch -exact $points $word] >= 0 && [lsearch -exact $points $word] % 4 == 0} {
        lappend chosen $word
    } elseif {[dict exists $groups $word]} {
        lappend chosen_groups $word
    } elseif {$word in {setup hold}} {
        lappend chosen_kinds $word
    } else {
        error "setup_hold: unknown point, group or kind $word"
    }
}
if {![llength $chosen]} {
    foreach {name - - -} $points { lappend chosen $name }
}
if {![llength $chosen_groups]} { set chosen_groups [dict keys $groups] }
if {![llength $chosen_kinds]} { set chosen_kinds {setup hold} }

# Cycle, word and search ranges, in ns at the bench sources
set period     6.0
set first      3.0
set address    5
set word       0x3c5a
set wide_ns    2.0
set steps      4
set ranges     {setup {-0.5 0.5} hold {-0.5 0.5}}
set datasheet  {setup 0.5 hold 0.3}

# ------------------------------------------------------------------------------
# Deck procedures
# ------------------------------------------------------------------------------
# The procedures of decks.tcl are evaluated from its text, because running
# the script would type out every committed deck. Only proc commands and the
# array size are taken.
source [file join spice netlist.tcl]
set handle [open [file join bench decks.tcl]]
set command ""
foreach line [split [read $handle] "\n"] {
    append command $line "\n"
    if {![info complete $command]} { continue }
    set trimmed [string trim $command]
    if {[regexp {^proc\s} $trimmed] || [regexp {^set (columns|rows|edge_ns)\s+[0-9.]+$} $trimmed]} {
        eval $trimmed
    }
    set command ""
}
close $handle
foreach name {stimulus macro_head initial_state read_check cell_check linearized
              save_lines cell_saves output_saves checkerboard complement timed} {
    if {[info procs $name] eq ""} { error "setup_hold: decks.tcl has no proc $name" }
}
foreach name {columns rows edge_ns} {
    if {![info exists $name]} { error "setup_hold: decks.tcl sets no $name" }
}

# Pins of the group under test are valid from their setup before each access
# edge to their hold after it, and inverted (CE low) from the clock fall
# before, so that every pin moves at both ends of its window. The other pins
# change 0.4 of a period ahead of the edge and hold.
proc window_changes {pin levels cycles} {
    global timing period
    set changes {}
    foreach level $levels cycle $cycles {
        lassign $cycle kind - - edge
        if {$kind ni {read write}} { continue }
        if {![info exists timing($pin)]} {
            lappend changes [list [expr {$edge - 0.4 * $period}] $level]
            continue
        }
        lassign $timing($pin) setup hold
        set other [expr {$pin eq "ce" ? 0 : !$level}]
        lappend changes [list [expr {$edge - $period / 2}] $other] \
            [list [expr {$edge - $setup}] $level] [list [expr {$edge + $hold}] $other]
    }
    return $changes
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The settling cycle, a write of the word and its read. The addressed row
# and the outputs start at the inverse of the word, so that every output
# moves in the read.
proc deck_text {name pins kind value} {
    global timing period first address word wide_ns columns rows
    array unset timing
    foreach pin $pins {
        set timing($pin) [expr {$kind eq "setup" ? [list $value $wide_ns] : [list $wide_ns $value]}]
    }
    set cycles [timed [list {idle 0 0} [list write $address $word] [list read $address $word]] \
        $first $period]
    set words {}
    for {set r 0} {$r < $rows} {incr r} { lappend words [checkerboard $r] }
    lset words $address [complement $word]
    set written $words
    lset written $address $word

    set text [macro_head $name "Duiret input setup and hold on the macro top" \
        "one write and one read, $kind of [llength $pins] moved"]
    append text [initial_state $words xdut xdut.xperiphery xdut.xarray 0]
    set line ".ic"
    for {set b 0} {$b < $columns} {incr b} {
        set bit [expr {($word >> $b) & 1}]
        append line " v(q$b)=[expr {$bit ? 0 : {{vdd}}}]"
        append line " v(xdut.xperiphery.xoutput$b.x_b)=[expr {$bit ? {{vdd}} : 0}]"
        if {[string length $line] > 60} { append text "$line\n"; set line ".ic" }
    }
    if {$line ne ".ic"} { append text "$line\n" }
    append text [stimulus $cycles $period 1 1]

    set saved [concat v(vdd) v(clk) [output_saves] [cell_saves $words xdut.xarray 0]]
    foreach pin $pins { lappend saved v($pin) }
    append text "\n.control\nset num_threads=1\n"
    append text [save_lines $saved]
    append text [format "tran 100p %.1fn 0 1n uic\n" [expr {[lindex $cycles end 3] + $period}]]
    append text "let half = v(vdd)\[0\]/2\n"
    append text [linearized]

    append text "\n* read bits and stored cells\nlet correct = 0\n"
    append text [read_check $cycles $period]
    append text "let held = 0\n"
    set ::checked(held) 0
    foreach cycle $cycles state [list $words $written $written] {
        append text [cell_check held $state xdut.xarray 0 [expr {[lindex $cycle 3] + 0.9 * $period}]]
    }
    append text "let wrong = $::checked(held) - held\n"
    append text "echo \"bits_correct = \$&correct\"\necho \"cells_wrong = \$&wrong\"\n"
    append text "set correct_count = \"\$&correct\"\nset wrong_count = \"\$&wrong\"\nsetplot \$main\n"

    # Window at the macro pins, the widest over the group and both accesses
    append text "\n* window at the macro pins\nlet setup_pin = -1\nlet hold_pin = -1\n"
    foreach cycle [lrange $cycles 1 end] k {1 2} {
        set edge [lindex $cycle 3]
        append text [format "meas tran clk_%d when v(clk)=\$half_level rise=1 td=%.4fn\n" $k [expr {$edge - 1.0}]]
        foreach pin $pins {
            lassign $timing($pin) setup hold
            append text [format "meas tran %s_valid_%d when v(%s)=\$half_level cross=1 td=%.4fn\n" \
                $pin $k $pin [expr {$edge - $setup - 0.5}]]
            append text [format "meas tran %s_invalid_%d when v(%s)=\$half_level cross=1 td=%.4fn\n" \
                $pin $k $pin [expr {$edge + $hold - 0.5}]]
            append text "let window = clk_$k - ${pin}_valid_$k\n"
            append text "let setup_pin = (window gt setup_pin) ? window : setup_pin\n"
            append text "let window = ${pin}_invalid_$k - clk_$k\n"
            append text "let hold_pin = (window gt hold_pin) ? window : hold_pin\n"
        }
    }
    append text "let setup_pin_ps = setup_pin*1e12\nlet hold_pin_ps = hold_pin*1e12\n"
    append text "echo \"setup_pin_ps = \$&setup_pin_ps\"\necho \"hold_pin_ps = \$&hold_pin_ps\"\n"

    # Every output moves only in a correct read, so the edges are measured
    # only then.
    set edge [lindex $cycles end 3]
    append text "\n* clock to data of a correct read\n"
    append text "let passed = (\$correct_count eq $columns) and (\$wrong_count eq 0)\nif passed\n"
    append text "  let q_first = 1\n  let q_last = 0\n"
    for {set b 0} {$b < $columns} {incr b} {
        append text [format "  meas tran q_edge%d when v(q%d)=\$half_level cross=1 td=%.4fn\n" $b $b $edge]
        append text "  let q_first = (q_edge$b lt q_first) ? q_edge$b : q_first\n"
        append text "  let q_last = (q_edge$b gt q_last) ? q_edge$b : q_last\n"
    }
    append text "  let clk_to_q_min_ps = (q_first - clk_2)*1e12\n"
    append text "  let clk_to_q_max_ps = (q_last - clk_2)*1e12\n"
    append text "  echo \"clk_to_q_min_ps = \$&clk_to_q_min_ps\"\n"
    append text "  echo \"clk_to_q_max_ps = \$&clk_to_q_max_ps\"\nend\n"
    append text "rusage all\n.endc\n.end\n"
    return $text
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run has a deck and a configuration of its own, the project's
# configuration with one bench added, so it runs on the [spice] options.
set base [read_text $config]
if {![regexp -line {^options = ".*"$} $base]} { error "setup_hold: no \[spice\] options line in $config" }

# ------------------------------------------------------------------------------
# Step record
# ------------------------------------------------------------------------------
# Every finished step is kept in a committed record, so that a search cut
# off by a stopped machine goes on where it was. A step is taken from the
# record only when its deck text, corner and setting match, and the record
# belongs to the present circuit: the md5 of the configuration's solver
# options, the locked limits and every netlist under spice/. Records of
# another circuit are dropped when the file is read.
proc md5_of {text} {
    return [lindex [exec md5sum << $text] 0]
}

proc circuit_print {} {
    global config
    if {![regexp -line {^options = ".*"$} [read_text $config] text]} {
        error "setup_hold: no \[spice\] options line in $config"
    }
    append text [read_text [file join signoff duiret.limits.toml]]
    foreach path [lsort [glob [file join spice *.spice]]] { append text [read_text $path] }
    return [md5_of $text]
}

set circuit [circuit_print]
set kept {}
set reused 0
if {[file exists $record]} {
    foreach line [split [read_text $record] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 4} { error "setup_hold: unparsed line in $record: $line" }
        lassign $line print deck_print name step
        if {$print ne $circuit} { continue }
        if {[llength $step] != 9} { error "setup_hold: unparsed step in $record: $line" }
        dict set kept $deck_print [list $name $step]
    }
}

proc write_record {} {
    global record kept circuit
    set text "# Generated by bench/setup_hold.tcl (make setup-hold): one line a finished\n"
    append text "# step, as circuit md5, deck md5, run name and step (value, passed, setup\n"
    append text "# and hold at the pins in ps, least and greatest clock to data in ps,\n"
    append text "# ngspice seconds, bits correct, cells wrong). Edit that script, not this file.\n"
    foreach deck_print [lsort [dict keys $kept]] {
        lassign [dict get $kept $deck_print] name step
        append text "[list $circuit $deck_print $name $step]\n"
    }
    write_text $record $text
}

proc run_name {search value} {
    lassign $search point group kind
    return [string map {. p - m} "${point}_${group}_${kind}_[format %.5f $value]"]
}

proc run_deck {search value} {
    global groups points
    lassign $search point group kind
    set index [lsearch -exact $points $point]
    lassign [lrange $points $index [expr {$index + 3}]] - corner at -
    set name [run_name $search $value]
    set text [deck_text $name.sp [dict get $groups $group] $kind $value]
    return [list $text [md5_of "$corner\n$at\n$text"]]
}

proc start_run {search value} {
    global work runs base points running groups
    lassign $search point group kind
    set index [lsearch -exact $points $point]
    lassign [lrange $points $index [expr {$index + 3}]] - corner at -
    set name [run_name $search $value]
    set deck [file join $work $name.sp]
    lassign [run_deck $search $value] text print
    write_text $deck $text
    write_text [file join $work $name.toml] \
        "$base\n\[\[bench\]\]\nname = \"setup_hold\"\ndeck = \"$deck\"\n"
    set command [list signoff sim [file join $work $name.toml] setup_hold --corner $corner \
        --samples 0 --out [file join $runs $name]]
    if {$at ne ""} { lappend command --at $at }
    set channel [open "| $command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list run_output $channel]
    dict set running $channel [list $search $value $name "" $print]
    puts "start $name"
}

proc run_output {channel} {
    global running
    set record [dict get $running $channel]
    lset record 3 "[lindex $record 3][read $channel]"
    dict set running $channel $record
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        dict unset running $channel
        finish_run {*}$record $status
    }
}

# A run that gave no window figures, or no clock to data in a correct read,
# failed to simulate: the search stops there with an error.
proc finish_run {search value name output print status} {
    global runs state kept
    write_text [file join [file dirname $runs] $name.log] $output
    set logs {}
    catch {set logs [exec find [file join $runs $name] -name run.log]}
    array set figures {}
    set seconds ""
    foreach log $logs {
        set text [read_text $log]
        foreach {- key number} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $text] {
            set figures($key) $number
        }
        regexp -line {^Total elapsed time \(seconds\) = ([0-9.]+)} $text - seconds
    }
    set result [dict get $state $search]
    set error ""
    foreach key {bits_correct cells_wrong setup_pin_ps hold_pin_ps} {
        if {![info exists figures($key)]} { set error "no $key" }
    }
    if {$error eq ""} {
        set passed [expr {$figures(bits_correct) == 16 && $figures(cells_wrong) == 0}]
        if {$passed && ![info exists figures(clk_to_q_max_ps)]} { set error "no clk_to_q_max_ps" }
    }
    if {$error ne ""} {
        dict set result error "$name: $error (exit $status)"
        puts "error $name: $error"
    } else {
        set step [list $value $passed $figures(setup_pin_ps) $figures(hold_pin_ps) \
            [expr {$passed ? $figures(clk_to_q_min_ps) : ""}] \
            [expr {$passed ? $figures(clk_to_q_max_ps) : ""}] $seconds $figures(bits_correct) \
            $figures(cells_wrong)]
        dict lappend result steps $step
        dict set kept $print [list $name $step]
        write_record
        puts "done $name: [expr {$passed ? "pass" : "fail"}], $figures(bits_correct) bits,\
            $figures(cells_wrong) cells, $seconds s"
    }
    dict set result busy 0
    dict set state $search $result
}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
# Each search halves its range a fixed number of times, on the assumption
# that the top passes and the bottom fails. A top never run is run once at
# the end, so that a value above the range is not reported as the top.
proc next_value {search} {
    global state steps ranges
    set result [dict get $state $search]
    lassign [dict get $ranges [lindex $search 2]] low high
    set tried {}
    foreach step [dict get $result steps] {
        lassign $step value passed
        lappend tried $value
        if {$passed} { set high $value } else { set low $value }
    }
    set top [lindex [dict get $ranges [lindex $search 2]] 1]
    if {[llength $tried] < $steps} { return [expr {($low + $high) / 2.0}] }
    if {$high == $top && $top ni $tried} { return $top }
    return ""
}

set state {}
set order {}
foreach point $chosen {
    foreach {group -} $groups {
        if {$group ni $chosen_groups} { continue }
        foreach kind $chosen_kinds {
            lappend order [list $point $group $kind]
            dict set state [list $point $group $kind] [dict create steps {} busy 0 error ""]
        }
    }
}

# ------------------------------------------------------------------------------
# Decks alone
# ------------------------------------------------------------------------------
# With SETUP_HOLD_DECKS set to a folder, the first deck of each chosen search
# is written there and nothing runs, so a deck can be read or tested without
# the macro simulation.
if {[info exists env(SETUP_HOLD_DECKS)]} {
    file mkdir $env(SETUP_HOLD_DECKS)
    foreach search $order {
        set value [next_value $search]
        set name [run_name $search $value]
        write_text [file join $env(SETUP_HOLD_DECKS) $name.sp] [lindex [run_deck $search $value] 0]
        puts "deck $name.sp"
    }
    exit 0
}
file mkdir $work $runs

# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------
proc format_ns {ps} {
    return [format %.3f [expr {$ps / 1000.0}]]
}

# Simple reStructuredText table, every column as wide as its widest cell
proc rst_table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule ""
    foreach width $widths { append rule "[string repeat = $width] " }
    set rule [string trimright $rule]
    set text "$rule\n"
    foreach row [concat [list $header] $rows] {
        set line ""
        foreach cell $row width $widths { append line [format "%-*s " $width $cell] }
        append text "[string trimright $line]\n"
        if {$row eq $header} { append text "$rule\n" }
    }
    return "$text$rule\n"
}

# Outcome of one search: least passing and greatest failing step, or a
# reason
proc outcome {search} {
    global state ranges
    set result [dict get $state $search]
    set steps [dict get $result steps]
    if {![llength $steps]} {
        return [list status [expr {[dict get $result error] ne "" ? "error" : "not run"}]]
    }
    set pass ""
    set fail ""
    foreach step $steps {
        lassign $step value passed
        if {$passed && ($pass eq "" || $value < [lindex $pass 0])} { set pass $step }
        if {!$passed && ($fail eq "" || $value > [lindex $fail 0])} { set fail $step }
    }
    set status measured
    if {[dict get $result error] ne ""} {
        set status error
    } elseif {[next_value $search] ne ""} {
        set status partial
    } elseif {$pass eq ""} {
        set status "above range"
    } elseif {$fail eq ""} {
        set status "at most"
    }
    return [list status $status pass $pass fail $fail]
}

proc pin_value {search step} {
    return [lindex $step [expr {[lindex $search 2] eq "setup" ? 2 : 3}]]
}

proc write_report {} {
    global report points chosen order state groups group_titles ranges steps datasheet
    global period wide_ns address word
    set text ".. Generated by bench/setup_hold.tcl (make setup-hold) from its own runs.\n"
    append text ".. Edit that script, not this file.\n\n"
    append text "Duiret input setup and hold\n===========================\n\n"
    append text "The figures below are the least setup and hold times of the macro inputs,\n"
    append text "found by bisection on the schematic macro top (\`duiret\`) with\n"
    append text "\`signoff sim\` at the solver settings of the sign-off configuration.\n"
    append text "They come from the schematic periphery and array, with the array's\n"
    append text "estimated wire loads, and from no extracted layout.\n\n"

    append text "1. Method\n---------\n\n"
    append text "Each run is a settling cycle with CE low, a write of [format 0x%04x $word] to address\n"
    append text "$address and its read, at a [format %.0f $period] ns period. The addressed row and the\n"
    append text "outputs start at the inverse of the word, so every output moves in the read.\n"
    append text "Every source drives its pin through 1 kOhm and a kit buffer, as in the\n"
    append text "address testbench. Only the group under test is moved. Its pins are\n"
    append text "valid from the setup time before each access edge to the hold time after\n"
    append text "it, and inverted (CE low) outside that window from the clock fall before.\n"
    append text "The other side of the window is held at [format %.1f $wide_ns] ns, and the other inputs\n"
    append text "change 0.4 of a period ahead of the edge. A run passes when all 16\n"
    append text "bits are read correctly and every cell of the array holds its expected\n"
    append text "bit at the end of each cycle. A run that gives no figure is an error,\n"
    append text "never a failure of the timing.\n\n"
    set setup_range [dict get $ranges setup]
    set hold_range [dict get $ranges hold]
    append text "Each search makes $steps bisection steps at the sources, over [lindex $setup_range 0] to\n"
    append text "[lindex $setup_range 1] ns for setup and [lindex $hold_range 0] to [lindex $hold_range 1] ns for hold, which\n"
    append text "resolves [format %.1f [expr {1000.0 * ([lindex $setup_range 1] - [lindex $setup_range 0]) / (1 << $steps)}]] ps. "
    append text "The top of a range is run once more when no step\n"
    append text "passed. The value reported is the least passing step, referred to the\n"
    append text "macro pins: the time from the 50% crossing of each input pin to the 50%\n"
    append text "crossing of CLK at the pin, measured in that run, taking the greatest over\n"
    append text "the pins of the group and both accesses. The margin is the datasheet\n"
    append text "value ([dict get $datasheet setup] ns setup, [dict get $datasheet hold] ns hold) less the worst group.\n\n"
    append text "Every finished step is kept with the md5 of its deck and of the circuit\n"
    append text "(solver options, locked limits and netlists) in the step record beside this\n"
    append text "file, so that a search cut off by a stopped machine goes on where it was.\n"
    append text "A step is taken from the record only when both match.\n\n"

    foreach kind {setup hold} number {2 3} {
        set title "$number. Least [expr {$kind eq "setup" ? "setup" : "hold"}] at the macro pins"
        append text "$title\n[string repeat - [string length $title]]\n\n"
        append text "The table gives the least passing $kind in ns at each point. A value\n"
        append text "marked with a star had no failing step, so the least $kind is at most\n"
        append text "that value.\n\n"
        set rows {}
        foreach {point corner at conditions} $points {
            set row [list $point $conditions]
            set worst ""
            set complete 1
            foreach {group -} $groups {
                set search [list $point $group $kind]
                if {![dict exists $state $search]} { lappend row "not run"; set complete 0; continue }
                set result [outcome $search]
                set status [dict get $result status]
                if {$status in {measured "at most"}} {
                    set value [pin_value $search [dict get $result pass]]
                    lappend row "[format_ns $value][expr {$status eq "at most" ? "*" : ""}]"
                    if {$worst eq "" || $value > $worst} { set worst $value }
                } else {
                    lappend row $status
                    set complete 0
                }
            }
            if {$complete} {
                lappend row [format_ns $worst] [format %+.3f [expr {[dict get $datasheet $kind] - $worst / 1000.0}]]
            } else {
                lappend row "" ""
            }
            lappend rows $row
        }
        set header [list Point Conditions]
        foreach {group -} $groups { lappend header [dict get $group_titles $group] }
        lappend header Worst "Margin to [dict get $datasheet $kind] ns"
        append text "[rst_table $header $rows]\n"
    }

    append text "4. Clock to data\n----------------\n\n"
    append text "The table gives the clock to data of the correct reads at each point, from\n"
    append text "the 50% crossing of CLK at the macro pin to the 50% crossing of the first\n"
    append text "and of the last output (10 fF and a kit inverter on each), over every\n"
    append text "passing run of the point.\n\n"
    set rows {}
    foreach {point corner at conditions} $points {
        set least ""
        set greatest ""
        set count 0
        foreach search $order {
            if {[lindex $search 0] ne $point} { continue }
            foreach step [dict get $state $search steps] {
                lassign $step - passed - - first last
                if {!$passed} { continue }
                incr count
                if {$least eq "" || $first < $least} { set least $first }
                if {$greatest eq "" || $last > $greatest} { set greatest $last }
            }
        }
        if {$count} {
            lappend rows [list $point $conditions [format_ns $least] [format_ns $greatest] $count]
        } else {
            lappend rows [list $point $conditions "not run" "not run" 0]
        }
    }
    append text "[rst_table {Point Conditions {Least, ns} {Greatest, ns} {Reads}} $rows]\n"

    append text "5. Searches\n-----------\n\n"
    append text "The table gives each search at the bench sources: the least passing and\n"
    append text "greatest failing step in ns, the number of runs and the ngspice time of\n"
    append text "its runs, each on one thread.\n\n"
    set rows {}
    set missing {}
    foreach {point corner at conditions} $points {
        foreach {group -} $groups {
            foreach kind {setup hold} {
                set search [list $point $group $kind]
                if {![dict exists $state $search]} { lappend missing $search; continue }
                set result [outcome $search]
                set pass [expr {[dict exists $result pass] && [dict get $result pass] ne ""
                    ? [format %.4f [lindex [dict get $result pass] 0]] : ""}]
                set fail [expr {[dict exists $result fail] && [dict get $result fail] ne ""
                    ? [format %.4f [lindex [dict get $result fail] 0]] : ""}]
                set times {}
                foreach step [dict get $state $search steps] {
                    if {[lindex $step 6] ne ""} { lappend times [lindex $step 6] }
                }
                set time_text ""
                if {[llength $times]} {
                    set time_text "[format %.0f [tcl::mathfunc::min {*}$times]] to [format %.0f [tcl::mathfunc::max {*}$times]]"
                }
                lappend rows [list $point [dict get $group_titles $group] $kind $pass $fail \
                    [llength [dict get $state $search steps]] $time_text [dict get $result status]]
            }
        }
    }
    append text "[rst_table {Point Group Kind Pass Fail Runs {Seconds a run} Status} $rows]\n"

    set errors {}
    foreach search $order {
        set message [dict get $state $search error]
        if {$message ne ""} { lappend errors $message }
    }
    append text "6. Points not run and errors\n----------------------------\n\n"
    set absent {}
    set unfinished {}
    foreach {point corner at conditions} $points {
        set done 0
        set started 0
        foreach {group -} $groups {
            foreach kind {setup hold} {
                set search [list $point $group $kind]
                if {![dict exists $state $search]} { continue }
                set status [dict get [outcome $search] status]
                if {$status ne "not run"} { incr started }
                if {$status in {measured "at most" "above range"}} { incr done }
            }
        }
        if {!$started} {
            lappend absent "$point ($conditions)"
        } elseif {$done < 8} {
            lappend unfinished "$point ($done of 8 searches finished)"
        }
    }
    if {[llength $absent]} {
        append text "These points were not run: [join $absent {, }].\n"
    } else {
        append text "Every point was run.\n"
    }
    if {[llength $unfinished]} {
        append text "These points were not finished: [join $unfinished {, }].\n"
    }
    global reused
    set total 0
    foreach search $order { incr total [llength [dict get $state $search steps]] }
    append text "Of the $total steps above, $reused were taken from the step record of an\n"
    append text "earlier invocation on the same circuit and [expr {$total - $reused}] were run in this one.\n"
    if {[llength $errors]} {
        append text "\nThese runs gave no figure:\n\n"
        foreach message $errors { append text "* $message\n" }
    } else {
        append text "No run failed to simulate.\n"
    }
    write_text $report $text
}

# ------------------------------------------------------------------------------
# Job pool
# ------------------------------------------------------------------------------
# Searches start in point order, each with one run at a time. The results
# file is rewritten after every run.
set running {}
while {1} {
    set taken 0
    foreach search $order {
        if {[dict size $running] >= $jobs} { break }
        set result [dict get $state $search]
        if {[dict get $result busy] || [dict get $result error] ne ""} { continue }
        set value [next_value $search]
        if {$value eq ""} { continue }
        set print [lindex [run_deck $search $value] 1]
        if {[dict exists $kept $print]} {
            dict lappend result steps [lindex [dict get $kept $print] 1]
            dict set state $search $result
            incr reused
            set taken 1
            puts "kept [run_name $search $value]"
            continue
        }
        dict set state $search busy 1
        start_run $search $value
    }
    if {$taken} { continue }
    if {![dict size $running]} { break }
    set count [dict size $running]
    while {[dict size $running] == $count} { vwait running }
    write_report
}
write_report

set failed 0
foreach search $order {
    if {[dict get [outcome $search] status] ni {measured "at most"}} { set failed 1 }
}
exit $failed
