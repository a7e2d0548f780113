drc off
snap internal
load cmfb

proc um {value} {
    return [format %.3fum $value]
}

proc rect {x1 y1 x2 y2 layer} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] \
        [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    sky130::via3_draw
}

proc stub {x y1 y2} {
    rect [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 m2
}

proc strap {y x1 x2} {
    rect $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] m3
}

proc via2_column {xs y} {
    foreach x $xs {
        via2 $x $y
    }
}

proc edge_pin {name index x1 x2 y} {
    rect $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] m2
    box [um $x1] [um [expr {$y - 0.3}]] [um $x2] [um [expr {$y + 0.3}]]
    label $name c met2
    port make $index
}

set width 100.0
set height 40.2

# rails and channel tracks
set vss_top 1.2
set vdd_bottom 39.0
set track(outn) 2.2
set track(outp) 3.4
set track(vbn) 4.6
set track(vcm) 5.8
set track(vc) 7.0
set track(tail) 13.2
set track(dx) 14.4
set track(vcmfb) 15.6

# device origins are the lower left corners of their guard rings
set row 9.0
set res1_x 1.5
set res2_x 44.0
set tail_x 87.0
set pair_x 93.5
set load_x 92.0
set load_y 17.0
set cross_x 87.4
set cap_dx 15.0
set cap_dy 6.0

# sense resistors and bypass capacitors
foreach {name x} [list rs1 $res1_x rs2 $res2_x] {
    place $name sky130_fd_pr__res_high_po_0p35 $x $row \
        l 27.8 nx 48 snake 1 viagb 100
}
foreach {name x} [list cs1 $res1_x cs2 $res2_x] {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $cap_dx}] [expr {$row + $cap_dy}] \
        w 8 l 8
}

# error pair, tail and loads
place tail sky130_fd_pr__nfet_01v8 $tail_x $row \
    w 2 l 1 nf 3 topc 0 botc 1 viagb 100 viagt 100
place pair sky130_fd_pr__nfet_01v8_lvt $pair_x $row \
    w 1 l 0.5 nf 4 topc 0 botc 1 viagb 100
place load sky130_fd_pr__pfet_01v8_lvt $load_x $load_y \
    w 2.5 l 0.5 nf 2 topc 0 botc 1 viagt 100
place cross sky130_fd_pr__pfet_01v8_lvt $cross_x $load_y \
    w 1.5 l 0.5 nf 2 topc 0 botc 1 viagt 100

# rails
rect 0 0 $width $vss_top m1
rect 0 $vdd_bottom $width $height m1

# resistor terminals
foreach x [list $res1_x $res2_x] {
    foreach end {0.74 39.75} {
        set cx [expr {$x + $end}]
        box [um [expr {$cx - 0.085}]] [um [expr {$row + 0.7}]] \
            [um [expr {$cx + 0.085}]] [um [expr {$row + 2.59}]]
        sky130::mcon_draw vert
        via1 $cx [expr {$row + 0.88}]
    }
}
set rs1_outp [expr {$res1_x + 0.74}]
set rs1_vc [expr {$res1_x + 39.75}]
set rs2_outn [expr {$res2_x + 0.74}]
set rs2_vc [expr {$res2_x + 39.75}]
stub $rs1_outp [expr {$track(outp) - 0.3}] [expr {$row + 1.06}]
stub $rs1_vc [expr {$track(vc) - 0.3}] [expr {$row + 1.06}]
stub $rs2_outn [expr {$track(outn) - 0.3}] [expr {$row + 1.06}]
stub $rs2_vc [expr {$track(vc) - 0.3}] [expr {$row + 1.06}]
via2 $rs1_outp $track(outp)
via2 $rs1_vc $track(vc)
via2 $rs2_outn $track(outn)
via2 $rs2_vc $track(vc)

# capacitor plates
set cap_y [expr {$row + $cap_dy}]
foreach {x net} [list $res1_x outp $res2_x outn] {
    set cx [expr {$x + $cap_dx}]
    rect [expr {$cx + 1.0}] [expr {$track(vc) - 0.3}] [expr {$cx + 3.0}] [expr {$cap_y + 1.0}] m3
    rect [expr {$cx + 4.5}] [expr {$track($net) - 0.5}] [expr {$cx + 5.5}] [expr {$cap_y + 2.0}] m4
    via3 [expr {$cx + 5.0}] $track($net)
}

# pair gates, fingers ABBA
# Every gate stub crosses both the vc and the vcm track, so the two via2 rows
# below alone decide which half of the pair senses vc.
set pair_gates_a [list [expr {$pair_x + 0.965}] [expr {$pair_x + 3.335}]]
set pair_gates_b [list [expr {$pair_x + 1.755}] [expr {$pair_x + 2.545}]]
foreach x [concat $pair_gates_a $pair_gates_b] {
    via1 $x [expr {$row + 0.495}]
    stub $x [expr {$track(vcm) - 0.3}] [expr {$row + 0.675}]
}
via2_column $pair_gates_a $track(vc)
via2_column $pair_gates_b $track(vcm)

# pair drains and sources
foreach {finger net} {0 dx 1 tail 2 vcmfb 3 tail 4 dx} {
    set x [expr {$pair_x + 0.57 + 0.79 * $finger}]
    via1 $x [expr {$row + 1.58}]
    stub $x [expr {$row + 1.4}] [expr {$track($net) + 0.3}]
    via2 $x $track($net)
}

# tail gates and drains, sources to the ring
rect [expr {$tail_x + 0.735}] [expr {$row + 0.395}] [expr {$tail_x + 4.275}] [expr {$row + 0.625}] m1
set tail_gate [expr {$tail_x + 2.505}]
via1 $tail_gate [expr {$row + 0.495}]
stub $tail_gate [expr {$track(vbn) - 0.3}] [expr {$row + 0.675}]
via2 $tail_gate $track(vbn)
foreach finger {0 2} {
    set x [expr {$tail_x + 0.57 + 1.29 * $finger}]
    via1 $x [expr {$row + 2.58}]
    stub $x [expr {$row + 2.4}] [expr {$track(tail) + 0.3}]
    via2 $x $track(tail)
}
foreach finger {1 3} {
    set x [expr {$tail_x + 0.57 + 1.29 * $finger}]
    rect [expr {$x - 0.115}] [expr {$row + 2.7}] [expr {$x + 0.115}] [expr {$row + 3.2}] m1
}

# loads, each gate tied to its drain
rect [expr {$load_x + 0.455}] [expr {$load_y + 0.4}] [expr {$load_x + 1.195}] [expr {$load_y + 0.63}] m1
rect [expr {$load_x + 0.455}] [expr {$load_y + 0.4}] [expr {$load_x + 0.685}] [expr {$load_y + 0.835}] m1
rect [expr {$load_x + 1.525}] [expr {$load_y + 0.4}] [expr {$load_x + 2.265}] [expr {$load_y + 0.63}] m1
rect [expr {$load_x + 2.035}] [expr {$load_y + 0.4}] [expr {$load_x + 2.265}] [expr {$load_y + 0.835}] m1
rect [expr {$load_x + 1.245}] [expr {$load_y + 3.3}] [expr {$load_x + 1.475}] [expr {$load_y + 3.75}] m1
foreach {column net} {0 dx 2 vcmfb} {
    set x [expr {$load_x + 0.57 + 0.79 * $column}]
    via1 $x [expr {$load_y + 1.03}]
    stub $x [expr {$track($net) - 0.3}] [expr {$load_y + 1.21}]
    via2 $x $track($net)
}

# cross-coupled loads, each gate on the other side's drain
# Drains and gates reach their tracks on narrow metal 2, which keeps the
# spacing between a drain line and the gate via beside it.
rect [expr {$cross_x + 1.245}] [expr {$load_y + 2.3}] [expr {$cross_x + 1.475}] [expr {$load_y + 2.75}] m1
foreach {offset y net} [list 0.57 1.03 dx 0.965 0.515 vcmfb 1.755 0.515 dx 2.15 1.03 vcmfb] {
    set x [expr {$cross_x + $offset}]
    via1 $x [expr {$load_y + $y}]
    rect [expr {$x - 0.07}] [expr {$track($net) - 0.3}] [expr {$x + 0.07}] [expr {$load_y + $y}] m2
    via2 $x $track($net)
}

# channel straps
strap $track(outn) [expr {$rs2_outn - 0.4}] [expr {$width - 0.3}]
strap $track(outp) 0.3 [expr {$res1_x + $cap_dx + 5.6}]
strap $track(vbn) [expr {$tail_gate - 0.4}] [expr {$width - 0.3}]
strap $track(vcm) [expr {$pair_x + 0.5}] [expr {$width - 0.3}]
strap $track(vc) [expr {$res1_x + $cap_dx + 1.0}] [expr {$pair_x + 3.7}]
strap $track(tail) [expr {$tail_x + 0.2}] [expr {$pair_x + 3.3}]
strap $track(dx) [expr {$cross_x + 0.2}] [expr {$pair_x + 4.1}]
strap $track(vcmfb) [expr {$cross_x + 0.6}] [expr {$width - 0.3}]

# ring ties to the rails
foreach x [list [expr {$res1_x + 10.0}] [expr {$res2_x + 10.0}] [expr {$tail_x + 0.3}] [expr {$pair_x + 0.1}]] {
    rect $x [expr {$vss_top - 0.2}] [expr {$x + 0.6}] $row m1
}
rect [expr {$load_x + 1.0}] [expr {$load_y + 3.8}] [expr {$load_x + 1.7}] [expr {$vdd_bottom + 0.2}] m1
rect [expr {$cross_x + 1.0}] [expr {$load_y + 2.8}] [expr {$cross_x + 1.7}] [expr {$vdd_bottom + 0.2}] m1

# ports
edge_pin outp 1 0 1.0 $track(outp)
via2 0.6 $track(outp)
set index 2
foreach name {outn vcm vcmfb vbn} {
    edge_pin $name $index [expr {$width - 1.0}] $width $track($name)
    via2 [expr {$width - 0.6}] $track($name)
    incr index
}
box 0um [um $vdd_bottom] [um $width] [um $height]
label vdd c met1
port make 6
box 0um 0um [um $width] [um $vss_top]
label vss c met1
port make 7

select top cell
puts "cell bbox [box values]"
file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
