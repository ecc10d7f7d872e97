# =============================================================================
# sram_cell.tcl : 6T bit cell layout from schematic sizes
# =============================================================================

set cell sram_cell
source [file join [file dirname [file normalize [info script]]] common.tcl]

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------

proc read_sizes {path cell devices} {
    set sizes [dict create]
    foreach line [subckt_devices $path $cell] {
        lassign $line device model width length
        if {[lsearch -exact $devices $device] >= 0} {
            dict set sizes $device [dict create w $width l $length]
        }
    }
    foreach device $devices {
        if {![dict exists $sizes $device]} {
            fail "$device not found in .subckt $cell of $path"
        }
    }
    return $sizes
}

set sizes [read_sizes $netlist_path $cell {XPG1 XPD1 XPU1 XPG2 XPD2 XPU2}]
foreach {name device} {pg1 XPG1 pd1 XPD1 pu1 XPU1 pg2 XPG2 pd2 XPD2 pu2 XPU2} {
    set W($name) [dict get $sizes $device w]
    set L($name) [dict get $sizes $device l]
    check_size $device $W($name) $L($name)
}

# -----------------------------------------------------------------------------
# Design rules (nm)
# -----------------------------------------------------------------------------

set contact             170
set contact_to_gate        55
set diff_enclosure         40
set diff_overhang         250
set finger_width          420
set poly_to_diff           75
set poly_endcap           130
set poly_space            210
set pc_to_ndiff           190
set pc_to_pdiff           235
set pc_enclosure           50
set pc_enclosure_far       80
set li_width              170
set li_space              170
set li_enclosure           80
set diff_space            270
set nwell_enclosure       180
set nwell_width           840
set nwell_to_ndiff        340
set ptap_to_nwell         130
set tap_width             180
set tap_height            410
set tap_enclosure         120
set m1_space              140
set mcon_enclosure         30
set mcon_enclosure_far     60
set via_size              260
set via_pad_height        330
set implant               125
set npc_grow              100

# Source and drain regions between gates whose diffusions differ in height
# jog, and the jog must keep both the 0.25 overhang of the taller gate and
# the 0.075 poly spacing of the shorter gate's endcap.
proc region_length {height_left height_right} {
    if {$height_left == $height_right} {
        return [expr {$::contact + 2 * $::contact_to_gate}]
    }
    return [expr {$::diff_overhang + $::poly_to_diff}]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The n row runs BL PG1 Q PD1 VSS PD2 QB PG2 BLB with its top edge at y = 0,
# the p row Q PU1 VDD PU2 QB above it. PD1 and PU1 share the gate poly of QB,
# PD2 and PU2 that of Q. x = 0 is the right edge of PD1.

# Gates along the n row
set supply_length [expr {max([region_length $W(pd1) $W(pd2)], [region_length $W(pu1) $W(pu2)])}]
set pd1_right 0
set pd1_left  [expr {-$L(pd1)}]
set pd2_left  $supply_length
set pd2_right [expr {$pd2_left + $L(pd2)}]
set pg1_right [expr {$pd1_left - [region_length $W(pg1) $W(pd1)]}]
set pg1_left  [expr {$pg1_right - $L(pg1)}]
set pg2_left  [expr {$pd2_right + [region_length $W(pd2) $W(pg2)]}]
set pg2_right [expr {$pg2_left + $L(pg2)}]
set pu1_left  [expr {$pd1_right - $L(pu1)}]
set pu1_right $pd1_right
set pu2_left  $pd2_left
set pu2_right [expr {$pd2_left + $L(pu2)}]
set qb_pad    [snap [expr {$pd1_left + $L(pd1) / 2.0}]]
set q_gate    [snap [expr {$pd2_left + $L(pd2) / 2.0}]]

# Cross-coupling levels in the gap
# The QB gate contact and the QB strap sit low, the Q gate contact and the
# Q strap high, so each strap crosses the other inverter's gate in li1.
set low_bottom  $pc_to_ndiff
set low_top     [expr {$low_bottom + $contact}]
set high_bottom [expr {$low_top + $li_space}]
set high_top    [expr {$high_bottom + $contact}]
set p_bottom    [expr {$high_top + $pc_to_pdiff}]

# The Q gate contact sits right of its gate when needed to clear the QB
# contact pad, which is only 10 nm lower.
set pad_half  [expr {$contact / 2 + $pc_enclosure}]
set q_pad     [expr {max($q_gate, $qb_pad + 2 * $pad_half + $poly_space)}]
if {$pd2_left - ($qb_pad + $pad_half) < $poly_space || ($q_pad - $pad_half) - $pd1_right < $poly_space} {
    fail "gate contacts of PD1 and PD2 are closer than the poly spacing"
}

# Strap ends and the verticals that pass them
set qb_strap_left  [expr {$qb_pad - $contact / 2 - $li_enclosure}]
set q_strap_right  [expr {$q_pad + $contact / 2 + $li_enclosure}]
set q_riser_right  [expr {$qb_strap_left - $li_space}]
set q_riser_left   [expr {$q_riser_right - $li_width}]
set qb_riser_left  [expr {$q_strap_right + $li_space}]
set qb_riser_right [expr {$qb_riser_left + $li_width}]

# Contacts of the n row
set n_pad_top        [expr {$low_bottom - $li_space}]
set n_contact_top    [expr {$n_pad_top - $li_enclosure}]
set n_contact_bottom [expr {$n_contact_top - $contact}]
set n_pad_bottom     [expr {$n_contact_bottom - $li_enclosure}]
set bl_contact    [expr {min($q_riser_left - $li_space - $li_width, $pg1_left - $contact_to_gate - $contact)}]
set q_contact     [expr {$pg1_right + $contact_to_gate}]
set vss_contact   [snap [expr {($pd1_right + $pd2_left - $contact) / 2.0}]]
set qb_contact    [expr {$pd2_right + $contact_to_gate}]
set blb_contact   [expr {$pg2_right + $contact_to_gate}]
set n_left        [expr {$bl_contact - $diff_enclosure}]
set n_right       [expr {$blb_contact + $contact + $diff_enclosure}]

# Contacts of the p row
set p_contact_bottom [expr {$p_bottom + ($finger_width - $contact) / 2}]
set p_contact_top    [expr {$p_contact_bottom + $contact}]
set p_pad_bottom     [expr {$p_contact_bottom - $li_enclosure}]
set p_pad_top        [expr {$p_contact_top + $li_enclosure}]
set q_p_contact      [expr {$pu1_left - $contact_to_gate - $contact}]
set qb_p_contact     [expr {$pu2_right + $contact_to_gate}]
set p_left           [expr {$q_p_contact - $diff_enclosure}]
set p_right          [expr {$qb_p_contact + $contact + $diff_enclosure}]
set p_height         [expr {max($W(pu1), $W(pu2))}]

# Taps beside the p row, clear of the p row and of the straps' risers
set tap_margin  [expr {($tap_width - $contact) / 2}]
set nwell_left  [expr {$p_left - $nwell_enclosure}]
set ptap_right  [expr {min($nwell_left - $ptap_to_nwell, \
    min($q_riser_left, $q_p_contact) - $li_space + $tap_margin)}]
set ptap_left   [expr {$ptap_right - $tap_width}]
set ntap_left   [expr {max($p_right + $diff_space, \
    max($qb_riser_right, $qb_p_contact + $contact) + $li_space - $tap_margin)}]
set ntap_right  [expr {$ntap_left + $tap_width}]
set nwell_right [expr {$ntap_right + $nwell_enclosure}]
set tap_bottom  $p_bottom
set tap_contact_bottom [expr {$tap_bottom + $tap_enclosure}]
set tap_contact_top    [expr {$tap_contact_bottom + $contact}]
set nwell_top   [expr {$p_bottom + max($p_height, $tap_height) + $nwell_enclosure}]
set nwell_bottom [expr {min($p_bottom - $nwell_enclosure, $nwell_top - $nwell_width)}]
if {$nwell_bottom < $nwell_to_ndiff} {
    fail "the n-well comes closer than 0.34 um to the n row"
}

# Word-line contacts below the access gates
# Where the pull-down is the deeper device, the contact moves clear of the
# deeper part of the shared drain.
proc word_line_contact {gate_left gate_right access_width down_width jog side} {
    set top [expr {-$access_width - $::pc_to_ndiff}]
    set left [expr {[snap [expr {($gate_left + $gate_right) / 2.0}]] - $::contact / 2}]
    if {$down_width > $access_width} {
        if {$side eq "left"} {
            set left [expr {min($left, $jog - $::pc_to_ndiff - $::contact)}]
        } else {
            set left [expr {max($left, $jog + $::pc_to_ndiff)}]
        }
    }
    return [list $left [expr {$top - $::contact}]]
}
lassign [word_line_contact $pg1_left $pg1_right $W(pg1) $W(pd1) \
    [expr {$pd1_left - $diff_overhang}] left] wl1_contact wl1_bottom
lassign [word_line_contact $pg2_left $pg2_right $W(pg2) $W(pd2) \
    [expr {$pd2_right + $diff_overhang}] right] wl2_contact wl2_bottom

# Metal levels
set bl_center  [expr {$bl_contact + $contact / 2}]
set blb_center [expr {$blb_contact + $contact / 2}]
set bl_pad_bottom [expr {$n_contact_bottom + $contact / 2 - $via_pad_height / 2}]
set bl_pad_top    [expr {$bl_pad_bottom + $via_pad_height}]
set vdd_bottom [expr {$p_contact_bottom - $mcon_enclosure_far}]
set vdd_top    [expr {$p_contact_top + $mcon_enclosure_far}]
set rail_height [expr {$contact + 2 * $mcon_enclosure_far}]
set vss_floor   [expr {$bl_pad_top + $m1_space}]
set vss_ceiling [expr {$vdd_bottom - $m1_space - $rail_height}]
if {$vss_ceiling < $vss_floor} {
    fail "no room for the VSS rail between the bit-line pads and VDD"
}
set vss_bottom [snap [expr {($vss_floor + $vss_ceiling) / 2.0}]]
set vss_top    [expr {$vss_bottom + $rail_height}]
set wl_bottom  [expr {min($wl1_bottom, $wl2_bottom) - $mcon_enclosure}]
set wl_top     [expr {max($wl1_bottom, $wl2_bottom) + $contact + $mcon_enclosure}]

# Cell extent
set cell_left   [expr {min($ptap_left - $implant, $n_left - $implant, $wl1_contact - $npc_grow)}]
set cell_right  [expr {max($nwell_right, $n_right + $implant, $wl2_contact + $contact + $npc_grow)}]
set cell_bottom [expr {min(min($wl1_bottom, $wl2_bottom) - $npc_grow, \
    -max($W(pd1), $W(pd2), $W(pg1), $W(pg2)) - $implant, $wl_bottom)}]
set cell_top    $nwell_top

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# n-row diffusion between two gates, jogging toward the deeper gate
proc n_region {left right height_left height_right} {
    set shallow [expr {min($height_left, $height_right)}]
    rect ndiff $left -$shallow $right 0
    if {$height_right > $height_left} {
        rect ndiff [expr {$right - $::diff_overhang}] -$height_right $right 0
    } elseif {$height_left > $height_right} {
        rect ndiff $left -$height_left [expr {$left + $::diff_overhang}] 0
    }
}

proc p_region {left right height_left height_right} {
    set bottom $::p_bottom
    set shallow [expr {min($height_left, $height_right)}]
    rect pdiff $left $bottom $right [expr {$bottom + $shallow}]
    if {$height_right > $height_left} {
        rect pdiff [expr {$right - $::diff_overhang}] $bottom $right [expr {$bottom + $height_right}]
    } elseif {$height_left > $height_right} {
        rect pdiff $left $bottom [expr {$left + $::diff_overhang}] [expr {$bottom + $height_left}]
    }
}

proc port_label {text layer left bottom right top index} {
    place_box $left $bottom $right $top
    label $text c $layer
    port make $index
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

load $cell
place_box -100000 -100000 100000 100000
erase *
erase labels

# N-well
rect nwell $nwell_left $nwell_bottom $nwell_right $nwell_top

# N row
rect ndiff $n_left -$W(pg1) $pg1_right 0
n_region $pg1_right $pd1_left $W(pg1) $W(pd1)
rect ndiff $pd1_left -$W(pd1) $pd1_right 0
n_region $pd1_right $pd2_left $W(pd1) $W(pd2)
rect ndiff $pd2_left -$W(pd2) $pd2_right 0
n_region $pd2_right $pg2_left $W(pd2) $W(pg2)
rect ndiff $pg2_left -$W(pg2) $n_right 0

# P row
rect pdiff $p_left $p_bottom $pu1_right [expr {$p_bottom + $W(pu1)}]
p_region $pu1_right $pu2_left $W(pu1) $W(pu2)
rect pdiff $pu2_left $p_bottom $p_right [expr {$p_bottom + $W(pu2)}]

# Taps
rect psd $ptap_left $tap_bottom $ptap_right [expr {$tap_bottom + $tap_height}]
rect nsd $ntap_left $tap_bottom $ntap_right [expr {$tap_bottom + $tap_height}]

# Gate of QB: PD1, PU1
rect poly $pd1_left [expr {-$W(pd1) - $poly_endcap}] $pd1_right [expr {$low_top + $pc_enclosure_far}]
rect poly [expr {$qb_pad - $pad_half}] [expr {$low_bottom - $pc_enclosure_far}] \
    [expr {$qb_pad + $pad_half}] [expr {$low_top + $pc_enclosure_far}]
rect poly $pu1_left [expr {$low_top + $pc_enclosure_far}] $pu1_right \
    [expr {$p_bottom + $W(pu1) + $poly_endcap}]

# Gate of Q: PD2, PU2
rect poly $pd2_left [expr {-$W(pd2) - $poly_endcap}] $pd2_right [expr {$high_top + $pc_enclosure_far}]
rect poly [expr {min($q_pad - $pad_half, $pd2_left)}] [expr {$high_bottom - $pc_enclosure_far}] \
    [expr {max($q_pad + $pad_half, $pd2_right)}] [expr {$high_top + $pc_enclosure_far}]
rect poly $pu2_left [expr {$high_bottom - $pc_enclosure_far}] $pu2_right \
    [expr {$p_bottom + $W(pu2) + $poly_endcap}]

# Access gates and word-line contacts
foreach {gate_left gate_right contact_left contact_bottom} [list \
        $pg1_left $pg1_right $wl1_contact $wl1_bottom \
        $pg2_left $pg2_right $wl2_contact $wl2_bottom] {
    set pad_bottom [expr {$contact_bottom - $pc_enclosure_far}]
    rect poly $gate_left $pad_bottom $gate_right $poly_endcap
    rect poly [expr {min($contact_left - $pc_enclosure, $gate_left)}] $pad_bottom \
        [expr {max($contact_left + $contact + $pc_enclosure, $gate_right)}] \
        [expr {$contact_bottom + $contact + $pc_enclosure_far}]
    rect li $contact_left [expr {$contact_bottom - $li_enclosure}] \
        [expr {$contact_left + $contact}] [expr {$contact_bottom + $contact + $li_enclosure}]
    square pc $contact_left $contact_bottom
    square mcon $contact_left $contact_bottom
}

# Contact pads of the n row
foreach x [list $bl_contact $q_contact $vss_contact $blb_contact] {
    rect li $x $n_pad_bottom [expr {$x + $contact}] $n_pad_top
}
rect li $qb_contact $n_pad_bottom [expr {$qb_contact + $contact}] $low_top

# Strap of QB
rect li $qb_strap_left $low_bottom $qb_riser_right $low_top
rect li $qb_riser_left $low_bottom $qb_riser_right $p_pad_top
rect li [expr {min($qb_p_contact, $qb_riser_left)}] $p_pad_bottom \
    [expr {max($qb_p_contact + $contact, $qb_riser_right)}] $p_pad_top

# Strap of Q
rect li [expr {min($q_riser_left, $q_contact)}] [expr {$n_pad_top - $li_width}] \
    [expr {max($q_riser_right, $q_contact + $contact)}] $n_pad_top
rect li $q_riser_left [expr {$n_pad_top - $li_width}] $q_riser_right $high_top
rect li $q_riser_left $high_bottom $q_strap_right $high_top
rect li [expr {min($q_riser_left, $q_p_contact)}] $high_bottom \
    [expr {$q_p_contact + $contact}] $p_pad_top

# Contact pads of the p row and taps
rect li $vss_contact $p_pad_bottom [expr {$vss_contact + $contact}] $p_pad_top
set ptap_contact [expr {$ptap_left + $tap_margin}]
set ntap_contact [expr {$ntap_left + $tap_margin}]
rect li $ptap_contact [expr {$vss_bottom + $mcon_enclosure_far}] \
    [expr {$ptap_contact + $contact}] [expr {$tap_contact_top + $li_enclosure}]
rect li $ntap_contact [expr {$tap_contact_bottom - $li_enclosure}] \
    [expr {$ntap_contact + $contact}] [expr {$tap_contact_top + $li_enclosure}]

# Diffusion, tap and gate contacts
foreach x [list $bl_contact $q_contact $vss_contact $qb_contact $blb_contact] {
    square ndc $x $n_contact_bottom
}
foreach x [list $q_p_contact $vss_contact $qb_p_contact] {
    square pdc $x $p_contact_bottom
}
square psc $ptap_contact $tap_contact_bottom
square nsc $ntap_contact $tap_contact_bottom
square pc [expr {$qb_pad - $contact / 2}] $low_bottom
square pc [expr {$q_pad - $contact / 2}] $high_bottom

# Rails and word line
rect m1 $cell_left $vdd_bottom $cell_right $vdd_top
rect m1 $cell_left $vss_bottom $cell_right $vss_top
rect m1 $cell_left $wl_bottom $cell_right $wl_top
rect m1 [expr {$vss_contact - $mcon_enclosure}] [expr {$n_contact_bottom - $mcon_enclosure_far}] \
    [expr {$vss_contact + $contact + $mcon_enclosure}] $vss_bottom
square mcon $vss_contact $n_contact_bottom
square mcon $vss_contact $p_contact_bottom
square mcon $ntap_contact $tap_contact_bottom
square mcon $ptap_contact [expr {$vss_bottom + $mcon_enclosure_far}]

# Bit lines
foreach {contact_left center} [list $bl_contact $bl_center $blb_contact $blb_center] {
    set half [expr {$via_size / 2}]
    rect m1 [expr {$center - $half}] $bl_pad_bottom [expr {$center + $half}] $bl_pad_top
    rect m2 [expr {$center - $half}] $cell_bottom [expr {$center + $half}] $cell_top
    square mcon $contact_left $n_contact_bottom
    rect via1 [expr {$center - $half}] [expr {$n_contact_bottom + $contact / 2 - $half}] \
        [expr {$center + $half}] [expr {$n_contact_bottom + $contact / 2 + $half}]
}

# Labels
set middle [expr {($cell_bottom + $cell_top) / 2}]
port_label BL  m2 $bl_center  $middle $bl_center  $middle 1
port_label BLB m2 $blb_center $middle $blb_center $middle 2
port_label WL  m1 0 $wl_bottom 0 $wl_top 3
port_label VDD m1 0 $vdd_bottom 0 $vdd_top 4
port_label VSS m1 0 $vss_bottom 0 $vss_top 5
place_box $q_pad $high_bottom $q_pad $high_top
label Q c li
place_box $qb_pad $low_bottom $qb_pad $low_top
label QB c li

# -----------------------------------------------------------------------------
# Checks and output
# -----------------------------------------------------------------------------

write_checked [expr {$cell_right - $cell_left}] [expr {$cell_top - $cell_bottom}]
