# ----------------------------------------------------------------------------
# rows.tcl    finger rows of gilbert_mult, shared by netlist and layout
# ----------------------------------------------------------------------------

# A row is one diffusion strip of fingers.  gates holds the net of each
# gate from left to right and contacts the net of each source or drain
# contact between and around them, so a row of n gates has n + 1 contacts.
# The first and last finger of every row are dummies with their gate on
# vss and both contacts on one net.

# ----------------------------------------------------------------------------
# Checks on the sizes file
# ----------------------------------------------------------------------------

proc gilbert_check_sizes {sizes} {
    foreach group {mirror tail ypair quad} {
        if {![dict exists $sizes $group]} {
            error "sizes: group '$group' missing"
        }
        foreach key {device w l fingers} {
            if {![dict exists $sizes $group $key]} {
                error "sizes: $group has no '$key'"
            }
        }
    }
    foreach key {vcmx vcmy iref ratio} {
        if {![dict exists $sizes $key]} {
            error "sizes: '$key' missing"
        }
    }
    if {[dict get $sizes quad fingers] != 2} {
        error "sizes: the quad is drawn with 2 fingers a device, one in each row"
    }
    if {[dict get $sizes ypair fingers] != 2} {
        error "sizes: the Y pair is drawn A B B A, 2 fingers a device"
    }
    if {[dict get $sizes mirror fingers] != 2} {
        error "sizes: the reference is drawn as 2 fingers in the middle of the mirror row"
    }
    set tail [dict get $sizes tail fingers]
    if {$tail % 4 != 0} {
        error "sizes: tail fingers must be a multiple of 4, half on each side of the reference"
    }
    foreach key {device w l} {
        if {[dict get $sizes mirror $key] ne [dict get $sizes tail $key]} {
            error "sizes: the mirror and tail differ in $key"
        }
    }
    set ratio [expr {double($tail) / [dict get $sizes mirror fingers]}]
    if {abs($ratio - [dict get $sizes ratio]) > 1e-9} {
        error "sizes: ratio [dict get $sizes ratio] differs from the finger ratio $ratio"
    }
    gilbert_check_pins $sizes
}

# Every input pin stays 0.15 V inside the rails at the lowest supply of
# 1.62 V: at X or Y of +/-150 mV a pin sits 75 mV from its common mode.
proc gilbert_check_pins {sizes} {
    set highest [expr {1.62 - 0.15}]
    foreach key {vcmx vcmy} {
        set pin [expr {[dict get $sizes $key] + 0.075}]
        if {$pin > $highest + 1e-9} {
            error [format "sizes: %s + 75 mV = %.4f V is above %.2f V" $key $pin $highest]
        }
        if {[dict get $sizes $key] - 0.075 < 0.15 - 1e-9} {
            error [format "sizes: %s - 75 mV is below 0.15 V" $key]
        }
    }
}

# ----------------------------------------------------------------------------
# Rows, top to bottom
# ----------------------------------------------------------------------------

proc gilbert_rows {sizes} {
    gilbert_check_sizes $sizes
    set rows {}

    # quad: X pair 1 on s1 (A = xp to outp, B = xn to outn), X pair 2 on
    # s2 (A = xp to outn, B = xn to outp); A B / B A in each pair
    set quad [dict get $sizes quad]
    lappend rows [dict merge $quad [dict create name quad_a tag QA \
        gates    {vss xp xn xp xn vss} \
        contacts {outp outp s1 outn s2 outp outp}]]
    lappend rows [dict merge $quad [dict create name quad_b tag QB \
        gates    {vss xn xp xn xp vss} \
        contacts {outn outn s1 outp s2 outn outn}]]

    # Y pair: A = yp to s1, B = yn to s2, A B B A
    lappend rows [dict merge [dict get $sizes ypair] [dict create name ypair tag Y \
        gates    {vss yp yn yn yp vss} \
        contacts {s1 s1 tail s2 tail s1 s1}]]

    # mirror: tail fingers on both sides of the two reference fingers
    set half [expr {[dict get $sizes tail fingers] / 2}]
    set gates [list vss]
    set contacts [list vss vss]
    foreach side {left right} {
        for {set i 0} {$i < $half} {incr i} {
            lappend gates ibias
            lappend contacts [expr {$i % 2 == 0 ? "tail" : "vss"}]
        }
        if {$side eq "left"} {
            lappend gates ibias ibias
            lappend contacts ibias vss
        }
    }
    lappend gates vss
    lappend contacts vss
    lappend rows [dict merge [dict get $sizes tail] [dict create name mirror tag M \
        gates $gates contacts $contacts]]

    return $rows
}
