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

# Side B of a cell is side A turned 180 degrees about the cell centre, so the
# two cross-coupled nodes see the same wiring. Slots run left to right in a
# device row, and every row has five.
set length      [expr {max($access_l, $pullup_l, $pulldown_l)}]
set half_n      [expr {max($access_w, $pulldown_w) / 2 + 0.02}]
set half_p      [expr {$pullup_w / 2 + 0.02}]
set pitch       [expr {$length + 0.85}]
set contact     [expr {$length / 2 + 0.145}]
set slot0       0.785
set pad_n       [expr {$pulldown_w / 2 + 0.275}]
set pad_access  [expr {$access_w / 2 + 0.275}]
set pad_p       [expr {$pullup_w / 2 + 0.32}]
set row_gap     [expr {$pad_n + $pad_p + 0.585}]
set track       0.4
set centre_pad  1.3

set cell_w      [expr {2 * $slot0 + 4 * $pitch}]
set cell_h      [expr {2 * ($centre_pad + $pad_n + $row_gap + $pad_p + 3 * $track + 0.25)}]
set centre_y    [expr {$cell_h / 2}]
set row_n       [expr {$centre_y + $centre_pad + $pad_n}]
set row_p       [expr {$row_n + $row_gap}]

# m2 lines in the cell, side A and the shared ones
set line_cpa0   [expr {$row_p + $pad_p}]
set line_cpa1   [expr {$line_cpa0 + $track}]
set line_vpu    [expr {$line_cpa0 + 2 * $track}]
set line_vvdd   [expr {$line_cpa0 + 3 * $track}]
set line_cna0   [expr {$row_n - $pad_n}]
set line_cna1   [expr {$line_cna0 - 0.5}]
set line_wl     [expr {$line_cna0 - 1.0}]
set line_vss    [expr {$centre_y - 0.25}]

# bitline and node spines
set x_bl        [expr {$slot0 - 0.6}]
set x_q         [expr {$slot0 + $pitch - 0.4}]

# tile margins and straps
set strap_step  0.4
set strap_in    0.95
set left_nets   {VSS VVDD CPA0 CPA1 CNA0 CNA1 VPU}
set right_nets  {VSS VVDD CPB0 CPB1 CNB0 CNB1}
set margin_l    [expr {$strap_in + $strap_step * ([llength $left_nets] - 1) + 0.2}]
set margin_r    [expr {$strap_in + $strap_step * ([llength $right_nets] - 1) + 0.2}]

# The columns stand a seam apart for a ground shield between BLB0 and BLB1,
# and the same shield stands that far outside BL0 and BL1. The top and bottom
# strips hold a dummy pull-up row where the next cell's row would be.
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

# Paints a box, and in twin mode its copy turned about the cell centre
proc rect {layer x1 y1 x2 y2} {
    global twin cell_w cell_h
    paint_box $layer $x1 $y1 $x2 $y2
    if {$twin} {
        paint_box $layer [expr {$cell_w - $x2}] [expr {$cell_h - $y2}] \
            [expr {$cell_w - $x1}] [expr {$cell_h - $y1}]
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

# Kit device centred on (x, y), gate contacts at both ends, no metal on it
proc device {kind name x y w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 guard 0 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) * 0.0025}]] [um [expr {$y - ($y2 - $y1) * 0.0025}]]
    select clear
}

proc twin_device {kind name_a name_b x y w l} {
    global cell_w cell_h
    device $kind $name_a $x $y $w $l
    device $kind $name_b [expr {$cell_w - $x}] [expr {$cell_h - $y}] $w $l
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

# devices
twin_device nfet XACCA  XACCB  [slot 0] $row_n $access_w   $access_l
twin_device nfet XDNCA0 XDNCB0 [slot 1] $row_n $pulldown_w $pulldown_l
twin_device nfet XDNIA0 XDNIB0 [slot 2] $row_n $pulldown_w $pulldown_l
twin_device nfet XDNIA1 XDNIB1 [slot 3] $row_n $pulldown_w $pulldown_l
twin_device nfet XDNCA1 XDNCB1 [slot 4] $row_n $pulldown_w $pulldown_l
twin_device pfet XDUMA  XDUMB  [slot 0] $row_p $pullup_w   $pullup_l
twin_device pfet XUPCA0 XUPCB0 [slot 1] $row_p $pullup_w   $pullup_l
twin_device pfet XUPIA0 XUPIB0 [slot 2] $row_p $pullup_w   $pullup_l
twin_device pfet XUPIA1 XUPIB1 [slot 3] $row_p $pullup_w   $pullup_l
twin_device pfet XUPCA1 XUPCB1 [slot 4] $row_p $pullup_w   $pullup_l

set twin 1

# n-well and its tap
rect nwell 0 [expr {$row_p - 0.71}] $cell_w $cell_h
centred nsubdiff     [slot 0] $line_vpu 0.205 0.165
centred nsubdiffcont [slot 0] $line_vpu 0.085 0.085
tie_block [slot 0] $row_p $pad_p
rect locali [expr {[slot 0] - $contact - 0.085}] $row_p [expr {[slot 0] + $contact + 0.085}] [expr {$line_vpu + 0.085}]
li_to_m1 [slot 0] $line_vpu
m1_path [slot 0] $line_vpu [slot 0] $line_vvdd
m1_to_m2 [slot 0] $line_vvdd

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

# cell node Q
li_to_m1 $x_q $row_n
li_to_m1 [expr {[slot 4] + $contact}] $row_n
li_to_m1 [expr {[slot 1] - $contact}] $row_p
li_to_m1 [expr {[slot 4] + $contact}] $row_p
m1_path $x_q $row_p [expr {[slot 4] + $contact}] $row_p 0.145
m1_path [expr {[slot 4] + $contact}] $row_n [expr {[slot 4] + $contact}] $row_p
m1_path $x_q $row_p $x_q [expr {$cell_h - $row_n - $pad_n}]
li_to_m1 $x_q [expr {$cell_h - $row_n - $pad_n}]

# gates of the side A inverters, on QB
li_path [expr {[slot 2] - 0.08}] [expr {$row_n + $pad_n}] [expr {$cell_w - $x_q}] [expr {$row_n + $pad_n}]
li_path [expr {[slot 2] - 0.08}] [expr {$row_p - $pad_p}] [expr {[slot 3] + 0.08}] [expr {$row_p - $pad_p}]
li_path [expr {[slot 2] + $pitch / 2}] [expr {$row_n + $pad_n}] [expr {[slot 2] + $pitch / 2}] [expr {$row_p - $pad_p}]

# pull-up rail VPU
li_path [expr {[slot 2] + $pitch / 2}] $row_p [expr {[slot 2] + $pitch / 2}] $line_vpu
li_to_m1 [expr {[slot 2] + $pitch / 2}] $line_vpu
m1_to_m2 [expr {[slot 2] + $pitch / 2}] $line_vpu

# challenge gates
li_to_m1 [slot 1] $line_cpa0
m1_to_m2 [slot 1] $line_cpa0
li_to_m1 [slot 4] $line_cpa0
m1_path [slot 4] $line_cpa0 [slot 4] $line_cpa1
m1_to_m2 [slot 4] $line_cpa1
li_to_m1 [slot 1] $line_cna0
m1_to_m2 [slot 1] $line_cna0
li_to_m1 [slot 4] $line_cna0
m1_path [slot 4] $line_cna0 [slot 4] $line_cna1
m1_to_m2 [slot 4] $line_cna1

# ground drop to the centre tap
li_path [expr {[slot 2] + $pitch / 2}] $row_n [expr {[slot 2] + $pitch / 2}] $centre_y

# m2 lines of side A, and of side B through the twin
foreach line [list $line_cpa0 $line_cpa1 $line_vpu $line_vvdd $line_cna0 $line_cna1] {
    rect metal2 0 [expr {$line - 0.13}] $cell_w [expr {$line + 0.13}]
}

set twin 0

# wordline, one line for both access devices
set x_wl_a [slot 0]
set x_wl_b [expr {$cell_w - [slot 0]}]
set pad_wl_a [expr {$row_n - $pad_access}]
set pad_wl_b [expr {$cell_h - $row_n + $pad_access}]
li_to_m1 $x_wl_a $pad_wl_a
li_to_m1 $x_wl_b $pad_wl_b
m1_path $x_wl_a $pad_wl_a $x_wl_a $line_wl
m1_path $x_wl_b $pad_wl_b $x_wl_b $line_wl
m1_to_m2 $x_wl_a $line_wl
m1_to_m2 $x_wl_b $line_wl
m2_line $line_wl 0 $cell_w

# substrate tap and ground line
li_path [expr {[slot 1] + $pitch / 2}] $centre_y [expr {[slot 2] + $pitch / 2}] $centre_y
rect locali [expr {$cell_w / 2 - 0.165}] [expr {$line_vss - 0.085}] [expr {$cell_w / 2 + 0.165}] [expr {$centre_y + 0.085}]
centred psubdiff     [expr {$cell_w / 2}] $line_vss 0.205 0.205
centred psubdiffcont [expr {$cell_w / 2}] $line_vss 0.085 0.085
li_to_m1 [expr {$cell_w / 2}] $line_vss
m1_to_m2 [expr {$cell_w / 2}] $line_vss
m2_line $line_vss 0 $cell_w

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

load mobilekey_tile

# cells, mirrored about the tile centre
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
place_cell XCELL00 $margin_l  $strip 0 0
place_cell XCELL01 $column_1  $strip 1 0
place_cell XCELL10 $margin_l  [expr {$strip + $cell_h}] 0 1
place_cell XCELL11 $column_1  [expr {$strip + $cell_h}] 1 1

# m2 lines of each row, in tile coordinates
proc row_lines {y} {
    global cell_h strip
    return [list [expr {$strip + $y}] [expr {$strip + 2 * $cell_h - $y}]]
}
proc turned {y} {
    global cell_h
    return [expr {$cell_h - $y}]
}
array set lines [list \
    VVDD [concat [row_lines $line_vvdd] [row_lines [turned $line_vvdd]]] \
    VPU0 [list [expr {$strip + $line_vpu}] [expr {$strip + [turned $line_vpu]}]] \
    VPU1 [list [expr {$tile_h - $strip - $line_vpu}] [expr {$strip + $cell_h + $line_vpu}]] \
    CPA0 [row_lines $line_cpa0] \
    CPA1 [row_lines $line_cpa1] \
    CPB0 [row_lines [turned $line_cpa0]] \
    CPB1 [row_lines [turned $line_cpa1]] \
    CNA0 [row_lines $line_cna0] \
    CNA1 [row_lines $line_cna1] \
    CNB0 [row_lines [turned $line_cna0]] \
    CNB1 [row_lines [turned $line_cna1]] \
    WL0  [list [expr {$strip + $line_wl}]] \
    WL1  [list [expr {$strip + 2 * $cell_h - $line_wl}]] \
    VSS  [row_lines $line_vss]]

foreach net [array names lines] {
    foreach y $lines($net) {
        m2_line $y 0 $margin_l
        m2_line $y [expr {$margin_l + $cell_w}] $column_1
        m2_line $y $right_edge $tile_w
    }
}

# n-well over the strips, margins and seam
set well_low  [expr {$strip + [turned [expr {$row_p - 0.71}]]}]
set well_high [expr {$strip + $row_p - 0.71}]
paint_box nwell 0 0 $tile_w $strip
paint_box nwell 0 [expr {$tile_h - $strip}] $tile_w $tile_h
foreach {y1 y2} [list 0 $well_low $well_high [expr {$tile_h - $well_high}] \
        [expr {$tile_h - $well_low}] $tile_h] {
    paint_box nwell 0 $y1 $margin_l $y2
    paint_box nwell [expr {$margin_l + $cell_w}] $y1 $column_1 $y2
    paint_box nwell $right_edge $y1 $tile_w $y2
}

# straps that join the rows
proc strap {x net y1 y2} {
    global lines
    paint_box metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    foreach y $lines($net) {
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
set middle [expr {$tile_h / 2}]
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
set rows_n [list [expr {$strip + $row_n}] [expr {$strip + [turned $row_n]}] \
    [expr {$tile_h - $strip - $row_n}] [expr {$tile_h - $strip - [turned $row_n]}]]
set rows_p [list [expr {$strip + $row_p}] [expr {$strip + [turned $row_p]}] \
    [expr {$tile_h - $strip - $row_p}] [expr {$tile_h - $strip - [turned $row_p]}]]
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
foreach index {0 1 2 3 4} {
    lappend columns [expr {$margin_l + [slot $index]}]
}
foreach index {4 3 2 1 0} {
    lappend columns [expr {$right_edge - [slot $index]}]
}
lappend columns $dummy_r
foreach y [list [expr {$strip - [turned $row_p]}] [expr {$tile_h - $strip + [turned $row_p]}]] {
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
set y_label [expr {$tile_h - 0.4}]
port_label BL0  metal1 $x_bl0  $y_label
port_label BLB0 metal1 $x_blb0 $y_label
port_label BL1  metal1 $x_bl1  $y_label
port_label BLB1 metal1 $x_blb1 $y_label
port_label WL0  metal2 0.3 [lindex $lines(WL0) 0]
port_label WL1  metal2 0.3 [lindex $lines(WL1) 0]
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
