# =============================================================================
# common.tcl : drawing helpers shared by the layout generators
# =============================================================================
# Each generator sets cell before it sources this file.

proc fail {message} {
    puts stderr "$::cell.tcl: $message"
    exit 1
}

foreach variable {LAYOUT_NETLIST LAYOUT_GDS} {
    if {![info exists ::env($variable)]} {
        fail "$variable is not set"
    }
}
set netlist_path $::env(LAYOUT_NETLIST)
set gds_path     $::env(LAYOUT_GDS)

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# Sizes are held in integer nanometres; Magic's internal grid is 5 nm.

proc nanometres {device key text} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n)?$} $text -> number unit]} {
        fail "$device: cannot read $key=$text"
    }
    set value [expr {[string tolower $unit] eq "n" ? $number : $number * 1000.0}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 0.01 || $rounded % 5 != 0} {
        fail "$device: $key=$text is off the 5 nm grid"
    }
    return $rounded
}

# Every element line of one subckt, continuations joined, as a list of words
proc subckt_lines {path cell} {
    if {![file readable $path]} {
        fail "netlist $path not found"
    }
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set inside 0
    set found  0
    set lines  {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
        } elseif {$first eq ".ENDS"} {
            set inside 0
        } elseif {$inside && [regexp {^[XM]} $first]} {
            lappend lines $words
        }
    }
    if {!$found} {
        fail "no .subckt $cell in $path"
    }
    return $lines
}

# A device line as {name model width length}, one finger, sizes in nanometres
proc device_size {words} {
    set name [string toupper [lindex $words 0]]
    set parameters [dict create nf 1 m 1]
    foreach word [lrange $words 6 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        }
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "$name: no [string toupper $key] on its line"
        }
    }
    if {[dict get $parameters nf] != 1 || [dict get $parameters m] != 1} {
        fail "$name: one finger (nf=1 m=1) is drawn per instance"
    }
    return [list $name [lindex $words 5] \
        [nanometres $name W [dict get $parameters w]] \
        [nanometres $name L [dict get $parameters l]]]
}

# Every device line of one subckt as {name model width length}
proc subckt_devices {path cell} {
    return [lmap words [subckt_lines $path $cell] {device_size $words}]
}

# The narrowest finger and shortest gate that the kit models, in nanometres
proc check_size {name width length} {
    if {$width < 420} {
        fail "$name: W=[expr {$width / 1000.0}] is under the 0.42 um finger width"
    }
    if {$length < 150} {
        fail "$name: L=[expr {$length / 1000.0}] is under 0.15 um"
    }
}

proc snap {value} {
    return [expr {5 * int(floor($value / 5.0))}]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc place_box {left bottom right top} {
    set corners {}
    foreach value [list $left $bottom $right $top] {
        lappend corners [format %.3fum [expr {$value / 1000.0}]]
    }
    box values {*}$corners
}

proc rect {layer left bottom right top} {
    foreach value [list $left $bottom $right $top] {
        if {$value % 5 != 0} {
            fail "coordinate $value nm of $layer is off the 5 nm grid"
        }
    }
    if {$left > $right} {
        lassign [list $right $left] left right
    }
    if {$bottom > $top} {
        lassign [list $top $bottom] bottom top
    }
    place_box $left $bottom $right $top
    paint $layer
}

proc square {layer left bottom} {
    rect $layer $left $bottom [expr {$left + $::contact}] [expr {$bottom + $::contact}]
}

# -----------------------------------------------------------------------------
# Checks and output
# -----------------------------------------------------------------------------

# A cell with DRC errors is not written, so that make stops on it.
proc write_checked {width height} {
    select top cell
    box grow c 10um
    drc style drc(full)
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts stderr "DRC: $why ([llength $boxes])"
        foreach area [lrange $boxes 0 4] {
            puts stderr "    at [lmap value $area {format %.3f [expr {$value / 1000.0 * 5}]}]"
        }
        incr errors [llength $boxes]
    }
    if {$errors > 0} {
        fail "$errors DRC errors in $::cell"
    }

    gds write $::gds_path

    # The array generator places the bit cell from its .mag in the build folder
    save $::cell
    puts "$::cell.tcl: wrote $::gds_path, [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um"
    quit -noprompt
}
