# ----------------------------------------------------------------------------
# solver.tcl    bench figures of two simulator settings compared
# ----------------------------------------------------------------------------

#   set long  [::ranfet::solver::long_config signoff/gilbert_mult.toml build/solver \
#                  "reltol=1e-5 vntol=1e-8" {tran {"0 20p" "0 5p"}} gilbert_mult_long]
#   set rows  [::ranfet::solver::rows signoff/gilbert_mult.toml]
#   set found [::ranfet::solver::compare $rows [::ranfet::solver::runs $long_spec] \
#                  [::ranfet::solver::runs $short_spec]]

package provide ranfet::solver 1.0
package require ranfet::corners
package require ranfet::fit
package require ranfet::report

namespace eval ::ranfet::solver {
    # largest move of a row's figure, as a share of its distance to the limit
    variable share 0.05
}

# ----------------------------------------------------------------------------
# Long form
# ----------------------------------------------------------------------------

# A text file, read by the project's reader, which also refuses an empty
# file and one cut short of its last newline
proc ::ranfet::solver::read_file {path what} {
    if {[catch {::ranfet::fit::read_text $path $what} text]} {
        error "solver: $text"
    }
    return $text
}

# A deck in its long form: the bench's own option lines in the control
# block are dropped, so the configuration's options hold throughout, and
# each edit {from to} replaces every occurrence of from, which must occur.
proc ::ranfet::solver::long_deck {text edits {what deck}} {
    set lines {}
    set control 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word eq ".control"} {set control 1}
        if {$word eq ".endc"} {set control 0}
        if {$control && $word eq "option"} continue
        lappend lines $line
    }
    set text [join $lines \n]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "solver: $what has no '$from' to turn into '$to'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Writes folder/NAME.toml, the configuration with the long form's options
# and every deck copied into folder in its long form, and returns its path.
# edits holds {bench {from to ...}} for the decks of those benches.
proc ::ranfet::solver::long_config {config folder options edits name} {
    set text [read_file $config configuration]
    set pattern {(?n)^options[ \t]*=[ \t]*"[^"]*"[ \t]*$}
    if {[regexp -all $pattern $text] != 1} {
        error "solver: configuration $config needs exactly one options line under \[spice\]"
    }
    regsub $pattern $text "options = \"$options\"" text

    set data [::ranfet::corners::toml $config]
    set benches [expr {[dict exists $data bench] ? [dict get $data bench] : {}}]
    set copies [dict create]
    foreach bench $benches {
        if {![dict exists $bench deck]} continue
        set deck  [dict get $bench deck]
        set bench_edits [expr {[dict exists $edits [dict get $bench name]] ? [dict get $edits [dict get $bench name]] : {}}]
        set copy  [file join $folder [file tail $deck]]
        if {[dict exists $copies $copy] && [dict get $copies $copy] ne [list $deck $bench_edits]} {
            error "solver: two decks or edit lists would share the copy $copy"
        }
        dict set copies $copy [list $deck $bench_edits]
    }
    dict for {bench bench_edits} $edits {
        if {$bench ni [lmap entry $benches {dict get $entry name}]} {
            error "solver: edits name bench '$bench', which $config does not list"
        }
    }
    set moved [dict create]
    dict for {copy entry} $copies {
        lassign $entry deck bench_edits
        ::ranfet::report::write $copy [long_deck [read_file $deck deck] $bench_edits "deck $deck"]
        dict set moved $deck $copy
    }
    set lines [lmap line [split $text \n] {
        if {[regexp {^(deck\s*=\s*)"([^"]*)"\s*$} $line -> key deck] && [dict exists $moved $deck]} {
            set line "$key\"[dict get $moved $deck]\""
        }
        set line
    }]
    set path [file join $folder $name.toml]
    ::ranfet::report::write $path [join $lines \n]
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# {name value} of the lines "name = number" that ngspice and a post
# script print; a later line wins.  A figure printed as anything but a
# finite number is an error.
proc ::ranfet::solver::values {text what} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} continue
        if {![::ranfet::fit::is_number $value]} {
            error "solver: $what: '$name' is '$value', not a finite number"
        }
        dict set found [string tolower $name] [expr {double($value)}]
    }
    return $found
}

# {bench {corner {sample values}}} from a signoff spec folder, where the
# sample of a nominal run is 0.  A point folder is CORNER or
# CORNER_sample_N, and holds run.log or command.log, and maybe post.log.
proc ::ranfet::solver::runs {spec} {
    if {![file isdirectory $spec]} {
        error "solver: $spec: no spec folder"
    }
    set result [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        foreach point [lsort [glob -nocomplain -type d -directory $bench *]] {
            set name [file tail $point]
            if {![regexp {^(.+?)(?:_sample_([0-9]+))?$} $name -> corner sample]} {
                error "solver: $point: not a corner's run folder"
            }
            if {$sample eq ""} {set sample 0}
            set logs [lmap log {run.log command.log post.log} {
                set path [file join $point $log]
                if {![file exists $path]} continue
                set path
            }]
            if {![llength [lsearch -all -regexp $logs {(run|command)\.log$}]]} {
                error "solver: $point holds no run.log or command.log"
            }
            set figures [dict create]
            foreach log $logs {
                set figures [dict merge $figures [values [read_file $log log] $log]]
            }
            if {![dict size $figures]} {
                error "solver: $point printed no figure"
            }
            dict set result [file tail $bench] $corner $sample $figures
        }
    }
    if {![dict size $result]} {
        error "solver: $spec holds no run"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Every [[spec]] row of a configuration and the files it includes, as
# dicts {name figure min max statistic}, with min or max empty where the
# row has none.  A row needs a figure and at least one limit.
proc ::ranfet::solver::rows {config} {
    set rows {}
    set paths [list $config]
    while {[llength $paths]} {
        set paths [lassign $paths path]
        set data [::ranfet::corners::toml $path]
        if {[dict exists $data include]} {
            lappend paths {*}[dict get $data include]
        }
        if {![dict exists $data spec]} continue
        foreach spec [dict get $data spec] {
            foreach key {name figure} {
                if {![dict exists $spec $key]} {
                    error "solver: a row of $path has no $key"
                }
            }
            set row [dict create name [dict get $spec name] figure [dict get $spec figure] \
                min {} max {} statistic {}]
            foreach key {min max statistic} {
                if {[dict exists $spec $key]} {dict set row $key [dict get $spec $key]}
            }
            if {[dict get $row min] eq "" && [dict get $row max] eq ""} {
                error "solver: row [dict get $row name] of $path has no limit"
            }
            lappend rows $row
        }
    }
    return $rows
}

# Mean and sample standard deviation
proc ::ranfet::solver::spread {values} {
    set n [llength $values]
    if {$n < 2} {
        error "solver: a spread needs two samples or more, not $n"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

# Whether a value keeps a row's limits, and its distance to the nearer one
proc ::ranfet::solver::keeps {row value} {
    set keeps 1
    set distances {}
    foreach {key sense} {min 1 max -1} {
        set limit [dict get $row $key]
        if {$limit eq ""} continue
        if {$sense * ($value - $limit) < 0} {set keeps 0}
        lappend distances [expr {abs($value - $limit)}]
    }
    return [list $keeps [tcl::mathfunc::min {*}$distances]]
}

# One judged comparison: the move of a figure as a share of the long
# form's distance to the limit, flagged when it is over share or when the
# two forms disagree on whether the row is kept.
proc ::ranfet::solver::judge {row corner what long short} {
    variable share
    lassign [keeps $row $long] long_keeps distance
    set short_keeps [lindex [keeps $row $short] 0]
    set move [expr {$short - $long}]
    if {$move == 0} {
        set part 0.0
    } elseif {$distance == 0} {
        set part Inf
    } else {
        set part [expr {abs($move) / $distance}]
    }
    set flagged [expr {$part > $share || $long_keeps != $short_keeps}]
    return [dict create row [dict get $row name] corner $corner what $what long $long short $short \
        move $move distance $distance part $part long_keeps $long_keeps short_keeps $short_keeps flagged $flagged]
}

# Corners in the order given, then any others in sorted order
proc ::ranfet::solver::ordered {corners order} {
    set first [lmap corner $order {expr {$corner in $corners ? $corner : [continue]}}]
    return [concat $first [lsort [lmap corner $corners {expr {$corner in $first ? [continue] : $corner}}]]]
}

# Every row whose bench ran in both forms, at every corner: a nominal
# row by its value, a row over samples by the ends of mean +/- 3 sigma
# and by the largest move of one sample against the same distance.
# Returns the judged comparisons, worst last within a row.
proc ::ranfet::solver::compare {rows long short {order {}}} {
    variable share
    set found {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench figure
        if {![dict exists $long $bench]} continue
        if {![dict exists $short $bench]} {
            error "solver: bench $bench ran in the long form only"
        }
        foreach corner [ordered [dict keys [dict get $long $bench]] $order] {
            if {![dict exists $short $bench $corner]} {
                error "solver: $bench at $corner ran in the long form only"
            }
            set samples [lsort -integer [dict keys [dict get $long $bench $corner]]]
            if {$samples ne [lsort -integer [dict keys [dict get $short $bench $corner]]]} {
                error "solver: $bench at $corner has other samples in the two forms"
            }
            set pairs {}
            foreach sample $samples {
                set values {}
                foreach form {long short} {
                    set runs [set $form]
                    if {![dict exists $runs $bench $corner $sample $figure]} {
                        error "solver: $form form of $bench at $corner sample $sample printed no $figure"
                    }
                    lappend values [dict get $runs $bench $corner $sample $figure]
                }
                lappend pairs $values
            }

            if {[dict get $row statistic] eq ""} {
                if {$samples ne {0}} continue
                lappend found [judge $row $corner value {*}[lindex $pairs 0]]
                continue
            }
            if {0 in $samples} continue
            set ends {}
            foreach index {0 1} {
                lassign [spread [lmap pair $pairs {lindex $pair $index}]] mean sigma
                lappend ends [list [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
            }
            # the largest move of one sample, judged against each end's distance
            set largest 0.0
            set where {}
            foreach pair $pairs sample $samples {
                set move [expr {abs([lindex $pair 1] - [lindex $pair 0])}]
                if {$move > $largest || $where eq ""} {
                    set largest $move
                    set where [list $sample {*}$pair]
                }
            }
            lassign $where sample long_value short_value

            set judged {}
            foreach {key index what} {min 0 "mean - 3 sigma" max 1 "mean + 3 sigma"} {
                if {[dict get $row $key] eq ""} continue
                set one [dict replace $row min {} max {} $key [dict get $row $key]]
                lappend judged [judge $one $corner $what \
                    [lindex $ends 0 $index] [lindex $ends 1 $index]]
                set distance [dict get [lindex $judged end] distance]
                set part [expr {$largest == 0 ? 0.0 : ($distance == 0 ? Inf : $largest / $distance)}]
                lappend judged [dict create row [dict get $row name] corner $corner \
                    what "sample $sample" long $long_value short $short_value \
                    move [expr {$short_value - $long_value}] distance $distance part $part \
                    long_keeps 1 short_keeps 1 flagged [expr {$part > $share}]]
            }
            lappend found {*}$judged
        }
    }
    return $found
}

# The comparisons over share, or that change whether a row is kept
proc ::ranfet::solver::flagged {found} {
    return [lmap item $found {
        if {![dict get $item flagged]} continue
        set item
    }]
}

# The comparison with the largest share of its distance
proc ::ranfet::solver::worst {found} {
    set worst {}
    foreach item $found {
        if {$worst eq "" || [dict get $item part] > [dict get $worst part]} {
            set worst $item
        }
    }
    if {$worst eq ""} {
        error "solver: no comparison to take the worst of"
    }
    return $worst
}

# Figures that no row reads, each by its largest move over all corners
# and samples: {bench figure corner sample long short}
proc ::ranfet::solver::others {rows long short} {
    set read [lmap row $rows {dict get $row figure}]
    set found {}
    foreach bench [lsort [dict keys $long]] {
        set largest [dict create]
        dict for {corner samples} [dict get $long $bench] {
            dict for {sample figures} $samples {
                dict for {name a} $figures {
                    if {"$bench.$name" in $read} continue
                    if {![dict exists $short $bench $corner $sample $name]} {
                        error "solver: short form of $bench at $corner sample $sample printed no $name"
                    }
                    set b [dict get $short $bench $corner $sample $name]
                    if {![dict exists $largest $name]
                            || abs($b - $a) > abs([lindex [dict get $largest $name] 3] - [lindex [dict get $largest $name] 2])} {
                        dict set largest $name [list $corner $sample $a $b]
                    }
                }
            }
        }
        foreach name [lsort [dict keys $largest]] {
            lappend found [list $bench $name {*}[dict get $largest $name]]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Extracted network
# ----------------------------------------------------------------------------

# Port names of Magic's nets from its .ext file, whose port lines number
# the ports in the order of the list given: {label1x vss ...}
proc ::ranfet::solver::port_names {ext ports} {
    set names [dict create]
    foreach line [split [read_file $ext "extraction"] \n] {
        if {![regexp {^port "([^"]+)" ([0-9]+) } $line -> net number]} continue
        if {$number < 1 || $number > [llength $ports]} {
            error "solver: $ext numbers a port $number, outside the [llength $ports] ports given"
        }
        dict set names $net [lindex $ports [expr {$number - 1}]]
    }
    if {[dict size $names] != [llength $ports]} {
        error "solver: $ext names [dict size $names] ports, not [llength $ports]"
    }
    return $names
}

# Resistors of each net of an extracted netlist (pieces NET__* or NET.*), with
# those over 1 MOhm, the largest, and the nodes they join:
# {net {resistors N over N largest R nodes N}}
proc ::ranfet::solver::network {netlist} {
    set text [read_file $netlist netlist]
    set nets [dict create]
    set nodes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^r} $line]} continue
        if {[llength $line] < 4} {
            error "solver: $netlist line $number: resistor with fewer than four fields"
        }
        lassign $line name a b value
        if {[catch {::ranfet::fit::spice_value $value} ohms]} {
            error "solver: $netlist line $number: '$value' is not a resistance"
        }
        set net [lindex [split [regsub {__|\.} $a "\x01"] "\x01"] 0]
        if {![dict exists $nets $net]} {
            dict set nets $net [dict create resistors 0 over 0 largest 0.0]
        }
        dict with nets $net {
            incr resistors
            if {$ohms > 1e6} {incr over}
            set largest [expr {max($largest, $ohms)}]
        }
        dict set nodes $net $a 1
        dict set nodes $net $b 1
    }
    if {![dict size $nets]} {
        error "solver: $netlist holds no resistor"
    }
    dict for {net counts} $nets {
        dict set nets $net nodes [dict size [dict get $nodes $net]]
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::ranfet::solver::number {value} {
    if {$value eq "Inf"} {return "inf"}
    if {$value == 0} {return 0}
    return [format %.5g $value]
}

proc ::ranfet::solver::percent {part} {
    if {$part eq "Inf"} {return "inf"}
    return [format %.2f [expr {100.0 * $part}]]
}

# Markdown of a comparison.  study holds the generator, the cell, the
# forms {name {options ... step ... local ...}}, the run's words, the
# times {bench {long S short S runs N}}, the network text and the notes.
proc ::ranfet::solver::report {study found others} {
    variable share
    dict with study {}
    set lines [list "# $cell: simulator settings against the long form" "" \
        "Generated by $generator from the runs named in section 2; edit the generator, not this file." ""]

    lappend lines "## 1 Settings" "" \
        "The short form is what signoff/$cell.toml and the benches hold. The long form is the setting used before it, run by the same signoff on the same extraction." "" \
        "| form | options | transient step | bench-local lines |" "|---|---|---|---|"
    foreach form {long short} {
        dict with forms $form {
            lappend lines "| $form | `$options` | $step | $local |"
        }
    }

    lappend lines "" "## 2 Run" "" $run "" "## 3 Time" "" \
        "Each run is timed from signoff's command file to the last file in its folder, one ngspice process a core." "" \
        "| bench | runs | long form (s) | short form (s) | ratio |" "|---|---|---|---|---|"
    set totals {0 0}
    dict for {bench time} $times {
        dict with time {
            lappend lines [format "| %s | %d | %d | %d | %.2f |" $bench $runs $long $short \
                [expr {$short == 0 ? 0.0 : double($long) / $short}]]
            set totals [list [expr {[lindex $totals 0] + $long}] [expr {[lindex $totals 1] + $short}]]
        }
    }
    lassign $totals long short
    lappend lines [format "| all | | %d | %d | %.2f |" $long $short [expr {$short == 0 ? 0.0 : double($long) / $short}]]

    set bad [flagged $found]
    set worst [worst $found]
    lappend lines "" "## 4 Figures of the rows" "" \
        "Each row's figure is compared at every corner. The move is the short form's value less the long form's, and its share is the move over the long form's distance to the nearer limit. A comparison is flagged where the share exceeds [percent $share] % or where the two forms disagree on whether the row is kept. A row over samples is compared by mean +/- 3 sigma of its samples and by the largest move of one sample."
    if {[llength $bad]} {
        lappend lines "" "[llength $bad] of [llength $found] comparisons are flagged (marked in the table)."
    } else {
        lappend lines "" [format "None of the %d comparisons is flagged. The largest share is %s %% (%s at %s, %s)." \
            [llength $found] [percent [dict get $worst part]] [dict get $worst row] [dict get $worst corner] [dict get $worst what]]
    }
    lappend lines "" "| row | corner | figure | long | short | move | distance | share (%) | |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach item $found {
        dict with item {
            lappend lines "| $row | $corner | $what | [number $long] | [number $short] | [number $move] | [number $distance] | [percent $part] | [expr {$flagged ? "flagged" : ""}] |"
        }
    }

    lappend lines "" "## 5 Figures that no row reads" "" \
        "Each figure is given where it moved most over all corners and samples (sample 0 is the nominal run)." "" \
        "| bench | figure | corner | sample | long | short | move |" "|---|---|---|---|---|---|---|"
    foreach item $others {
        lassign $item bench name corner sample a b
        lappend lines "| $bench | $name | $corner | $sample | [number $a] | [number $b] | [number [expr {$b - $a}]] |"
    }

    lappend lines "" "## 6 Extracted network" "" $network "" $notes ""
    return [join $lines \n]
}

# A copy of an extracted netlist with every piece of net joined to net
# and the resistors between them dropped: a study of what the net's
# network costs, never a netlist that is signed off
proc ::ranfet::solver::tie {netlist net output} {
    set lines {}
    foreach line [split [read_file $netlist netlist] \n] {
        if {[regexp -nocase {^r} $line] && [llength $line] >= 4} {
            lassign $line name a b
            if {[regexp "^${net}(__|\$)" $a] && [regexp "^${net}(__|\$)" $b]} continue
        }
        if {![regexp -nocase {^[.*]} $line]} {
            regsub -all "(^|\\s)${net}__\\S+" $line "\\1$net" line
        }
        lappend lines $line
    }
    ::ranfet::report::write $output [join $lines \n]
}

# Newton iterations and analysis time of a signoff run's deck with other
# cells: {iterations N seconds S}.  The deck is copied into folder with
# rusage after its analyses and run there, and ngspice reads signoff's
# start-up file from init.
proc ::ranfet::solver::iterations {run cells init folder} {
    if {![file readable [file join $init .spiceinit]]} {
        error "solver: $init holds no .spiceinit"
    }
    set deck [read_file [file join $run run.sp] deck]
    if {[regexp -all -line {^\.include cells\.spice$} $deck] != 1 || [regexp -all -line {^\.endc$} $deck] != 1} {
        error "solver: $run/run.sp has not one .include cells.spice and one .endc"
    }
    set deck [string map [list "\n.include cells.spice\n" "\n.include [file normalize $cells]\n" \
        "\n.endc\n" "\nrusage all\n.endc\n"] $deck]
    file delete -force $folder
    file mkdir $folder
    ::ranfet::report::write [file join $folder run.sp] $deck
    set init [file normalize $init]
    set here [pwd]
    cd $folder
    set code [catch {exec env SPICE_USERINIT_DIR=$init ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$code} {
        error "solver: ngspice in $folder failed: $message"
    }
    set text [read_file [file join $folder run.log] log]
    if {![regexp {Total iterations = (\d+)} $text -> count]
            || ![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "solver: $folder/run.log gives no iteration count or analysis time"
    }
    return [dict create iterations $count seconds $seconds]
}
