# core resistor unit
set res_length 111
set res_dummies 1

# op-amp, each of the pair and the load split in two halves for the common centroid
set pair_w 5
set pair_l 16
set load_w 2
set load_l 5
set load_units 4
set tail_w 1
set tail_l 4
set tail_count 2
set out_w 2
set out_l 5
set out_fingers 5
set cap_side 10

set cell vanbor_bandgap

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# cuts from one metal up to another, centred on a point
proc stack {x y from to {size 0.8}} {
    set half [expr {$size / 2.0}]
    set levels {li m1 m2 m3 m4}
    set draw {sky130::mcon_draw sky130::via1_draw sky130::via2_draw sky130::via3_draw}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
            [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
        [lindex $draw $i]
    }
}

proc place {gencell x y args} {
    global made
    set key [list $gencell {*}$args]
    if {![info exists made($key)]} {set made($key) [magic::gencell_makecell $gencell {*}$args]}
    set name $made($key)
    load $::cell
    box values 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    return $name
}

# generator geometry, relative to the device centre
proc mos {type w l {nf 1}} {
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $pitch / 2.0}]
    if {$type eq "n"} {set gate 0.275; set edge 0.78; set top 0.995} else {set gate 0.32; set edge 0.835; set top 1.095}
    return [dict create pitch $pitch strip $span gate_y [expr {$w / 2.0 + $gate}] \
        ring_x [expr {$span + 0.57}] ring_y [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.83)}] \
        half_x [expr {$span + $edge}] half_y [expr {$w / 2.0 + $top}]]
}

proc tag {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net FreeSans 0.5um 0 0 0 c $layer
}

proc pin {net layer x y} {
    tag $net $layer $x $y
    port make
}

cellname create $cell
load $cell
box values 0 0 0 0

# pnp array
# The kit cells step at 6.44 um and share their collector rings.
set pnp_pitch 6.44
set pnp_x [expr {-1.5 * $pnp_pitch - 0.13}]
set pnp_y 0
box values [grid $pnp_x]um [grid $pnp_y]um [grid $pnp_x]um [grid $pnp_y]um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 qarray nx 3 ny 3
load $cell

proc emitter {i j} {
    global pnp_x pnp_y pnp_pitch
    return [list [expr {$pnp_x + $i * $pnp_pitch + 3.35}] [expr {$pnp_y + $j * $pnp_pitch + 3.35}]]
}

for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x0 [expr {$pnp_x + $i * $pnp_pitch}]
        set y0 [expr {$pnp_y + $j * $pnp_pitch}]
        rect li [expr {$x0 + 0.3}] [expr {$y0 + 3.0}] [expr {$x0 + 1.2}] [expr {$y0 + 3.7}]
        rect li [expr {$x0 + 5.5}] [expr {$y0 + 3.0}] [expr {$x0 + 6.4}] [expr {$y0 + 3.7}]
        lassign [emitter $i $j] x y
        stack $x $y m1 m2 2.0
    }
}

# collector rings to a vss strap on each side
set pnp_size [expr {3 * $pnp_pitch + 0.26}]
foreach x [list [expr {$pnp_x + 0.38}] [expr {$pnp_x + $pnp_size - 0.38}]] {
    box values [grid [expr {$x - 0.125}]]um [grid [expr {$pnp_y + 0.6}]]um \
        [grid [expr {$x + 0.125}]]um [grid [expr {$pnp_y + $pnp_size - 0.6}]]um
    sky130::mcon_draw vert
}

# e2 ring through the eight outer emitters
lassign [emitter 0 0] left bottom
lassign [emitter 2 2] right top_row
wire m2 $left $bottom $right $bottom 1.0
wire m2 $left $top_row $right $top_row 1.0
wire m2 $left $bottom $left $top_row 1.0
wire m2 $right $bottom $right $top_row 1.0

# q1 leaves upwards on metal3
lassign [emitter 1 1] q1_x q1_y
stack $q1_x $q1_y m2 m3 1.0

# resistor array
# Units sit side by side at the generator's pitch. Positions run from the left, dummies at both ends.
set res_pitch 3.33
set res_count [expr {42 + 2 * $res_dummies}]
set res_y [expr {$pnp_y + $pnp_size + $res_length / 2.0 + 12.0}]
place sky130::sky130_fd_pr__res_high_po_2p85 0 $res_y l $res_length nx $res_count

proc unit_x {position} {
    global res_pitch res_count
    return [expr {($position - ($res_count - 1) / 2.0) * $res_pitch}]
}

set end_offset [expr {$res_length / 2.0 + 0.9975}]
set res_top [expr {$res_y + $end_offset}]
set res_bottom [expr {$res_y - $end_offset}]

# interleave, r1 in the middle
set d $res_dummies
set chain_a {}
set chain_b {}
for {set k 0} {$k < 10} {incr k} {
    lappend chain_a [expr {$d + 2 * $k}]
    lappend chain_b [expr {$d + 2 * $k + 1}]
}
for {set k 0} {$k < 10} {incr k} {
    lappend chain_a [expr {$d + 23 + 2 * $k}]
    lappend chain_b [expr {$d + 40 - 2 * $k}]
}
set r1_left [expr {$d + 20}]
set r1_right [expr {$d + 21}]

# series links
# Odd links run under the array, even ones over it. R2a links are on metal1 next to the
# array, R2b links on metal2 further out, and R2b's jump across the middle gets its own track.
foreach chain [list $chain_a $chain_b] layer {m1 m2} {
    for {set k 0} {$k < 19} {incr k} {
        set x1 [unit_x [lindex $chain $k]]
        set x2 [unit_x [lindex $chain [expr {$k + 1}]]]
        if {$k % 2 == 0} {
            set y $res_top
            set track [expr {$res_top + ($layer eq "m1" ? 3.0 : 4.5)}]
        } else {
            set y $res_bottom
            set track [expr {$res_bottom - ($layer eq "m1" ? 3.0 : 4.5)}]
            if {abs($x2 - $x1) > 3 * $res_pitch && $layer eq "m2"} {
                set track [expr {$res_bottom - 6.0}]
            }
        }
        foreach x [list $x1 $x2] {
            if {$layer eq "m2"} {stack $x $y m1 m2 0.8}
            wire $layer $x $y $x $track 0.5
        }
        wire $layer $x1 $track $x2 $track 0.5
    }
}

# top, b and the r1 link at terminal level
wire m1 [unit_x [lindex $chain_a 0]] $res_bottom [unit_x [lindex $chain_b 0]] $res_bottom 1.0
wire m1 [unit_x $r1_right] $res_bottom [unit_x [lindex $chain_b end]] $res_bottom 1.0
wire m1 [unit_x $r1_left] $res_top [unit_x $r1_right] $res_top 1.0

# dummies to the guard ring
for {set k 0} {$k < $d} {incr k} {
    foreach position [list $k [expr {$res_count - 1 - $k}]] side {-1 1} {
        set x [unit_x $position]
        set ring [expr {[unit_x [expr {$side < 0 ? 0 : $res_count - 1}]] + $side * 1.99}]
        foreach y [list $res_top $res_bottom] {
            wire m1 $x $y $ring $y 0.6
            rect li [expr {$ring - 0.3}] [expr {$y - 0.3}] [expr {$ring + 0.3}] [expr {$y + 0.3}]
            stack $ring $y li m1 0.3
        }
    }
}

# e2 from r1 down to the ring
set e2_x [unit_x $r1_left]
stack $e2_x $res_bottom m1 m3 0.8
wire m3 $e2_x $res_bottom $e2_x $top_row 0.6
stack $e2_x $top_row m2 m3 0.8

# a from the end of r2a to q1
set a_track [expr {$res_bottom - 8.0}]
set a_x [unit_x [lindex $chain_a end]]
stack $a_x $res_bottom m1 m3 0.8
wire m3 $a_x $res_bottom $a_x $a_track 0.6
stack $a_x $a_track m3 m4 0.8
wire m4 $a_x $a_track $q1_x $a_track 0.8
stack $q1_x $a_track m3 m4 0.8
wire m3 $q1_x $q1_y $q1_x $a_track 0.6

# op-amp
# Pair and load are each a 2x2 of halves, cross-coupled. The lower row of the pair and
# the upper row of the load jog their drains sideways so that every drain reaches the
# channel between the two quads on its own metal2 line.
set pair [mos n [expr {$pair_w / 2.0}] $pair_l]
set load [mos p $load_w $load_l $load_units]
set load_shift 3.0
set load_y -12.0
set load_rows [list [expr {$load_y - [dict get $load half_y] - 0.3}] [expr {$load_y + [dict get $load half_y] + 0.3}]]
set load_cols [list [expr {$load_shift - [dict get $load half_x] - 0.5}] [expr {$load_shift + [dict get $load half_x] + 0.5}]]
set channel [expr {[lindex $load_rows 0] - [dict get $load half_y] - 1.0}]
set track_d1 $channel
set track_n1 [expr {$channel - 1.2}]
set track_inm [expr {$channel - 2.4}]
set track_a [expr {$channel - 3.6}]
set pair_top [expr {$channel - 4.6}]
set pair_rows [list [expr {$pair_top - 3 * [dict get $pair half_y] - 0.6}] [expr {$pair_top - [dict get $pair half_y]}]]
set pair_cols [list [expr {-[dict get $pair half_x] - 0.5}] [expr {[dict get $pair half_x] + 0.5}]]

# pair, m1 on the diagonal from lower left
set pair_cell sky130::sky130_fd_pr__nfet_01v8_lvt
foreach row {0 1} {
    foreach col {0 1} {
        place $pair_cell [lindex $pair_cols $col] [lindex $pair_rows $row] w [expr {$pair_w / 2.0}] l $pair_l
    }
}
set strip [dict get $pair strip]
set nets_pair {{d1 n1} {n1 d1}}
set gates_pair {{inm a} {a inm}}
foreach row {0 1} {
    set y [lindex $pair_rows $row]
    foreach col {0 1} {
        set x [lindex $pair_cols $col]
        set drain [expr {$x + $strip}]
        set net [lindex $nets_pair $row $col]
        if {$row == 0} {
            wire m1 $drain $y [expr {$drain + 1.2}] $y 0.4
            set drain [expr {$drain + 1.2}]
        }
        stack $drain $y m1 m2 0.4
        wire m2 $drain $y $drain [set track_$net] 0.4
        stack $drain [set track_$net] m2 m3 0.5
        set gate_x [expr {$x + ($row == 0 ? -3.0 : 3.0)}]
        set gate_y [expr {$y + [dict get $pair gate_y]}]
        set gate_net [lindex $gates_pair $row $col]
        stack $gate_x $gate_y m1 m2 0.3
        wire m2 $gate_x $gate_y $gate_x [set track_$gate_net] 0.4
        stack $gate_x [set track_$gate_net] m2 m3 0.5
        lappend reach_$net $drain
        lappend reach_$gate_net $gate_x
    }
}

# pair rings bridged on local interconnect, tied to vss below
set ring_x [dict get $pair ring_x]
set ring_y [dict get $pair ring_y]
set low [lindex $pair_rows 0]
set high [lindex $pair_rows 1]
set vss_rail [expr {$low - [dict get $pair half_y] - 7.0}]
foreach x $pair_cols side {-1 1} {
    rect li [expr {$x - 0.5}] [expr {$low + $ring_y - 0.1}] [expr {$x + 0.5}] [expr {$high - $ring_y + 0.1}]
    set tie [expr {$x + $side * 6.0}]
    stack $tie [expr {$low - $ring_y}] li m1 0.25
    wire m1 $tie [expr {$low - $ring_y}] $tie $vss_rail 0.4
}
rect li [expr {[lindex $pair_cols 0] + $ring_x - 0.1}] [expr {$low - 0.5}] [expr {[lindex $pair_cols 1] - $ring_x + 0.1}] [expr {$low + 0.5}]
rect li [expr {[lindex $pair_cols 0] + $ring_x - 0.1}] [expr {$high - 0.5}] [expr {[lindex $pair_cols 1] - $ring_x + 0.1}] [expr {$high + 0.5}]

# tail, sources of the pair down to the tail drain
set tail [mos n $tail_w $tail_l $tail_count]
set tail_x [expr {([lindex $pair_cols 0] + [lindex $pair_cols 1]) / 2.0 - $strip - 0.5}]
set tail_y [expr {$low - [dict get $pair half_y] - [dict get $tail half_y] - 1.5}]
place sky130::sky130_fd_pr__nfet_01v8 $tail_x $tail_y w $tail_w l $tail_l nf $tail_count
set tail_link [expr {$low - [dict get $pair half_y] - 0.6}]
# The source spines stand off the strips because the gate contacts end 0.165 um from them.
foreach x $pair_cols {
    set source [expr {$x - $strip}]
    set spine [expr {$source - 0.5}]
    foreach y [list $low $high] {wire m1 $source $y $spine $y 0.3}
    wire m1 $spine $high $spine $tail_link 0.3
    stack $spine $tail_link m1 m2 0.4
}
wire m2 [expr {[lindex $pair_cols 0] - $strip - 0.5}] $tail_link [expr {[lindex $pair_cols 1] - $strip - 0.5}] $tail_link 0.4
set pitch [dict get $tail pitch]
set first [expr {$tail_x - [dict get $tail strip]}]
for {set k 0} {$k <= $tail_count} {incr k} {
    set x [expr {$first + $k * $pitch}]
    if {$k % 2} {
        stack $x $tail_y m1 m2 0.3
        wire m2 $x $tail_y $x $tail_link 0.4
    } else {
        stack $x $tail_y m1 m2 0.3
        wire m2 $x $tail_y $x $vss_rail 0.4
        stack $x $vss_rail m1 m2 0.4
    }
}
set tail_gate [expr {$tail_y - [dict get $tail gate_y]}]
wire m1 [expr {$first + 0.3}] $tail_gate [expr {$first + $tail_count * $pitch - 0.3}] $tail_gate 0.23
stack $tail_x [expr {$tail_y - [dict get $tail ring_y]}] li m1 0.25
wire m1 $tail_x [expr {$tail_y - [dict get $tail ring_y]}] $tail_x $vss_rail 0.4
set rail_left [expr {min([lindex $pair_cols 0] - 7.0, $tail_x - [dict get $tail half_x] - 1.0)}]
wire m1 $rail_left $vss_rail [expr {[lindex $pair_cols 1] + 7.0}] $vss_rail 1.0

# load, m3 on the diagonal from lower left, gates on d1
set load_cell sky130::sky130_fd_pr__pfet_01v8_lvt
foreach row {0 1} {
    foreach col {0 1} {
        place $load_cell [lindex $load_cols $col] [lindex $load_rows $row] w $load_w l $load_l nf $load_units
    }
}
set strip [dict get $load strip]
set nets_load {{d1 n1} {n1 d1}}
set vdd_rail [expr {[lindex $load_rows 1] + [dict get $load half_y] + 1.5}]
foreach row {0 1} {
    set y [lindex $load_rows $row]
    foreach col {0 1} {
        set x [lindex $load_cols $col]
        set drain [expr {$x + $strip}]
        set net [lindex $nets_load $row $col]
        if {$row == 1} {
            wire m1 $drain $y [expr {$drain + 1.2}] $y 0.4
            set drain [expr {$drain + 1.2}]
        }
        stack $drain $y m1 m2 0.4
        wire m2 $drain $y $drain [set track_$net] 0.4
        stack $drain [set track_$net] m2 m3 0.5
        lappend reach_$net $drain
    }
}
set low [lindex $load_rows 0]
set high [lindex $load_rows 1]
set ring_x [dict get $load ring_x]
set ring_y [dict get $load ring_y]
set gate_y [dict get $load gate_y]
# Each half is a series stack of units, so its strips are left open between the ends and its
# gates are joined on both rows of contacts. The link between the rows runs over a gate.
set pitch [dict get $load pitch]
foreach x $load_cols {
    foreach y [list $low $high] {
        foreach side {-1 1} {
            set contact [expr {$y + $side * $gate_y}]
            wire m1 [expr {$x - $strip + 0.3}] $contact [expr {$x + $strip - 0.3}] $contact 0.23
        }
    }
    set gate_x [expr {$x - $pitch / 2.0}]
    wire m1 $gate_x [expr {$low + $gate_y}] $gate_x [expr {$high - $gate_y}] 0.3
    stack $gate_x [expr {$low - $gate_y}] m1 m2 0.3
    wire m2 $gate_x [expr {$low - $gate_y}] $gate_x $track_d1 0.4
    stack $gate_x $track_d1 m2 m3 0.5
    lappend reach_d1 $gate_x
    set source [expr {$x - $strip}]
    set spine [expr {$source - 0.57}]
    wire m1 $spine $low $spine $vdd_rail 0.3
    stack $spine $vdd_rail m1 m3 0.5
    foreach y [list $low $high] {
        rect li [expr {$source - 0.82}] [expr {$y - 0.25}] [expr {$source - 0.32}] [expr {$y + 0.25}]
        stack [expr {$source - 0.57}] $y li m1 0.25
        wire m1 $source $y [expr {$source - 0.57}] $y 0.3
    }
}
rect nwell [expr {[lindex $load_cols 0] - [dict get $load half_x]}] [expr {$low - [dict get $load half_y]}] \
    [expr {[lindex $load_cols 1] + [dict get $load half_x]}] [expr {$high + [dict get $load half_y]}]

# output stage
# Two rows of units, sources up on the left end and drains joined on the right end.
set out [mos p $out_w $out_l $out_fingers]
set out_x [expr {[lindex $load_cols 1] + [dict get $load half_x] + [dict get $out half_x] + 5.0}]
set out_y $load_y
set out_step [expr {[dict get $out half_y] + 0.3}]
set pitch [dict get $out pitch]
set first [expr {$out_x - [dict get $out strip]}]
set last [expr {$out_x + [dict get $out strip]}]
set out_rows [list [expr {$out_y + $out_step}] [expr {$out_y - $out_step}]]
foreach y $out_rows side {1 -1} name {upper lower} {
    place sky130::sky130_fd_pr__pfet_01v8_lvt $out_x $y w $out_w l $out_l nf $out_fingers
    set source_y [expr {$y + 0.5}]
    set drain_y [expr {$y - 0.5}]
    for {set k 0} {$k <= $out_fingers} {incr k} {
        set x [expr {$first + $k * $pitch}]
        stack $x [expr {$k % 2 ? $drain_y : $source_y}] m1 m2 0.3
    }
    wire m2 $first $source_y [expr {$last - $pitch}] $source_y 0.3
    wire m2 [expr {$first + $pitch}] $drain_y $last $drain_y 0.3
    set gate_y [expr {$y + $side * [dict get $out gate_y]}]
    wire m1 [expr {$first + 0.2}] $gate_y [expr {$last - 0.2}] $gate_y 0.23
    set ring [expr {$first - 0.57}]
    rect li [expr {$ring - 0.25}] [expr {$source_y - 0.25}] [expr {$ring + 0.25}] [expr {$source_y + 0.25}]
    stack $ring $source_y li m1 0.25
    wire m1 $first $source_y $ring $source_y 0.3
    set gate($name) $gate_y
}
lassign $out_rows upper lower
set source_y [expr {$upper + 0.5}]
set drain_y [expr {$upper - 0.5}]
wire m2 $first [expr {$lower + 0.5}] $first $vdd_rail 0.4
stack $first $vdd_rail m2 m3 0.5
wire m2 $last [expr {$lower - 0.5}] $last $drain_y 0.4
set link_x [expr {$out_x - $pitch}]
stack $link_x $gate(upper) m1 m3 0.4
stack $link_x $gate(lower) m1 m3 0.4
wire m3 $link_x $gate(lower) $link_x $gate(upper) 0.4
stack $out_x [expr {$gate(lower) - 0.05}] m1 m2 0.3
wire m2 $out_x [expr {$gate(lower) - 0.05}] $out_x $track_n1 0.4
stack $out_x $track_n1 m2 m3 0.5
lappend reach_n1 $out_x
rect nwell [expr {$out_x - [dict get $out half_x]}] [expr {$lower - [dict get $out half_y]}] \
    [expr {$out_x + [dict get $out half_x]}] [expr {$upper + [dict get $out half_y]}]

# miller capacitor, top plate on n1
set cap_x [expr {$out_x + [dict get $out half_x] + $cap_side / 2.0 + 9.0}]
set cap_y $load_y
place sky130::sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $cap_side l $cap_side
set plate_x [expr {$cap_x - $cap_side / 2.0 - 0.535}]
set plate_via [expr {$cap_x - $cap_side / 2.0 - 3.0}]
wire m4 [expr {$plate_x + 0.5}] $cap_y $plate_via $cap_y 1.0
stack $plate_via $cap_y m3 m4 0.8
wire m3 $plate_via $cap_y $plate_via $track_n1 0.8
lappend reach_n1 $plate_via
set strap [expr {$cap_x + $cap_side / 2.0 + 0.67}]
wire m4 $strap [expr {$cap_y - 1.0}] $strap [expr {$cap_y + 1.0}] 0.48

# slew balance capacitor, top plate on d1 and bottom plate cd, left of the pair
set balance_x -50.0
set balance_y -28.0
place sky130::sky130_fd_pr__cap_mim_m3_1 $balance_x $balance_y w $cap_side l $cap_side
set balance_plate [expr {$balance_x - $cap_side / 2.0 - 0.535}]
set balance_via [expr {$balance_x - $cap_side / 2.0 - 3.0}]
wire m4 [expr {$balance_plate + 0.5}] $balance_y $balance_via $balance_y 1.0
wire m4 $balance_via $balance_y $balance_via $track_d1 0.8
stack $balance_via $track_d1 m3 m4 0.5
set balance_strap [expr {$balance_x + $cap_side / 2.0 + 0.67}]

# balance switch under the capacitor: cd to vss while miller_on is high
# Source on the left down to the vss rail, drain on the right up the strap to cd, and the gate
# from the bottom contact to a metal4 riser right of the strap, which meets miller_on on metal5.
set bsw [mos n 1 0.15]
set bsw_x [expr {$balance_x + 1.0}]
set bsw_y [expr {$vss_rail + 2.8}]
place sky130::sky130_fd_pr__nfet_01v8 $bsw_x $bsw_y w 1 l 0.15 viagb 100
set bsw_source [expr {$bsw_x - 1.2}]
set bsw_drain [expr {$bsw_x + 1.2}]
wire m1 [expr {$bsw_x - 0.22}] $bsw_y $bsw_source $bsw_y 0.23
stack $bsw_source $bsw_y m1 m2 0.3
wire m2 $bsw_source $bsw_y $bsw_source $vss_rail 0.3
stack $bsw_source $vss_rail m1 m2 0.4
wire m1 [expr {$bsw_x + 0.22}] $bsw_y $bsw_drain $bsw_y 0.23
stack $bsw_drain $bsw_y m1 m2 0.3
wire m2 $bsw_drain $bsw_y $balance_strap $bsw_y 0.3
stack $balance_strap $bsw_y m2 m4 0.5
wire m4 $balance_strap $balance_y $balance_strap $bsw_y 0.48
set bsw_ring [expr {$bsw_y - [dict get $bsw ring_y]}]
wire m1 [expr {$bsw_x - 0.9}] $bsw_ring [expr {$bsw_x - 0.9}] $vss_rail 0.3
wire m1 [expr {$bsw_x - 0.3}] [expr {$bsw_y + [dict get $bsw gate_y]}] [expr {$bsw_x + 0.3}] [expr {$bsw_y + [dict get $bsw gate_y]}] 0.23
set bsw_gate [expr {$bsw_y - [dict get $bsw gate_y] - 0.05}]
stack $bsw_x $bsw_gate m1 m2 0.3
set bsw_riser [expr {$balance_strap + 1.8}]
wire m2 $bsw_x $bsw_gate $bsw_riser $bsw_gate 0.3
stack $bsw_riser $bsw_gate m2 m4 0.5

# channel tracks
foreach net {d1 n1 inm a} {
    set xs [set reach_$net]
    wire m3 [tcl::mathfunc::min {*}$xs] [set track_$net] [tcl::mathfunc::max {*}$xs] [set track_$net] 0.5
}

# a from the channel to the core
set a_left [expr {[lindex $load_cols 0] - [dict get $load half_x] - 3.0}]
wire m3 $a_left $track_a [tcl::mathfunc::min {*}$reach_a] $track_a 0.5
stack $a_left $track_a m3 m4 0.8
wire m4 $a_left $track_a $a_left $a_track 0.8
wire m4 $a_left $a_track $q1_x $a_track 0.8
set inm_left [expr {$a_left - 1.5}]
wire m3 $inm_left $track_inm [tcl::mathfunc::min {*}$reach_inm] $track_inm 0.5

# supply rail
wire m3 [expr {[lindex $load_cols 0] - [dict get $load half_x]}] $vdd_rail [expr {$out_x + [dict get $out half_x]}] $vdd_rail 1.0

# switch block
# Each column is a transmission gate, nfet below and pfet above, with source and drain
# shared on metal2. Gates leave outwards, nfets to the lanes below the block and pfets
# to the lanes above it, so the two gate lines of a column never meet.
set sw_vss 0.5
set sw_vdd 17.5
set lane_pitch 0.8
foreach net {cal_n cal miller_on preset cal_src} k {0 1 2 3 4} {
    set lane($net.low) [expr {$sw_vss - 1.0 - $k * $lane_pitch}]
}
foreach net {oa_out n1 cc inm ck a b top oa_ret} k {0 1 2 3 4 5 6 7 8} {
    set lane($net) [expr {4.0 + $k * $lane_pitch}]
}
foreach net {cal cal_n miller_n preset_n} k {0 1 2 3} {
    set lane($net.high) [expr {$sw_vdd + 1.0 + $k * $lane_pitch}]
}

proc terminal {x y side {strip 0.22}} {
    set end [expr {$x + $side * 1.2}]
    wire m1 [expr {$x + $side * $strip}] $y $end $y 0.23
    stack $end $y m1 m2 0.3
    return $end
}

# An unused gate contact of a short device is under the metal1 minimum area, so it is widened.
proc pad {x y} {
    wire m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y 0.23
}

# The input select passes b and a at 0.6 to 0.8 V, where a standard pfet and nfet both sit near
# threshold at ss, -20 C and low VDD, so its pfets are lvt at the lvt minimum length.
proc column {x n_w p_w source drain n_gate p_gate {p_device pfet_01v8} {p_l 0.15}} {
    global sw_vss sw_vdd lane reach
    set n [mos n $n_w 0.15]
    set yn [expr {$sw_vss + [dict get $n ring_y]}]
    place sky130::sky130_fd_pr__nfet_01v8 $x $yn w $n_w l 0.15 viagb 100
    set top $yn
    if {$p_w > 0} {
        set p [mos p $p_w $p_l]
        set top [expr {$sw_vdd - [dict get $p ring_y]}]
        place sky130::sky130_fd_pr__$p_device $x $top w $p_w l $p_l viagt 100
        set gate_y [expr {$top + [dict get $p gate_y]}]
        pad $x [expr {$top - [dict get $p gate_y]}]
        set gate_y [expr {$gate_y + 0.05}]
        stack $x $gate_y m1 m2 0.3
        wire m2 $x $gate_y $x $lane($p_gate.high) 0.3
        stack $x $lane($p_gate.high) m2 m3 0.4
        lappend reach($p_gate.high) $x
    }
    foreach net [list $source $drain] side {-1 1} {
        set end [terminal $x $yn $side]
        if {$p_w > 0} {set end [terminal $x $top $side [expr {$p_l / 2.0 + 0.145}]]}
        wire m2 $end $yn $end [expr {max($top, $lane($net))}] 0.3
        stack $end $lane($net) m2 m3 0.4
        lappend reach($net) $end
    }
    pad $x [expr {$yn + [dict get $n gate_y]}]
    set gate_y [expr {$yn - [dict get $n gate_y] - 0.05}]
    stack $x $gate_y m1 m2 0.3
    wire m2 $x $gate_y $x $lane($n_gate.low) 0.3
    stack $x $lane($n_gate.low) m2 m3 0.4
    lappend reach($n_gate.low) $x
}

set sw_x 20.0
set sw_pitch 4.0
column $sw_x 1 4 oa_ret top cal_n cal
column [expr {$sw_x + $sw_pitch}] 1 2 cc top miller_on miller_n
column [expr {$sw_x + 2 * $sw_pitch}] 1 2 n1 oa_out preset preset_n
column [expr {$sw_x + 3 * $sw_pitch}] 1 1 b inm cal_n cal pfet_01v8_lvt 0.35
column [expr {$sw_x + 4 * $sw_pitch}] 1 1 a inm cal cal_n pfet_01v8_lvt 0.35
column [expr {$sw_x + 5 * $sw_pitch}] 2 0 ck oa_out cal_src {}
set sw_right [expr {$sw_x + 4 * $sw_pitch + 1.6}]

# miller_on to the balance switch: down from its lane on metal4, across on metal5 below the cal run
set miller_landing [expr {$sw_x + $sw_pitch + 2.0}]
set miller_level -5.5
lappend reach(miller_on.low) $miller_landing
stack $miller_landing $lane(miller_on.low) m3 m4 0.5
wire m4 $miller_landing $lane(miller_on.low) $miller_landing $miller_level 0.5
wire m4 $bsw_riser $bsw_gate $bsw_riser $miller_level 0.5
rect nwell [expr {$sw_x - 1.6}] [expr {$sw_vdd - 6.0}] $sw_right [expr {$sw_vdd + 0.3}]

# lane entries on metal4: b, top and a from above, the op-amp nets from below
set entry_b 12.0
set entry_top 13.0
set entry_a 14.0
set entry_cal 15.0
set entry_cal_n 16.0
set entry_vdd 17.0
set entry_inm [expr {$strap + 2.0}]
set entry_ck [expr {$strap + 3.5}]
lassign [list $last $plate_via $strap $entry_inm $entry_ck] entry_oa_out entry_n1 entry_cc

proc entry {net x y} {
    global lane reach
    wire m4 $x $y $x $lane($net) 0.5
    stack $x $lane($net) m3 m4 0.5
    lappend reach($net) $x
}

set b_x [expr {([unit_x $r1_right] + [unit_x [lindex $chain_b end]]) / 2}]
set b_turn 21.5
stack $b_x $res_bottom m1 m3 0.5
wire m3 $b_x $res_bottom $b_x $b_turn 0.5
stack $b_x $b_turn m3 m4 0.5
wire m4 $b_x $b_turn $entry_b $b_turn 0.5
entry b $entry_b $b_turn

# top runs over the resistor links on metal4 and drops under the a track on metal3
# The joined tops of R2a and R2b are a pin of their own, rtop, on metal1 under the start of the
# metal4 run; the top level joins rtop to top, and the stability bench breaks the main loop there.
set top_x [expr {([unit_x [lindex $chain_a 0]] + [unit_x [lindex $chain_b 0]]) / 2}]
set top_bus 28.0
set top_turn 21.0
wire m4 $top_x $res_bottom $top_x $top_bus 0.5
wire m4 $top_x $top_bus $entry_top $top_bus 0.5
stack $entry_top $top_bus m3 m4 0.5
wire m3 $entry_top $top_bus $entry_top $top_turn 0.5
stack $entry_top $top_turn m3 m4 0.5
entry top $entry_top $top_turn

entry a $entry_a $a_track

stack $last $drain_y m2 m4 0.5
entry oa_out $entry_oa_out $drain_y
entry n1 $entry_n1 $cap_y
entry cc $entry_cc $cap_y
wire m3 [tcl::mathfunc::max {*}$reach_inm] $track_inm $entry_inm $track_inm 0.5
stack $entry_inm $track_inm m3 m4 0.5
entry inm $entry_inm $track_inm

foreach net {cal cal_n} {
    set x [set entry_$net]
    stack $x $lane($net.low) m3 m4 0.5
    wire m4 $x $lane($net.low) $x $lane($net.high) 0.5
    stack $x $lane($net.high) m3 m4 0.5
    lappend reach($net.low) $x
    lappend reach($net.high) $x
}

# block rails: vss to the pnp strap and the spine, vdd down to the op-amp rail
set vss_spine [expr {[unit_x [expr {$res_count - 1}]] + 1.99}]
wire m1 [expr {$pnp_x + $pnp_size - 0.38}] $sw_vss $vss_spine $sw_vss 0.23
wire m1 $entry_vdd $sw_vdd $sw_right $sw_vdd 0.23
stack $entry_vdd $sw_vdd m1 m4 0.5
wire m4 $entry_vdd $sw_vdd $entry_vdd $vdd_rail 0.5
stack $entry_vdd $vdd_rail m3 m4 0.5

# unit banks for the calibration source and sink
# Sources and drains take metal2 lines either side of the centre, the source line on the
# side of the ring's own metal1 strap. Gates are joined on the far row of contacts.
# With half set, the last two fingers are a half unit: two units in series whose middle strip
# is left open, the end strip taking the net that the strip before the pair does not.
proc bank {type left y w l nf {half 0}} {
    set geometry [mos $type $w $l $nf]
    set x [expr {$left + [dict get $geometry strip]}]
    if {$type eq "n"} {
        place sky130::sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf $nf viagb 100
        set side -1
    } else {
        place sky130::sky130_fd_pr__pfet_01v8 $x $y w $w l $l nf $nf viagt 100
        set side 1
    }
    set offset [expr {min(0.5, $w / 2.0 - 0.2)}]
    set source_y [expr {$y + $side * $offset}]
    set drain_y [expr {$y - $side * $offset}]
    set pitch [dict get $geometry pitch]
    set first $left
    set strips(source) {}
    set strips(drain) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set role [expr {$k % 2 ? "drain" : "source"}]
        if {$half && $k == $nf - 1} {continue}
        if {$half && $k == $nf} {set role [expr {($nf - 2) % 2 ? "source" : "drain"}]}
        set strip_x [expr {$first + $k * $pitch}]
        stack $strip_x [set ${role}_y] m1 m2 0.3
        lappend strips($role) $strip_x
    }
    set last_source [tcl::mathfunc::max {*}$strips(source)]
    set last_drain [tcl::mathfunc::max {*}$strips(drain)]
    wire m2 $first $source_y $last_source $source_y 0.3
    wire m2 [tcl::mathfunc::min {*}$strips(drain)] $drain_y $last_drain $drain_y 0.3
    set gate_y [expr {$y - $side * [dict get $geometry gate_y]}]
    wire m1 [expr {$first + 0.3}] $gate_y [expr {$first + $nf * $pitch - 0.3}] $gate_y 0.23
    return [dict create source $source_y drain $drain_y gate $gate_y \
        ring [expr {$y + $side * [dict get $geometry ring_y]}] first $first \
        last_source $last_source last_drain $last_drain]
}

# calibration sink, thirteen and a half ptat units and four vref units into ck
set sink_left 30.7
set sink_ptat {}
foreach y {-24.5 -29.0} nf {9 6} half {0 1} {lappend sink_ptat [bank n $sink_left $y 1 4 $nf $half]}
set sink_vref [bank n $sink_left -33.5 1 4 4]
foreach row [concat $sink_ptat [list $sink_vref]] {
    wire m2 [dict get $row last_source] [dict get $row source] $vss_spine [dict get $row source] 0.3
    stack $vss_spine [dict get $row source] m1 m2 0.3
    wire m1 [dict get $row first] [dict get $row ring] $vss_spine [dict get $row ring] 0.3
    wire m2 [dict get $row last_drain] [dict get $row drain] $entry_ck [dict get $row drain] 0.3
    stack $entry_ck [dict get $row drain] m2 m3 0.4
}
set ck_top [dict get [lindex $sink_ptat 0] drain]
wire m3 $entry_ck $ck_top $entry_ck [dict get $sink_vref drain] 0.4
stack $entry_ck $ck_top m3 m4 0.5
entry ck $entry_ck $ck_top

# nb_ptat from the tail gate
set sink_gate_x 34.0
set tail_tap [expr {$tail_x + 1.0}]
stack $tail_tap $tail_gate m1 m3 0.4
wire m3 $tail_tap $tail_gate $sink_gate_x $tail_gate 0.4
foreach row $sink_ptat {stack $sink_gate_x [dict get $row gate] m1 m3 0.4}
wire m3 $sink_gate_x $tail_gate $sink_gate_x [dict get [lindex $sink_ptat 0] gate] 0.4
set vref_gate_x [expr {[dict get $sink_vref first] + 1.0}]
stack $vref_gate_x [dict get $sink_vref gate] m1 m2 0.3

# vss spine from the resistor ring down to the op-amp rail
wire m1 $vss_spine $res_bottom $vss_spine $vss_rail 0.4
wire m1 [lindex $pair_cols 1] $vss_rail $vss_spine $vss_rail 1.0

# calibration source, seventeen and a half ptat units in two banks, and its series switch
set source_x -50.0
set source_left -71.45
set source_banks {}
foreach y {23.5 18.8} nf {10 9} half {0 1} {lappend source_banks [bank p $source_left $y 2 4 $nf $half]}
set vdd_spine -73.4
set cs_x -26.7
set css_x -25.5
set css_y 23.5
set pb_x -70.5
wire m3 $vdd_spine $vdd_rail [expr {[lindex $load_cols 0] - [dict get $load half_x]}] $vdd_rail 1.0
wire m3 $vdd_spine $vdd_rail $vdd_spine [dict get [lindex $source_banks 0] ring] 0.5
foreach row $source_banks {
    wire m2 $vdd_spine [dict get $row source] [dict get $row first] [dict get $row source] 0.3
    stack $vdd_spine [dict get $row source] m2 m3 0.4
    wire m1 $vdd_spine [dict get $row ring] $source_x [dict get $row ring] 0.3
    stack $vdd_spine [dict get $row ring] m1 m3 0.4
    wire m2 [dict get $row last_drain] [dict get $row drain] $cs_x [dict get $row drain] 0.3
    stack $pb_x [dict get $row gate] m1 m3 0.4
}
wire m3 $pb_x [dict get [lindex $source_banks 1] gate] $pb_x [dict get [lindex $source_banks 0] gate] 0.4
wire m2 $cs_x [dict get [lindex $source_banks 1] drain] $cs_x $css_y 0.3

set css [mos p 2 0.15]
place sky130::sky130_fd_pr__pfet_01v8 $css_x $css_y w 2 l 0.15 viagt 100
wire m1 $source_x [dict get [lindex $source_banks 0] ring] $css_x [dict get [lindex $source_banks 0] ring] 0.3
set cs_end [terminal $css_x $css_y -1]
set top_end [terminal $css_x $css_y 1]
stack $top_end $css_y m2 m4 0.5
wire m4 $top_end $css_y $top_end $top_bus 0.5
set calsrc_y [expr {$css_y + [dict get $css gate_y]}]
pad $css_x [expr {$css_y - [dict get $css gate_y]}]
stack $css_x $calsrc_y m1 m2 0.3
rect nwell [expr {$source_x - 22.6}] [expr {18.8 - 2.4}] [expr {$css_x + 1.4}] [expr {$css_y + 2.4}]

# trim dac
# One column of cell stacks, one l=10 finger each, with the sixteen diode stacks spread among
# the cells and a dummy at both ends. Bits sit in pairs about b0 in the middle.
# The switch on the left of a cell drains into sn and the one on the right into sd.
set dac_x -105.0
set dac_y -13.0
set dac_pitch 3.6
set unit [mos n 1 10]
set sw [mos n 0.5 0.5]
set unit_strip [dict get $unit strip]
set unit_gate [dict get $unit gate_y]
set sw_strip [dict get $sw strip]
set sw_gate [dict get $sw gate_y]
set dac_ring [expr {$dac_x - [dict get $unit ring_x]}]
set ref_x [expr {$dac_x - 3.0}]
set left_x [expr {$dac_x + 8.2}]
set right_x [expr {$left_x + 3.4}]
set lane_sn [expr {$left_x + 1.2}]
set lane_sd [expr {$right_x + 1.2}]
set dac_nets {code0 code_n0 code1 code_n1 code2 code_n2 code3 code4 code_n4 therm0 therm_n0 therm2 therm_n2 cal cal_n vdd vss}
set k 0
foreach net $dac_nets {
    set dac_lane($net) [expr {$right_x + 2.6 + $k * 0.8}]
    incr k
}

set outward {diode t0 t1 t2 diode b2 t0 t1 diode t2 b1 diode t0 t1 diode t2 b2 diode t0 t1 diode t2 diode}
set dac_rows [concat dummy half [lreverse $outward] b0 $outward fix dummy]
set dac_gates [dict create b0 {code0 code_n0} b1 {code1 code_n1} b2 {code2 code_n2} \
    t0 {therm0 therm_n0} t1 {code4 code_n4} t2 {therm2 therm_n2} fix {vss vdd} half {cal_n cal}]

set y $dac_y
foreach kind $dac_rows {
    place sky130::sky130_fd_pr__nfet_01v8 $dac_x $y w 1 l 10 viagb 100
    set gate_line [expr {$y + $unit_gate}]
    set drain [expr {$dac_x + $unit_strip}]
    rect li [expr {$dac_ring - 0.25}] [expr {$y - 0.25}] [expr {$dac_ring + 0.25}] [expr {$y + 0.25}]
    stack $dac_ring $y li m1 0.25
    wire m1 $dac_ring $y [expr {$dac_x - $unit_strip}] $y 0.3

    if {$kind eq "dummy"} {
        foreach x [list [expr {$dac_x - $unit_strip}] $drain] {stack $x $y m1 m2 0.3}
        wire m2 [expr {$dac_x - $unit_strip}] $y $drain $y 0.3
        stack $ref_x $gate_line m1 m2 0.3
        wire m2 $ref_x $y $ref_x $gate_line 0.3
    } elseif {$kind eq "diode"} {
        stack $drain $y m1 m2 0.3
        wire m2 $drain $y $ref_x $y 0.3
        wire m2 $ref_x $y $ref_x $gate_line 0.3
        stack $ref_x $gate_line m1 m3 0.4
    } else {
        stack $ref_x $gate_line m1 m3 0.4
        lassign [dict get $dac_gates $kind] right_gate left_gate
        place sky130::sky130_fd_pr__nfet_01v8 $left_x $y w 0.5 l 0.5 viagb 100
        place sky130::sky130_fd_pr__nfet_01v8 $right_x $y w 0.5 l 0.5 viagb 100
        stack $drain $y m1 m2 0.3
        set taps [list $drain [terminal $right_x $y -1 $sw_strip]]
        terminal $right_x $y 1 $sw_strip
        stack $lane_sd $y m2 m3 0.4
        if {$kind eq "half"} {
            # the half-lsb cell dumps into vdd during the search
            lappend taps [terminal $left_x $y 1 $sw_strip]
            set dump [terminal $left_x $y -1 $sw_strip]
            wire m2 $dump $y $dump [expr {$y + 1.3}] 0.3
            wire m2 $dump [expr {$y + 1.3}] $dac_lane(vdd) [expr {$y + 1.3}] 0.3
            stack $dac_lane(vdd) [expr {$y + 1.3}] m2 m3 0.4
        } else {
            lappend taps [terminal $left_x $y -1 $sw_strip]
            terminal $left_x $y 1 $sw_strip
            stack $lane_sn $y m2 m3 0.4
        }
        set c_y [expr {$y - 1.7}]
        foreach x $taps {wire m2 $x $y $x $c_y 0.3}
        wire m2 $drain $c_y [tcl::mathfunc::max {*}$taps] $c_y 0.3

        pad $left_x [expr {$y - $sw_gate}]
        pad $right_x [expr {$y + $sw_gate}]
        foreach x [list $left_x $right_x] side {1 -1} net [list $left_gate $right_gate] {
            set gate_y [expr {$y + $side * ($sw_gate + 0.05)}]
            stack $x $gate_y m1 m2 0.3
            wire m2 $x $gate_y $dac_lane($net) $gate_y 0.3
            stack $dac_lane($net) $gate_y m2 m3 0.4
        }
        rect m1 [expr {$drain + 0.27}] [expr {$y - 1.4}] [expr {$right_x + 0.6}] [expr {$y - 1.0}]
    }
    set y [expr {$y + $dac_pitch}]
}
set dac_top [expr {$y - $dac_pitch}]

# divider bias and the reference, under the divider column
# The two pb_vref units share their vdd strip, with ref on the left and cg on the right.
set div_x -125.0
set div_pitch 6.6
set div_spine [expr {$div_x - $div_pitch - 6.0}]
set bias_p [mos p 2 4 2]
set diode [mos n 0.5 8]
set bias_pitch [dict get $bias_p pitch]
set ref_y -12.5
set diode_y -7.8
set ref_feed -16.2
set sd_level [expr {$dac_y - 2.0}]
set sn_level [expr {$dac_y - 3.0}]
set vdd_low -20.5
set k 0
foreach net {vdd cg sn sd n1 d1} {
    set div_lane($net) [expr {$div_x + 6.0 + $k * 0.8}]
    incr k
}

place sky130::sky130_fd_pr__pfet_01v8 $div_x $ref_y w 2 l 4 nf 2 viagt 100
set bias_gate [expr {$ref_y - [dict get $bias_p gate_y]}]
wire m1 [expr {$div_x - $bias_pitch + 0.3}] $bias_gate [expr {$div_x + $bias_pitch - 0.3}] $bias_gate 0.23
set vref_x [expr {$div_x - $bias_pitch / 2.0}]
stack $vref_x $bias_gate m1 m2 0.3
set ring_top [expr {$ref_y + [dict get $bias_p ring_y]}]
stack $div_x [expr {$ref_y + 0.5}] m1 m2 0.3
stack $div_x $ring_top m1 m2 0.3
wire m2 $div_x [expr {$ref_y + 0.5}] $div_x $ring_top 0.3
wire m2 $div_x [expr {$ref_y + 0.5}] $div_lane(vdd) [expr {$ref_y + 0.5}] 0.3
stack $div_lane(vdd) [expr {$ref_y + 0.5}] m2 m3 0.4
set cg_x [expr {$div_x + $bias_pitch}]
stack $cg_x [expr {$ref_y - 0.5}] m1 m2 0.3
wire m2 $cg_x [expr {$ref_y - 0.5}] $div_lane(cg) [expr {$ref_y - 0.5}] 0.3
stack $div_lane(cg) [expr {$ref_y - 0.5}] m2 m3 0.4
set ref_strip [expr {$div_x - $bias_pitch}]
stack $ref_strip [expr {$ref_y - 0.5}] m1 m2 0.3
wire m2 $ref_strip [expr {$ref_y - 0.5}] $ref_strip $ref_feed 0.3
wire m2 $ref_strip $ref_feed $ref_x $ref_feed 0.3
stack $ref_x $ref_feed m2 m3 0.4
rect nwell [expr {$div_x - [dict get $bias_p half_x]}] [expr {$ref_y - [dict get $bias_p half_y]}] \
    [expr {$div_x + [dict get $bias_p half_x]}] [expr {$ref_y + [dict get $bias_p half_y]}]

# cg diode
place sky130::sky130_fd_pr__nfet_01v8 $div_x $diode_y w 0.5 l 8 viagb 100
set ring [expr {$div_x - [dict get $diode ring_x]}]
rect li [expr {$ring - 0.25}] [expr {$diode_y - 0.25}] [expr {$ring + 0.25}] [expr {$diode_y + 0.25}]
stack $ring $diode_y li m1 0.25
wire m1 $div_spine $diode_y [expr {$div_x - [dict get $diode strip]}] $diode_y 0.3
set drain [expr {$div_x + [dict get $diode strip]}]
set diode_drain [expr {$drain + 1.0}]
wire m1 $drain $diode_y $diode_drain $diode_y 0.23
stack $diode_drain $diode_y m1 m2 0.3
set gate_line [expr {$diode_y + [dict get $diode gate_y]}]
stack $div_x $gate_line m1 m2 0.3
wire m2 $div_x $gate_line $diode_drain $gate_line 0.3
wire m2 $diode_drain $gate_line $diode_drain $diode_y 0.3
wire m2 $diode_drain $diode_y $div_lane(cg) $diode_y 0.3
stack $div_lane(cg) $diode_y m2 m3 0.4

# current dividers
# Both dividers share an array of two columns, d and n in a checkerboard, so each divider centres
# on the middle of the array. The two out units sit side by side in the row below the centre.
# Sources take the sum, drains go to vdd or the op-amp node.
# Lines of the left units cross the right units on metal2 above the row centre and those of the
# right units stay below it. The right rings reach vss only through the left ones on li.
set div_unit [mos n 4 4]
set div_y -2.8
set div_units 16
set div_rows [expr {$div_units + 2}]
set div_strip [dict get $div_unit strip]
set div_gate [dict get $div_unit gate_y]
set div_ring [dict get $div_unit ring_x]
set div_cols [list [expr {$div_x - $div_pitch}] $div_x]

for {set row 0} {$row < $div_rows} {incr row} {
    set y [expr {$div_y + $row * $div_pitch}]
    set ring [expr {[lindex $div_cols 0] - $div_ring}]
    rect li [expr {$ring - 0.25}] [expr {$y - 0.25}] [expr {$ring + 0.25}] [expr {$y + 0.25}]
    stack $ring $y li m1 0.25
    wire m1 $div_spine $y $ring $y 0.3
    rect li [expr {[lindex $div_cols 0] + $div_ring - 0.1}] [expr {$y - 0.25}] \
        [expr {[lindex $div_cols 1] - $div_ring + 0.1}] [expr {$y + 0.25}]

    foreach x $div_cols col {0 1} side {1 -1} {
        place sky130::sky130_fd_pr__nfet_01v8 $x $y w 4 l 4 viagb 100
        set source [expr {$x - $div_strip}]
        set drain [expr {$x + $div_strip}]
        set gate_line [expr {$y + $side * $div_gate}]

        if {$row == 0 || $row == $div_rows - 1} {
            set ring [expr {$x - $div_ring}]
            if {$col == 1} {stack $ring $y li m1 0.25}
            wire m1 $ring $y $source $y 0.3
            foreach end [list $source $drain] {stack $end $y m1 m2 0.3}
            wire m2 $source $y $drain $y 0.3
            stack $x $gate_line m1 m2 0.3
            wire m2 $x $y $x $gate_line 0.3
            continue
        }

        set unit [expr {$row - 1}]
        set kind [expr {($unit + $col) % 2 ? "n" : "d"}]
        set out vdd
        if {$unit == $div_units / 2 - 1} {set out [expr {$kind eq "d" ? "d1" : "n1"}]}
        foreach end [list $source $drain] net [list s$kind $out] offset [list [expr {$side * 1.5}] [expr {$side * 0.5}]] {
            set level [expr {$y + $offset}]
            stack $end $level m1 m2 0.3
            wire m2 $end $level $div_lane($net) $level 0.3
            stack $div_lane($net) $level m2 m3 0.4
        }
        stack $x $gate_line m1 m2 0.3
        wire m2 $x $gate_line $div_lane(cg) $gate_line 0.3
        stack $div_lane(cg) $gate_line m2 m3 0.4
    }
}
set div_top [expr {$y + 1.5}]
foreach net {vdd cg sn sd n1 d1} bottom [list $vdd_low [expr {$ref_y - 0.5}] $sn_level $sd_level $track_n1 $track_d1] {
    wire m3 $div_lane($net) $bottom $div_lane($net) $div_top 0.4
}

# sums from the cell column on metal4, under the column
foreach net {sd sn} {
    set level [set ${net}_level]
    stack [set lane_$net] $level m3 m4 0.4
    wire m4 [set lane_$net] $level $div_lane($net) $level 0.4
    stack $div_lane($net) $level m3 m4 0.4
    wire m3 [set lane_$net] $level [set lane_$net] $dac_top 0.4
}

# thermometer decode of code3 and code4 in kit cells over the column
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set logic_y [expr {$dac_top + 2.5}]
set logic_x [expr {$dac_x + 5.0}]
set logic_cells {
    tapvpwrvgnd_1 0.46 {}
    nor2_1 1.38 {{code4 0.26 1.2} {therm_n0 0.68 0.575} {code3 1.12 1.2}}
    inv_1 1.38 {{therm_n0 0.41 1.195} {therm0 0.935 1.185}}
    nand2_1 1.38 {{code4 0.2625 1.19} {therm_n2 0.70 1.975} {code3 1.1075 1.2}}
    inv_1 1.38 {{therm_n2 0.41 1.195} {therm2 0.935 1.185}}
}
set x $logic_x
set logic_pins {}
foreach {name width pins} $logic_cells {
    load $cell
    box values 0 0 0 0
    getcell sky130_fd_sc_hd__$name child 0 0 parent [grid $x]um [grid $logic_y]um
    foreach entry $pins {
        lassign $entry net px py
        lappend logic_pins [list $net [expr {$x + $px}] [expr {$logic_y + $py}]]
    }
    set x [expr {$x + $width}]
}
set logic_end $x
load $cell

# Pin contacts carry their metal1 and metal2 enclosures north and south, so that
# pins 0.4 um apart in a cell keep their spacing.
proc cell_pin {x y} {
    box values [grid [expr {$x - 0.085}]]um [grid [expr {$y - 0.085}]]um [grid [expr {$x + 0.085}]]um [grid [expr {$y + 0.085}]]um
    paint mcon
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    paint via1
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.18}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.18}]]um
    paint m1
    paint m2
}

set level [expr {$logic_y + 3.4}]
foreach entry [lsort -real -decreasing -index 1 $logic_pins] {
    lassign $entry net x y
    cell_pin $x $y
    wire m2 $x $y $x $level 0.2
    wire m2 $x $level $dac_lane($net) $level 0.26
    stack $dac_lane($net) $level m2 m3 0.4
    set level [expr {$level + 0.6}]
}
set lanes_top [expr {$level + 0.5}]
wire m1 $dac_ring $logic_y $logic_end $logic_y 0.48
wire m1 $logic_x [expr {$logic_y + 2.72}] $dac_lane(vdd) [expr {$logic_y + 2.72}] 0.48
stack $dac_lane(vdd) [expr {$logic_y + 2.72}] m1 m3 0.4

# dac lanes and rails
foreach net $dac_nets {
    wire m3 $dac_lane($net) [expr {$dac_y - 0.8}] $dac_lane($net) $lanes_top 0.4
}
wire m3 $ref_x $ref_feed $ref_x $dac_top 0.4
wire m3 $div_lane(d1) $track_d1 [tcl::mathfunc::min {*}$reach_d1] $track_d1 0.5
wire m3 $div_lane(n1) $track_n1 [tcl::mathfunc::min {*}$reach_n1] $track_n1 0.5
wire m1 $dac_ring $vss_rail $dac_ring $logic_y 0.4
wire m1 $div_spine $vss_rail $div_spine $div_top 0.4
wire m1 $div_spine $vss_rail $rail_left $vss_rail 1.0
set vss_tie [expr {$dac_y - 2.4}]
stack $dac_ring $vss_tie m1 m2 0.3
wire m2 $dac_ring $vss_tie $dac_lane(vss) $vss_tie 0.3
wire m3 $dac_lane(vss) $vss_tie $dac_lane(vss) $dac_y 0.4
stack $dac_lane(vss) $vss_tie m2 m3 0.4

# vdd to the source spine on metal4, the divider lane from below and the dac lanes from the side
set vdd_tie 0.0
stack $dac_lane(vdd) $vdd_tie m3 m4 0.5
wire m4 $dac_lane(vdd) $vdd_tie $vdd_spine $vdd_tie 0.5
stack $vdd_spine $vdd_tie m3 m4 0.5
stack $div_lane(vdd) $vdd_low m3 m4 0.5
wire m4 $div_lane(vdd) $vdd_low $vdd_spine $vdd_low 0.5
wire m4 $vdd_spine $vdd_low $vdd_spine $vdd_tie 0.5

# cal and cal_n over everything on metal5 to the switch block lanes
proc via4 {x y} {
    box values [grid [expr {$x - 0.6}]]um [grid [expr {$y - 0.6}]]um [grid [expr {$x + 0.6}]]um [grid [expr {$y + 0.6}]]um
    sky130::via4_draw
    paint m4
}
set landing [expr {$sw_x + 2.0}]
foreach net {cal cal_n} level [list $lane(cal.low) $lane(cal_n.high)] {
    foreach x [list $dac_lane($net) $landing] {
        stack $x $level m3 m4 0.4
        via4 $x $level
    }
    wire m5 $dac_lane($net) $level $landing $level 1.6
}
foreach x [list $bsw_riser $miller_landing] {via4 $x $miller_level}
wire m5 $bsw_riser $miller_level $miller_landing $miller_level 1.6

# switch block lanes
foreach name [array names reach] {
    set xs $reach($name)
    wire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] $lane($name) [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] $lane($name) 0.4
}

# ports
pin vss m1 [expr {[lindex $pair_cols 1] + 6.0}] $vss_rail
pin vdd m3 $load_shift $vdd_rail
tag inm m3 $inm_left $track_inm
pin nb_ptat m1 $tail_x $tail_gate
pin oa_out m2 $out_x $drain_y
tag cc m4 $strap $cap_y
tag cd m4 $balance_strap $balance_y
tag d1 m3 [expr {[tcl::mathfunc::min {*}$reach_d1] + 0.8}] $track_d1
pin n1 m3 [expr {[tcl::mathfunc::min {*}$reach_n1] + 0.8}] $track_n1
pin a m4 [expr {($a_x + $q1_x) / 2}] $a_track
pin rtop m1 $top_x $res_bottom
pin top m4 $top_x $top_bus
pin b m1 $b_x $res_bottom
tag e2 m3 $e2_x [expr {$top_row + 3.0}]
pin oa_ret m3 [lindex $reach(oa_ret) 0] $lane(oa_ret)
foreach net {cal cal_n} {pin $net m4 [set entry_$net] [expr {($lane($net.low) + $lane($net.high)) / 2}]}
foreach net {miller_on preset cal_src} {pin $net m3 [lindex $reach($net.low) 0] $lane($net.low)}
foreach net {miller_n preset_n} {pin $net m3 [lindex $reach($net.high) 0] $lane($net.high)}
pin calsrc_n m2 $css_x $calsrc_y
pin pb_ptat m3 $pb_x [dict get [lindex $source_banks 0] gate]
pin nb_vref m2 $vref_gate_x [dict get $sink_vref gate]
pin pb_vref m2 $vref_x $bias_gate
foreach net {code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n4} {pin $net m3 $dac_lane($net) [expr {$lanes_top - 0.3}]}
rect m3 [expr {$dac_lane(vss) + 0.6}] [expr {$lanes_top - 0.6}] [expr {$dac_lane(vss) + 1.2}] $lanes_top
pin code_n3 m3 [expr {$dac_lane(vss) + 0.9}] [expr {$lanes_top - 0.3}]
tag ref m3 $ref_x $dac_top
foreach net {sd sn cg} {tag $net m3 $div_lane($net) $div_top}

# outputs next to the build, kit cells stay where they are
foreach name [cellname list allcells] {
    if {$name eq "(UNNAMED)" || [string match "$env(PDK_ROOT)*" [cellname list filepath $name]]} {continue}
    load $name
    save $name
}
load $cell
gds write $cell

# full rule deck over the whole cell
# The check runs after the GDS is written, because a DRC pass leaves bloat-all output
# clipped and the res_high_po implant (rpm) then covers only part of the resistor array.
drc style drc(full)
select top cell
expand
drc check
drc catchup
drc count total
select clear
quit -noprompt
