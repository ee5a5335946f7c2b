#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fake_ngspice.tcl    stand-in for ngspice in the runner tests
# ----------------------------------------------------------------------------

# Answers -v like ngspice and, for -b corner.sp, writes every wrdata
# file of the deck's table steps with values that encode their place:
#   value = 1000 * step + 100 * row + column   (row and column from 0)
# The scale column is VGS and the next one VDS, as ngspice writes them.
# The extraction curve at half the supply is a charge-based EKV curve,
# and the one at 50 mV a smooth ID(VGS) with a largest gm inside the
# sweep; gm is the slope of each.
# Every flicker point prints its VGS and gets a spectrum A/f + B with a
# corner at 1 MHz; the if blocks of the deck are not read.
# RANFET_FAKE picks a fault: short:<device>, nan:<device>, swap:<device>,
# exit, error, stop:<step>, curveshort:<device>, curvenan:<device>,
# nocurves, unreached:<instance>_<gm/ID>, noflat:<instance>_<gm/ID>,
# nonoise:<instance>_<gm/ID>, noflicker, hang:<step> (writes the raw
# files of the step and its process id to stand-in.pid, then waits for
# ever), mkdir:<path> (makes the directory path first),
# exitafter:<path> (exits with an error once path exists).  A list
# <corner>=<fault>,... gives each corner's run folder its own fault.

if {[lindex $argv 0] eq "-v"} {
    puts "******\n** ngspice-45 : stand-in for tests\n******"
    exit 0
}
set fault [expr {[info exists env(RANFET_FAKE)] ? $env(RANFET_FAKE) : ""}]
if {[regexp {^\w+=} $fault]} {
    set faults [split $fault ,]
    set fault ""
    foreach item $faults {
        if {[regexp {^(\w+)=(.*)$} $item -> name text] && $name eq [file tail [pwd]]} {
            set fault $text
        }
    }
}
if {[regexp {^mkdir:(.+)$} $fault -> planted]} {
    file mkdir $planted
}
if {[regexp {^exitafter:(.+)$} $fault -> awaited]} {
    for {set i 0} {$i < 1200 && ![file exists $awaited]} {incr i} {
        after 50
    }
    exit 1
}

set chan [open [lindex $argv end] r]
set deck [read $chan]
close $chan

# sweep of the deck: dc vgs first last step vds first last step
regexp -line {^dc vgs (\S+) (\S+) (\S+) vds (\S+) (\S+) (\S+)$} $deck -> g0 g1 gs d0 d1 ds
set vgs {}
for {set i 0} {$g0 + $i * $gs <= $g1 + 1e-9} {incr i} {lappend vgs [expr {$g0 + $i * $gs}]}
set vds {}
for {set i 0} {$d0 + $i * $ds <= $d1 + 1e-9} {incr i} {lappend vds [expr {$d0 + $i * $ds}]}

# Drain current of the curve at VDS = 50 mV: a softplus squared,
# degraded at high VGS, so that its slope has a maximum inside the
# sweep.  The softplus takes its series where log(1 + e) would lose
# digits.
proc softplus {x} {
    set e [expr {exp($x)}]
    if {$e < 1e-4} {
        return [expr {$e - $e * $e / 2.0 + $e * $e * $e / 3.0}]
    }
    return [expr {log(1.0 + $e)}]
}
proc current {v} {
    set s [softplus [expr {($v - 0.4) / (2.0 * 1.3 * 0.0259)}]]
    return [expr {1e-6 * $s * $s / (1.0 + 0.5 * $s) ** 2}]
}

# The curve at half the supply is the charge-based EKV curve with
# n UT = 1.3 x 25.9 mV, IS = 1 uA and VG = 0.4 V at q = 1:
# VG = 0.4 + n UT (2 (q - 1) + ln q), ID = IS (q^2 + q), gm = IS q / (n UT)
proc charge {v} {
    set x [expr {($v - 0.4) / (1.3 * 0.0259) + 2.0}]
    set u [expr {$x < 0 ? $x : log($x / 2.0 + 1e-3)}]
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {2.0 * exp($u) + $u - $x}]
        set u [expr {$u - $f / (2.0 * exp($u) + 1.0)}]
        if {abs($f) < 1e-14} break
    }
    return [expr {exp($u)}]
}
proc ekv_current {v} {
    set q [charge $v]
    return [expr {1e-6 * ($q * $q + $q)}]
}
proc ekv_slope {v} {
    return [expr {1e-6 * [charge $v] / (1.3 * 0.0259)}]
}

set step 0
set curve {}
foreach line [split $deck \n] {
    if {[regexp {^\* VSB step (\d+)} $line -> step]} continue
    if {[regexp {^dc vgs (\S+) (\S+) (\S+)$} $line -> c0 c1 cs]} {
        set curve {}
        for {set i 0} {$c0 + $i * $cs <= $c1 + 1e-9} {incr i} {lappend curve [expr {$c0 + $i * $cs}]}
        continue
    }
    if {[regexp {^meas dc vg_(\w+) when} $line -> key]} {
        if {$fault ni [list unreached:$key nonoise:$key]} {
            puts "vg_$key          =  8.000000e-01"
        }
        continue
    }
    if {[regexp {^noise \S+ vgs dec (\S+) (\S+) (\S+)$} $line -> points start stop]} {
        set band {}
        set count [expr {round($points * log10(double($stop) / $start))}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend band [expr {$start * 10.0 ** (double($i) / $points)}]
        }
        continue
    }
    if {[regexp {^wrdata noise_(\w+)\.txt onoise_spectrum$} $line -> key]} {
        if {$fault eq "unreached:$key"} {
            regexp {^(\w+)_(\d+)$} $key -> instance gm_id
            puts "ranfet: flicker $instance $gm_id unreached above"
            continue
        }
        if {$fault eq "nonoise:$key"} continue
        set out [open noise_$key.txt w]
        puts $out " frequency       onoise_spectrum"
        foreach f $band {
            set density [expr {$fault eq "noflat:$key" ? 1e-18 / $f : 1e-18 / $f + 1e-24}]
            puts $out " $f [expr {sqrt($density)}]"
        }
        close $out
        continue
    }
    if {[regexp {^echo ranfet: flicker written} $line]} {
        if {$fault ne "noflicker"} {
            puts "ranfet: flicker written"
            flush stdout
        }
        continue
    }
    if {[regexp {^wrdata (\S+_curve_\S+)\.txt (.*)$} $line -> file columns]} {
        set device [regsub {_curve_\w+$} $file {}]
        set rows {}
        foreach v $curve {
            set row [list $v]
            foreach column $columns {
                if {![string match *half $file]} {
                    lappend row [current $v]
                } elseif {[string match *_gm $column]} {
                    lappend row [ekv_slope $v]
                } else {
                    lappend row [ekv_current $v]
                }
            }
            lappend rows " [join $row { }]"
        }
        if {$fault eq "curveshort:$device" && [string match *half $file]} {set rows [lrange $rows 0 end-1]}
        if {$fault eq "curvenan:$device"} {lset rows 3 " [lindex $curve 3] nan [lrange [lindex $rows 3] 2 end]"}
        set out [open $file.txt w]
        puts $out " v-sweep [join $columns]"
        puts $out [join $rows \n]
        close $out
        continue
    }
    if {[regexp {^wrdata (\S+) (.*)$} $line -> file columns]} {
        set device [regsub {_\d+\.txt$} $file {}]
        set out [open $file w]
        puts $out " v-sweep [join $columns]"
        set rows {}
        set row 0
        foreach d $vds {
            foreach g $vgs {
                set values [list $g $d]
                for {set c 1} {$c < [llength $columns]} {incr c} {
                    lappend values [expr {1000 * $step + 100 * $row + $c}]
                }
                if {$fault eq "nan:$device" && $row == 1} {lset values 2 nan}
                lappend rows " [join $values { }]"
                incr row
            }
        }
        if {$fault eq "short:$device"} {set rows [lrange $rows 0 end-1]}
        if {$fault eq "swap:$device"} {
            set rows [lreplace $rows 0 1 [lindex $rows 1] [lindex $rows 0]]
        }
        puts $out [join $rows \n]
        close $out
    }
    if {[regexp {^echo (ranfet: step (\d+) written)} $line -> text written]} {
        if {$fault eq "stop:$written"} exit
        if {$fault eq "hang:$written"} {
            set out [open stand-in.pid w]
            puts $out [pid]
            close $out
            vwait forever
        }
        puts $text
        flush stdout
    }
    if {[regexp {^echo (ranfet: curves written)} $line -> text] && $fault ne "nocurves"} {
        puts $text
        flush stdout
    }
}
if {$fault eq "error"} {puts "Error: stand-in failure"}
puts "ranfet: sweep done"
if {$fault eq "exit"} {exit 1}
