# ----------------------------------------------------------------------------
# deck.tcl    fills the corner deck templates of decks/
# ----------------------------------------------------------------------------

#   set corner {name tt process tt vdd 1.8 temp 27}
#   set text [::ranfet::deck::sweep $corner {nfet_01v8 pfet_01v8}]
#   set text [::ranfet::deck::noise $corner {nfet_01v8} n4 {vgs 0.6 vds 0.9 vsb 0} noise.txt]

package provide ranfet::deck 1.0
package require ranfet::devices

namespace eval ::ranfet::deck {
    variable templates [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] decks]

    # instance name prefix of each device
    variable prefixes {nfet_01v8 n pfet_01v8 p pfet_01v8_lvt q}

    # operating-point values read from the kit's BSIM4 instance
    variable saved {id gm gds gmbs cgg cgso cgdo cgbo cgs cgd css cdd capbs capbd vth vdsat}

    # Stored quantities formed from them.  cgg leaves out the overlaps,
    # and cgs and cgd are transcapacitances with a negative sign.
    variable formed {
        id     {[id]}
        gm     {[gm]}
        gds    {[gds]}
        gmbs   {[gmbs]}
        cgg    {[cgg] + [cgso] + [cgdo] + [cgbo]}
        cgs    {[cgso] - [cgs]}
        cgd    {[cgdo] - [cgd]}
        css    {[css] + [cgso] + [capbs]}
        cdd    {[cdd] + [cgdo] + [capbd]}
        cbs    {[capbs]}
        cbd    {[capbd]}
        vth    {[vth]}
        vdsat  {[vdsat]}
    }
}

proc ::ranfet::deck::template {name} {
    variable templates
    set path [file join $templates $name]
    if {![file readable $path]} {
        error "deck: template $path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc ::ranfet::deck::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Model library path; a missing one names PDK_ROOT
proc ::ranfet::deck::library {} {
    set path [file join [pdk_root] $::ranfet::devices::library]
    if {![file readable $path]} {
        error "deck: no model library $path; set PDK_ROOT to the folder that holds sky130A"
    }
    return $path
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

# Instance name of a device and length: n0p15, p1p5, q4
proc ::ranfet::deck::name {device l} {
    variable prefixes
    ::ranfet::devices::check $device
    return [dict get $prefixes $device][string map {. p} [format %g $l]]
}

# Records {name device l} of every length of the devices, or of the
# lengths given
proc ::ranfet::deck::instances {devices {lengths {}}} {
    set records {}
    foreach device $devices {
        set all [::ranfet::devices::lengths $device]
        set chosen [expr {[llength $lengths] ? $lengths : $all}]
        foreach l $chosen {
            if {$l ni $all} {
                error "deck: $device has no table length $l; the lengths are [join $all {, }]"
            }
            lappend records [dict create name [name $device $l] device $device l $l]
        }
    }
    return $records
}

# BSIM4 instance inside the kit's subcircuit
proc ::ranfet::deck::model_instance {record} {
    return "m.x[dict get $record name].msky130_fd_pr__[dict get $record device]"
}

proc ::ranfet::deck::circuit {corner records control} {
    set geometry [::ranfet::devices::finger]
    set block {}
    set instance [template instance.sp]
    foreach record $records {
        if {[::ranfet::devices::polarity [dict get $record device]] eq "n"} {
            lassign {d g b} drain gate bulk
        } else {
            lassign {dp gp bp} drain gate bulk
        }
        append block [string map [list \
            @NAME@ [dict get $record name] @DEVICE@ [dict get $record device] \
            @L@ [dict get $record l] @DRAIN@ $drain @GATE@ $gate @BULK@ $bulk \
            @W@ [dict get $geometry w] @AD@ [dict get $geometry ad] \
            @AS@ [dict get $geometry as] @PD@ [dict get $geometry pd] \
            @PS@ [dict get $geometry ps]] $instance]
    }
    return [string map [list \
        @LIBRARY@ [library] @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] @INSTANCES@ $block @CONTROL@ $control] \
        [template corner.sp]]
}

# ----------------------------------------------------------------------------
# Table sweep
# ----------------------------------------------------------------------------

# Raw file of one device and VSB step
proc ::ranfet::deck::step_file {device step} {
    return ${device}_$step.txt
}

# Columns of a device's raw file after the VGS scale: VDS, then the
# stored quantities of each length in turn
proc ::ranfet::deck::columns {records device} {
    set columns {v(d)}
    foreach record $records {
        if {[dict get $record device] ne $device} continue
        foreach quantity $::ranfet::devices::quantities {
            lappend columns [dict get $record name]_$quantity
        }
    }
    return $columns
}

proc ::ranfet::deck::sweep {corner devices} {
    variable saved
    variable formed
    set records [instances $devices]

    set saves {}
    set lets {}
    foreach record $records {
        set instance @[model_instance $record]
        foreach quantity $saved {
            lappend saves "$instance\[$quantity\]"
        }
        foreach {quantity expression} $formed {
            regsub -all {\[(\w+)\]} $expression "$instance\[\\1\]" expression
            lappend lets "let [dict get $record name]_$quantity = $expression"
        }
    }

    lassign [::ranfet::devices::axis vgs] vgs_first vgs_step vgs_count
    lassign [::ranfet::devices::axis vds] vds_first vds_step vds_count
    set vgs_last [lindex [::ranfet::devices::nodes vgs] end]
    set vds_last [lindex [::ranfet::devices::nodes vds] end]
    set steps {}
    set step_template [template step.control]
    foreach vsb [::ranfet::devices::nodes vsb] {
        set step [llength $steps]
        set writes {}
        foreach device $devices {
            lappend writes "wrdata [step_file $device $step] [join [columns $records $device]]"
        }
        lappend steps [string map [list \
            @STEP@ $step @VSB@ $vsb \
            @VGS_FIRST@ $vgs_first @VGS_LAST@ $vgs_last @VGS_STEP@ $vgs_step \
            @VDS_FIRST@ $vds_first @VDS_LAST@ $vds_last @VDS_STEP@ $vds_step \
            @LETS@ [join $lets \n] @WRITES@ [join $writes \n]] $step_template]
    }

    # extraction curves: ID and gm of every length
    set curve_lets {}
    foreach record $records {
        set instance @[model_instance $record]
        foreach quantity {id gm} {
            lappend curve_lets "let [dict get $record name]_$quantity = $instance\[$quantity\]"
        }
    }
    lassign $::ranfet::devices::curve curve_first curve_step
    set writes [dict create half {} linear {}]
    foreach device $devices {
        foreach kind {half linear} {
            dict lappend writes $kind "wrdata [curve_file $device $kind] [join [curve_columns $records $device $kind]]"
        }
    }
    set curves [string map [list \
        @VDS_HALF@ [::ranfet::devices::vds_half $corner] \
        @VDS_LINEAR@ $::ranfet::devices::vds_linear \
        @VGS_FIRST@ $curve_first @VGS_LAST@ [lindex [::ranfet::devices::curve_nodes] end] \
        @VGS_STEP@ $curve_step @LETS@ [join $curve_lets \n] \
        @WRITES_HALF@ [join [dict get $writes half] \n] \
        @WRITES_LINEAR@ [join [dict get $writes linear] \n]] [template curves.control]]

    set control [string map [list @SAVES@ [join $saves] @STEPS@ [join $steps \n] \
        @CURVES@ $curves @FLICKER@ [flicker $records]] [template sweep.control]]
    return [circuit $corner $records $control]
}

# Noise spectrum file of one instance at one gm/ID
proc ::ranfet::deck::flicker_file {name gm_id} {
    return noise_${name}_$gm_id.txt
}

# Flicker block: gm/ID of every length on the curve at half the supply,
# then a noise run of each instance at each target that the curve holds
proc ::ranfet::deck::flicker {records} {
    lassign $::ranfet::devices::flicker_band points start stop
    set last [expr {[lindex $::ranfet::devices::curve 2] - 1}]
    set ratios {}
    set blocks {}
    set template [template flicker_point.control]
    foreach record $records {
        set name [dict get $record name]
        lappend ratios "let ${name}_r = ${name}_gm / ${name}_id"
        foreach gm_id $::ranfet::devices::flicker_gm_id {
            lappend blocks [string map [list @NAME@ $name @GM_ID@ $gm_id @LAST@ $last \
                @POINTS@ $points @START@ $start @STOP@ $stop \
                @FILE@ [flicker_file $name $gm_id]] $template]
        }
    }
    return [string map [list @RATIOS@ [join $ratios \n] @POINTS@ [join $blocks {}]] \
        [template flicker.control]]
}

# Raw file of one device's extraction curve, at half the supply or at
# the linear-region VDS
proc ::ranfet::deck::curve_file {device kind} {
    return ${device}_curve_$kind.txt
}

# Columns of a curve file after the VGS scale: ID and gm of each length
# in the half-supply curve, ID alone in the linear one, whose maximum-gm
# threshold takes its slope from ID
proc ::ranfet::deck::curve_columns {records device kind} {
    set quantities [expr {$kind eq "linear" ? {id} : {id gm}}]
    set columns {}
    foreach record $records {
        if {[dict get $record device] ne $device} continue
        foreach quantity $quantities {
            lappend columns [dict get $record name]_$quantity
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Drain-current noise of one instance
# ----------------------------------------------------------------------------

# The instance's 1 ohm transresistance turns its drain current noise
# into the output voltage noise, in V/sqrt(Hz) equal to A/sqrt(Hz).
proc ::ranfet::deck::noise {corner devices name bias file {lengths {}} {band {10 1 1e10}}} {
    set records [instances $devices $lengths]
    if {$name ni [lmap record $records {dict get $record name}]} {
        error "deck: no instance $name in the deck"
    }
    lassign $band points start stop
    set control [string map [list \
        @NAME@ $name @VGS@ [dict get $bias vgs] @VDS@ [dict get $bias vds] \
        @VSB@ [dict get $bias vsb] @POINTS@ $points @START@ $start @STOP@ $stop \
        @FILE@ $file] [template noise.control]]
    return [circuit $corner $records $control]
}

# ----------------------------------------------------------------------------
# Operating points of single devices
# ----------------------------------------------------------------------------

# Template fields of one device at one point: its own gate, drain and
# bulk sources, a PMOS driven in its own polarity
proc ::ranfet::deck::point_fields {point name} {
    set geometry [::ranfet::devices::finger]
    set device [dict get $point device]
    set sign [expr {[::ranfet::devices::polarity $device] eq "n" ? 1.0 : -1.0}]
    return [list \
        @NAME@ $name @DEVICE@ $device @L@ [dict get $point l] \
        @VGS@ [dict get $point vgs] @VDS@ [dict get $point vds] @VSB@ [dict get $point vsb] \
        @VG@ [expr {$sign * [dict get $point vgs]}] \
        @VD@ [expr {$sign * [dict get $point vds]}] \
        @VB@ [expr {-$sign * [dict get $point vsb]}] \
        @W@ [dict get $geometry w] @AD@ [dict get $geometry ad] \
        @AS@ [dict get $geometry as] @PD@ [dict get $geometry pd] \
        @PS@ [dict get $geometry ps]]
}

# points: list of dicts {device l vgs vds vsb}, a PMOS in its own
# polarity (VSG, VSD, VBS).  Each device gets its own sources, and the
# stored quantities of point k are printed as pt<k>_<quantity>.
proc ::ranfet::deck::points {corner points} {
    variable formed
    set block {}
    set prints {}
    set template [template point.sp]
    set k 0
    foreach point $points {
        set device [dict get $point device]
        set name pt$k
        append block [string map [point_fields $point $name] $template]
        set instance @[model_instance [dict create name $name device $device]]
        foreach {quantity expression} $formed {
            regsub -all {\[(\w+)\]} $expression "$instance\[\\1\]" expression
            lappend prints "let ${name}_$quantity = $expression" "print ${name}_$quantity"
        }
        incr k
    }
    return [string map [list \
        @LIBRARY@ [library] @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] @POINTS@ $block @PRINTS@ [join $prints \n]] \
        [template points.sp]]
}

# ----------------------------------------------------------------------------
# Capacitances of single devices from an ac run
# ----------------------------------------------------------------------------

# Three copies of each point, with the gate, the source or the drain
# driven by 1 V of ac.  At one low frequency the imaginary part of a
# terminal current over omega is a capacitance: Cgg, Css and Cdd from
# the driven terminal, Cgs and Cgd from the gate current with the
# source or the drain driven.  Printed as pt<k>_<quantity>.
proc ::ranfet::deck::ac_points {corner points {frequency 1e6}} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set block {}
    set prints {}
    set template [template ac_point.sp]
    set k 0
    foreach point $points {
        foreach driven {gate source drain} tag {g s d} {
            set name pt$k$tag
            append block [string map [concat [point_fields $point $name] [list \
                @DRIVEN@ $driven \
                @AC_G@ [expr {$tag eq "g" ? "ac 1" : ""}] \
                @AC_S@ [expr {$tag eq "s" ? "ac 1" : ""}] \
                @AC_D@ [expr {$tag eq "d" ? "ac 1" : ""}]]] $template]
        }
        # a source's current runs from its + node through it, so the
        # current into the device terminal is -i(v)
        foreach {quantity expression} [list \
                cgg "imag(-i(vgpt${k}g))" \
                css "imag(-i(vspt${k}s))" \
                cgs "imag(i(vgpt${k}s))" \
                cdd "imag(-i(vdpt${k}d))" \
                cgd "imag(i(vgpt${k}d))"] {
            lappend prints "let pt${k}_$quantity = $expression / $omega" "print pt${k}_$quantity"
        }
        incr k
    }
    return [string map [list \
        @LIBRARY@ [library] @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] @POINTS@ $block @FREQUENCY@ $frequency \
        @PRINTS@ [join $prints \n]] [template ac_points.sp]]
}

# ----------------------------------------------------------------------------
# h21 of single devices
# ----------------------------------------------------------------------------

# The gate-driven copy of each point in an ac sweep {per_decade start
# stop}.  h21 is the drain current over the gate current, both taken
# through their sources, and is written as hr<k> and hi<k> to h21.txt.
proc ::ranfet::deck::ftcheck {corner points band} {
    lassign $band per_decade start stop
    set block {}
    set lets {}
    set columns {}
    set template [template ac_point.sp]
    set k 0
    foreach point $points {
        set name pt${k}g
        append block [string map [concat [point_fields $point $name] [list \
            @DRIVEN@ gate @AC_G@ "ac 1" @AC_S@ "" @AC_D@ ""]] $template]
        lappend lets "let h$k = i(vd$name) / i(vg$name)" "let hr$k = real(h$k)" "let hi$k = imag(h$k)"
        lappend columns hr$k hi$k
        incr k
    }
    return [string map [list \
        @LIBRARY@ [library] @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] @POINTS@ $block @PER_DECADE@ $per_decade \
        @START@ $start @STOP@ $stop @LETS@ [join $lets \n] @COLUMNS@ [join $columns]] \
        [template ftcheck.sp]]
}

