# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

set gds_out build/layout/ota.gds

# output cascodes xmk1, xmk2, xmj1, xmj2
set cascode_w 4
set cascode_l 1

cellname rename (UNNAMED) ota

# Coordinates fall on the 5 nm grid, which the default lambda snap would round.
snap internal

# geometry helpers, all values in um

proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via1 with its met1 landing, on a met2 track centred at y
proc pad {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]

    # The centre is snapped before the via is sized, because a via one grid
    # step short of 0.26 um gets no cut in the GDS.
    set xm [grid [expr {($x1 + $x2) / 2.0}]]
    rect via1 [expr {$xm - 0.13}] [expr {$y - 0.13}] [expr {$xm + 0.13}] [expr {$y + 0.13}]
}

proc strap {y height} {
    global cell_width
    set h [expr {$height / 2.0}]
    rect m2 0 [expr {$y - $h}] $cell_width [expr {$y + $h}]
}

# internal tracks collect the x of their vias and are drawn at the end
set tracks [dict create]

proc track_via {name x1 x2} {
    global tracks track_y
    pad $x1 $x2 $track_y($name)
    dict lappend tracks $name $x1 $x2
}

proc draw_tracks {} {
    global tracks track_y
    dict for {name xs} $tracks {
        set y $track_y($name)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

# devices

# Each device is one gencell instance with nf 1, centred at (xc, yc).  The
# gate has a poly contact at both ends, and each diffusion strip carries met1.
proc device {name model w l xc yc} {
    global devices
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0
    select cell $name
    set bw [magic::i2u [box width]]
    set bh [magic::i2u [box height]]
    move to [grid [expr {$xc - $bw / 2.0}]]um [grid [expr {$yc - $bh / 2.0}]]um
    select clear
    if {[string match *pfet* $model]} {set gate_offset 0.32} else {set gate_offset 0.275}
    set gate_y [expr {$w / 2.0 + $gate_offset}]
    dict set devices $name [dict create xc $xc yc $yc w $w l $l gate_y $gate_y]

    # At l 0.35 the generator's gate pads are short of the met1 minimum area,
    # so both are lengthened outward.
    if {$l < 0.4} {
        set half [expr {$l / 2.0 - 0.02}]
        foreach sign {1 -1} {
            set y1 [expr {$yc + $sign * ($gate_y + 0.1)}]
            set y2 [expr {$yc + $sign * ($gate_y + 0.185)}]
            rect m1 [expr {$xc - $half}] [expr {min($y1, $y2)}] [expr {$xc + $half}] [expr {max($y1, $y2)}]
        }
    }
}

proc param {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Diffusion strips are reached by a 0.14 um line along their outer edge, which
# keeps 0.14 um from the gate contact that the line passes.
proc strip_x {name side} {
    set xc [param $name xc]
    set half [expr {[param $name l] / 2.0}]
    set inner [expr {$half + 0.12}]
    set outer [expr {$half + 0.26}]
    if {$side eq "left"} {
        return [list [expr {$xc - $outer}] [expr {$xc - $inner}]]
    }
    return [list [expr {$xc + $inner}] [expr {$xc + $outer}]]
}

proc strip_line {name side y} {
    lassign [strip_x $name $side] x1 x2
    rect m1 $x1 [param $name yc] $x2 $y
}

# via pad beside a strip line, widened away from the gate
proc strip_pad {name side y} {
    lassign [strip_x $name $side] x1 x2
    if {$side eq "left"} {
        return [list [expr {$x2 - 0.26}] $x2]
    }
    return [list $x1 [expr {$x1 + 0.26}]]
}

proc strip_to {name side trk} {
    global track_y
    strip_line $name $side $track_y($trk)
    track_via $trk {*}[strip_pad $name $side $track_y($trk)]
}

proc strip_to_strap {name side y} {
    strip_line $name $side $y
    pad {*}[strip_pad $name $side $y] $y
}

# two strips of one net in one column, joined at y
proc join_strips {name_a name_b side y {trk ""}} {
    strip_line $name_a $side $y
    strip_line $name_b $side $y
    lassign [strip_x $name_a $side] a1 a2
    lassign [strip_x $name_b $side] b1 b2
    set x1 [expr {min($a1, $b1)}]
    set x2 [expr {max($a2, $b2)}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$trk ne ""} {
        if {$side eq "left"} {
            track_via $trk [expr {min($x1, $x2 - 0.26)}] $x2
        } else {
            track_via $trk $x1 [expr {max($x2, $x1 + 0.26)}]
        }
    }
}

proc gate_line {name dir y} {
    set xc [param $name xc]
    set yc [param $name yc]
    if {$dir eq "up"} {
        set y0 [expr {$yc + [param $name gate_y]}]
    } else {
        set y0 [expr {$yc - [param $name gate_y]}]
    }
    rect m1 [expr {$xc - 0.08}] $y0 [expr {$xc + 0.08}] $y
}

proc gate_to {name dir trk} {
    global track_y
    gate_line $name $dir $track_y($trk)
    set xc [param $name xc]
    track_via $trk [expr {$xc - 0.13}] [expr {$xc + 0.13}]
}

proc gate_to_strap {name dir y} {
    gate_line $name $dir $y
    set xc [param $name xc]
    pad [expr {$xc - 0.13}] [expr {$xc + 0.13}] $y
}

proc jumper {x trk_top trk_bottom} {
    global track_y
    rect m1 [expr {$x - 0.08}] $track_y($trk_bottom) [expr {$x + 0.08}] $track_y($trk_top)
    track_via $trk_top [expr {$x - 0.13}] [expr {$x + 0.13}]
    track_via $trk_bottom [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# floorplan

set cell_width 23.3

# Columns follow the lower nmos row.  The rows above reuse the columns so that
# strips of one net line up and join without a track.
set column_x {2.3 4.35 6.4 8.4 10.4 12.4 14.45 16.5 18.7 21.0}
proc col {i} {
    global column_x
    return [lindex $column_x [expr {$i - 1}]]
}
set jumper_left 1.0
set jumper_right 22.3

# Row b, the rows above it and the column pitch are sized for a cascode of
# w 4 and l 1, so any smaller cascode fits without moving the straps that the
# integrator taps.
set cascode_room [expr {max($cascode_w, 4)}]

# heights, bottom to top
set y_ring_nmos_bottom 0.4
set y_resistor 1.5
set y_vss 6.4
set y_vbn 7.5
set y_row_n2 8.8
set y_row_n1 15.4
set y_ring_nmos_top 16.95
set y_ring_pmos_bottom 17.75
set y_row_b [expr {19.5 + $cascode_room / 2.0}]
set y_row_b_top [expr {$y_row_b + $cascode_room / 2.0}]
set y_row_a [expr {$y_row_b_top + 4.6}]
set y_vdd [expr {$y_row_b_top + 6.55}]
set cell_height [expr {$y_vdd + 0.5}]

array set track_y {
    nb3 10.1  na3 10.6  qp 11.1  qn 11.6  sb 12.1  sa 12.6
    na2 16.7 nb2 18.7
}
foreach {name offset} {pa 0.8 pb 1.3 da 1.8 db 2.3} {
    set track_y($name) [expr {$y_row_b_top + $offset}]
}
set y_vbnc 13.1
set y_inn 13.6
set y_inp 14.1
set y_outn 17.2
set y_vbpc 17.7
set y_outp 18.2
set y_vcmfb [expr {$y_row_b_top + 2.8}]

# pmos row a, sources to vdd
device xmd1 sky130_fd_pr__pfet_01v8_lvt 2 0.35 [col 1] $y_row_a
device xmd2 sky130_fd_pr__pfet_01v8_lvt 2 0.35 [col 2] $y_row_a
device xml1 sky130_fd_pr__pfet_01v8_lvt 2 0.35 [col 3] $y_row_a
device xml2 sky130_fd_pr__pfet_01v8_lvt 2 0.35 [col 4] $y_row_a
device xmc2 sky130_fd_pr__pfet_01v8_lvt 2 0.35 [col 7] $y_row_a
device xmc1 sky130_fd_pr__pfet_01v8_lvt 2 0.35 [col 8] $y_row_a
device xmf1 sky130_fd_pr__pfet_01v8_lvt 0.57 0.5 [col 9] $y_row_a
device xmf2 sky130_fd_pr__pfet_01v8_lvt 0.57 0.5 [col 10] $y_row_a

# pmos row b, cascodes
device xmj1 sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l [col 1] $y_row_b
device xmj2 sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l [col 2] $y_row_b
device xmk2 sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l [col 7] $y_row_b
device xmk1 sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l [col 8] $y_row_b

# nmos row n1; each input device is split into two halves of w 1, placed ABBA
device xmr1 sky130_fd_pr__nfet_01v8 1 0.35 [col 1] $y_row_n1
device xmr2 sky130_fd_pr__nfet_01v8 1 0.35 [col 2] $y_row_n1
device xm1a sky130_fd_pr__nfet_01v8_lvt 1 0.5 [col 3] $y_row_n1
device xm2a sky130_fd_pr__nfet_01v8_lvt 1 0.5 [col 4] $y_row_n1
device xm2b sky130_fd_pr__nfet_01v8_lvt 1 0.5 [col 5] $y_row_n1
device xm1b sky130_fd_pr__nfet_01v8_lvt 1 0.5 [col 6] $y_row_n1
device xmq1 sky130_fd_pr__nfet_01v8 1 0.35 [col 7] $y_row_n1
device xmq2 sky130_fd_pr__nfet_01v8 1 0.35 [col 8] $y_row_n1

# nmos row n2, sources to vss; the source mirrors are split ABBA like the pair
device xmn1 sky130_fd_pr__nfet_01v8 2 1 [col 1] $y_row_n2
device xmn2 sky130_fd_pr__nfet_01v8 2 1 [col 2] $y_row_n2
device xms1a sky130_fd_pr__nfet_01v8 1 1 [col 3] $y_row_n2
device xms2a sky130_fd_pr__nfet_01v8 1 1 [col 4] $y_row_n2
device xms2b sky130_fd_pr__nfet_01v8 1 1 [col 5] $y_row_n2
device xms1b sky130_fd_pr__nfet_01v8 1 1 [col 6] $y_row_n2
device xmm1 sky130_fd_pr__nfet_01v8 2 1 [col 7] $y_row_n2
device xmm2 sky130_fd_pr__nfet_01v8 2 1 [col 8] $y_row_n2
device xmb1 sky130_fd_pr__nfet_01v8 0.42 1.3 [col 9] $y_row_n2
device xmb2 sky130_fd_pr__nfet_01v8 0.42 1.3 [col 10] $y_row_n2

# degeneration resistor, a snake of five segments turned horizontal
set resistor_segment 14.63
set resistor_turns 5
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrd l $resistor_segment nx $resistor_turns snake 1 guard 0
select cell xrd
rotate 90
set resistor_x [expr {($cell_width - [magic::i2u [box width]]) / 2.0}]
move to [grid $resistor_x]um [grid $y_resistor]um
set resistor_box [list [magic::i2u [lindex [box values] 0]] [magic::i2u [lindex [box values] 1]] \
    [magic::i2u [lindex [box values] 2]] [magic::i2u [lindex [box values] 3]]]
select clear

# guard rings
set ring_params [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
set ring_x [expr {$cell_width / 2.0}]
set ring_w [expr {$cell_width - 0.6}]
box [grid $ring_x]um [grid [expr {($y_ring_nmos_bottom + $y_ring_nmos_top) / 2.0}]]um \
    [grid $ring_x]um [grid [expr {($y_ring_nmos_bottom + $y_ring_nmos_top) / 2.0}]]um
sky130::guard_ring $ring_w [expr {$y_ring_nmos_top - $y_ring_nmos_bottom}] $ring_params

set ring_params [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagt 100}]
box [grid $ring_x]um [grid [expr {($y_ring_pmos_bottom + $y_vdd) / 2.0}]]um \
    [grid $ring_x]um [grid [expr {($y_ring_pmos_bottom + $y_vdd) / 2.0}]]um
sky130::guard_ring $ring_w [expr {$y_vdd - $y_ring_pmos_bottom}] $ring_params

# The well runs to both cell edges so that it merges with the neighbours.
rect nwell 0 [expr {$y_ring_pmos_bottom - 0.265}] $cell_width $cell_height

# vdd rail
strap $y_vdd 1.0
rect m1 0 [expr {$y_vdd - 0.3}] $cell_width [expr {$y_vdd + 0.3}]
for {set x 0.5} {$x < $cell_width - 0.3} {set x [expr {$x + 1.0}]} {
    rect via1 [expr {$x - 0.13}] [expr {$y_vdd - 0.13}] [expr {$x + 0.13}] [expr {$y_vdd + 0.13}]
}
foreach {name side} {xmd1 left xmd2 left xml1 right xml2 right xmc2 left xmc1 left xmf1 left xmf2 left} {
    strip_line $name $side $y_vdd
}

# vss rail, tied to the sides of the nmos ring
strap $y_vss 1.0
foreach x [list 0.3 [expr {$cell_width - 0.3}]] {
    rect m1 [expr {$x - 0.13}] [expr {$y_vss - 0.4}] [expr {$x + 0.13}] [expr {$y_vss + 0.4}]
    foreach dy {-0.25 0.25} {
        rect mcon [expr {$x - 0.085}] [expr {$y_vss + $dy - 0.085}] [expr {$x + 0.085}] [expr {$y_vss + $dy + 0.085}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y_vss - 0.13}] [expr {$x + 0.13}] [expr {$y_vss + 0.13}]
}
foreach name {xmn1 xmn2 xms1a xms2a xms2b xms1b xmm1 xmm2 xmb1 xmb2} {
    strip_to_strap $name left $y_vss
}

# vcmfb strap and correction gates
strap $y_vcmfb 0.3
foreach name {xmf1 xmf2} {
    gate_to_strap $name down $y_vcmfb
}

# vbpc strap and cascode gates
strap $y_vbpc 0.3
foreach name {xmj1 xmj2 xmk2 xmk1} {
    gate_to_strap $name down $y_vbpc
}

# vbnc strap and nmos cascode gates
strap $y_vbnc 0.3
foreach name {xmr1 xmr2 xmq1 xmq2} {
    gate_to_strap $name down $y_vbnc
}

# vbn strap and nmos source gates
strap $y_vbn 0.3
foreach name {xms1a xms2a xms2b xms1b xmb1 xmb2} {
    gate_to_strap $name down $y_vbn
}

# inputs
strap $y_inp 0.3
strap $y_inn 0.3
foreach name {xm1a xm1b} {
    gate_to_strap $name down $y_inp
}
foreach name {xm2a xm2b} {
    gate_to_strap $name down $y_inn
}

# outputs
strap $y_outp 0.3
strap $y_outn 0.3

# The via landing spans both strips, because the longer pmos cascode has its
# strip outside the pad of the nmos one and a short landing leaves a met1 notch.
foreach {upper lower y} [list xmk1 xmq2 $y_outp xmk2 xmq1 $y_outn] {
    join_strips $upper $lower left $y
    lassign [strip_pad $lower left $y] x1 x2
    pad [expr {min($x1, [lindex [strip_x $upper left] 0])}] $x2 $y
}

# diode loads and their mirror gates (da, db)
foreach {name net} {xml1 da xmc1 da xmd1 da xml2 db xmc2 db xmd2 db} {
    gate_to $name down $net
}
join_strips xml1 xm1a left [expr {($y_ring_nmos_top + $y_ring_pmos_bottom) / 2.0}]
join_strips xml2 xm2a left [expr {($y_ring_nmos_top + $y_ring_pmos_bottom) / 2.0}]
track_via da {*}[strip_pad xml1 left $track_y(da)]
track_via db {*}[strip_pad xml2 left $track_y(db)]
strip_to xm1b left da
strip_to xm2b left db

# first copy and correction drains (pa, pb)
join_strips xmc1 xmk1 right $track_y(pa) pa
join_strips xmc2 xmk2 right $track_y(pb) pb
strip_to xmf1 right pa
strip_to xmf2 right pb

# second copy (pc, pd)
join_strips xmd1 xmj1 right [expr {($track_y(pa) + $track_y(pb)) / 2.0}]
join_strips xmd2 xmj2 right [expr {($track_y(pa) + $track_y(pb)) / 2.0}]

# nmos mirror input (na, nb), carried down to row n2 over the xmb columns
join_strips xmj1 xmr1 left $track_y(na2) na2
join_strips xmj2 xmr2 left $track_y(nb2) nb2
jumper [col 9] na2 na3
jumper [col 10] nb2 nb3
foreach {name net} {xmn1 na3 xmm1 na3 xmn2 nb3 xmm2 nb3} {
    gate_to $name up $net
}

# cascode sources (ra, rb)
join_strips xmr1 xmn1 right [expr {($track_y(qn) + $track_y(sb)) / 2.0}]
join_strips xmr2 xmn2 right [expr {($track_y(qn) + $track_y(sb)) / 2.0}]

# output mirror nodes (qn, qp)
join_strips xmq1 xmm1 right $track_y(qn) qn
join_strips xmq2 xmm2 right $track_y(qp) qp
strip_to xmb2 right qn
strip_to xmb1 right qp

# pair sources (sa, sb) and the resistor between them
join_strips xm1a xms1a right $track_y(sa) sa
join_strips xm1b xms1b right $track_y(sa) sa
join_strips xm2a xms2a right $track_y(sb) sb
join_strips xm2b xms2b right $track_y(sb) sb

# After the turn the snake starts at the left end of its upper segment and
# ends at the right end of its lower one; segments are 0.83 um apart.
lassign $resistor_box rx1 ry1 rx2 ry2
set ry [expr {($ry1 + $ry2) / 2.0}]
set end_offset [expr {($resistor_turns - 1) / 2.0 * 0.83}]
foreach {x_end y_end x_jump net} [list \
        [expr {$rx1 + 0.6}] [expr {$ry + $end_offset}] $jumper_left sa \
        [expr {$rx2 - 0.6}] [expr {$ry - $end_offset}] $jumper_right sb] {
    rect mcon [expr {$x_end - 0.085}] [expr {$y_end - 0.085}] [expr {$x_end + 0.085}] [expr {$y_end + 0.085}]
    rect m1 [expr {min($x_end, $x_jump) - 0.145}] [expr {$y_end - 0.115}] \
        [expr {max($x_end, $x_jump) + 0.145}] [expr {$y_end + 0.115}]
    rect m1 [expr {$x_jump - 0.08}] $y_end [expr {$x_jump + 0.08}] $track_y($net)
    track_via $net [expr {$x_jump - 0.13}] [expr {$x_jump + 0.13}]
}

draw_tracks

# ports, in the order of the subcircuit
set port_y [list inp $y_inp inn $y_inn outp $y_outp outn $y_outn vcmfb $y_vcmfb \
    vbn $y_vbn vbnc $y_vbnc vbpc $y_vbpc vdd $y_vdd vss $y_vss]
set index 1
foreach {name y} $port_y {
    box [grid [expr {$cell_width / 2.0}]]um [grid $y]um [grid [expr {$cell_width / 2.0}]]um [grid $y]um
    label $name c m2
    port make $index
    incr index
}

box 0um 0um [grid $cell_width]um [grid $cell_height]um
property FIXED_BBOX [box values]

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
