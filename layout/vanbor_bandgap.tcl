# core resistor unit
set res_length 111
set res_dummies 1

# sizes follow spice/vanbor_bandgap.spice and spice/vanbor_opamp.spice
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
    set name [magic::gencell_makecell $gencell {*}$args]
    load $::cell
    box values 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    return $name
}

proc pin {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net FreeSans 0.5um 0 0 0 c $layer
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

# ports
pin vss m1 [expr {$pnp_x + 0.38}] [expr {$pnp_y + $pnp_size / 2}]
pin a m4 [expr {($a_x + $q1_x) / 2}] $a_track
pin top m1 [expr {([unit_x [lindex $chain_a 0]] + [unit_x [lindex $chain_b 0]]) / 2}] $res_bottom
pin b m1 [expr {([unit_x $r1_right] + [unit_x [lindex $chain_b end]]) / 2}] $res_bottom
pin e2 m3 $e2_x [expr {$top_row + 3.0}]

# full rule deck over the whole cell
drc style drc(full)
select top cell
expand
drc check
drc catchup
drc count total
select clear

# outputs next to the build, kit cells stay where they are
foreach name [cellname list allcells] {
    if {$name eq "(UNNAMED)" || [string match "$env(PDK_ROOT)*" [cellname list filepath $name]]} {continue}
    load $name
    save $name
}
load $cell
gds write $cell
quit -noprompt
