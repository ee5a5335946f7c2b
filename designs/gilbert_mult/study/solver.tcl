# ----------------------------------------------------------------------------
# solver.tcl    gilbert_mult benches in the long and short simulator forms
# ----------------------------------------------------------------------------

# Run from the project root after make predict (make solver-study):
#   tclsh designs/gilbert_mult/study/solver.tcl ?--jobs N? ?--reuse?
# Runs every bench of the cell with signoff sim in both forms at the five
# corners and writes doc/gilbert_mult_solver.md.  --reuse reads the runs
# of an earlier call and simulates only the four timed dc grids of the
# report's section 6, which are run whenever the report is written.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::runtimes
package require ranfet::solver
package require ranfet::runner
package require ranfet::options
cd $root

# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------

set cell      gilbert_mult
set config    signoff/gilbert_mult.toml
set limits    signoff/gilbert_mult.limits.toml
set folder    build/solver
set output    doc/gilbert_mult_solver.md
set benches   {dc offset ac predict tran noise ftcheck}
set samples   5

# the settings before this change: the dc benches' tolerances alone,
# Sparse, the default abstol of 1 pA and a 5 ps transient step
set long_options "reltol=1e-5 vntol=1e-8"
set edits {tran {"tran 2p 50n 0 50p" "tran 2p 50n 0 5p"}}
set forms [dict create \
    long  [dict create options $long_options step "5 ps" local none] \
    short [dict create options [dict get [::ranfet::corners::toml $config] spice options] step "50 ps" \
        local "tran and noise: `option sparse` before the analysis"]]

# What the tables of section 6 show, and what a study on a scratch copy
# of the layout found (2026-12-26, not rerun by this script)
set notes [join {
{The resistors of over 1 MOhm on vss do not come from the layout. Magic extracts the whole p-substrate inside the n-well ring as one tile of about 132 by 19 um and joins the contacts on it (the 200 device bodies, the contact cuts of the p+ ring and the row-end taps) in order of x, by resistors of at most about 1.2 kOhm. signoff keeps every device body and reduces the rest by star-mesh steps. The ring's contacts between the bodies are also tied to the ring's metal, so eliminating them couples each body to distant ones through that metal, and these couplings are the large resistors. The block of vss that remains makes each factorisation of the extracted netlist about ten times dearer than the schematic's (table above).}
{More substrate taps would make the network larger, not smaller, since each tap contact is another node on the same chain. A study on a scratch copy of the layout on 2026-12-26 gave 18066 vss resistors, and a dc bench of 23 to 32 s at tt, with a p-tap strip along each row contacted every 0.34 um, and 7910 resistors with a contact every 9.16 um. Fewer contacts shrink it: with the top and bottom sides of the ring contacted every 18.65 um, vss held 613 resistors and the dc bench took 8.4 to 9.7 s against 12.1 to 13.5 s, while no row figure at tt and ss_hot moved by more than 0.01 in its unit. The layout keeps its fully contacted ring, because a ring contacted every 18.65 um collects less well, and a guard ring is not thinned to shorten a simulation.}
{The time of a dc grid also depends on the order of the netlist's lines, which Magic's extraction changes from run to run. In the same study the dc bench at tt took 10.4 to 19.5 s with KLU over five reshuffled orders of one netlist, since KLU's fill-in follows that order. The transient fares worse: run by hand on signoff's decks of two extractions (2026-12-26), its step on X at tt took 5143 Newton iterations with KLU on one and 33769 on the other at a node tolerance of 1 uV, where Sparse took 5078 on both. The transient bench therefore goes back to Sparse, and takes the 50 ps step to make up for it.}
{Each point of a dc sweep costs about 11 Newton iterations because ngspice in HSPICE compatibility, which signoff's start-up file sets for the kit's models, solves every point of a sweep as an operating point from the start. The same deck without that mode needs about a third of the iterations for the same grid (table above). The mode is fixed when the netlist is read, so a deck's control block cannot change it, and the kit's models are read in it. The offset bench, 200 such grids, therefore remains the longest part of sign-off.}
} "\n\n"]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {"--help" in $argv || "-h" in $argv} {
    puts "usage: tclsh designs/gilbert_mult/study/solver.tcl ?--jobs N? ?--reuse?"
    exit 0
}
if {[catch {::ranfet::options::parse $argv {jobs text reuse flag}} given]} {
    puts stderr "solver: $given"
    exit 2
}
set given [dict merge [dict create jobs [exec nproc] reuse 0] $given]
set reuse [dict get $given reuse]
if {[catch {::ranfet::runner::jobs [dict get $given jobs] solver} jobs]} {
    puts stderr $jobs
    exit 2
}

# signoff names a sim's folder after the configuration and the benches.
# The benches without samples run in one sim and the offset bench in
# another, since --samples would draw samples of every bench it is given.
set long_config [::ranfet::solver::long_config $config $folder $long_options $edits ${cell}_long]
set nominal     [lsearch -all -inline -not $benches offset]
set groups      [list $nominal {} offset [list --samples $samples]]
foreach {form name} [list long ${cell}_long short $cell] {
    set jobs_of($form) {}
    foreach {group extra} $groups {
        lappend jobs_of($form) build/signoff/$name.sim.[join $group +]
    }
}

# the commit the runs are made on, kept for a later --reuse
proc commit_words {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

set started [clock seconds]
if {!$reuse} {
    ::ranfet::report::write $folder/commit.txt "[commit_words]\n"
    foreach {form path} [list long $long_config short $config] {
        foreach {group extra} $groups {
            puts "solver: $form form, [join $group {, }] at every corner [expr {[llength $extra] ? "with $samples samples" : ""}], $jobs jobs"
            set code [catch {exec signoff sim $path {*}$group {*}$extra -j $jobs >@ stdout 2>@ stderr}]
            puts "solver: done after [expr {[clock seconds] - $started}] s (signoff exit [expr {$code ? "non-zero: a row unmet or a run failed" : 0}])"
        }
    }
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

set corners [lmap corner [::ranfet::corners::read $limits] {dict get $corner name}]
foreach form {long short} {
    set runs($form) [dict create]
    foreach job $jobs_of($form) {
        set runs($form) [dict merge $runs($form) [::ranfet::solver::runs $job/spec]]
    }
    foreach bench $benches {
        set wanted 0
        if {$bench eq "offset"} {
            set wanted {}
            for {set n 1} {$n <= $samples} {incr n} {lappend wanted $n}
        }
        foreach corner $corners {
            if {![dict exists $runs($form) $bench $corner]
                    || [lsort -integer [dict keys [dict get $runs($form) $bench $corner]]] ne $wanted} {
                error "solver: the $form form lacks runs of $bench at $corner (samples $wanted)"
            }
        }
    }
}

set rows    [::ranfet::solver::rows $config]
set found   [::ranfet::solver::compare $rows $runs(long) $runs(short) $corners]
set others  [::ranfet::solver::others $rows $runs(long) $runs(short)]

set times [dict create]
foreach form {long short} {
    set spent($form) [dict create]
    foreach job $jobs_of($form) {
        set spent($form) [dict merge $spent($form) [::ranfet::runtimes::benches $job/spec]]
    }
}
foreach bench $benches {
    dict set times $bench [dict create runs [dict get $spent(short) $bench runs] \
        long [dict get $spent(long) $bench total] short [dict get $spent(short) $bench total]]
}

# the network of the extraction, in Magic's names and as simulated
set short_job [lindex $jobs_of(short) 0]
set magic     $short_job/cells/$cell/rc
set simulated [::ranfet::solver::network $short_job/netlists/$cell.spice]
set raw       [::ranfet::solver::network $magic/flat.spice]
regexp -line {^\.subckt \S+ (.*)$} [::ranfet::solver::read_file $short_job/netlists/$cell.spice netlist] -> ports
set names     [::ranfet::solver::port_names $magic/flat.ext $ports]
set network [list "Resistors of each port's net in Magic's extraction (rc/flat.spice of the short form's run) and in the netlist that signoff simulates, after it has reduced Magic's network onto the device terminals and the capacitors:" "" \
    "| net | Magic's resistors | over 1 MOhm | simulated resistors | over 1 MOhm | largest (Ohm) | simulated nodes |" \
    "|---|---|---|---|---|---|---|"]
dict for {label port} $names {
    foreach stage {raw simulated} key [list $label $port] {
        if {![dict exists [set $stage] $key]} {
            set counts($stage) [dict create resistors 0 over 0 largest 0 nodes 0]
        } else {
            set counts($stage) [dict get [set $stage] $key]
        }
    }
    lappend network [format "| %s | %d | %d | %d | %d | %s | %d |" $port \
        [dict get $counts(raw) resistors] [dict get $counts(raw) over] \
        [dict get $counts(simulated) resistors] [dict get $counts(simulated) over] \
        [::ranfet::solver::number [dict get $counts(simulated) largest]] [dict get $counts(simulated) nodes]]
}

# Newton iterations of the short form's dc run at the first corner, on
# the extraction, the schematic and the extraction with vss tied, and
# without the HSPICE mode of signoff's start-up file
set dc_run    [file join $short_job spec dc [lindex $corners 0]]
set init      [file join $short_job spice]
set plain     [file join $folder plain]
file mkdir $plain
::ranfet::report::write $plain/.spiceinit [join [lsearch -all -inline -not -regexp \
    [split [::ranfet::solver::read_file $init/.spiceinit "start-up file"] \n] {ngbehavior}] \n]
::ranfet::solver::tie $short_job/netlists/$cell.spice vss $folder/tied.spice
lappend network "" "Newton iterations and analysis time of the dc bench's 13 by 13 grid at [lindex $corners 0], on the short form's deck, by ngspice run on its own with `rusage all` added when this report was written:" "" \
    "| cells | start-up file | iterations | analysis time (s) |" "|---|---|---|---|"
foreach {what cells start} [list \
        "extracted" $dc_run/cells.spice $init \
        "schematic" designs/$cell/$cell.spice $init \
        "extracted, vss pieces joined to vss" $folder/tied.spice $init \
        "extracted" $dc_run/cells.spice $plain] {
    set used [expr {$start eq $plain ? "signoff's without ngbehavior=hsa" : "signoff's"}]
    set counted [::ranfet::solver::iterations $dc_run $cells $start $folder/iterations/[llength $network]]
    lappend network [format "| %s | %s | %d | %.2f |" $what $used [dict get $counted iterations] [dict get $counted seconds]]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set commit [string trim [::ranfet::solver::read_file $folder/commit.txt "commit of the runs"]]
set version [exec signoff --version]
set stamp [clock format [file mtime $short_job/spec] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set run "The runs were made with `make solver-study` on $commit ([exec nproc] cores, [exec ngspice --version | grep -o {ngspice-[0-9]*} | head -1], $version), the short form's spec folder last written at $stamp: signoff sim of the benches [join $benches {, }] at the corners [join $corners {, }], with samples 1 to $samples of the offset bench. The run folders are [join [concat $jobs_of(long) $jobs_of(short)] {, }]."

set study [dict create generator "designs/gilbert_mult/study/solver.tcl" cell $cell forms $forms \
    run $run times $times network [join $network \n] notes $notes]
::ranfet::report::write $output [::ranfet::solver::report $study $found $others]
set bad [::ranfet::solver::flagged $found]
puts "solver: wrote $output, [llength $found] comparisons, [llength $bad] flagged"
