# =============================================================================
# sram_array.tcl : bit-cell array with its precharge row
# =============================================================================
# LAYOUT_CELL names the array; rows, columns and precharge sizes come from
# its netlist.

if {![info exists ::env(LAYOUT_CELL)]} {
    puts stderr "sram_array.tcl: LAYOUT_CELL is not set"
    exit 1
}
set cell $::env(LAYOUT_CELL)
source [file join [file dirname [file normalize [info script]]] common.tcl]

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
# Bits are sram_cell instances xr<row>c<column>; the precharge devices are
# XPBL<c>, XPBLB<c> and XPEQ<c>.

proc read_array {path cell} {
    set bits    {}
    set devices [dict create]
    foreach words [subckt_lines $path $cell] {
        set name [string toupper [lindex $words 0]]
        if {[lindex $words end] eq "sram_cell"} {
            if {![regexp {^XR([0-9]+)C([0-9]+)$} $name -> row column]} {
                fail "bit cell instance $name is not named xr<row>c<column>"
            }
            lappend bits [list $row $column]
        } else {
            dict set devices $name [lrange [device_size $words] 1 end]
        }
    }
    if {[llength $bits] == 0} {
        fail "no sram_cell instance in .subckt $cell"
    }
    set rows    [expr {1 + [tcl::mathfunc::max {*}[lmap bit $bits {lindex $bit 0}]]}]
    set columns [expr {1 + [tcl::mathfunc::max {*}[lmap bit $bits {lindex $bit 1}]]}]
    if {[llength [lsort -unique $bits]] != [llength $bits] || [llength $bits] != $rows * $columns} {
        fail "the bit cells of .subckt $cell do not fill $rows rows x $columns columns once each"
    }
    if {$rows % 2 != 0 || $columns % 2 != 0} {
        fail "$rows rows x $columns columns: mirrored tiling needs even counts"
    }
    return [list $rows $columns $devices]
}

lassign [read_array $netlist_path $cell] rows columns sizes

foreach {group prefix} {precharge XPBL precharge XPBLB equalise XPEQ} {
    for {set c 0} {$c < $columns} {incr c} {
        set device $prefix$c
        if {![dict exists $sizes $device]} {
            fail "$device not found in .subckt $cell of $netlist_path"
        }
        lassign [dict get $sizes $device] model width length
        if {$model ne "sky130_fd_pr__pfet_01v8"} {
            fail "$device: model $model where sky130_fd_pr__pfet_01v8 is drawn"
        }
        if {[info exists W($group)] && ($W($group) != $width || $L($group) != $length)} {
            fail "$device: the $group devices of every column must have one size"
        }
        set W($group) $width
        set L($group) $length
    }
}
if {[dict size $sizes] != 3 * $columns} {
    fail ".subckt $cell holds devices other than the precharge row"
}
foreach group {precharge equalise} {
    check_size $group $W($group) $L($group)
}

# -----------------------------------------------------------------------------
# Design rules (nm)
# -----------------------------------------------------------------------------

set contact          170
set contact_to_gate   55
set diff_enclosure    40
set poly_endcap      130
set pc_to_pdiff      235
set pc_enclosure_far  80
set li_enclosure      80
set diff_space       270
set nwell_enclosure  180
set nwell_space     1270
set tap_height       410
set tap_enclosure    120
set via_size         260
set via_pad_height   330
set rail_height      290

# -----------------------------------------------------------------------------
# Bit cell frame
# -----------------------------------------------------------------------------
# The drawn sram_cell is read from its .mag: its box, the centres of its bit
# lines and the levels of its rails, each from its port label. The bit lines
# are via_size wide, as the bit-cell generator draws them.

load sram_cell
select top cell
lassign [lmap value [box values] {expr {5 * $value}}] cell_left cell_bottom cell_right cell_top
set cell_width  [expr {$cell_right - $cell_left}]
set cell_height [expr {$cell_top - $cell_bottom}]

# findlabel leaves the box one internal unit wide across a point label
proc label_box {name} {
    if {[catch {findlabel $name}]} {
        fail "sram_cell has no label $name"
    }
    lassign [box values] left bottom right top
    if {$right - $left == 1} {
        set right $left
    }
    if {$top - $bottom == 1} {
        set top $bottom
    }
    return [lmap value [list $left $bottom $right $top] {expr {5 * $value}}]
}

foreach name {BL BLB} {
    lassign [label_box $name] left bottom right top
    set line_centre($name) [expr {($left + $right) / 2}]
}
foreach name {WL VDD VSS} {
    lassign [label_box $name] left bottom right top
    set rail($name) [list $bottom $top]
    if {$top - $bottom < 200} {
        fail "label $name of sram_cell does not span its rail"
    }
}

# n-well extent of the bit cell, which mirrored rows join across their gap
select clear
box values [expr {$cell_left / 5}] [expr {$cell_bottom / 5}] [expr {$cell_right / 5}] [expr {$cell_top / 5}]
select area nwell
lassign [lmap value [select bbox] {expr {5 * $value}}] nwell_left - nwell_right nwell_top_cell
select clear
if {$nwell_top_cell != $cell_top} {
    fail "the n-well of sram_cell does not reach its top edge"
}

# -----------------------------------------------------------------------------
# Tiling
# -----------------------------------------------------------------------------
# Columns are mirrored in x and rows in y, alternately. A column's right
# edge (n-well side) abuts its mirror. Its left edge (bit-line contact side)
# keeps the larger of two gaps: 20 nm, which takes the BL diffusions of the
# two columns from 0.25 to 0.27 um apart, and the gap that holds their
# n-wells 1.27 um apart. Between rows, gaps keep the pull-up gate ends (top
# edges) and the word-line contact pads (bottom edges) 0.21 um apart.

set gap_left   [expr {max(20, $nwell_space - 2 * ($nwell_left - $cell_left))}]
set gap_top    110
set gap_bottom 170

proc column_left {c} {
    return [expr {$c * $::cell_width + ($c / 2) * $::gap_left}]
}

proc row_bottom {r} {
    return [expr {$r * $::cell_height + (($r + 1) / 2) * $::gap_top + ($r / 2) * $::gap_bottom}]
}

# Cell-frame x of column c and y of row r in array coordinates
proc ax {c x} {
    if {$c % 2 == 0} {
        return [expr {[column_left $c] + $x - $::cell_left}]
    }
    return [expr {[column_left $c] + $::cell_right - $x}]
}

proc ay {r y} {
    if {$r % 2 == 0} {
        return [expr {[row_bottom $r] + $y - $::cell_bottom}]
    }
    return [expr {[row_bottom $r] + $::cell_top - $y}]
}

set array_left   0
set array_right  [expr {[column_left [expr {$columns - 1}]] + $cell_width}]
set array_bottom 0
set array_top    [expr {[row_bottom [expr {$rows - 1}]] + $cell_height}]

# -----------------------------------------------------------------------------
# Precharge row
# -----------------------------------------------------------------------------
# Above the top row, in one n-well: an n-tap strip under the VDD rail, the
# strip of XPBL and XPBLB (BL | gate | VDD | gate | BLB), a poly bar that
# joins the gates and carries PRE_B, and the strip of XPEQ with its gate in
# the middle. Strip contacts sit under the bit lines, which come down to
# them on via stacks. x is in the bit cell's frame, y from the row's base.

set gap_precharge 100

set bl_x  $line_centre(BL)
set blb_x $line_centre(BLB)
set bl_contact  [expr {$bl_x - $contact / 2}]
set blb_contact [expr {$blb_x - $contact / 2}]
set strip_left  [expr {$bl_contact - $diff_enclosure}]
set strip_right [expr {$blb_contact + $contact + $diff_enclosure}]
set pbl_left    [expr {$bl_contact + $contact + $contact_to_gate}]
set pbl_right   [expr {$pbl_left + $L(precharge)}]
set pblb_right  [expr {$blb_contact - $contact_to_gate}]
set pblb_left   [expr {$pblb_right - $L(precharge)}]
set peq_left    [snap [expr {($bl_x + $blb_x - $L(equalise)) / 2.0}]]
set peq_right   [expr {$peq_left + $L(equalise)}]

set tap_bottom   $nwell_enclosure
set tap_top      [expr {$tap_bottom + $tap_height}]
set tap_contact  [expr {$tap_bottom + $tap_enclosure}]
set vdd_bottom   [expr {$tap_contact + $contact / 2 - $rail_height / 2}]
set strip1_bottom [expr {$tap_top + $diff_space}]
set strip1_top   [expr {$strip1_bottom + $W(precharge)}]
set bar_contact  [expr {$strip1_top + $pc_to_pdiff}]
set bar_bottom   [expr {$bar_contact - $pc_enclosure_far}]
set bar_top      [expr {$bar_contact + $contact + $pc_enclosure_far}]
set pre_bottom   [expr {$bar_contact + $contact / 2 - $rail_height / 2}]
set strip2_bottom [expr {$bar_contact + $contact + $pc_to_pdiff}]
set strip2_top   [expr {$strip2_bottom + $W(equalise)}]
set nwell_top    [expr {$strip2_top + $nwell_enclosure}]

proc strip_contact_bottom {bottom width} {
    return [snap [expr {$bottom + ($width - $::contact) / 2.0}]]
}
set strip1_contact [strip_contact_bottom $strip1_bottom $W(precharge)]
set strip2_contact [strip_contact_bottom $strip2_bottom $W(equalise)]

# Contacts of the VDD region between the two precharge gates
set vdd_contacts {}
for {set x [expr {$pbl_right + $contact_to_gate}]} \
    {$x + $contact + $contact_to_gate <= $pblb_left} {incr x [expr {2 * $contact}]} {
    lappend vdd_contacts $x
}
if {[llength $vdd_contacts] == 0} {
    fail "no room for a VDD contact between the precharge gates"
}

# Centre of the via stack above a strip contact
proc stack_centre {contact_bottom} {
    return [expr {$contact_bottom + $::contact / 2}]
}

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

load $cell
place_box -1000000 -1000000 1000000 1000000
erase *
erase labels

# Bit cells
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set orientation [lindex {0 h v 180} [expr {($c % 2) + 2 * ($r % 2)}]]
        place_box [column_left $c] [row_bottom $r] [column_left $c] [row_bottom $r]
        getcell sram_cell $orientation
        identify xr${r}c${c}
    }
}

# Strap positions
# The straps stand 0.6 um off the outer bit lines, which would otherwise
# carry some fF more than their partners. The rails run 40 nm past the outer
# edge of each strap, because a via needs 0.03 um more enclosure on one side
# than its drawn surround gives.
set strap_width  300
set strap_gap    600
set via_overhang 40
set vss_strap_left  [expr {$array_left - $strap_gap - $strap_width}]
set vdd_strap_right [expr {$array_right + $strap_gap + $strap_width}]
set rails_left  [expr {$vss_strap_left - $via_overhang}]
set rails_right [expr {$vdd_strap_right + $via_overhang}]

# Rails across every row, over the gaps
for {set r 0} {$r < $rows} {incr r} {
    lassign $rail(WL) bottom top
    rect m1 $array_left [ay $r $bottom] $array_right [ay $r $top]
    lassign $rail(VSS) bottom top
    rect m1 $rails_left [ay $r $bottom] $array_right [ay $r $top]
    lassign $rail(VDD) bottom top
    rect m1 $array_left [ay $r $bottom] $rails_right [ay $r $top]
}

set precharge_base [expr {$array_top + $gap_precharge}]
proc py {y} {
    return [expr {$::precharge_base + $y}]
}

# Bit lines down every column, over the gaps and into the precharge row
set half_via [expr {$via_size / 2}]
set line_top [py [expr {[stack_centre $strip2_contact] + $half_via + $via_overhang}]]
for {set c 0} {$c < $columns} {incr c} {
    foreach x [list $bl_x $blb_x] {
        rect m2 [ax $c [expr {$x - $half_via}]] $array_bottom [ax $c [expr {$x + $half_via}]] $line_top
    }
}

# n-well across the gap between rows that meet at their top edges
for {set r 0} {$r + 1 < $rows} {incr r 2} {
    for {set c 0} {$c < $columns} {incr c} {
        rect nwell [ax $c $nwell_left] [expr {[row_bottom $r] + $cell_height - $nwell_enclosure}] \
            [ax $c $nwell_right] [expr {[row_bottom [expr {$r + 1}]] + $nwell_enclosure}]
    }
}

# -----------------------------------------------------------------------------
# Precharge row
# -----------------------------------------------------------------------------

set nwell_margin 60
rect nwell [expr {$array_left - $nwell_margin}] [py 0] [expr {$array_right + $nwell_margin}] [py $nwell_top]

# n-tap strip under the VDD rail
set tap_left  [expr {$array_left - $nwell_margin + $nwell_enclosure}]
set tap_right [expr {$array_right + $nwell_margin - $nwell_enclosure}]
rect nsd $tap_left [py $tap_bottom] $tap_right [py $tap_top]
rect li $tap_left [py $tap_contact] $tap_right [py [expr {$tap_contact + $contact}]]
rect m1 $array_left [py $vdd_bottom] $rails_right [py [expr {$vdd_bottom + $rail_height}]]
for {set x [expr {$tap_left + $tap_enclosure}]} {$x + $contact + $tap_enclosure <= $tap_right} {incr x 680} {
    square nsc $x [py $tap_contact]
    square mcon $x [py $tap_contact]
}

# Gate bar and PRE_B rail
rect poly $array_left [py $bar_bottom] $array_right [py $bar_top]
rect m1 $array_left [py $pre_bottom] $array_right [py [expr {$pre_bottom + $rail_height}]]

for {set c 0} {$c < $columns} {incr c} {
    # Strips and gates
    rect pdiff [ax $c $strip_left] [py $strip1_bottom] [ax $c $strip_right] [py $strip1_top]
    rect pdiff [ax $c $strip_left] [py $strip2_bottom] [ax $c $strip_right] [py $strip2_top]
    foreach {left right} [list $pbl_left $pbl_right $pblb_left $pblb_right] {
        rect poly [ax $c $left] [py [expr {$strip1_bottom - $poly_endcap}]] [ax $c $right] [py $bar_top]
    }
    rect poly [ax $c $peq_left] [py $bar_bottom] [ax $c $peq_right] [py [expr {$strip2_top + $poly_endcap}]]

    # PRE_B contact on the bar, under the equaliser's gate
    set pc_left [snap [expr {($peq_left + $peq_right - $contact) / 2.0}]]
    rect pc [ax $c $pc_left] [py $bar_contact] [ax $c [expr {$pc_left + $contact}]] [py [expr {$bar_contact + $contact}]]
    rect li [ax $c $pc_left] [py [expr {$bar_contact - $li_enclosure}]] \
        [ax $c [expr {$pc_left + $contact}]] [py [expr {$bar_contact + $contact + $li_enclosure}]]
    rect mcon [ax $c $pc_left] [py $bar_contact] [ax $c [expr {$pc_left + $contact}]] [py [expr {$bar_contact + $contact}]]

    # VDD contacts of the precharge strip, tied down to the tap in li
    foreach x $vdd_contacts {
        rect pdc [ax $c $x] [py $strip1_contact] [ax $c [expr {$x + $contact}]] [py [expr {$strip1_contact + $contact}]]
        rect li [ax $c $x] [py $tap_contact] [ax $c [expr {$x + $contact}]] \
            [py [expr {$strip1_contact + $contact + $li_enclosure}]]
    }

    # Bit-line contacts of both strips, with their via stacks
    foreach contact_bottom [list $strip1_contact $strip2_contact] {
        foreach {left centre} [list $bl_contact $bl_x $blb_contact $blb_x] {
            set right [expr {$left + $contact}]
            set middle [stack_centre $contact_bottom]
            rect pdc [ax $c $left] [py $contact_bottom] [ax $c $right] [py [expr {$contact_bottom + $contact}]]
            rect li [ax $c $left] [py [expr {$contact_bottom - $li_enclosure}]] \
                [ax $c $right] [py [expr {$contact_bottom + $contact + $li_enclosure}]]
            rect mcon [ax $c $left] [py $contact_bottom] [ax $c $right] [py [expr {$contact_bottom + $contact}]]
            rect m1 [ax $c [expr {$centre - $half_via}]] [py [expr {$middle - $via_pad_height / 2}]] \
                [ax $c [expr {$centre + $half_via}]] [py [expr {$middle + $via_pad_height / 2}]]
            rect via1 [ax $c [expr {$centre - $half_via}]] [py [expr {$middle - $half_via}]] \
                [ax $c [expr {$centre + $half_via}]] [py [expr {$middle + $half_via}]]
        }
    }
}

# -----------------------------------------------------------------------------
# Supply straps
# -----------------------------------------------------------------------------
# VSS on the left and VDD on the right, in metal 2, on a via at every rail

proc strap {left rails} {
    set right [expr {$left + $::strap_width}]
    set centre [expr {$left + $::strap_width / 2}]
    set low  [expr {[tcl::mathfunc::min {*}[lmap span $rails {lindex $span 0}]] - $::via_overhang}]
    set high [expr {[tcl::mathfunc::max {*}[lmap span $rails {lindex $span 1}]] + $::via_overhang}]
    rect m2 $left $low $right $high
    foreach span $rails {
        set middle [snap [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]]
        rect via1 [expr {$centre - $::half_via}] [expr {$middle - $::half_via}] \
            [expr {$centre + $::half_via}] [expr {$middle + $::half_via}]
    }
    return [list $left $low $right $high]
}

proc row_rail {r name} {
    lassign $::rail($name) bottom top
    set low [ay $r $bottom]
    set high [ay $r $top]
    return [list [expr {min($low, $high)}] [expr {max($low, $high)}]]
}

set vss_rails {}
set vdd_rails {}
for {set r 0} {$r < $rows} {incr r} {
    lappend vss_rails [row_rail $r VSS]
    lappend vdd_rails [row_rail $r VDD]
}
lappend vdd_rails [list [py $vdd_bottom] [py [expr {$vdd_bottom + $rail_height}]]]
set vss_strap [strap $vss_strap_left $vss_rails]
set vdd_strap [strap [expr {$vdd_strap_right - $strap_width}] $vdd_rails]

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
# Ports in the order of the subckt: WL<r>, BL<c> BLB<c>, PRE_B, VDD, VSS

proc port_label {text layer x y index} {
    place_box $x $y $x $y
    label $text c $layer
    port make $index
}

set index 0
set label_x [expr {$array_left + 200}]
for {set r 0} {$r < $rows} {incr r} {
    lassign [row_rail $r WL] low high
    port_label WL$r m1 $label_x [snap [expr {($low + $high) / 2.0}]] [incr index]
}
set label_y [snap [expr {[row_bottom 0] + $cell_height / 2.0}]]
for {set c 0} {$c < $columns} {incr c} {
    port_label BL$c  m2 [ax $c $bl_x]  $label_y [incr index]
    port_label BLB$c m2 [ax $c $blb_x] $label_y [incr index]
}
port_label PRE_B m1 $label_x [py [expr {$pre_bottom + $rail_height / 2}]] [incr index]
foreach {name strap} [list VDD $vdd_strap VSS $vss_strap] {
    lassign $strap left low right high
    port_label $name m2 [snap [expr {($left + $right) / 2.0}]] [snap [expr {($low + $high) / 2.0}]] [incr index]
}

# -----------------------------------------------------------------------------
# Checks and output
# -----------------------------------------------------------------------------

write_checked [expr {$rails_right - $rails_left}] [expr {[py $nwell_top] - $array_bottom}]
