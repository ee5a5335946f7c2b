# ----------------------------------------------------------------------------
# headroom.tcl    VDS - VDSAT of every device class at the grid corners
# ----------------------------------------------------------------------------

# Run from the project root: tclsh designs/gilbert_mult/study/headroom.tcl
# Simulates the schematic at the five corners of the limits file and the
# two crossings, one ngspice process each, and prints one table a corner.
# The netlist names either end of a finger its drain, so abs(VDS) is used.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib ranfet corners.tcl]
source [file join $root lib ranfet fit.tcl]

set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib     [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set design  [file join $root designs gilbert_mult]
set out     [file join $root build study headroom]
set model   msky130_fd_pr__nfet_01v8

# one finger stands for each device
set devices {
    q1    QA1  "quad, xp to outp on s1"
    q2    QA2  "quad, xn to outn on s1"
    q4    QA3  "quad, xp to outn on s2"
    q3    QA4  "quad, xn to outp on s2"
    y1    Y1   "Y pair, yp to s1"
    y2    Y2   "Y pair, yn to s2"
    tail  M1   "tail finger"
    ref   M11  "reference finger"
}

set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
lappend corners {name ss_cold process ss vdd 1.62 temp -40} {name ff_hot process ff vdd 1.62 temp 125}

set chan [open [file join $design study headroom.sp]]
set template [read $chan]
close $chan

set saves {}; set lets {}; set columns {}
foreach {key inst about} $devices {
    foreach q {vds vdsat id gm} {
        set probe "@m.xdut.x[string tolower $inst].$model\[$q\]"
        lappend saves $probe
        lappend lets "let ${key}_$q = $probe"
        lappend columns ${key}_$q
    }
}

# Margins of one device class: abs(VDS) - VDSAT in V at each grid corner,
# in the order (-,-) (-,+) (+,-) (+,+) of X and Y, their least, and gm/ID
# at balance.
proc headroom_margins {table key} {
    set xs    [::ranfet::fit::column $table xin]
    set ys    [::ranfet::fit::column $table yin]
    set vds   [::ranfet::fit::column $table ${key}_vds]
    set vdsat [::ranfet::fit::column $table ${key}_vdsat]
    set ids   [::ranfet::fit::column $table ${key}_id]
    set gms   [::ranfet::fit::column $table ${key}_gm]
    set margins {}
    foreach {gx gy} {-0.15 -0.15 -0.15 0.15 0.15 -0.15 0.15 0.15} {
        set found 0
        foreach x $xs y $ys d $vds s $vdsat {
            if {abs($x - $gx) < 1e-6 && abs($y - $gy) < 1e-6} {
                lappend margins [expr {abs($d) - $s}]
                set found 1
            }
        }
        if {!$found} {error "headroom: no point at X = $gx, Y = $gy"}
    }
    set ratio {}
    foreach x $xs y $ys i $ids g $gms {
        if {abs($x) < 1e-6 && abs($y) < 1e-6} {set ratio [expr {$g / $i}]}
    }
    if {$ratio eq {}} {error "headroom: no point at balance"}
    return [dict create margins $margins least [tcl::mathfunc::min {*}$margins] gm_id $ratio]
}

proc grid_name {x y} {
    format "X%+.0f Y%+.0f" [expr {$x * 1e3}] [expr {$y * 1e3}]
}

# the tests source this file for headroom_margins alone
if {[info exists headroom_library]} return

foreach corner $corners {
    set name [dict get $corner name]
    set dir [file join $out $name]
    file mkdir $dir
    set deck [string map [list @LIB@ $lib @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @NETLIST@ [file join $design gilbert_mult.spice] @BIAS@ [file join $design bias.spice] \
        @SAVES@ [join $saves] @LETS@ [join $lets \n] @COLUMNS@ [join $columns]] $template]
    set chan [open [file join $dir headroom.sp] w]
    puts $chan $deck
    close $chan
    file delete -force [file join $dir points.txt]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b headroom.sp > ngspice.log 2>@1}]
    cd $here
    if {$failed} {
        error "headroom: ngspice exited non-zero at $name (see [file join $dir ngspice.log])"
    }
    set chan [open [file join $dir ngspice.log]]
    set log [read $chan]
    close $chan
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $log line]} {
        error "headroom: ngspice failed at $name: $line (see [file join $dir ngspice.log])"
    }
    set table [::ranfet::fit::read_table [file join $dir points.txt]]
    set xs [::ranfet::fit::column $table xin]
    set ys [::ranfet::fit::column $table yin]
    ::ranfet::fit::check_grid $xs $ys 3 0.15

    puts ""
    puts [format "%s: %s, %.2f V, %g C; VDS - VDSAT in mV at the grid corners, gm/ID at balance" \
        $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    set heads {}
    foreach {x y} {-0.15 -0.15 -0.15 0.15 0.15 -0.15 0.15 0.15} {lappend heads [grid_name $x $y]}
    puts [format "  %-5s %-26s %12s %12s %12s %12s %8s %8s" device "" {*}$heads least "gm/ID"]
    foreach {key inst about} $devices {
        set m [headroom_margins $table $key]
        set cells [lmap v [dict get $m margins] {format %.0f [expr {$v * 1e3}]}]
        puts [format "  %-5s %-26s %12s %12s %12s %12s %8.0f %8.2f" $key $about {*}$cells \
            [expr {[dict get $m least] * 1e3}] [dict get $m gm_id]]
    }}
