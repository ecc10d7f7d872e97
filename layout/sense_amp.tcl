# =============================================================================
# sense_amp.tcl : latch sense amplifier layout from schematic sizes
# =============================================================================

set cell sense_amp
source [file join [file dirname [file normalize [info script]]] common.tcl]

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# A group is every instance named by its prefix and a number (XINL1 .. XINLn),
# or by the prefix alone (XPCL).

set groups {
    XTAIL nfet    XINL  nfet    XINR  nfet    XDUM  nfet
    XNL   nfet    XNR   nfet    XON   nfet    XOBN  nfet
    XPL   pfet    XPR   pfet    XPCL  pfet    XPCR  pfet
    XPDL  pfet    XPDR  pfet    XOP   pfet    XOBP  pfet
}

proc read_fingers {path cell groups} {
    set pattern "^([join [dict keys $groups] |])\[0-9\]*\$"
    set fingers [dict create]
    foreach line [subckt_devices $path $cell] {
        lassign $line device model width length
        if {![regexp $pattern $device -> group]} {
            fail "$device in .subckt $cell is no device of this layout"
        }
        set expected sky130_fd_pr__[dict get $groups $group]_01v8
        if {$model ne $expected} {
            fail "$device: model $model where $expected is drawn"
        }
        dict lappend fingers $group [list $device $width $length]
    }
    foreach group [dict keys $groups] {
        if {![dict exists $fingers $group]} {
            fail "group $group not found in .subckt $cell of $path"
        }
    }
    return $fingers
}

set fingers [read_fingers $netlist_path $cell $groups]
foreach group [dict keys $groups] {
    lassign [lindex [dict get $fingers $group] 0] first W($group) L($group)
    foreach finger [dict get $fingers $group] {
        lassign $finger device width length
        if {$width != $W($group) || $length != $L($group)} {
            fail "$group: $device is W=[expr {$width / 1000.0}] L=[expr {$length / 1000.0}],\
                $first W=[expr {$W($group) / 1000.0}] L=[expr {$L($group) / 1000.0}]; a group has one size"
        }
    }
    check_size $group $W($group) $L($group)
    set count($group) [llength [dict get $fingers $group]]
}

# The two halves are drawn as mirror images, finger for finger.
foreach {left right} {XINL XINR XNL XNR XON XOBN XPL XPR XPCL XPCR XPDL XPDR XOP XOBP} {
    if {$count($left) != $count($right)} {
        fail "$count($left) $left and $count($right) $right fingers; both halves need the same count"
    }
}
if {$count(XINL) % 2} {
    fail "$count(XINL) fingers per input device; a two-row common centroid needs an even count"
}
if {$count(XDUM) % 2} {
    fail "$count(XDUM) dummies; the same number goes at each end of an input row"
}

# -----------------------------------------------------------------------------
# Design rules (nm)
# -----------------------------------------------------------------------------

set contact             170
set contact_to_gate        55
set contact_end            60
set diff_enclosure         40
set tall_part             265
set poly_to_diff           75
set poly_endcap           130
set poly_space            210
set pad_width             270
set pc_to_diff            235
set pc_enclosure_far       80
set gate_reach            270
set li_space              170
set li_enclosure           80
set diff_space            270
set nwell_enclosure       180
set ptap_to_nwell         130
set ring_width            290
set tap_enclosure         120
set m1_space              140
set m2_space              140
set mcon_enclosure         45
set mcon_enclosure_far     60
set mcon_pitch            360
set via_size              260
set via_enclosure_far      30
set track                 260
set track_pitch           400
set column_pitch          400
set implant               125

set half_contact [expr {$contact / 2}]
set half_via     [expr {$via_size / 2}]

proc max_of {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc min_of {values} {
    return [tcl::mathfunc::min {*}$values]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# A row is a list of regions, gates and breaks between diffusion islands,
# built as mirror images about its middle element. place_row sets x with
# that element's centre at x = 0. Bars join neighbouring gates of one net
# whose contacts sit on the same side of the row; a bar's contact goes over
# its region of the row's contact nets nearest x = 0, if it has one. In a
# row with contact nets, a bar without one (a dummy) takes its contact over
# its outermost region, so that strips inside it can pass the contact's li.

# Contacts of a region of the given height: first one's offset and the span
proc contact_layout {height} {
    set contacts [expr {max(1, ($height - 2 * $::contact_end + $::contact) / (2 * $::contact))}]
    set span [expr {(2 * $contacts - 1) * $::contact}]
    return [list [snap [expr {($height - $span) / 2.0}]] $span]
}

proc contact_centres {height} {
    lassign [contact_layout $height] first span
    set result {}
    for {set y [expr {$first + $::half_contact}]} {$y < $first + $span} {incr y [expr {2 * $::contact}]} {
        lappend result $y
    }
    return $result
}

proc lowest_contact {height} {
    return [lindex [contact_centres $height] 0]
}

proc highest_contact {height} {
    return [lindex [contact_centres $height] end]
}

proc region {net} {
    return [dict create kind region net $net]
}

proc gate {group net side} {
    return [dict create kind gate group $group net $net side $side \
        w $::W($group) l $::L($group)]
}

proc island_break {} {
    return [dict create kind break]
}

set mirror_names {
    XA XB  XB XA  DL DR  DR DL  BL BLB  BLB BL  OUT OUTB  OUTB OUT
    XINL XINR  XINR XINL  XNL XNR  XNR XNL  XON XOBN  XOBN XON
    XPL XPR  XPR XPL  XPCL XPCR  XPCR XPCL  XPDL XPDR  XPDR XPDL
    XOP XOBP  XOBP XOP
}

proc mapped {elements} {
    set result {}
    foreach element $elements {
        foreach key {net group} {
            if {[dict exists $element $key] && [dict exists $::mirror_names [dict get $element $key]]} {
                dict set element $key [dict get $::mirror_names [dict get $element $key]]
            }
        }
        if {[dict get $element kind] eq "gate"} {
            dict set element w $::W([dict get $element group])
            dict set element l $::L([dict get $element group])
        }
        lappend result $element
    }
    return $result
}

proc mirrored {elements} {
    return [mapped [lreverse $elements]]
}

proc kind_at {elements index} {
    if {$index < 0 || $index >= [llength $elements]} {
        return ""
    }
    return [dict get [lindex $elements $index] kind]
}

proc joined {elements first second} {
    if {[kind_at $elements $first] ne "gate" || [kind_at $elements $second] ne "gate"} {
        return 0
    }
    set a [lindex $elements $first]
    set b [lindex $elements $second]
    return [expr {[dict get $a net] eq [dict get $b net] && [dict get $a side] eq [dict get $b side]}]
}

# Overhang of a lone gate's contact pad past the gate
proc pad_overhang {elements index} {
    if {[joined $elements [expr {$index - 2}] $index] || [joined $elements $index [expr {$index + 2}]]} {
        return 0
    }
    set length [dict get [lindex $elements $index] l]
    return [expr {5 * int(ceil(max(0, $::pad_width - $length) / 10.0))}]
}

proc region_length {elements index} {
    set left  [expr {[kind_at $elements [expr {$index - 1}]] eq "gate"}]
    set right [expr {[kind_at $elements [expr {$index + 1}]] eq "gate"}]
    if {!($left && $right)} {
        return [expr {$::contact_to_gate + $::contact + $::diff_enclosure}]
    }
    set a [lindex $elements [expr {$index - 1}]]
    set b [lindex $elements [expr {$index + 1}]]
    set length [expr {$::contact + 2 * $::contact_to_gate}]
    if {[dict get $a w] != [dict get $b w]} {
        set length [expr {max($length, $::tall_part + $::poly_to_diff)}]
    }
    if {[dict get $a side] eq [dict get $b side] && ![joined $elements [expr {$index - 1}] [expr {$index + 1}]]} {
        set length [expr {max($length, $::poly_space \
            + [pad_overhang $elements [expr {$index - 1}]] + [pad_overhang $elements [expr {$index + 1}]])}]
    }
    return $length
}

proc place_row {elements island_gap {contact_nets {}}} {
    set count [llength $elements]

    # Positions along x
    set x 0
    set placed {}
    for {set i 0} {$i < $count} {incr i} {
        set element [lindex $elements $i]
        switch [dict get $element kind] {
            break {
                dict set element left $x
                set x [expr {$x + $island_gap}]
                dict set element right $x
            }
            gate {
                dict set element left $x
                set x [expr {$x + [dict get $element l]}]
                dict set element right $x
            }
            region {
                dict set element left $x
                set x [expr {$x + [region_length $elements $i]}]
                dict set element right $x
            }
        }
        lappend placed $element
    }
    set middle [lindex $placed [expr {$count / 2}]]
    set shift [expr {-[snap [expr {([dict get $middle left] + [dict get $middle right]) / 2.0}]]}]

    # Contact columns and diffusion pieces
    set pieces  {}
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        set element [lindex $placed $i]
        set kind [dict get $element kind]
        if {$kind eq "break"} {
            continue
        }
        set left  [expr {[dict get $element left] + $shift}]
        set right [expr {[dict get $element right] + $shift}]
        dict set element left  $left
        dict set element right $right
        if {$kind eq "gate"} {
            lappend pieces [list $left $right [dict get $element w]]
            lset placed $i $element
            continue
        }
        set before [expr {[kind_at $elements [expr {$i - 1}]] eq "gate" ? [dict get [lindex $elements [expr {$i - 1}]] w] : 0}]
        set after  [expr {[kind_at $elements [expr {$i + 1}]] eq "gate" ? [dict get [lindex $elements [expr {$i + 1}]] w] : 0}]
        if {$before == 0 || $after == 0} {
            set height [expr {max($before, $after)}]
            set column [expr {$before > 0 ? $left + $::contact_to_gate : $right - $::contact_to_gate - $::contact}]
            lappend pieces [list $left $right $height]
        } elseif {$before == $after} {
            set height $before
            set column [snap [expr {$left + ($right - $left - $::contact) / 2.0}]]
            lappend pieces [list $left $right $height]
        } else {
            set height [expr {max($before, $after)}]
            lappend pieces [list $left $right [expr {min($before, $after)}]]
            if {$before > $after} {
                set column [expr {$left + $::contact_to_gate}]
                lappend pieces [list $left [expr {$left + $::tall_part}] $height]
            } else {
                set column [expr {$right - $::contact_to_gate - $::contact}]
                lappend pieces [list [expr {$right - $::tall_part}] $right $height]
            }
        }
        dict set element column $column
        dict set element height $height
        lappend columns [list $column $height]
        lset placed $i $element
    }

    # Bars and their contact columns
    set bars {}
    for {set i 0} {$i < $count} {incr i} {
        if {[kind_at $placed $i] ne "gate" || [joined $placed [expr {$i - 2}] $i]} {
            continue
        }
        set last $i
        while {[joined $placed $last [expr {$last + 2}]]} {
            incr last 2
        }
        set first_gate [lindex $placed $i]
        set left  [dict get $first_gate left]
        set right [dict get [lindex $placed $last] right]
        set centre [expr {5 * round(($left + $right) / 10.0)}]
        set best ""
        for {set j [expr {$i - 1}]} {$j <= $last + 1} {incr j 2} {
            set candidate [lindex $placed $j]
            if {[dict get $candidate kind] ne "region" || [dict get $candidate net] ni $contact_nets} {
                continue
            }
            set middle [expr {[dict get $candidate column] + $::half_contact}]
            if {$best eq "" || abs($middle) < abs($best)} {
                set best $middle
            }
        }
        if {$best ne ""} {
            set centre $best
        } elseif {[llength $contact_nets] > 0} {
            set centre [column_centre [lindex $placed [expr {$left < 0 ? $i - 1 : $last + 1}]]]
        }
        lappend bars [dict create net [dict get $first_gate net] side [dict get $first_gate side] \
            group [dict get $first_gate group] first $i last $last left $left right $right centre $centre]
    }

    set row [dict create elements $placed pieces $pieces columns $columns \
        left [dict get [lindex $placed 0] left] right [dict get [lindex $placed end] right]]

    # Contact heights of bars above the row
    set placed_bars {}
    foreach bar $bars {
        if {[dict get $bar side] eq "up"} {
            dict set bar clear [clear_height $row $bar]
        }
        lappend placed_bars $bar
    }
    dict set row bars $placed_bars
    return $row
}

# Diffusion height a bar contact above the row must clear: the diffusion near
# the contact or under the bar, and the contact strips beside it.
proc clear_height {row bar} {
    set centre [dict get $bar centre]
    set reach  [expr {$::half_contact + $::pc_to_diff}]
    set height 0
    foreach piece [dict get $row pieces] {
        lassign $piece left right top
        if {($right > $centre - $reach && $left < $centre + $reach) || \
                ($right > [dict get $bar left] - $::poly_to_diff && $left < [dict get $bar right] + $::poly_to_diff)} {
            set height [expr {max($height, $top)}]
        }
    }
    set reach [expr {$::half_contact + $::li_space}]
    foreach column [dict get $row columns] {
        lassign $column left top
        if {$left + $::contact > $centre - $reach && $left < $centre + $reach} {
            set height [expr {max($height, $top)}]
        }
    }
    return $height
}

proc row_regions {row {net ""}} {
    set result {}
    foreach element [dict get $row elements] {
        if {[dict get $element kind] eq "region" && ($net eq "" || [dict get $element net] eq $net)} {
            lappend result $element
        }
    }
    return $result
}

# The gate bars of a row whose key (net or group) is one of values
proc row_bars {row key values} {
    set result {}
    foreach bar [dict get $row bars] {
        if {[dict get $bar $key] in $values} {
            lappend result $bar
        }
    }
    return $result
}

proc row_height {row} {
    return [max_of [lmap piece [dict get $row pieces] {lindex $piece 2}]]
}

proc column_centre {element} {
    return [expr {[dict get $element column] + $::half_contact}]
}

proc strip_bottom {height} {
    return [expr {[lindex [contact_layout $height] 0] - $::li_enclosure}]
}

proc strip_top {height} {
    lassign [contact_layout $height] first span
    return [expr {$first + $span + $::li_enclosure}]
}

# Gate contact centre of a bar above its row, from the row's bottom
proc bar_level {bar} {
    return [expr {[dict get $bar clear] + $::gate_reach + $::half_contact}]
}

# Tail row: the middle region is TAIL so that SAE reaches its contact there
set start [expr {$count(XTAIL) % 2 == 0 && ($count(XTAIL) / 2) % 2 == 0 ? "TAIL" : "VSS"}]
set elements [list [region $start]]
set net $start
for {set i 0} {$i < $count(XTAIL)} {incr i} {
    set net [expr {$net eq "VSS" ? "TAIL" : "VSS"}]
    lappend elements [gate XTAIL SAE down] [region $net]
}
set tail_row [place_row $elements $diff_space TAIL]

# Input rows
# Two-finger units (S g D g S, TAIL as source) in two rows: XINL on the left
# of the lower row and on the right of the upper one, XINR the other way, so
# that the left-right mirror maps one device onto the other and both
# centroids fall on the centre line midway between the rows. Dummies stand
# at both ends of a row, the lower row taking the odd pair, on their own TAIL
# island where a quarter ends on a drain. Gates take their contacts between
# the rows.
proc input_row {left_group side dummies} {
    set drain_of {XINL DL XINR DR}
    set net_of   {XINL BL XINR BLB}
    set outward [list [region TAIL]]
    set net TAIL
    for {set i 0} {$i < $::count($left_group) / 2} {incr i} {
        set net [expr {$net eq "TAIL" ? [dict get $drain_of $left_group] : "TAIL"}]
        lappend outward [gate $left_group [dict get $net_of $left_group] $side] [region $net]
    }
    if {$dummies > 0 && $net ne "TAIL"} {
        lappend outward [island_break] [region TAIL]
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend outward [gate XDUM VSS $side] [region TAIL]
    }
    return [place_row [concat [lreverse $outward] [mapped [lrange $outward 1 end]]] $::diff_space {DL DR}]
}
set lower_row [input_row XINL up   [expr {($count(XDUM) / 2 + 1) / 2}]]
set upper_row [input_row XINR down [expr {$count(XDUM) / 4}]]

# Latch row: output nfet islands outside, latch nfet islands inside
set half [list [region VSS]]
set net VSS
for {set i 0} {$i < $count(XON)} {incr i} {
    set net [expr {$net eq "VSS" ? "OUT" : "VSS"}]
    lappend half [gate XON XA up] [region $net]
}
lappend half [island_break] [region DL]
set net DL
for {set i 0} {$i < $count(XNL)} {incr i} {
    set net [expr {$net eq "DL" ? "XA" : "DL"}]
    lappend half [gate XNL XB up] [region $net]
}
set n_row [place_row [concat $half [list [island_break]] [mirrored $half]] $diff_space]
set latch_groups  {XNL XNR XPL XPR}
set output_groups {XON XOBN XOP XOBP}

# P row, walked outward from the island break in the middle, where DL and DR
# end their islands. The precharge gates take their contact above the row and
# the others below, so that SAE and the two cross-coupled tracks below do not
# meet.
set outward [list [island_break] [region DL]]
set net DL
foreach {group gate_net side other} {XPDL SAE up DL  XPCL SAE up XA  XPL XB down XA  XOP XA down OUT} {
    if {$net ne "VDD" && $net ne $other} {
        lappend outward [island_break] [region VDD]
        set net VDD
    }
    for {set i 0} {$i < $count($group)} {incr i} {
        set net [expr {$net eq "VDD" ? $other : "VDD"}]
        lappend outward [gate $group $gate_net $side] [region $net]
    }
}
set p_row [place_row [concat [lreverse $outward] [mapped [lrange $outward 1 end]]] $diff_space]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc li_column {left from to} {
    rect li $left $from [expr {$left + $::contact}] $to
}

proc via_at {x y} {
    rect via1 [expr {$x - $::half_via}] [expr {$y - $::half_via}] [expr {$x + $::half_via}] [expr {$y + $::half_via}]
}

proc mcon_at {x y} {
    square mcon [expr {$x - $::half_contact}] [expr {$y - $::half_contact}]
}

# Horizontal met1 track centred at y over the given x centres of contacts
proc track {y centres {vias {}}} {
    set reach_contact [expr {$::half_contact + $::mcon_enclosure_far}]
    set reach_via     [expr {$::half_via + $::via_enclosure_far}]
    set left  [min_of [concat [lmap x $centres {expr {$x - $reach_contact}}] [lmap x $vias {expr {$x - $reach_via}}]]]
    set right [max_of [concat [lmap x $centres {expr {$x + $reach_contact}}] [lmap x $vias {expr {$x + $reach_via}}]]]
    rect m1 $left [expr {$y - $::track / 2}] $right [expr {$y + $::track / 2}]
    foreach x $centres {
        mcon_at $x $y
    }
    foreach x $vias {
        via_at $x $y
    }
}

# Vertical met2 column between two via centres
proc column {x from to} {
    set reach [expr {$::half_via + $::via_enclosure_far}]
    rect m2 [expr {$x - $::half_via}] [expr {min($from, $to) - $reach}] \
        [expr {$x + $::half_via}] [expr {max($from, $to) + $reach}]
}

proc draw_row {row y0 diffusion diffusion_contact} {
    set elements [dict get $row elements]
    foreach piece [dict get $row pieces] {
        lassign $piece left right height
        rect $diffusion $left $y0 $right [expr {$y0 + $height}]
    }

    # Contact levels of the bars
    set bars {}
    foreach bar [dict get $row bars] {
        if {[dict get $bar side] eq "up"} {
            set bottom [expr {$y0 + [dict get $bar clear] + $::gate_reach}]
        } else {
            set bottom [expr {$y0 - $::gate_reach - $::contact}]
        }
        dict set bar bottom $bottom
        dict set bar y [expr {$bottom + $::half_contact}]
        lappend bars $bar
    }
    dict set row bars $bars

    # Gates, bars and gate contacts
    foreach bar $bars {
        set bottom [dict get $bar bottom]
        set pad_bottom [expr {$bottom - $::pc_enclosure_far}]
        set pad_top    [expr {$bottom + $::contact + $::pc_enclosure_far}]
        for {set i [dict get $bar first]} {$i <= [dict get $bar last]} {incr i 2} {
            set element [lindex $elements $i]
            if {[dict get $bar side] eq "up"} {
                rect poly [dict get $element left] [expr {$y0 - $::poly_endcap}] [dict get $element right] $pad_top
            } else {
                rect poly [dict get $element left] $pad_bottom [dict get $element right] \
                    [expr {$y0 + [dict get $element w] + $::poly_endcap}]
            }
        }
        set centre [dict get $bar centre]
        set half_pad [expr {$::pad_width / 2}]
        rect poly [expr {min([dict get $bar left], $centre - $half_pad)}] $pad_bottom \
            [expr {max([dict get $bar right], $centre + $half_pad)}] $pad_top
        set left [expr {$centre - $::half_contact}]
        square pc $left $bottom
        rect li $left $pad_bottom [expr {$left + $::contact}] $pad_top
    }

    # Diffusion contacts and their strips
    set placed {}
    foreach element $elements {
        if {[dict get $element kind] eq "region"} {
            lassign [contact_layout [dict get $element height]] first span
            set first [expr {$y0 + $first}]
            for {set k 0} {$k < ($span + $::contact) / (2 * $::contact)} {incr k} {
                square $diffusion_contact [dict get $element column] [expr {$first + 2 * $k * $::contact}]
            }
            dict set element bottom [expr {$first - $::li_enclosure}]
            dict set element top    [expr {$first + $span + $::li_enclosure}]
            dict set element lowest  [expr {$first + $::half_contact}]
            dict set element highest [expr {$first + $span - $::half_contact}]
            li_column [dict get $element column] [dict get $element bottom] [dict get $element top]
        }
        lappend placed $element
    }
    dict set row elements $placed
    return $row
}

# Tap ring around the box, contacted all round and covered in li
proc ring {tap tap_contact left bottom right top} {
    set width $::ring_width
    set outer_left   [expr {$left - $width}]
    set outer_bottom [expr {$bottom - $width}]
    set outer_right  [expr {$right + $width}]
    set outer_top    [expr {$top + $width}]
    foreach {l b r t} [list \
            $outer_left $outer_bottom $outer_right $bottom \
            $outer_left $top $outer_right $outer_top \
            $outer_left $bottom $left $top \
            $right $bottom $outer_right $top] {
        rect $tap $l $b $r $t
        rect li $l $b $r $t
    }
    set margin [expr {($width - $::contact) / 2}]
    set pitch  [expr {2 * $::contact}]
    foreach {from to fixed horizontal} [list \
            $outer_left $outer_right $outer_bottom 1 \
            $outer_left $outer_right $top 1 \
            $bottom $top $outer_left 0 \
            $bottom $top $right 0] {
        set length [expr {$to - $from - 2 * $::tap_enclosure}]
        set contacts [expr {($length + $::contact) / $pitch}]
        set start [expr {$from + [snap [expr {($to - $from - ($contacts * $pitch - $::contact)) / 2.0}]]}]
        for {set k 0} {$k < $contacts} {incr k} {
            set along [expr {$start + $k * $pitch}]
            if {$horizontal} {
                square $tap_contact $along [expr {$fixed + $margin}]
            } else {
                square $tap_contact [expr {$fixed + $margin}] $along
            }
        }
    }
}

# Rail of met1 over a ring side, with mcons along the ring
proc rail {left right bottom ring_left ring_right} {
    rect m1 $left $bottom $right [expr {$bottom + $::ring_width}]
    set y [expr {$bottom + $::ring_width / 2}]
    set length [expr {$ring_right - $ring_left}]
    set contacts [expr {($length - 2 * $::mcon_enclosure_far - $::contact) / $::mcon_pitch + 1}]
    set start [expr {$ring_left + [snap [expr {($length - ($contacts - 1) * $::mcon_pitch) / 2.0}]]}]
    for {set k 0} {$k < $contacts} {incr k} {
        mcon_at [expr {$start + $k * $::mcon_pitch}] $y
    }
}

proc port_label {text layer x y index} {
    place_box $x $y $x $y
    label $text c $layer
    port make $index
}

proc net_label {text layer x y} {
    place_box $x $y $x $y
    label $text c $layer
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# From the bottom: VSS rail on the p-tap ring, tail row, TAIL strap, lower
# input row, BL and BLB, upper input row, latch row, the XA and XB gate
# tracks, the ring sides between the wells, the p row's gate tracks, the p
# row, VDD rail. The lower row's diffusion bottom is y = 0; met2 columns
# carry SAE (x = 0), DL and DR, XA and XB, the latch gates, OUT and OUTB
# between the levels.
#
# Every shape of a left net is the mirror image of its right partner's but
# for three crossovers, BL with BLB, DL with DR and XA with XB. In each, the
# two nets leave their own side on met2 columns that are mirror images and
# cross the centre line on met1 jumpers of one length, one track apart.

# Met2 columns at the centre line: SAE on it, the crossover columns beside
set cross_near $column_pitch
set cross_far  [expr {2 * $column_pitch}]
set drain_min  [expr {3 * $column_pitch}]

# Lower row straps: DL and DR on the top contacts
set lower_drains [concat [row_regions $lower_row DL] [row_regions $lower_row DR]]
set lower_strap  [min_of [lmap element $lower_drains {highest_contact [dict get $element height]}]]
set drain_bottom [min_of [lmap element $lower_drains {strip_bottom [dict get $element height]}]]

# TAIL strap under the lower row: li joining every TAIL strip, met1 above
set tail_strap_top    [expr {min($drain_bottom - $li_space, $lower_strap - $track / 2 - $m1_space - $mcon_enclosure)}]
set tail_strap_y      [expr {$tail_strap_top - $half_contact}]
set tail_strap_bottom [expr {$tail_strap_top - $contact}]

# Tail row, its VSS strips clear of the strap
lassign [contact_layout $W(XTAIL)] first span
set tail_top [min_of [list [expr {-2 * $poly_endcap - $poly_space}] [expr {-$diff_space}] \
    [expr {$tail_strap_bottom - $li_space - ($first + $span + $li_enclosure - $W(XTAIL))}]]]
set tail_y [expr {$tail_top - $W(XTAIL)}]

# VSS ring side under the tail row
set tail_pc_bottom  [expr {$tail_y - $gate_reach - $contact}]
set sae_tail_y      [expr {$tail_pc_bottom + $half_contact}]
set ring_bottom_top [min_of [list [expr {$tail_pc_bottom - $li_enclosure - $li_space}] \
    [expr {$sae_tail_y - $half_via - $via_enclosure_far - $m1_space}]]]

# Gate tracks between the input rows, the BL and BLB jumpers between them
set lower_gate_y [max_of [lmap bar [dict get $lower_row bars] {bar_level $bar}]]
set bl_jog_y     [expr {$lower_gate_y + $track_pitch}]
set blb_jog_y    [expr {$lower_gate_y + 2 * $track_pitch}]
set upper_gate_y [expr {$lower_gate_y + 3 * $track_pitch}]
set upper_y      [expr {$upper_gate_y + $gate_reach + $half_contact}]

# Upper row straps on the bottom contacts, the DL and DR jumpers above them
set upper_drains [concat [row_regions $upper_row DL] [row_regions $upper_row DR]]
set upper_tails  [row_regions $upper_row TAIL]
set upper_strap  [expr {$upper_y + [max_of [lmap element $upper_drains {lowest_contact [dict get $element height]}]]}]
set dl_jog_y     [expr {$upper_strap + $track_pitch}]
set dr_jog_y     [expr {$upper_strap + 2 * $track_pitch}]
set input_li_top [expr {$upper_y \
    + [max_of [lmap element [row_regions $upper_row] {strip_top [dict get $element height]}]]}]
set input_poly_top [expr {$upper_y + [row_height $upper_row] + $poly_endcap}]

# Strip joining an upper row TAIL region to a lower row one under it, as
# {left right}, or none where it would meet a dummy gate's li
proc tail_strip {element below} {
    if {[dict get $below left] >= [dict get $element right] \
            || [dict get $below right] <= [dict get $element left]} {
        return {}
    }
    set left  [expr {min([dict get $element column], [dict get $below column])}]
    set right [expr {max([dict get $element column], [dict get $below column]) + $::contact}]
    foreach bar $::dummy_bars {
        set centre [dict get $bar centre]
        if {($centre < 0 && $left < $centre + $::half_contact + $::li_space) || \
                ($centre > 0 && $right > $centre - $::half_contact - $::li_space)} {
            return {}
        }
    }
    return [list $left $right]
}

# Upper row TAIL regions cut off from the lower row by a dummy gate's li get
# a strap on the top contacts, raised clear of the jumpers
set dummy_bars [concat [row_bars $lower_row net VSS] [row_bars $upper_row net VSS]]
set tail_cut_off 0
foreach element $upper_tails {
    if {[llength [concat {*}[lmap below [row_regions $lower_row TAIL] {tail_strip $element $below}]]] == 0} {
        set tail_cut_off 1
    }
}
if {$tail_cut_off} {
    set upper_tail_y [expr {max($dr_jog_y + $track_pitch,
        $upper_y + [min_of [lmap element $upper_tails {highest_contact [dict get $element height]}]])}]
    set input_li_top [expr {max($input_li_top, $upper_tail_y + $half_contact)}]
}

# Ring boxes (inner edges)
set n_half [max_of [lmap row [list $tail_row $lower_row $upper_row $n_row] \
    {expr {max(-[dict get $row left], [dict get $row right])}}]]
set n_ring_half [expr {$n_half + $diff_space}]
set p_ring_half [expr {max(-[dict get $p_row left], [dict get $p_row right]) + $diff_space}]
set nwell_half  [expr {$p_ring_half + $ring_width + $nwell_enclosure}]

# Latch row levels: XA, XB, OUT and OUTB below it, DL and DR straps inside
set level_a [max_of [list [expr {$dr_jog_y + $track_pitch}] \
    [expr {$input_li_top + $li_space + $half_contact}]]]
if {$tail_cut_off} {
    set level_a [expr {max($level_a, $upper_tail_y + $track_pitch)}]
}
set latch_heights [lmap element [concat [row_regions $n_row DL] [row_regions $n_row DR]] {dict get $element height}]
set n_strap_offset [min_of [lmap height $latch_heights {highest_contact $height}]]

# Distances from x = 0 of a net's contact columns on one side
proc distances {row net sign} {
    set result {}
    foreach element [row_regions $row $net] {
        if {$sign * [column_centre $element] > 0} {
            lappend result [expr {abs([column_centre $element])}]
        }
    }
    return $result
}

# Latch columns next to SAE, inside the OUT straps, and the latch gate
# columns beside them. Near the centre they keep the XA and XB crossover
# short. The foot of a latch column must clear the top of the crossover
# column beside SAE: it moves out past that column where the OUT strap leaves
# room, and the XA level rises where not.
set reach [expr {$half_via + $via_enclosure_far}]
foreach {sign latch output} {-1 XA OUT 1 XB OUTB} {
    set output_inner [expr {[min_of [distances $n_row $output $sign]] - $half_contact - $mcon_enclosure_far}]
    set latch_limit [expr {$output_inner - $m1_space - $reach}]
    set latch_distance [expr {$half_via + $m1_space + $reach}]
    if {$latch_limit < $latch_distance} {
        fail "no met2 column for $latch between SAE and $output"
    }
    if {abs($latch_distance - $cross_near) < $column_pitch && $level_a - $dr_jog_y < 2 * $reach + $m2_space} {
        if {$cross_near + $column_pitch <= $latch_limit} {
            set latch_distance [expr {$cross_near + $column_pitch}]
        } else {
            set level_a [expr {$dr_jog_y + 2 * $reach + $m2_space}]
        }
    }
    set latch_x($sign) [expr {$sign * $latch_distance}]
    set gate_x($sign)  [expr {$latch_x($sign) + $sign * $column_pitch}]
}

# Output and drain columns and output nfet straps, per side
set n_y_floor -1000000
foreach {sign drain latch output supply} {-1 DL XA OUT XON 1 DR XB OUTB XOBN} {
    # Output column outside every OUT drain, the drain column and the latch
    # gate column
    set output_distance [max_of [concat [distances $n_row $output $sign] [distances $p_row $output $sign] \
        [expr {$drain_min + $column_pitch}] [expr {abs($gate_x($sign)) + $column_pitch}]]]
    set out_x($sign) [expr {$sign * $output_distance}]

    # The outer VSS region of the output nfets reaches the ring side in li.
    # Inner ones, cut off by OUT strips, get a met1 strap to the ring side
    # over the OUT strap below the row, so the row rises to clear it; the
    # strap takes a contact row clear of the DL strap where there is one.
    set vss [lsort -integer -decreasing [distances $n_row VSS $sign]]
    set vss_outer($sign)  [lindex $vss 0]
    set vss_inner($sign)  [lrange $vss 1 end]
    set vss_offset($sign) [highest_contact $W($supply)]
    foreach y [contact_centres $W($supply)] {
        if {abs($n_strap_offset - $y) >= $track_pitch} {
            set vss_offset($sign) $y
        }
    }
    set limit [expr {$output_distance - $column_pitch}]
    if {[llength $vss_inner($sign)] > 0} {
        set n_y_floor [expr {max($n_y_floor, $level_a + $track_pitch - $vss_offset($sign))}]
        if {abs($n_strap_offset - $vss_offset($sign)) < $track_pitch} {
            set limit [expr {min($limit, [min_of $vss_inner($sign)] - $half_contact - $mcon_enclosure_far \
                - $m1_space - $half_via - $via_enclosure_far)}]
        }
    }

    # Drain column near the middle of its strap; it goes on up to the p row
    set drains [distances $n_row $drain $sign]
    set start [snap [expr {([min_of $drains] + [max_of $drains]) / 2.0}]]
    set found ""
    for {set offset 0} {$offset < 10000 && $found eq ""} {incr offset 5} {
        foreach d [list [expr {$start + $offset}] [expr {$start - $offset}]] {
            if {$found eq "" && $d >= $drain_min && $d <= $limit \
                    && abs($d - abs($latch_x($sign))) >= $column_pitch \
                    && abs($d - abs($gate_x($sign))) >= $column_pitch} {
                set found $d
            }
        }
    }
    if {$found eq ""} {
        fail "no met2 column for $drain clear of $latch, its gate and $output"
    }
    set drain_x($sign) [expr {$sign * $found}]
}

set n_y [max_of [list \
    [expr {$input_li_top + $li_space - [min_of [lmap element [row_regions $n_row] {strip_bottom [dict get $element height]}]]}] \
    [expr {$level_a + $track + $m1_space - $n_strap_offset}] \
    [expr {$input_poly_top + $poly_space + $poly_endcap}] $n_y_floor]]
set n_strap [expr {$n_y + $n_strap_offset}]

# Gate tracks over the latch row: latch gates, then output gates
set n_latch_y  [max_of [lmap bar [row_bars $n_row group $latch_groups] {expr {$n_y + [bar_level $bar]}}]]
set n_output_y [max_of [concat [expr {$n_latch_y + $track_pitch}] \
    [lmap bar [row_bars $n_row group $output_groups] {expr {$n_y + [bar_level $bar]}}]]]
set n_pc_top   [max_of [lmap bar [dict get $n_row bars] {expr {$n_y + [bar_level $bar] + $half_contact}}]]

# Ring sides between the wells
set ring_n_bottom [max_of [list [expr {$n_output_y + $half_contact + $li_space}] \
    [expr {$n_pc_top + $li_enclosure + $li_space}] \
    [expr {$n_y + [row_height $n_row] + $diff_space}] \
    [expr {$n_pc_top + $pc_to_diff}]]]
set nwell_bottom  [expr {$ring_n_bottom + $ring_width + $ptap_to_nwell}]
set ring_p_bottom [expr {$nwell_bottom + $nwell_enclosure}]
set ring_p_top    [expr {$ring_p_bottom + $ring_width}]

# Gate tracks under the p row: output gates, then latch gates
set p_output_y [max_of [list [expr {$ring_p_top + $li_space + $half_contact}] \
    [expr {$n_output_y + 3 * $track_pitch}]]]
set p_latch_y  [expr {$p_output_y + $track_pitch}]
set p_y        [expr {$p_latch_y + $half_contact + $gate_reach}]

# XA and XB crossover: jumpers between the gate tracks to the gate columns
set xa_jog_y [expr {$n_output_y + $track_pitch}]
set xb_jog_y [expr {$p_output_y - $track_pitch}]

# VDD ring side over the p row
set p_top     [expr {$p_y + [row_height $p_row]}]
set sae_bars  [row_bars $p_row net SAE]
set sae_top_y [max_of [lmap bar $sae_bars {expr {$p_y + [bar_level $bar]}}]]
set ring_top_bottom [max_of [list [expr {$p_top + $diff_space}] \
    [expr {$sae_top_y + $half_contact + $li_enclosure + $li_space}] \
    [expr {$sae_top_y + $half_via + $via_enclosure_far + $m1_space}]]]

# Cell extent
set cell_half   [expr {max($n_ring_half + $ring_width + $implant, $nwell_half)}]
set cell_left   [expr {-$cell_half}]
set cell_right  $cell_half
set cell_bottom [expr {$ring_bottom_top - $ring_width - $implant}]
set cell_top    [expr {$ring_top_bottom + $ring_width + $nwell_enclosure}]

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

# The kit's SRAM macros hold a cell of this name on Magic's search path, so
# the path is emptied first and the cell is always drawn afresh.
path search ""
load $cell
place_box -100000 -100000 100000 100000
erase *
erase labels

# Rows
set tail_row  [draw_row $tail_row  $tail_y  ndiff ndc]
set lower_row [draw_row $lower_row 0        ndiff ndc]
set upper_row [draw_row $upper_row $upper_y ndiff ndc]
set n_row     [draw_row $n_row     $n_y     ndiff ndc]
set p_row     [draw_row $p_row     $p_y     pdiff pdc]

# Wells and rings
rect nwell [expr {-$nwell_half}] [expr {$ring_p_bottom - $nwell_enclosure}] $nwell_half $cell_top
ring psd psc [expr {-$n_ring_half}] $ring_bottom_top $n_ring_half $ring_n_bottom
ring nsd nsc [expr {-$p_ring_half}] $ring_p_top $p_ring_half $ring_top_bottom
rail $cell_left $cell_right [expr {$ring_bottom_top - $ring_width}] \
    [expr {-$n_ring_half - $ring_width}] [expr {$n_ring_half + $ring_width}]
rail $cell_left $cell_right $ring_top_bottom \
    [expr {-$p_ring_half - $ring_width}] [expr {$p_ring_half + $ring_width}]

# Tail row: VSS down to the ring, TAIL up to the strap
foreach element [row_regions $tail_row] {
    if {[dict get $element net] eq "VSS"} {
        li_column [dict get $element column] $ring_bottom_top [dict get $element top]
    } else {
        li_column [dict get $element column] [dict get $element bottom] $tail_strap_top
    }
}
foreach bar [dict get $tail_row bars] {
    set x [dict get $bar centre]
    mcon_at $x $sae_tail_y
    rect m1 [expr {min($x, 0) - $half_via}] [expr {$sae_tail_y - $half_via - $via_enclosure_far}] \
        [expr {max($x, 0) + $half_via}] [expr {$sae_tail_y + $half_via + $via_enclosure_far}]
    via_at 0 $sae_tail_y
}

# TAIL strap, its contacts placed outward from the centre line
set tail_regions [concat [row_regions $lower_row TAIL] [row_regions $tail_row TAIL]]
set tail_reach   [max_of [lmap element $tail_regions {expr {abs([column_centre $element])}}]]
foreach element [row_regions $lower_row TAIL] {
    li_column [dict get $element column] $tail_strap_bottom [dict get $element top]
}
rect li [expr {-$tail_reach - $half_contact}] $tail_strap_bottom \
    [expr {$tail_reach + $half_contact}] $tail_strap_top
set strap_contacts {}
foreach x [lsort -integer -unique [lmap element $tail_regions {expr {abs([column_centre $element])}}]] {
    set last [expr {[llength $strap_contacts] > 0 ? [lindex $strap_contacts end] : -$x}]
    if {$x == 0 || $x - $last >= $mcon_pitch} {
        lappend strap_contacts $x
    }
}
track $tail_strap_y [lsort -integer -unique [concat $strap_contacts [lmap x $strap_contacts {expr {-$x}}]]]

# Dummy gates to the ring sides
set dummy_bars [concat [row_bars $lower_row net VSS] [row_bars $upper_row net VSS]]
foreach bar $dummy_bars {
    set x [dict get $bar centre]
    set bottom [expr {[dict get $bar bottom] - $pc_enclosure_far}]
    set top    [expr {[dict get $bar bottom] + $contact + $pc_enclosure_far}]
    if {$x < 0} {
        rect li [expr {-$n_ring_half}] $bottom [expr {$x + $half_contact}] $top
    } else {
        rect li [expr {$x - $half_contact}] $bottom $n_ring_half $top
    }
}

# Upper row TAIL: strips down to the lower row's TAIL strips, and the strap
# where a region is cut off
foreach element [row_regions $upper_row TAIL] {
    foreach below [row_regions $lower_row TAIL] {
        set strip [tail_strip $element $below]
        if {[llength $strip] > 0} {
            rect li [lindex $strip 0] [dict get $below top] [lindex $strip 1] [dict get $element bottom]
        }
    }
    if {$tail_cut_off && $upper_tail_y + $half_contact > [dict get $element top]} {
        li_column [dict get $element column] [dict get $element top] [expr {$upper_tail_y + $half_contact}]
    }
}
if {$tail_cut_off} {
    track $upper_tail_y [lmap element [row_regions $upper_row TAIL] {column_centre $element}]
}

# DL and DR: lower row straps to the drain columns, upper row straps across
foreach sign {-1 1} {
    set lower_net [expr {$sign < 0 ? "DL" : "DR"}]
    set upper_net [expr {$sign < 0 ? "DR" : "DL"}]
    set near      [expr {$sign * $cross_near}]

    track $lower_strap [lmap element [row_regions $lower_row $lower_net] {column_centre $element}] \
        [list $drain_x($sign)]
    column $drain_x($sign) $lower_strap $n_strap

    track $upper_strap [lmap element [row_regions $upper_row $upper_net] {column_centre $element}] [list $near]
    column $near $upper_strap $dr_jog_y
}
track $dl_jog_y {} [list $cross_near $drain_x(-1)]
track $dr_jog_y {} [list [expr {-$cross_near}] $drain_x(1)]

# BL and BLB: lower row gates to the ports, upper row gates across
foreach sign {-1 1} {
    set lower_net [expr {$sign < 0 ? "BL" : "BLB"}]
    set upper_net [expr {$sign < 0 ? "BLB" : "BL"}]
    set near      [expr {$sign * $cross_near}]
    set far       [expr {$sign * $cross_far}]

    set centres {}
    foreach bar [row_bars $lower_row net $lower_net] {
        set x [dict get $bar centre]
        li_column [expr {$x - $half_contact}] [dict get $bar bottom] [expr {$lower_gate_y + $half_contact}]
        lappend centres $x
    }
    track $lower_gate_y $centres [list $near]
    rect m1 [expr {$sign * $cell_half}] [expr {$lower_gate_y - $track / 2}] \
        $near [expr {$lower_gate_y + $track / 2}]
    column $near $lower_gate_y $blb_jog_y

    track $upper_gate_y [lmap bar [row_bars $upper_row net $upper_net] {dict get $bar centre}] [list $far]
    column $far $bl_jog_y $upper_gate_y
}
track $bl_jog_y  {} [list [expr {-$cross_near}] $cross_far]
track $blb_jog_y {} [list $cross_near [expr {-$cross_far}]]

# Latch row straps: DL and DR inside, XA, XB, OUT and OUTB below
foreach sign {-1 1} {
    set drain  [expr {$sign < 0 ? "DL" : "DR"}]
    set latch  [expr {$sign < 0 ? "XA" : "XB"}]
    set output [expr {$sign < 0 ? "OUT" : "OUTB"}]

    set centres [lmap element [row_regions $n_row $drain] {column_centre $element}]
    track $n_strap $centres [list $drain_x($sign)]

    set centres {}
    foreach element [row_regions $n_row $latch] {
        li_column [dict get $element column] [expr {$level_a - $half_contact}] [dict get $element top]
        lappend centres [column_centre $element]
    }
    track $level_a $centres [list $latch_x($sign)]

    set centres {}
    foreach element [row_regions $n_row $output] {
        li_column [dict get $element column] [expr {$level_a - $half_contact}] [dict get $element top]
        lappend centres [column_centre $element]
    }
    track $level_a $centres [list $out_x($sign)]

    foreach element [row_regions $n_row VSS] {
        if {[column_centre $element] == $sign * $vss_outer($sign)} {
            set y [dict get $element lowest]
            rect li [expr {$sign * $n_ring_half}] [expr {$y - $half_contact}] \
                [expr {$sign * ($vss_outer($sign) - $half_contact)}] [expr {$y + $half_contact}]
        }
    }
    if {[llength $vss_inner($sign)] > 0} {
        track [expr {$n_y + $vss_offset($sign)}] [concat [expr {$sign * ($n_ring_half + $ring_width / 2)}] \
            [lmap d $vss_inner($sign) {expr {$sign * $d}}]]
    }
}

# Gate tracks: latch gates to the gate columns, output gates to the latch
# columns, one level each per row
foreach {row latch_y output_y} [list $n_row $n_latch_y $n_output_y $p_row $p_latch_y $p_output_y] {
    foreach sign {-1 1} {
        foreach {groups y x} [list $latch_groups  $latch_y  $gate_x($sign) \
                                   $output_groups $output_y $latch_x($sign)] {
            set centres {}
            foreach bar [row_bars $row group $groups] {
                set centre [dict get $bar centre]
                if {$sign * $centre < 0} {
                    continue
                }
                set pc [dict get $bar y]
                li_column [expr {$centre - $half_contact}] [expr {min($pc, $y) - $half_contact}] \
                    [expr {max($pc, $y) + $half_contact}]
                lappend centres $centre
            }
            track $y $centres [list $x]
        }
    }
}

# XA and XB crossover
track $xa_jog_y {} [list $latch_x(-1) $gate_x(1)]
track $xb_jog_y {} [list $latch_x(1) $gate_x(-1)]

# P row strips: VDD to the top ring, or to the lower one under an SAE
# contact; drains to tracks on their top contacts
set sae_centres [lmap bar $sae_bars {dict get $bar centre}]
foreach element [row_regions $p_row VDD] {
    set x [dict get $element column]
    set nearest [min_of [lmap centre $sae_centres {expr {abs([column_centre $element] - $centre)}}]]
    if {$nearest < $contact + $li_space} {
        li_column $x $ring_p_top [dict get $element top]
    } else {
        li_column $x [dict get $element bottom] $ring_top_bottom
    }
}
foreach {net x} [list XA $latch_x(-1) XB $latch_x(1) OUT $out_x(-1) OUTB $out_x(1)] {
    set regions [row_regions $p_row $net]
    set top_of($net) [min_of [lmap element $regions {dict get $element highest}]]
    foreach element $regions {
        li_column [dict get $element column] [expr {$top_of($net) - $half_contact}] [dict get $element top]
    }
    track $top_of($net) [lmap element $regions {column_centre $element}] [list $x]
}

# Precharge gate contacts, joined over the centre line
track $sae_top_y $sae_centres [list 0]

# DL and DR: the drain columns on up to a strap on the lowest precharge
# drain contact clear of the XA and XB tracks, which pass over it
foreach {sign net latch} {-1 DL XA 1 DR XB} {
    set element [lindex [row_regions $p_row $net] 0]
    set levels {}
    foreach y [contact_centres [dict get $element height]] {
        if {abs($p_y + $y - $top_of($latch)) >= $track_pitch} {
            lappend levels [expr {$p_y + $y}]
        }
    }
    if {[llength $levels] == 0} {
        fail "no contact of the $net precharge drain clear of the $latch track"
    }
    set y [lindex $levels 0]
    track $y [list [column_centre $element]] [list $drain_x($sign)]
    column $drain_x($sign) $n_strap $y
}

# Met2 columns
column 0 $sae_tail_y $sae_top_y
rect m2 [expr {-$half_via}] $cell_bottom $half_via $sae_tail_y
foreach {net x} [list XA $latch_x(-1) XB $latch_x(1)] {
    column $x $level_a $top_of($net)
}
foreach sign {-1 1} {
    column $gate_x($sign) $n_latch_y $p_latch_y
}
foreach x [list $out_x(-1) $out_x(1)] {
    rect m2 [expr {$x - $half_via}] [expr {$level_a - $half_via - $via_enclosure_far}] \
        [expr {$x + $half_via}] $cell_top
}

# Labels at mirrored points or on the centre line. Those on the rails and
# the TAIL strap stand off the middle, where a contact may sit.
set edge   60
set beside [expr {$half_contact + 25}]
port_label BL   m1 [expr {$cell_left + $edge}]  $lower_gate_y 1
port_label BLB  m1 [expr {$cell_right - $edge}] $lower_gate_y 2
port_label SAE  m2 0 [expr {$cell_bottom + $edge}] 3
port_label OUT  m2 $out_x(-1) [expr {$cell_top - $edge}] 4
port_label OUTB m2 $out_x(1)  [expr {$cell_top - $edge}] 5
port_label VDD  m1 0 [expr {$ring_top_bottom + $ring_width / 2 + $beside}] 6
port_label VSS  m1 0 [expr {$ring_bottom_top - $ring_width / 2 - $beside}] 7
set middle [snap [expr {($level_a + $n_latch_y) / 2.0}]]
net_label XA   m2 $latch_x(-1) $middle
net_label XB   m2 $latch_x(1)  $middle
net_label DL   m2 $drain_x(-1) $upper_gate_y
net_label DR   m2 $drain_x(1)  $upper_gate_y
net_label TAIL m1 0 [expr {$tail_strap_y + $beside}]

# -----------------------------------------------------------------------------
# Checks and output
# -----------------------------------------------------------------------------

write_checked [expr {$cell_right - $cell_left}] [expr {$cell_top - $cell_bottom}]
