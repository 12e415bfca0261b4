# ==============================================================================
# mobilekey_tile.tcl -- Magic layout of the 2 x 2 PUF cell tile
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------

set access_w    0.42
set access_l    0.15
set pullup_w    0.42
set pullup_l    0.15
set pulldown_w  0.42
set pulldown_l  0.15

# The grid below follows these sizes, but only the sizes above have been
# through DRC and LVS.

# ------------------------------------------------------------------------------
# Grid (um)
# ------------------------------------------------------------------------------

# Side A fills the left half of a cell and side B is its mirror image about
# the vertical axis. In each half the pull-down row (access, then branches
# 0 and 1 about the ground contact) lies below the pull-up row (a dummy, then
# branches 0 and 1 about the VPU contact). Slots run outward to inward, and
# the axis stands where a sixth slot would be.
set length      [expr {max($access_l, $pullup_l, $pulldown_l)}]
set half_n      [expr {max($access_w, $pulldown_w) / 2 + 0.02}]
set half_p      [expr {$pullup_w / 2 + 0.02}]
set pitch       [expr {$length + 0.85}]
set contact     [expr {$length / 2 + 0.145}]
set slot0       0.785
set pad_n       [expr {$pulldown_w / 2 + 0.275}]
set pad_access  [expr {$access_w / 2 + 0.275}]
set pad_p       [expr {$pullup_w / 2 + 0.32}]
set track       0.4

set axis        [expr {$slot0 + 5 * $pitch}]
set cell_w      [expr {2 * $axis}]
set row_n       [expr {0.25 + 5 * $track + $pad_n}]

# Q and QB cross the axis on two m1 tracks between two VSS tracks, so each
# sees ground on one side and the other node on the other. The upper gap is
# 0.05 um wider to keep QB off the pull-ups' n-well, which is VVDD.
set shield_low  [expr {$row_n + 0.415}]
set cross_q     [expr {$shield_low + $track}]
set cross_qb    [expr {$cross_q + $track}]
set shield_high [expr {$cross_qb + $track}]
set row_p       [expr {$shield_high + 0.465}]
set cell_h      [expr {$row_p + $pad_p + 6 * $track + 0.25}]
set centre_x    [expr {$slot0 + 2.5 * $pitch}]

# m2 lines, each across the whole cell, so that a line couples to Q in one
# half as it couples to QB in the other. A VSS track closes each group of
# challenge lines against WL, VPU and the VVDD band, because a moving line
# beside one challenge line alone would kick that line's gate and not its
# mirror's.
set line_cna0   [expr {$row_n - $pad_n}]
set line_cnb0   [expr {$line_cna0 - $track}]
set line_cna1   [expr {$line_cna0 - 2 * $track}]
set line_cnb1   [expr {$line_cna0 - 3 * $track}]
set shield_wl   [expr {$line_cna0 - 4 * $track}]
set line_wl     [expr {$line_cna0 - 5 * $track}]
set gate_cp     [expr {$row_p + $pad_p}]
set shield_vvdd $gate_cp
set line_cpa0   [expr {$gate_cp + $track}]
set line_cpb0   [expr {$line_cpa0 + $track}]
set line_cpa1   [expr {$line_cpa0 + 2 * $track}]
set line_cpb1   [expr {$line_cpa0 + 3 * $track}]
set shield_vpu  [expr {$line_cpa0 + 4 * $track}]
set line_vpu    [expr {$line_cpa0 + 5 * $track}]

# static bands, ground over the pull-down row and the crossing with both
# its shields, VVDD over the pull-up row
set band_vss    [list [expr {$row_n - 0.16}] [expr {$shield_high + 0.13}]]
set band_vvdd   [list [expr {$shield_high + 0.27}] [expr {$row_p + 0.2}]]

# bitline spine
set x_bl        [expr {$slot0 - 0.6}]

# tile margins and straps
set strap_step  0.4
set strap_in    0.95
set left_nets   {VSS VVDD CPA0 CPA1 CNA0 CNA1 SHIELD VPU}
set right_nets  {VSS VVDD CPB0 CPB1 CNB0 CNB1 SHIELD}
set margin_l    [expr {$strap_in + $strap_step * ([llength $left_nets] - 1) + 0.2}]
set margin_r    [expr {$strap_in + $strap_step * ([llength $right_nets] - 1) + 0.2}]

# The columns stand a seam apart for a ground shield between BLB0 and BLB1,
# and the same shield stands that far outside BL0 and BL1. Both rows turn
# their pull-up rows outward, and the top and bottom strips hold a dummy
# pull-up row where the next tile's row would be.
set seam        0.8
set strip       [expr {$cell_h - $row_p + $pad_p + 0.3}]
set tile_w      [expr {$margin_l + 2 * $cell_w + $seam + $margin_r}]
set tile_h      [expr {2 * $cell_h + 2 * $strip}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

set twin 0

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paints a box, and in twin mode its mirror image about the cell axis
proc rect {layer x1 y1 x2 y2} {
    global twin cell_w
    paint_box $layer $x1 $y1 $x2 $y2
    if {$twin} {
        paint_box $layer [expr {$cell_w - $x2}] $y1 [expr {$cell_w - $x1}] $y2
    }
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc li_to_m1 {x y} {
    centred mcon   $x $y 0.085 0.085
    centred metal1 $x $y 0.115 0.145
}

proc m1_to_m2 {x y} {
    centred via1   $x $y 0.13 0.13
    centred metal1 $x $y 0.13 0.16
    centred metal2 $x $y 0.16 0.13
}

proc li_path {x1 y1 x2 y2} {
    rect locali [expr {min($x1, $x2) - 0.085}] [expr {min($y1, $y2) - 0.085}] \
        [expr {max($x1, $x2) + 0.085}] [expr {max($y1, $y2) + 0.085}]
}

proc m1_path {x1 y1 x2 y2 {half_y 0.115}} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {min($y1, $y2) - $half_y}] \
        [expr {max($x1, $x2) + 0.115}] [expr {max($y1, $y2) + $half_y}]
}

proc m2_line {y x1 x2} {
    paint_box metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Kit device with its channel on (x, y), gate contacts as asked, no metal on it
proc device {kind name x y w l {top 1} {bottom 1}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 guard 0 \
        topc $top botc $bottom viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x_low [expr {$x - ($x2 - $x1) * 0.0025}]
    set y_low [expr {$y - ($y2 - $y1) * 0.0025}]
    if {$top != $bottom} {
        # The uncontacted end reaches only the poly endcap, or the n-well
        # around a pfet, so the box is not centred on the channel.
        set short [expr {$w / 2 + ($kind eq "nfet" ? 0.13 : 0.31)}]
        set y_low [expr {$bottom ? $y - ($y2 - $y1) * 0.005 + $short : $y - $short}]
    }
    move to [um $x_low] [um $y_low]
    select clear
}

proc twin_device {kind name_a name_b x y w l top bottom} {
    global cell_w
    device $kind $name_a $x $y $w $l $top $bottom
    device $kind $name_b [expr {$cell_w - $x}] $y $w $l $top $bottom
}

proc slot {index} {
    global slot0 pitch
    return [expr {$slot0 + $index * $pitch}]
}

# Li over both diffusion contacts and both gate contacts
proc tie_block {x y pad} {
    global contact
    rect locali [expr {$x - $contact - 0.085}] [expr {$y - $pad - 0.085}] \
        [expr {$x + $contact + 0.085}] [expr {$y + $pad + 0.085}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Start from empty cells, since load would read an earlier run's views
file mkdir build/layout
cd build/layout
foreach view [glob -nocomplain *.mag *.gds] {
    file delete $view
}

load mobilekey_cell

# devices, each gate contacted on the side its line comes from
twin_device nfet XACCA  XACCB  [slot 0] $row_n $access_w   $access_l   0 1
twin_device nfet XDNCA0 XDNCB0 [slot 1] $row_n $pulldown_w $pulldown_l 0 1
twin_device nfet XDNIA0 XDNIB0 [slot 2] $row_n $pulldown_w $pulldown_l 1 0
twin_device nfet XDNIA1 XDNIB1 [slot 3] $row_n $pulldown_w $pulldown_l 1 0
twin_device nfet XDNCA1 XDNCB1 [slot 4] $row_n $pulldown_w $pulldown_l 0 1
twin_device pfet XDUMA  XDUMB  [slot 0] $row_p $pullup_w   $pullup_l   1 1
twin_device pfet XUPCA0 XUPCB0 [slot 1] $row_p $pullup_w   $pullup_l   1 0
twin_device pfet XUPIA0 XUPIB0 [slot 2] $row_p $pullup_w   $pullup_l   0 1
twin_device pfet XUPIA1 XUPIB1 [slot 3] $row_p $pullup_w   $pullup_l   0 1
twin_device pfet XUPCA1 XUPCB1 [slot 4] $row_p $pullup_w   $pullup_l   1 0

set twin 1

# n-well
rect nwell 0 [expr {$row_p - 0.71}] $axis $cell_h

# series nodes and shared diffusion nets
foreach index {0 1 2 3} {
    rect locali [expr {[slot $index] + $contact - 0.085}] [expr {$row_n - $half_n}] \
        [expr {[slot [expr {$index + 1}]] - $contact + 0.085}] [expr {$row_n + $half_n}]
}
foreach index {1 2 3} {
    rect locali [expr {[slot $index] + $contact - 0.085}] [expr {$row_p - $half_p}] \
        [expr {[slot [expr {$index + 1}]] - $contact + 0.085}] [expr {$row_p + $half_p}]
}

# bitline
m1_path $x_bl 0.115 $x_bl [expr {$cell_h - 0.115}]
li_to_m1 [expr {[slot 0] - $contact}] $row_n
m1_path $x_bl $row_n [expr {[slot 0] - $contact}] $row_n 0.145

# wordline
li_to_m1 [slot 0] [expr {$row_n - $pad_access}]
m1_path [slot 0] [expr {$row_n - $pad_access}] [slot 0] $line_wl
m1_to_m2 [slot 0] $line_wl

# dummy pull-up, tied to VVDD
tie_block [slot 0] $row_p $pad_p
li_to_m1 [slot 0] $row_p
m1_to_m2 [slot 0] $row_p

# Both ends of each row carry the node, joined across the gap in li
li_path [expr {[slot 1] - $contact}] $row_n [expr {[slot 1] - $contact}] $row_p
li_path [expr {[slot 4] + $contact}] $row_n [expr {[slot 4] + $contact}] $row_p

# inverter gates, from the other side's node
set gate_n [expr {$row_n + $pad_n}]
set gate_p [expr {$row_p - $pad_p}]
li_path [expr {[slot 2] - 0.08}] $gate_n [expr {[slot 3] + 0.08}] $gate_n
li_path [expr {[slot 2] - 0.08}] $gate_p [expr {[slot 3] + 0.08}] $gate_p
li_path $centre_x $gate_n $centre_x $gate_p

# ground and pull-up rail at the centre of their rows
li_to_m1 $centre_x $row_n
m1_to_m2 $centre_x $row_n
li_path $centre_x $row_p $centre_x $gate_cp
li_to_m1 $centre_x $gate_cp
m1_path $centre_x $gate_cp $centre_x $line_vpu
m1_to_m2 $centre_x $line_vpu

# Challenge stubs all run to the last track of their group, so that
# positions 0 and 1 carry the same metal and differ only in the via.
set last_cn $line_cnb1
set last_cp $line_cpb1
foreach index {1 4} {
    li_to_m1 [slot $index] $line_cna0
    m1_path [slot $index] $line_cna0 [slot $index] $last_cn
    li_to_m1 [slot $index] $gate_cp
    m1_path [slot $index] $gate_cp [slot $index] $last_cp
}

set twin 0

m1_to_m2 [slot 1] $line_cna0
m1_to_m2 [slot 4] $line_cna1
m1_to_m2 [expr {$cell_w - [slot 1]}] $line_cnb0
m1_to_m2 [expr {$cell_w - [slot 4]}] $line_cnb1
m1_to_m2 [slot 1] $line_cpa0
m1_to_m2 [slot 4] $line_cpa1
m1_to_m2 [expr {$cell_w - [slot 1]}] $line_cpb0
m1_to_m2 [expr {$cell_w - [slot 4]}] $line_cpb1

# Q and QB cross the axis on two m1 tracks under the ground band. Each runs
# from its own row ends to the other side's inverter gates, so the two are
# mirror images one track apart.
set x_end_a  [expr {[slot 1] - $contact}]
set x_end_b  [expr {[slot 4] + $contact}]
set x_gate   [expr {$cell_w - $centre_x}]
m1_path $x_end_a $cross_q $x_gate $cross_q
foreach x [list $x_end_a $x_end_b $x_gate] {
    li_to_m1 $x $cross_q
}
m1_path [expr {$cell_w - $x_end_a}] $cross_qb $centre_x $cross_qb
foreach x [list [expr {$cell_w - $x_end_a}] [expr {$cell_w - $x_end_b}] $centre_x] {
    li_to_m1 $x $cross_qb
}
box values [um [expr {$axis - 0.05}]] [um [expr {$cross_q - 0.05}]] [um [expr {$axis + 0.05}]] [um [expr {$cross_q + 0.05}]]
label Q c metal1
box values [um [expr {$axis - 0.05}]] [um [expr {$cross_qb - 0.05}]] [um [expr {$axis + 0.05}]] [um [expr {$cross_qb + 0.05}]]
label QB c metal1

# Ground shields of the crossing, the lower one tied to the ground contacts
# and the upper one to the ground band. The upper vias stand clear of the QB
# contacts, with both enclosures widened along x to keep the m1 spacing to QB.
set shield_x [expr {$x_bl + 0.4}]
m1_path $shield_x $shield_low [expr {$cell_w - $shield_x}] $shield_low
m1_path $shield_x $shield_high [expr {$cell_w - $shield_x}] $shield_high
foreach x [list $centre_x $axis [expr {$cell_w - $centre_x}]] {
    m1_path $x $row_n $x $shield_low
}
foreach x [list [slot 2] [slot 3] [expr {$cell_w - [slot 3]}] [expr {$cell_w - [slot 2]}]] {
    centred via1   $x $shield_high 0.13 0.13
    centred metal1 $x $shield_high 0.16 0.13
    centred metal2 $x $shield_high 0.16 0.13
}

# substrate and well taps on the axis
centred psubdiff     $axis $row_n 0.205 0.205
centred psubdiffcont $axis $row_n 0.085 0.085
centred locali       $axis $row_n 0.085 0.165
li_to_m1 $axis $row_n
m1_to_m2 $axis $row_n
centred nsubdiff     $axis $row_p 0.205 0.205
centred nsubdiffcont $axis $row_p 0.085 0.085
centred locali       $axis $row_p 0.085 0.165
li_to_m1 $axis $row_p
m1_to_m2 $axis $row_p

# m2 lines and bands
foreach line [list $line_wl $line_cna0 $line_cna1 $line_cnb0 $line_cnb1 \
        $line_cpa0 $line_cpa1 $line_cpb0 $line_cpb1 $line_vpu \
        $shield_wl $shield_vvdd $shield_vpu] {
    m2_line $line 0 $cell_w
}
foreach band [list $band_vss $band_vvdd] {
    paint_box metal2 0 [lindex $band 0] $cell_w [lindex $band 1]
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

load mobilekey_tile

# cells, mirrored about the tile centre, pull-up rows outward
proc place_cell {name x y flip_x flip_y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell mobilekey_cell
    identify $name
    if {$flip_x} { sideways }
    if {$flip_y} { upsidedown }
    select clear
}
set column_1 [expr {$margin_l + $cell_w + $seam}]
set right_edge [expr {$column_1 + $cell_w}]
set middle [expr {$tile_h / 2}]
place_cell XCELL00 $margin_l  $strip  0 1
place_cell XCELL01 $column_1  $strip  1 1
place_cell XCELL10 $margin_l  $middle 0 0
place_cell XCELL11 $column_1  $middle 1 0

# m2 lines of each row as (low, high) pairs in tile coordinates
proc in_rows {low high} {
    global middle
    return [list [expr {$middle - $high}] [expr {$middle - $low}] \
        [expr {$middle + $low}] [expr {$middle + $high}]]
}
proc row_lines {y} {
    return [in_rows [expr {$y - 0.13}] [expr {$y + 0.13}]]
}
array set lines [list \
    VVDD [in_rows {*}$band_vvdd] \
    VSS  [concat [in_rows {*}$band_vss] [row_lines $shield_wl] \
        [row_lines $shield_vvdd] [row_lines $shield_vpu]] \
    VPU0 [lrange [row_lines $line_vpu] 0 1] \
    VPU1 [lrange [row_lines $line_vpu] 2 3] \
    WL0  [lrange [row_lines $line_wl] 0 1] \
    WL1  [lrange [row_lines $line_wl] 2 3] \
    CPA0 [row_lines $line_cpa0] \
    CPA1 [row_lines $line_cpa1] \
    CPB0 [row_lines $line_cpb0] \
    CPB1 [row_lines $line_cpb1] \
    CNA0 [row_lines $line_cna0] \
    CNA1 [row_lines $line_cna1] \
    CNB0 [row_lines $line_cnb0] \
    CNB1 [row_lines $line_cnb1]]

foreach net [array names lines] {
    foreach {low high} $lines($net) {
        paint_box metal2 0 $low $margin_l $high
        paint_box metal2 [expr {$margin_l + $cell_w}] $low $column_1 $high
        paint_box metal2 $right_edge $low $tile_w $high
    }
}

# n-well over the strips, and over the margins and seam beside the pull-up rows
set well [expr {$strip + $cell_h - $row_p + 0.71}]
foreach {y1 y2} [list 0 $well [expr {$tile_h - $well}] $tile_h] {
    paint_box nwell 0 $y1 $margin_l $y2
    paint_box nwell [expr {$margin_l + $cell_w}] $y1 $column_1 $y2
    paint_box nwell $right_edge $y1 $tile_w $y2
}
paint_box nwell 0 0 $tile_w $strip
paint_box nwell 0 [expr {$tile_h - $strip}] $tile_w $tile_h

# straps that join the rows
proc strap {x net y1 y2} {
    global lines
    paint_box metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    foreach {low high} $lines($net) {
        set y [expr {($low + $high) / 2}]
        if {$y > $y1 && $y < $y2} {
            paint_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
}
set index 0
foreach net $left_nets {
    set strap_x($net,left) [expr {$margin_l - $strap_in - $strap_step * $index}]
    incr index
}
set index 0
foreach net $right_nets {
    set strap_x($net,right) [expr {$right_edge + $strap_in + $strap_step * $index}]
    incr index
}
foreach net {VSS VVDD CPA0 CPA1 CNA0 CNA1} {
    strap $strap_x($net,left) $net 0.07 [expr {$tile_h - 0.07}]
}
foreach net {VSS VVDD CPB0 CPB1 CNB0 CNB1} {
    strap $strap_x($net,right) $net 0.07 [expr {$tile_h - 0.07}]
}

# A VSS strap keeps the VPU strap off CNA1, and its twin keeps the margins equal
foreach side {left right} {
    strap $strap_x(SHIELD,$side) VSS 0.07 [expr {$tile_h - 0.07}]
}
strap $strap_x(VPU,left) VPU0 0.07 [expr {$middle - 0.2}]
strap $strap_x(VPU,left) VPU1 [expr {$middle + 0.2}] [expr {$tile_h - 0.07}]

# bitline shields
foreach x [list [expr {$margin_l - $seam / 2}] [expr {$margin_l + $cell_w + $seam / 2}] \
        [expr {$right_edge + $seam / 2}]] {
    strap $x VSS 0.07 [expr {$tile_h - 0.07}]
}

# bitlines through the strips
set x_bl0  [expr {$margin_l + $x_bl}]
set x_blb0 [expr {$margin_l + $cell_w - $x_bl}]
set x_blb1 [expr {$column_1 + $x_bl}]
set x_bl1  [expr {$right_edge - $x_bl}]
foreach x [list $x_bl0 $x_blb0 $x_blb1 $x_bl1] {
    paint_box metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $strip
    paint_box metal1 [expr {$x - 0.115}] [expr {$tile_h - $strip}] [expr {$x + 0.115}] $tile_h
}

# Row-end dummies stand as far out as the other column's devices stand across
# the seam, so the devices at both ends of a row see the same spacing.
set rows_n [list [expr {$middle - $row_n}] [expr {$middle + $row_n}]]
set rows_p [list [expr {$middle - $row_p}] [expr {$middle + $row_p}]]
set dummy_l [expr {$margin_l - $slot0 - $seam}]
set dummy_r [expr {$right_edge + $seam + $slot0}]
set count 0
foreach {kind rows w l rail pad} [list nfet $rows_n $pulldown_w $pulldown_l VSS $pad_n \
        pfet $rows_p $pullup_w $pullup_l VVDD $pad_p] {
    foreach y $rows {
        foreach x [list $dummy_l $dummy_r] side {left right} {
            device $kind XDUMMY$count $x $y $w $l
            incr count
            tie_block $x $y $pad
            set x_rail $strap_x($rail,$side)
            li_path $x $y $x_rail $y
            centred mcon $x_rail $y 0.085 0.085
        }
    }
}

# edge dummy rows, where the next tile's pull-up rows would be
set columns [list $dummy_l]
foreach left [list $margin_l $column_1] {
    foreach index {0 1 2 3 4} {
        lappend columns [expr {$left + [slot $index]}] [expr {$left + $cell_w - [slot $index]}]
    }
}
lappend columns $dummy_r
set edge [expr {$cell_h - $row_p}]
foreach y [list [expr {$strip - $edge}] [expr {$tile_h - $strip + $edge}]] {
    foreach x $columns {
        device pfet XDUMMY$count $x $y $pullup_w $pullup_l
        incr count
        tie_block $x $y $pad_p
    }
    li_path $dummy_l $y $dummy_r $y
    foreach side {left right} {
        centred mcon $strap_x(VVDD,$side) $y 0.085 0.085
    }
}

# port labels on metal
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}
proc line_centre {net} {
    global lines
    return [expr {([lindex $lines($net) 0] + [lindex $lines($net) 1]) / 2}]
}
set y_label [expr {$tile_h - 0.4}]
port_label BL0  metal1 $x_bl0  $y_label
port_label BLB0 metal1 $x_blb0 $y_label
port_label BL1  metal1 $x_bl1  $y_label
port_label BLB1 metal1 $x_blb1 $y_label
port_label WL0  metal2 0.3 [line_centre WL0]
port_label WL1  metal2 0.3 [line_centre WL1]
port_label VPU0 metal1 $strap_x(VPU,left) [expr {$middle / 2}]
port_label VPU1 metal1 $strap_x(VPU,left) [expr {1.5 * $middle}]
foreach net {CPA0 CPA1 CNA0 CNA1 VVDD VSS} {
    port_label $net metal1 $strap_x($net,left) $middle
}
foreach net {CPB0 CPB1 CNB0 CNB1} {
    port_label $net metal1 $strap_x($net,right) $middle
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "tile size [format {%.3f x %.3f um} $tile_w $tile_h], cell [format {%.3f x %.3f um} $cell_w $cell_h]"
writeall force
gds write mobilekey_tile.gds
quit -noprompt
