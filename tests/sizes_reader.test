# ----------------------------------------------------------------------------
# sizes_reader.test    checked reader of the sizes file and its writers
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
set cases  [file join $root tests cases]
set limits [file join $root signoff gilbert_mult.limits.toml]
lappend auto_path [file join $root lib]
package require ranfet::sizes
source [file join $design rows.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ranfet_sizes_reader_[pid]]
file delete -force -- $scratch
file mkdir $scratch

set fields    [gilbert_size_fields]
set supply    [::ranfet::sizes::supply $limits]
set committed [gilbert_read_sizes [file join $design sizes.tcl] $limits]

# The committed sizes with fields replaced: a field name, or a group and
# one of its keys, then the value
proc changed {args} {
    set sizes $::committed
    foreach {where value} $args {
        dict set sizes {*}$where $value
    }
    return $sizes
}

# The message of a refused sizes dict, or "accepted"
proc refusal {sizes {declared {}}} {
    if {$declared eq {}} {set declared $::fields}
    if {[catch {::ranfet::sizes::check $sizes $declared $::supply sizes.tcl} message]} {
        return $message
    }
    return accepted
}

# Exit code and output of a design script, without the line that exec
# adds for a non-zero code
proc run_script {name args} {
    set code [catch {exec [info nameofexecutable] [file join $::design $name] {*}$args 2>@1} output]
    list $code [regsub {\n?child process exited abnormally$} $output {}]
}

proc read_text {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test reader-committed-1 {the committed sizes file reads back as Tcl sources it, and passes the cell's rules} -body {
    set sourced [apply {{path} {source $path; return $sizes}} [file join $design sizes.tcl]]
    list [expr {[dict keys $committed] eq [dict keys $sourced]}] \
        [expr {[dict values $committed] eq [dict values $sourced]}] [gilbert_check_sizes $committed]
} -result {1 1 {}}

test reader-supply-1 {the upper rail is the lowest supply of the corners, 1.62 V at ss_hot} -body {
    set supply
} -result 1.62

test reader-supply-2 {the lowest supply is taken with it first or last} -body {
    list [::ranfet::sizes::supply [file join $cases sizes_limits_low_first.toml]] \
        [::ranfet::sizes::supply [file join $cases sizes_limits_low_last.toml]]
} -result {1.62 1.62}

test reader-supply-3 {a missing or garbled limits file fails, naming it} -body {
    set out {}
    foreach name {no_such_limits.toml corners_garbled.toml} {
        catch {::ranfet::sizes::supply [file join $cases $name]} message
        lappend out [string match "corners:*$name*" $message]
    }
    set out
} -result {1 1}

# ----------------------------------------------------------------------------
# Damaged sizes files
# ----------------------------------------------------------------------------

test reader-damaged-1 {fingers of 0.5 um are refused, naming the group and the reference width} -body {
    set path [file join $cases sizes_w_half.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: ypair w 0.5 um is not a whole number of the tables' 1.0 um fingers}

test reader-damaged-2 {an L of 0.1 um is refused, naming the shortest table length} -body {
    set path [file join $cases sizes_l_short.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: ypair l 0.1 um is not a table length of nfet_01v8; the nearest is 0.15 um}

test reader-damaged-3 {an L of 0.6 um is refused, naming the table lengths on either side} -body {
    set path [file join $cases sizes_l_between.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: ypair l 0.6 um is not a table length of nfet_01v8; the nearest are 0.5 and 0.75 um}

test reader-damaged-4 {a device the kit does not hold is refused, naming the devices of the tables} -body {
    set path [file join $cases sizes_nfet_01v9.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: quad device 'sky130_fd_pr__nfet_01v9' is not a kit device of the tables; the devices are sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt}

test reader-damaged-5 {a negative reference current is refused} -body {
    set path [file join $cases sizes_iref_negative.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: iref -10e-6 A is not above zero}

test reader-damaged-6 {a field given twice is refused, though Tcl's dict would keep the last} -body {
    set path [file join $cases sizes_twice.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: 'tail' is given twice in sizes}

test reader-rules-1 {the cell's rules run after the fields, under the file's name} -body {
    set path [file join $cases sizes_quad_10.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string match "$path: quad fingers 10 is not a multiple of 4 (*)" $message
} -result 1

# ----------------------------------------------------------------------------
# Limits of each kind
# ----------------------------------------------------------------------------

test limits-voltage-1 {a voltage at either rail is refused; one just inside is accepted} -body {
    lmap value {1.62 1.6199 0 0.0001 -0.1} {refusal [changed vcmx $value]}
} -result {{sizes.tcl: vcmx 1.62 V is not inside the rails of 0 and 1.62 V (the lowest supply of the corners)} accepted {sizes.tcl: vcmx 0 V is not inside the rails of 0 and 1.62 V (the lowest supply of the corners)} accepted {sizes.tcl: vcmx -0.1 V is not inside the rails of 0 and 1.62 V (the lowest supply of the corners)}}

test limits-voltage-2 {the upper rail is the supply given, for VCMY alike} -body {
    list [refusal [changed vcmy 1.7]] \
        [catch {::ranfet::sizes::check [changed vcmy 1.7] $fields 1.8 sizes.tcl}]
} -result {{sizes.tcl: vcmy 1.7 V is not inside the rails of 0 and 1.62 V (the lowest supply of the corners)} 0}

test limits-current-1 {a current of zero is refused; one just above is accepted} -body {
    lmap value {0 1e-12 -10e-6} {refusal [changed iref $value]}
} -result {{sizes.tcl: iref 0 A is not above zero} accepted {sizes.tcl: iref -10e-6 A is not above zero}}

test limits-fingers-1 {fingers of 0 are refused; 1 is accepted; 1.0 and 012 are no plain whole numbers} -body {
    lmap value {0 1 1.0 012 -2} {refusal [changed {quad fingers} $value]}
} -result {{sizes.tcl: quad fingers '0' is not a whole number of 1 or more} accepted {sizes.tcl: quad fingers '1.0' is not a whole number of 1 or more} {sizes.tcl: quad fingers '012' is not a whole number of 1 or more} {sizes.tcl: quad fingers '-2' is not a whole number of 1 or more}}

test limits-count-1 {a ratio of 0 or 10.5 is refused; 1 is accepted} -body {
    lmap value {0 1 10.5} {refusal [changed ratio $value]}
} -result {{sizes.tcl: ratio '0' is not a whole number of 1 or more} accepted {sizes.tcl: ratio '10.5' is not a whole number of 1 or more}}

test limits-width-1 {whole reference fingers are accepted; 0.5, 1.001 and 0 um are refused} -body {
    lmap value {1.0 1 2 0.5 1.001 0} {refusal [changed {ypair w} $value]}
} -result {accepted accepted accepted {sizes.tcl: ypair w 0.5 um is not a whole number of the tables' 1.0 um fingers} {sizes.tcl: ypair w 1.001 um is not a whole number of the tables' 1.0 um fingers} {sizes.tcl: ypair w 0 um is not a whole number of the tables' 1.0 um fingers}}

test limits-length-1 {every table length of nfet_01v8 is accepted, as 1 or 1.0} -body {
    set out {}
    foreach l [concat [::ranfet::devices::lengths nfet_01v8] 1.0 2.0] {
        lappend out [refusal [changed {quad l} $l]]
    }
    lsort -unique $out
} -result accepted

test limits-length-2 {lengths just past a table length, above the longest and between two are refused} -body {
    lmap value {0.5000001 4.5 0.76 0.14} {refusal [changed {quad l} $value]}
} -result {{sizes.tcl: quad l 0.5000001 um is not a table length of nfet_01v8; the nearest are 0.5 and 0.75 um} {sizes.tcl: quad l 4.5 um is not a table length of nfet_01v8; the nearest is 4 um} {sizes.tcl: quad l 0.76 um is not a table length of nfet_01v8; the nearest are 0.75 and 1 um} {sizes.tcl: quad l 0.14 um is not a table length of nfet_01v8; the nearest is 0.15 um}}

test limits-length-3 {the lengths are those of the group's device} -body {
    refusal {quad {device sky130_fd_pr__pfet_01v8_lvt w 1.0 l 0.25 fingers 4}} {quad group}
} -result {sizes.tcl: quad l 0.25 um is not a table length of pfet_01v8_lvt; the nearest is 0.35 um}

test limits-device-1 {a device name without the kit prefix is refused} -body {
    refusal [changed {ypair device} nfet_01v8]
} -match glob -result {sizes.tcl: ypair device 'nfet_01v8' is not a kit device of the tables; *}

test limits-device-2 {a p-channel device is refused where the cell declares n, and taken where it declares none} -body {
    set sizes [changed {ypair device} sky130_fd_pr__pfet_01v8]
    list [refusal $sizes] [refusal $sizes [dict replace $fields ypair group]]
} -result {{sizes.tcl: ypair device sky130_fd_pr__pfet_01v8 is not of the n-channel polarity that the cell needs there} accepted}

test limits-number-1 {values that are no decimal number are refused, naming the field and its unit} -body {
    list [refusal [changed vcmy abc]] [refusal [changed iref nan]] \
        [refusal [changed {tail l} 0x1]] [refusal [changed {mirror w} {}]]
} -result {{sizes.tcl: vcmy 'abc' is not a number (V)} {sizes.tcl: iref 'nan' is not a number (A)} {sizes.tcl: tail l '0x1' is not a number (um)} {sizes.tcl: mirror w '' is not a number (um)}}

# ----------------------------------------------------------------------------
# Missing and unknown fields
# ----------------------------------------------------------------------------

test fields-missing-1 {a missing field or group is refused, naming it} -body {
    list [refusal [dict remove $committed iref]] [refusal [dict remove $committed quad]]
} -result {{sizes.tcl: field iref is missing} {sizes.tcl: field quad is missing}}

test fields-unknown-1 {an unknown field is refused, naming the fields} -body {
    refusal [dict replace $committed vcmz 1.0]
} -result {sizes.tcl: unknown field 'vcmz'; the fields are mirror, tail, ypair, quad, vcmx, vcmy, iref, ratio}

test fields-group-1 {a group without a key, with an unknown key or a key twice is refused} -body {
    list [refusal [changed tail {device sky130_fd_pr__nfet_01v8 w 1.0 fingers 66}]] \
        [refusal [changed tail {device sky130_fd_pr__nfet_01v8 w 1.0 l 1 fingers 66 m 2}]] \
        [refusal [changed tail {device sky130_fd_pr__nfet_01v8 w 1.0 l 1 l 2 fingers 66}]] \
        [refusal [changed tail {device sky130_fd_pr__nfet_01v8 w}]]
} -result {{sizes.tcl: tail has no l; a group gives device, w, l, fingers} {sizes.tcl: tail has the unknown key 'm'; a group gives device, w, l, fingers} {sizes.tcl: 'l' is given twice in tail} {sizes.tcl: tail is not a list of names and values}}

test fields-list-1 {sizes that are no list of pairs are refused} -body {
    list [refusal "$committed extra"] [refusal "mirror \{"]
} -result {{sizes.tcl: sizes is not a list of names and values} {sizes.tcl: sizes is not a list of names and values}}

test fields-kind-1 {a field declared of an unknown kind fails} -body {
    refusal $committed [dict replace $fields iref ampere]
} -result {sizes.tcl: field iref is declared of the unknown kind 'ampere'; the kinds are group, voltage, current, count}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

test file-garbled-1 {a file cut short is refused, naming the file and the line} -body {
    set path [file join $cases sizes_garbled.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: garbled at line 2: missing close-brace}

test file-missing-1 {a missing file and a folder are refused, naming them} -body {
    set out {}
    foreach path [list [file join $scratch none.tcl] $scratch] {
        catch {gilbert_read_sizes $path $limits} message
        lappend out [string map [list $path PATH] $message]
    }
    set out
} -result {{PATH: no such file} {PATH: not a readable regular file}}

test file-nosizes-1 {a file that sets no variable sizes is refused} -body {
    set path [file join $cases sizes_nosizes.tcl]
    catch {gilbert_read_sizes $path $limits} message
    string map [list $path FILE] $message
} -result {FILE: sets no variable sizes}

test file-command-1 {a file that runs a command is refused, and the command does not run} -body {
    set here [pwd]
    cd $scratch
    set path [file join $cases sizes_exec.tcl]
    catch {gilbert_read_sizes $path $limits} message
    cd $here
    list [string map [list $path FILE] $message] [file exists [file join $scratch sizes_exec_ran]]
} -result {{FILE: garbled at line 15: invalid command name "exec"} 0}

test file-variables-1 {reading a file leaves the caller's variables alone} -body {
    set sizes untouched
    set result [gilbert_read_sizes [file join $design sizes.tcl] $limits]
    list $sizes [expr {$result eq $committed}]
} -result {untouched 1}

# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

# The files that the sizes damage reached before the reader
set damaged {sizes_w_half sizes_l_short sizes_l_between sizes_nfet_01v9 sizes_iref_negative}
set outputs {gilbert_mult.spice bias.spice harness.spice}

test writer-netlist-1 {the netlist writer fails on each damaged file and leaves its three files as they were} -body {
    set folder [file join $scratch netlist]
    file mkdir $folder
    foreach name $outputs {
        file copy -force [file join $design $name] $folder
    }
    set out {}
    foreach name $damaged {
        set path [file join $cases $name.tcl]
        lassign [run_script netlist.tcl $folder $path] code output
        set same [lmap file $outputs {expr {[read_text [file join $folder $file]] eq [read_text [file join $design $file]]}}]
        lappend out [list $name $code [string match "netlist: $path: *" $output] $same]
    }
    lappend out [glob -nocomplain -tails -directory $folder *.tmp]
} -result {{sizes_w_half 1 1 {1 1 1}} {sizes_l_short 1 1 {1 1 1}} {sizes_l_between 1 1 {1 1 1}} {sizes_nfet_01v9 1 1 {1 1 1}} {sizes_iref_negative 1 1 {1 1 1}} {}}

test writer-netlist-2 {a missing output folder fails before the sizes are read} -body {
    string map [list $scratch SCRATCH] [run_script netlist.tcl [file join $scratch nofolder]]
} -result {1 {netlist: the output folder 'SCRATCH/nofolder' is not a folder}}

# A copy of what make netlist and make views need, with one sizes file
# put in place of the committed one
proc project_copy {name} {
    set copy [file join $::scratch project_$name]
    file delete -force $copy
    file mkdir [file join $copy designs] [file join $copy signoff]
    file copy [file join $::root Makefile] [file join $::root lib] $copy
    file copy $::design [file join $copy designs]
    file copy [file join $::root signoff gilbert_mult.limits.toml] [file join $copy signoff]
    file copy -force [file join $::cases $name.tcl] [file join $copy designs gilbert_mult sizes.tcl]
    return $copy
}

# Magic runs the layout script in full here; it stops at the reader, so
# each case takes about a second
test writer-make-1 {make netlist and make views fail on each damaged file and leave the committed schematic, .mag and LEF as they were} -body {
    set committed_files [concat $outputs gilbert_mult.mag gilbert_mult.lef]
    set out {}
    foreach name $damaged {
        set copy [project_copy $name]
        set netlist [catch {exec make -C $copy -B netlist 2>@1} text]
        set views [catch {exec make -C $copy -B views 2>@1} text]
        set log [read_text [file join $copy build gilbert_mult layout.log]]
        set same [lmap file $committed_files {
            expr {[read_text [file join $copy designs gilbert_mult $file]] eq [read_text [file join $design $file]]}
        }]
        set drawn [glob -nocomplain -tails -directory [file join $copy build gilbert_mult] *.mag *.gds *.lef]
        lappend out [list $name $netlist $views [regexp -line "^layout: .*sizes.tcl: " $log] $same $drawn]
    }
    set out
} -result {{sizes_w_half 1 1 1 {1 1 1 1 1} {}} {sizes_l_short 1 1 1 {1 1 1 1 1} {}} {sizes_l_between 1 1 1 {1 1 1 1 1} {}} {sizes_nfet_01v9 1 1 1 {1 1 1 1 1} {}} {sizes_iref_negative 1 1 1 {1 1 1 1 1} {}}}

test writer-predict-1 {the predictor fails on a damaged file, naming the field, and leaves the old output} -body {
    set output [file join $scratch predict.json]
    set chan [open $output w]; puts $chan old; close $chan
    set path [file join $cases sizes_l_between.tcl]
    lassign [run_script predict.tcl --sizes $path --output $output] code text
    list $code [string map [list $path FILE] $text] [string trim [read_text $output]]
} -result {1 {predict: FILE: ypair l 0.6 um is not a table length of nfet_01v8; the nearest are 0.5 and 0.75 um} old}

cleanupTests
file delete -force -- $scratch
