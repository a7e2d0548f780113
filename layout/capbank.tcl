# run from the work tree: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/capbank.tcl

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    # the cut needs metal1 beyond its tile, so a drop narrower than the tile gets a pad
    if {$layer eq "via1"} {
        set pad [expr {$half + 0.06}]
        rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# device library
load capbank_devices
set devices {
    unit   sky130_fd_pr__cap_mim_m3_1     {w 4.84 l 4.84}
    res0   sky130_fd_pr__res_high_po_0p35 {l 1}
    res1   sky130_fd_pr__res_high_po_0p69 {l 0.97}
    res2   sky130_fd_pr__res_high_po_1p41 {l 1.02}
    res3   sky130_fd_pr__res_high_po_2p85 {l 1.04}
    res4   sky130_fd_pr__res_high_po_5p73 {l 1.05}
    res5   sky130_fd_pr__res_high_po_5p73 {l 1.07}
    sw0    sky130_fd_pr__nfet_01v8        {w 1.26 l 0.15 nf 1 topc 0 botc 1 viagl 100}
    sw1    sky130_fd_pr__nfet_01v8        {w 2.52 l 0.15 nf 1 topc 0 botc 1 viagl 100}
    sw2    sky130_fd_pr__nfet_01v8        {w 5.04 l 0.15 nf 1 topc 0 botc 1 viagl 100}
    sw3    sky130_fd_pr__nfet_01v8        {w 10.08 l 0.15 nf 1 topc 0 botc 1 viagl 100}
    pull   sky130_fd_pr__nfet_01v8        {w 0.42 l 2 nf 1 topc 1 botc 0 viagl 100}
}
foreach {name device parameters} $devices {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$parameters
    set cell($name) [instance list celldef $name]
}

# extents of every device about its origin, in um
foreach name [array names cell] {
    box 0 0 0 0
    getcell $cell($name) child 0 0
    set extent($name) [lmap value [box values] {expr {$value / 200.0}}]
}

proc left {name} {lindex $::extent($name) 0}
proc bottom {name} {lindex $::extent($name) 1}
proc right {name} {lindex $::extent($name) 2}
proc top {name} {lindex $::extent($name) 3}

# one side of the bank, side p, to the left of x = 0
load capbank_half

set pitch_x 8.0
set pitch_y 6.6
set columns 10
set rows 11
proc column_x {column} {expr {-4.5 - ($::columns + 1 - $column) * $::pitch_x}}
proc row_y {row} {expr {48.0 + $row * $::pitch_y}}

# straps of the top cell, bottom to top
set strap_names {trim0 trim1 trim2 trim3 trim4 trim5 vdd vss}
for {set index 0} {$index < 8} {incr index} {
    set strap_bottom([lindex $strap_names $index]) [expr {$index * 1.4}]
    set strap_centre([lindex $strap_names $index]) [expr {0.4 + $index * 1.4}]
}
set strap_top(vss) 11.4
set strap_centre(vss) 10.6
set plate_strap_bottom [expr {[row_y 12] + 3.3}]
set plate_strap_top [expr {$plate_strap_bottom + 2.0}]

# branch of every array position, snake order from the bottom row
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        set branch($column,$row) dummy
    }
}
set order {}
foreach {name count} {0 1 1 2 2 4 3 8 4 16 5 32 f 34} {
    lappend order {*}[lrepeat $count $name]
}
for {set index 0} {$index < [llength $order]} {incr index} {
    set row [expr {1 + $index / $columns}]
    set step [expr {$index % $columns}]
    if {$row % 2 == 1} {
        set column [expr {1 + $step}]
    } else {
        set column [expr {$columns - $step}]
    }
    set branch($column,$row) [lindex $order $index]
}

# unit capacitors
# a dummy has its top plate strapped to its bottom plate on vss, and LVS drops it as a shorted device
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        set x [column_x $column]
        set y [row_y $row]
        place $cell(unit) $x $y
        if {$branch($column,$row) eq "dummy"} {
            rect metal4 [expr {$x + 1.4}] [expr {$y - 1.0}] [expr {$x + 2.95}] [expr {$y + 1.0}]
        } else {
            via via4 [expr {$x - 0.73}] $y 1.18
        }
    }
}

# bottom plates joined within a branch, dummies joined into a ring
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        set x [column_x $column]
        set y [row_y $row]
        if {$column <= $columns && $branch($column,$row) eq $branch([expr {$column + 1}],$row)} {
            rect metal3 [expr {$x + 3.35}] [expr {$y - 2.0}] [expr {$x + $pitch_x - 3.35}] [expr {$y + 2.0}]
        }
        if {$row <= $rows && $branch($column,$row) eq $branch($column,[expr {$row + 1}])} {
            rect metal3 [expr {$x - 3.0}] [expr {$y + 2.62}] [expr {$x + 3.0}] [expr {$y + $pitch_y - 2.62}]
        }
    }
}

# top plates on metal5 columns up to the plate strap
for {set column 1} {$column <= $columns} {incr column} {
    set x [expr {[column_x $column] - 0.73}]
    rect metal5 [expr {$x - 0.8}] [expr {[row_y 1] - 0.8}] [expr {$x + 0.8}] $plate_strap_top
    via via4 $x [expr {$plate_strap_bottom + 1.0}] 1.18
}

# dummy ring to vss at the outer edge and at the centre line
set y [row_y 0]
set x [expr {[column_x 0] - 3.35}]
rect metal3 [expr {$x - 1.45}] [expr {$y - 2.0}] $x [expr {$y + 2.0}]
via via2 [expr {$x - 1.0}] $y 0.4
rect metal2 [expr {$x - 1.25}] $strap_bottom(vss) [expr {$x - 0.75}] [expr {$y + 0.25}]
set x [expr {[column_x [expr {$columns + 1}]] + 3.35}]
rect metal3 $x [expr {$y - 2.0}] 0 [expr {$y + 2.0}]
via via2 -0.5 $y 0.4
rect metal2 -0.75 $strap_bottom(vss) 0 [expr {$y + 0.25}]

# switch branches: resistor cell and count, switch cell and count, pull-down
set slices {
    0 res0 1 sw0 1 1
    1 res1 1 sw1 1 1
    5 res5 2 sw3 4 1
    2 res2 1 sw2 1 1
    4 res4 1 sw3 2 1
    f res5 2 sw3 4 0
    3 res3 1 sw3 1 1
}
# drop unit of every branch
# the drops run on metal2 under the array, so every branch drops in a column of its own
array set drop {0 {1 1} 1 {2 1} 2 {4 1} 3 {8 1} 4 {5 2} 5 {3 4} f {6 7}}

set switch_bottom 13.4
set drain_bar 26.2
set resistor_bottom 27.4
set bottom_plate_bar 34.8
set track_y 37.0
set slice_x -95.8

foreach {name resistor resistor_count switch switch_count pull_down} $slices {
    set resistor_pitch [expr {[right $resistor] - [left $resistor] + 0.4}]
    set switch_pitch [expr {[right $switch] - [left $switch] + 0.4}]
    set resistor_span [expr {$resistor_count * $resistor_pitch}]
    set switch_span [expr {$switch_count * $switch_pitch}]
    set span [expr {max($resistor_span, $switch_span)}]

    # resistors, joined at both pads
    set x0 [expr {$slice_x + ($span - $resistor_span) / 2.0}]
    set y [expr {$resistor_bottom - 0.18 - [bottom $resistor]}]
    set inner [expr {[top $resistor] - 2.99}]
    set pad_half_width [expr {min([right $resistor] - 0.83 - 0.05, 0.5)}]
    for {set index 0} {$index < $resistor_count} {incr index} {
        set x [expr {$x0 + $index * $resistor_pitch - [left $resistor] + 0.2}]
        place $cell($resistor) $x $y
        rect metal1 [expr {$x - $pad_half_width}] [expr {$y + $inner + 1.0}] [expr {$x + $pad_half_width}] [expr {$bottom_plate_bar + 0.4}]
        rect metal1 [expr {$x - $pad_half_width}] $drain_bar [expr {$x + $pad_half_width}] [expr {$y - $inner - 1.0}]
    }
    set first_resistor [expr {$x0 - [left $resistor] + 0.2}]

    # switches, gates down to the trim strap and rings to vss
    if {$name eq "f"} {set gate vdd} else {set gate trim$name}
    set x0 [expr {$slice_x + ($span - $switch_span) / 2.0}]
    set y [expr {$switch_bottom - 0.18 - [bottom $switch]}]
    set ring_bottom $switch_bottom
    set ring_top [expr {$y + [top $switch] - 0.18}]
    for {set index 0} {$index < $switch_count} {incr index} {
        set x [expr {$x0 + $index * $switch_pitch - [left $switch] + 0.2}]
        place $cell($switch) $x $y
        rect metal1 [expr {$x - 0.8}] [expr {$ring_bottom + 1.2}] [expr {$x - 0.3}] [expr {$ring_bottom + 1.5}]
        rect metal1 [expr {$x + 0.105}] [expr {$ring_top - 0.8}] [expr {$x + 0.335}] [expr {$drain_bar + 0.4}]
        rect metal1 [expr {$x - 0.145}] $strap_bottom($gate) [expr {$x + 0.145}] [expr {$ring_bottom + 0.71}]
        via via1 $x $strap_centre($gate) 0.3
        rect metal1 [expr {$x - 0.92}] $strap_bottom(vss) [expr {$x - 0.66}] [expr {$ring_bottom + 0.3}]
        via via1 [expr {$x - 0.79}] $strap_centre(vss) 0.3
    }
    rect metal1 $slice_x $drain_bar [expr {$slice_x + $span}] [expr {$drain_bar + 0.4}]
    set bar_right [expr {$slice_x + $span}]
    set slice_x [expr {$slice_x + $span}]

    # pull-down of the bottom plate
    if {$pull_down} {
        set x [expr {$slice_x + 0.4 - [left pull]}]
        set y [expr {$resistor_bottom - 0.18 - [bottom pull]}]
        place $cell(pull) $x $y
        rect metal1 [expr {$x + 1.03}] [expr {$y - 0.1}] [expr {$x + 1.26}] [expr {$y + 0.445}]
        rect metal1 [expr {$x + 0.9}] [expr {$y + 0.215}] [expr {$x + 1.26}] [expr {$y + 0.445}]
        rect metal1 [expr {$x - 1.83}] [expr {$y - 0.3}] [expr {$x - 1.03}] [expr {$y - 0.05}]
        rect metal1 [expr {$x - 0.3}] [expr {$y + 0.215}] [expr {$x + 0.3}] [expr {$bottom_plate_bar + 0.4}]
        rect metal1 [expr {$x - 1.83}] $strap_bottom(vss) [expr {$x - 1.6}] [expr {$y - 0.6}]
        via via1 [expr {$x - 1.715}] $strap_centre(vss) 0.3
        set bar_right [expr {$x + 0.3}]
        set slice_x [expr {$x + [right pull]}]
    }
    rect metal1 [expr {$first_resistor - $pad_half_width}] $bottom_plate_bar $bar_right [expr {$bottom_plate_bar + 0.4}]

    # bottom plate from its drop unit through the channel to the plate bar
    lassign $drop($name) column row
    set drop_x [expr {[column_x $column] + 2.2}]
    set riser_x $first_resistor
    foreach other [array names drop] {
        set other_x [expr {[column_x [lindex $drop($other) 0]] + 2.2}]
        if {abs($riser_x - $other_x) < 1.0} {
            set riser_x [expr {$other_x + 1.0}]
        }
    }
    via via2 $drop_x [row_y $row] 0.4
    rect metal2 [expr {$drop_x - 0.25}] [expr {$track_y - 0.25}] [expr {$drop_x + 0.25}] [expr {[row_y $row] + 0.25}]
    via via2 $drop_x $track_y 0.4
    rect metal3 [expr {min($drop_x, $riser_x) - 0.25}] [expr {$track_y - 0.25}] [expr {max($drop_x, $riser_x) + 0.25}] [expr {$track_y + 0.25}]
    via via2 $riser_x $track_y 0.4
    rect metal2 [expr {$riser_x - 0.25}] $bottom_plate_bar [expr {$riser_x + 0.25}] [expr {$track_y + 0.25}]
    via via1 $riser_x [expr {$bottom_plate_bar + 0.2}] 0.3
    set track_y [expr {$track_y + 1.0}]

    set slice_x [expr {$slice_x + 0.6}]
}

# whole bank, side n mirrored about the centre line
load capbank
set centre 97.5
set cell_width [expr {2 * $centre}]
place capbank_half $centre 0
place capbank_half $centre 0 h

rect metal4 0 $plate_strap_bottom [expr {$centre - 1.0}] $plate_strap_top
rect metal4 [expr {$centre + 1.0}] $plate_strap_bottom $cell_width $plate_strap_top
foreach name $strap_names {
    if {$name eq "vss"} {set strap_end $strap_top(vss)} else {set strap_end [expr {$strap_bottom($name) + 0.8}]}
    rect metal2 0 $strap_bottom($name) $cell_width $strap_end
}

# ports in the order of the subcircuit
set plate_y [expr {$plate_strap_bottom + 1.0}]
set index 1
foreach {name layer x y} [list \
        p metal4 [expr {$centre / 2.0}] $plate_y \
        n metal4 [expr {$cell_width - $centre / 2.0}] $plate_y \
        trim5 metal2 0.5 $strap_centre(trim5) \
        trim4 metal2 0.5 $strap_centre(trim4) \
        trim3 metal2 0.5 $strap_centre(trim3) \
        trim2 metal2 0.5 $strap_centre(trim2) \
        trim1 metal2 0.5 $strap_centre(trim1) \
        trim0 metal2 0.5 $strap_centre(trim0) \
        vdd metal2 0.5 $strap_centre(vdd) \
        vss metal2 0.5 $strap_centre(vss)] {
    box [um $x] [um $y] [um $x] [um $y]
    label $name n $layer
    port make $index
    incr index
}

file mkdir build/layout
gds write build/layout/capbank.gds
quit -noprompt
