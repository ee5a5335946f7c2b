# ----------------------------------------------------------------------------
# build.test    kit check and a failed draw in the Makefile
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set chan [open $path]
    fconfigure $chan -translation binary
    set text [read $chan]
    close $chan
    return $text
}

# make in a folder, with PDK_ROOT as given; returns exit code and output
proc run_make {folder pdk_root args} {
    set code [catch {exec env PDK_ROOT=$pdk_root make --no-print-directory -C $folder {*}$args \
        < /dev/null 2>@1} output]
    list $code $output
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

# make -n reads the Makefile and prints the recipes without running them,
# so a kit check that is missing costs no draw here
test pdk-empty-1 {an empty PDK_ROOT fails before any recipe, naming PDK_ROOT} -body {
    lassign [run_make $root "" -n layout] code output
    list $code [string match "*PDK_ROOT=''*holds no sky130A*" $output] [string match "*magic -dnull*" $output]
} -result {1 1 0}

test pdk-wrong-1 {a PDK_ROOT without sky130A fails, naming it} -body {
    lassign [run_make $root /nokit -n netlist] code output
    list $code [string match "*PDK_ROOT='/nokit'*holds no sky130A*" $output]
} -result {1 1}

test pdk-good-1 {the kit of this machine passes the check} -body {
    lassign [run_make $root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        -B -n layout] code output
    list $code [string match "*magic -dnull*" $output]
} -result {0 1}

# ----------------------------------------------------------------------------
# A failed draw keeps the committed view
# ----------------------------------------------------------------------------

# The design, the library and the limits file that the layout reads are
# copied, the deliberate test bug of draw_error.patch is applied to the
# copy, and make must fail there without touching the copy's committed
# .mag.
test draw-fail-1 {a draw that fails leaves the committed .mag as it was} -body {
    set folder [makeDirectory draw_copy]
    file mkdir [file join $folder designs] [file join $folder signoff]
    file copy [file join $root Makefile] [file join $root lib] $folder
    file copy [file join $root designs gilbert_mult] [file join $folder designs]
    file copy [file join $root signoff gilbert_mult.limits.toml] [file join $folder signoff]
    set mag [file join $folder designs gilbert_mult gilbert_mult.mag]
    set before [slurp $mag]
    exec patch -s -p1 -d $folder -i [file join $root tests faults draw_error.patch]
    lassign [run_make $folder [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        layout] code output
    set after [slurp $mag]
    set built [file exists [file join $folder build gilbert_mult gilbert_mult.mag]]
    removeDirectory draw_copy
    list $code [string match "*deliberate test bug*" $output] [expr {$before eq $after}] $built
} -result {1 1 1 0}

cleanupTests
