drc off
snap internal

foreach block {ota capbank cmfb} {
    gds read build/layout/$block.gds
}
load integrator

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# the child's origin goes to x, y; a mirrored child extends to the left of it
proc place {cell name x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
    select clear
}

proc port_label {name index layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# straps of the unit, centre and half height, as drawn by ota.tcl
array set bus {
    inp {14.1 0.15} inn {13.6 0.15} outp {18.2 0.15} outn {17.2 0.15}
    vcmfb {26.3 0.15} vbn {7.5 0.15} vbnc {13.1 0.15} vbpc {17.7 0.15}
    vdd {30.05 0.5} vss {6.4 0.5}
}
set unit_width 23.3
set unit_height 30.55

# floorplan: bank at the bottom, the eight units above it, cmfb on top
set bank_width 195.0
set bank_height 132.5
set centre [expr {$bank_width / 2.0}]
set row_x [expr {$centre - 4 * $unit_width}]
set row_y [expr {$bank_height + 3.5}]
set row_end [expr {$row_x + 8 * $unit_width}]
set cmfb_width 100.0
set cmfb_x [expr {$centre - $cmfb_width / 2.0}]
set cmfb_y [expr {$row_y + $unit_height + 3.5}]
set cmfb_height 40.2
set top [expr {$cmfb_y + $cmfb_height}]

place capbank bank 0 0

# Every second unit is mirrored, so a gradient along the row reaches the
# outp and outn halves of the units alike.
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$row_x + $index * $unit_width}]
    if {$index % 2} {
        place ota unit$index [expr {$x + $unit_width}] $row_y h
    } else {
        place ota unit$index $x $row_y
    }
}

place cmfb amplifier $cmfb_x $cmfb_y

proc bus_y {net} {
    global bus row_y
    return [expr {$row_y + [lindex $bus($net) 0]}]
}

proc extend_bus {net x1 x2} {
    global bus
    set y [bus_y $net]
    set half [lindex $bus($net) 1]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# supply trunks on met3, one pair at each side, mirror images of each other
set trunk_width 2.0
set trunk(vdd,left) [expr {-6.0}]
set trunk(vss,left) [expr {-3.0}]
set trunk(vss,right) [expr {$bank_width + 1.0}]
set trunk(vdd,right) [expr {$bank_width + 4.0}]
foreach key [array names trunk] {
    rect metal3 $trunk($key) 0 [expr {$trunk($key) + $trunk_width}] $top
}

proc tap_trunks {net y} {
    global trunk trunk_width
    foreach side {left right} {
        set x [expr {$trunk($net,$side) + $trunk_width / 2.0}]
        via via2 $x $y
    }
}

# bank supplies, met2 straps along its bottom edge
set bank_strap(vdd) {8.4 9.2}
set bank_strap(vss) {9.8 11.4}
foreach net {vdd vss} {
    lassign $bank_strap($net) y1 y2
    rect metal2 $trunk($net,left) $y1 [expr {$trunk($net,right) + $trunk_width}] $y2
    tap_trunks $net [expr {($y1 + $y2) / 2.0}]
}

# row supplies
foreach net {vdd vss} {
    extend_bus $net $trunk($net,left) [expr {$trunk($net,right) + $trunk_width}]
    tap_trunks $net [bus_y $net]
}

# cmfb supplies, met1 rails at its bottom (vss) and top (vdd)
set cmfb_rail(vss) [list $cmfb_y [expr {$cmfb_y + 1.2}]]
set cmfb_rail(vdd) [list [expr {$top - 1.2}] $top]
foreach net {vdd vss} {
    lassign $cmfb_rail($net) y1 y2
    rect metal1 $trunk($net,left) $y1 [expr {$trunk($net,right) + $trunk_width}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach side {left right} {
        set x [expr {$trunk($net,$side) + $trunk_width / 2.0}]
        via via1 $x $y
        via via2 $x $y
    }
}

# outputs: one met3 riser each, at mirror positions about the centre line,
# from the bank's top-plate strap through the unit row to the cmfb's sense pins
set riser_offset 49.4
set riser(outp) [expr {$centre - $riser_offset}]
set riser(outn) [expr {$centre + $riser_offset}]
set sense_pin(outp) 3.4
set sense_pin(outn) 2.2
set plate_strap_top $bank_height
foreach net {outp outn} {
    set x $riser($net)
    set x1 [expr {$x - 0.25}]
    set x2 [expr {$x + 0.25}]
    set low [expr {$row_y - 1.5}]
    rect metal3 $x1 [expr {$low - 0.2}] $x2 [expr {$cmfb_y + $sense_pin($net) + 0.3}]
    via via2 $x [bus_y $net]
    via via3 $x $low
    rect metal4 [expr {$x - 0.3}] [expr {$plate_strap_top - 1.5}] [expr {$x + 0.3}] [expr {$low + 0.2}]
}

# vbn of the cmfb joins the row's vbn strap beside the row
set vbn_riser [expr {$row_end + 1.5}]
set cmfb_pin(vbn) 4.6
set cmfb_pin(vcm) 5.8
set cmfb_pin(vcmfb) 15.6
set cmfb_pin_x [expr {$cmfb_x + $cmfb_width - 0.6}]
extend_bus vbn $row_end [expr {$vbn_riser + 0.3}]
via via2 $vbn_riser [bus_y vbn]
set y [expr {$cmfb_y + $cmfb_pin(vbn)}]
rect metal3 [expr {$vbn_riser - 0.25}] [expr {[bus_y vbn] - 0.2}] [expr {$vbn_riser + 0.25}] [expr {$y + 0.3}]
rect metal3 $cmfb_pin_x [expr {$y - 0.3}] [expr {$vbn_riser + 0.25}] [expr {$y + 0.3}]

# cmfb output and reference, brought out to the right on met3
set stub_end [expr {$vbn_riser - 3.0}]
foreach net {vcm vcmfb} {
    set y [expr {$cmfb_y + $cmfb_pin($net)}]
    rect metal3 $cmfb_pin_x [expr {$y - 0.3}] $stub_end [expr {$y + 0.3}]
}

# row straps brought out to the left for their ports
set label_x [expr {$row_x - 2.0}]
foreach net {inp inn outp outn vcmfb vbn vbnc vbpc} {
    extend_bus $net [expr {$label_x - 0.5}] $row_x
}

# ports, in the order of the subcircuit
set index 1
foreach net {inp inn outp outn} {
    port_label $net $index metal2 $label_x [bus_y $net]
    incr index
}
port_label vcmo $index metal3 [expr {$stub_end - 0.5}] [expr {$cmfb_y + $cmfb_pin(vcmfb)}]
incr index
port_label vcmfb $index metal2 $label_x [bus_y vcmfb]
incr index
port_label vcm $index metal3 [expr {$stub_end - 0.5}] [expr {$cmfb_y + $cmfb_pin(vcm)}]
incr index
foreach {net y} {trim5 7.4 trim4 6.0 trim3 4.6 trim2 3.2 trim1 1.8 trim0 0.4} {
    box [um 0.2] [um [expr {$y - 0.3}]] [um 0.8] [um [expr {$y + 0.3}]]
    paint metal2
    port_label $net $index metal2 0.5 $y
    incr index
}
foreach net {vbn vbnc vbpc} {
    port_label $net $index metal2 $label_x [bus_y $net]
    incr index
}
foreach net {vdd vss} {
    port_label $net $index metal3 [expr {$trunk($net,left) + $trunk_width / 2.0}] [expr {$top / 2.0}]
    incr index
}

file mkdir build/layout
gds write build/layout/integrator.gds
quit -noprompt
