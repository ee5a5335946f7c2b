# ----------------------------------------------------------------------------
# solver.test    long and short simulator forms and their comparison
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set out   [file join $root build tests solver]
lappend auto_path [file join $root lib]
package require ranfet::solver
cd $root
file mkdir $out

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result; a failure prints each number that is off
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        puts "near: [llength $expected] numbers expected, [llength $actual] found"
        return 0
    }
    set ok 1
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {
            puts "near: expected $want within $tol, actual $value"
            set ok 0
        }
    }
    return $ok
}
customMatch near match_near

proc text_of {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

set current [dict create name current figure dc.idd min {} max 120 statistic {}]
set floor   [dict create name floor figure ac.bw min 40 max {} statistic {}]
set window  [dict create name window figure dc.off min -1 max 1 statistic {}]

# ----------------------------------------------------------------------------
# Long form
# ----------------------------------------------------------------------------

test solver-deck-1 {the control block's option lines go, a netlist .option stays} -body {
    set text [::ranfet::solver::long_deck [text_of $cases/solver_dc.sp] {}]
    list [regexp -all -line {^\s*[oO]ption } $text] [regexp -all -line {^\.option reltol=1e-3$} $text]
} -result {0 1}

test solver-deck-2 {every occurrence of an edit is replaced} -body {
    set text [::ranfet::solver::long_deck [text_of $cases/solver_tran.sp] {"0 20p" "0 5p"}]
    list [regexp -all {tran 2p 50n 0 5p} $text] [regexp -all {20p\n} $text] [regexp -all {option} $text]
} -result {2 0 0}

test solver-deck-3 {an edit that finds nothing fails} -body {
    ::ranfet::solver::long_deck [text_of $cases/solver_tran.sp] {"0 10p" "0 5p"} "deck solver_tran.sp"
} -returnCodes error -result {solver: deck solver_tran.sp has no '0 10p' to turn into '0 5p'}

test solver-config-1 {options and every deck path are replaced, the rest kept} -body {
    file delete -force $out
    set path [::ranfet::solver::long_config $cases/solver_config.toml $out "reltol=1e-5" \
        {tran {"0 20p" "0 5p"}} case_long]
    set text [text_of $path]
    list [file tail $path] [regexp -all -line {^options = "reltol=1e-5"$} $text] \
        [regexp -all "deck = \"$out/solver_dc.sp\"" $text] [regexp -all "deck = \"$out/solver_tran.sp\"" $text] \
        [regexp -all {tests/cases/solver_(dc|tran)} $text] [regexp -all {tran 2p 50n 0 5p} [text_of $out/solver_tran.sp]] \
        [string equal [string range $text end end] \n]
} -result {case_long.toml 1 2 1 0 2 1}

test solver-config-2 {a configuration with two options lines fails} -body {
    ::ranfet::solver::long_config $cases/solver_config_twice.toml $out "reltol=1e-5" {} twice_long
} -returnCodes error -match glob -result {solver: configuration */solver_config_twice.toml needs exactly one options line*}

test solver-config-3 {edits of a bench the configuration lacks fail} -body {
    ::ranfet::solver::long_config $cases/solver_config.toml $out "reltol=1e-5" {noise {a b}} case_long
} -returnCodes error -match glob -result {solver: edits name bench 'noise', which * does not list}

test solver-config-4 {a missing configuration fails and names it} -body {
    ::ranfet::solver::long_config $cases/solver_none.toml $out "reltol=1e-5" {} none_long
} -returnCodes error -match glob -result {solver: configuration */solver_none.toml: file missing or unreadable}

# ----------------------------------------------------------------------------
# Runs and rows
# ----------------------------------------------------------------------------

test solver-runs-1 {figures of run.log and post.log, by bench, corner and sample} -body {
    set runs [::ranfet::solver::runs $cases/solver_runs_long]
    list [lsort [dict keys $runs]] [lsort [dict keys [dict get $runs dc]]] \
        [lsort -integer [dict keys [dict get $runs offset tt]]] [dict get $runs dc tt 0] \
        [dict get $runs tran tt 0]
} -result {{dc offset tran} {ss tt} {1 2 3 4 5} {idd 100.0 off 0.9} {bwx 226084200.0 settle_ns 3.9477}}

test solver-runs-2 {a figure printed as nan fails and names the log} -body {
    ::ranfet::solver::runs $cases/solver_runs_garbled
} -returnCodes error -match glob -result {solver: */solver_runs_garbled/dc/tt/run.log: 'idd' is 'nan', not a finite number}

test solver-runs-3 {a run without run.log fails} -body {
    ::ranfet::solver::runs $cases/solver_runs_nolog
} -returnCodes error -match glob -result {solver: */solver_runs_nolog/dc/tt holds no run.log or command.log}

test solver-runs-4 {a run that printed no figure fails} -body {
    ::ranfet::solver::runs $cases/solver_runs_nothing
} -returnCodes error -match glob -result {solver: */solver_runs_nothing/dc/tt printed no figure}

test solver-runs-6 {a log cut short of its last newline fails} -body {
    ::ranfet::solver::runs $cases/solver_runs_cut
} -returnCodes error -match glob -result {solver: log */solver_runs_cut/dc/tt/run.log: the last line is incomplete*}

test solver-runs-5 {a missing spec folder fails} -body {
    ::ranfet::solver::runs $cases/solver_runs_none
} -returnCodes error -match glob -result {solver: */solver_runs_none: no spec folder}

test solver-rows-1 {rows of the configuration and of the file it includes} -body {
    lmap row [::ranfet::solver::rows $cases/solver_config.toml] {
        list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row statistic]
    }
} -result {{settling {} 10 {}} {current {} 120 {}} {window -1 1 {}} {spread {} 5 3sigma}}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# 20 uA from the limit, a move of 5.1 and 4.9 % of that distance
test solver-judge-1 {a move just past 5 % of the distance is flagged} -body {
    set one [::ranfet::solver::judge $current tt value 100.0 101.02]
    list [dict get $one flagged] [dict get $one part]
} -match near -result {{1 0} {0.051 1e-9}}

test solver-judge-2 {a move just under 5 % is not} -body {
    set one [::ranfet::solver::judge $current tt value 100.0 100.98]
    list [dict get $one flagged] [dict get $one part]
} -match near -result {{0 0} {0.049 1e-9}}

test solver-judge-3 {a lower limit measures the same way} -body {
    set one [::ranfet::solver::judge $floor tt value 42.0 41.89]
    list [dict get $one flagged] [dict get $one distance] [dict get $one part]
} -match near -result {{1 0} {2 1e-12} {0.055 1e-9}}

test solver-judge-4 {a window takes the nearer limit, on either side} -body {
    set high [::ranfet::solver::judge $window tt value 0.9 0.904]
    set low  [::ranfet::solver::judge $window tt value -0.9 -0.906]
    list [dict get $high flagged] [dict get $high distance] [dict get $low flagged] [dict get $low part]
} -match near -result {{0 0} {0.1 1e-12} {1 0} {0.06 1e-9}}

test solver-judge-5 {a move across the limit is flagged} -body {
    set one [::ranfet::solver::judge $current tt value 119.9 120.1]
    list [dict get $one long_keeps] [dict get $one short_keeps] [dict get $one flagged]
} -result {1 0 1}

test solver-judge-6 {a value on its limit that moves has an infinite share} -body {
    dict get [::ranfet::solver::judge $current tt value 120.0 119.0] part
} -result Inf

test solver-worst-1 {the largest share, whichever comes first} -body {
    set small [::ranfet::solver::judge $current tt value 100.0 100.2]
    set large [::ranfet::solver::judge $current ss value 100.0 100.6]
    list [dict get [::ranfet::solver::worst [list $small $large]] corner] \
        [dict get [::ranfet::solver::worst [list $large $small]] corner]
} -result {ss ss}

test solver-worst-2 {no comparison has no worst} -body {
    ::ranfet::solver::worst {}
} -returnCodes error -result {solver: no comparison to take the worst of}

test solver-spread-1 {mean and sample sigma by hand: 1.0 and sqrt(0.025)} -body {
    ::ranfet::solver::spread {1.0 1.2 0.8 1.1 0.9}
} -match near -result {{1.0 1e-12} {0.158113883 1e-9}}

test solver-spread-2 {one sample has no spread} -body {
    ::ranfet::solver::spread {1.0}
} -returnCodes error -result {solver: a spread needs two samples or more, not 1}

# Long and short runs of tests/cases: settling 3.9477 to 3.9488 ns
# (0.0011 of 6.0523), idd 100 to 100.5 (0.5 of 20) and 110 to 110.2
# (0.2 of 10), off 0.9 to 0.902 (0.002 of 0.1) and -0.5 unmoved, and the
# spread's mean + 3 sigma 1.4743416 to 1.4649725 (0.0093691 of
# 3.5256584), its fifth sample moving by 0.05
test solver-compare-1 {every row at every corner, worked by hand} -body {
    set rows [::ranfet::solver::rows $cases/solver_config.toml]
    set found [::ranfet::solver::compare $rows [::ranfet::solver::runs $cases/solver_runs_long] \
        [::ranfet::solver::runs $cases/solver_runs_short]]
    set parts [lmap item $found {dict get $item part}]
    list [llength $found] {*}$parts [llength [::ranfet::solver::flagged $found]]
} -match near -result {{7 0} {1.8175e-4 1e-8} {0.02 1e-12} {0.025 1e-12} {0.0 0} {0.02 1e-12}
    {2.65741e-3 1e-8} {1.418175e-2 1e-8} {0 0}}

test solver-compare-2 {the spread's ends, worked by hand} -body {
    set rows [lrange [::ranfet::solver::rows $cases/solver_config.toml] 3 3]
    set item [lindex [::ranfet::solver::compare $rows [::ranfet::solver::runs $cases/solver_runs_long] \
        [::ranfet::solver::runs $cases/solver_runs_short]] 0]
    list [dict get $item long] [dict get $item short] [dict get $item distance]
} -match near -result {{1.4743416 1e-7} {1.4649725 1e-7} {3.5256584 1e-7}}

test solver-compare-4 {corners in the order given, then the others sorted} -body {
    set rows [lrange [::ranfet::solver::rows $cases/solver_config.toml] 1 1]
    lmap item [::ranfet::solver::compare $rows [::ranfet::solver::runs $cases/solver_runs_long] \
        [::ranfet::solver::runs $cases/solver_runs_short] {tt ff}] {dict get $item corner}
} -result {tt ss}

test solver-compare-3 {a bench that ran in the long form only fails} -body {
    set rows [::ranfet::solver::rows $cases/solver_config.toml]
    set short [dict remove [::ranfet::solver::runs $cases/solver_runs_short] tran]
    ::ranfet::solver::compare $rows [::ranfet::solver::runs $cases/solver_runs_long] $short
} -returnCodes error -result {solver: bench tran ran in the long form only}

test solver-others-1 {a figure no row reads, where it moved most} -body {
    set rows [::ranfet::solver::rows $cases/solver_config.toml]
    ::ranfet::solver::others $rows [::ranfet::solver::runs $cases/solver_runs_long] \
        [::ranfet::solver::runs $cases/solver_runs_short]
} -result {{offset idd tt 3 102.0 102.5} {tran bwx tt 0 226084200.0 226084200.0}}

# ----------------------------------------------------------------------------
# Extracted network
# ----------------------------------------------------------------------------

test solver-network-1 {resistors, those over 1 MOhm, the largest and the nodes of each net} -body {
    set nets [::ranfet::solver::network $cases/solver_netlist.spice]
    list [dict get $nets vss] [dict get $nets out]
} -result {{resistors 3 over 2 largest 2000000.0 nodes 3} {resistors 1 over 0 largest 5.0 nodes 2}}

test solver-network-2 {a resistor without a value fails} -body {
    ::ranfet::solver::network $cases/solver_netlist_garbled.spice
} -returnCodes error -match glob -result {solver: */solver_netlist_garbled.spice line 7: 'five' is not a resistance}

test solver-ports-1 {Magic's nets by the number of their port lines} -body {
    ::ranfet::solver::port_names $cases/solver_flat.ext {vdd vss out}
} -result {label1x vss label0x vdd label2x out}

test solver-ports-2 {a port number past the list fails} -body {
    ::ranfet::solver::port_names $cases/solver_flat_outside.ext {vdd vss out}
} -returnCodes error -match glob -result {solver: */solver_flat_outside.ext numbers a port 4, outside the 3 ports given}

test solver-ports-3 {fewer port lines than ports fail} -body {
    ::ranfet::solver::port_names $cases/solver_flat.ext {vdd vss out in}
} -returnCodes error -match glob -result {solver: */solver_flat.ext names 3 ports, not 4}

test solver-network-3 {Magic's names split at the dot} -body {
    set chan [open $out/magic.spice w]
    puts $chan "R0 label1x label1x.n71 1.8\nR1 label1x.n71 label1x.t5 2e6"
    close $chan
    ::ranfet::solver::network $out/magic.spice
} -result {label1x {resistors 2 over 1 largest 2000000.0 nodes 3}}

test solver-tie-1 {the pieces of a net join it, and the resistors between them go} -body {
    ::ranfet::solver::tie $cases/solver_netlist.spice vss $out/tied.spice
    set text [text_of $out/tied.spice]
    list [regexp -all {vss__} $text] [regexp -all -line {^Rw} $text] [regexp -all -line {^X0 out vss vss vss } $text] \
        [regexp -all -line {^\.subckt cell vdd vss out$} $text]
} -result {0 1 1 1}

test solver-iterations-1 {a deck that does not include cells.spice fails} -body {
    file mkdir $out/init
    close [open $out/init/.spiceinit w]
    ::ranfet::solver::iterations $cases/solver_run_noinclude $cases/solver_netlist.spice $out/init $out/iterations
} -returnCodes error -match glob -result {solver: */solver_run_noinclude/run.sp has not one .include cells.spice and one .endc}

test solver-iterations-2 {a start-up folder without .spiceinit fails} -body {
    ::ranfet::solver::iterations $cases/solver_run_noinclude $cases/solver_netlist.spice $out/none $out/iterations
} -returnCodes error -match glob -result {solver: */none holds no .spiceinit}

cleanupTests
