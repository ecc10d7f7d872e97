# =============================================================================
# common.tcl : drawing helpers shared by the layout generators
# =============================================================================
# Each generator sets cell before it sources this file.

proc fail {message} {
    puts stderr "$::cell.tcl: $message"
    exit 1
}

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
