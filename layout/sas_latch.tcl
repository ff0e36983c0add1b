# sas_latch: StrongARM latch with its SR latch, one PMOS row over one NMOS row, mirrored about the tail

units microns
drc off
snap internal
load sas_latch
select top cell
edit

proc um {value} { return [format %.3fum $value] }

source [file join [file dirname [info script]] draw.tcl]

proc wire2 {x1 x2 y} { rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] }
proc wire3 {x y1 y2} { rect metal3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2 }
proc wire4 {x1 x2 y} { rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# Device placement
# The generator's guard ring is centred on the device origin; the diffusion sits
# 0.155 um (nfet, gate contact on top) or 0.18 um (pfet, gate contact below)
# off centre. PMOS diffusions share their bottom edge, NMOS their top edge.
set nmos_top 1.8
set pmos_bottom 4.645
array set device {}

proc place {name model w l nf x} {
    global device nmos_top pmos_bottom
    if {[string match *nfet* $model]} {
        set y [expr {$nmos_top + 0.155 - $w / 2.0}]
        set options {topc 1 botc 0 viagb 100 viagt 0}
        set ring_y [expr {$w / 2.0 + 0.63}]
    } else {
        set y [expr {$pmos_bottom - 0.18 + $w / 2.0}]
        set options {topc 0 botc 1 viagb 0 viagt 100}
        set ring_y [expr {$w / 2.0 + 0.655}]
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 {*}$options
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set device($name) [list $x $y $w $l $nf $ring_y]
}

proc strip {name i} {
    global device
    lassign $device($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc gate {name j} {
    global device
    lassign $device($name) x y w l nf
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

# Strip carried onto the guard ring's metal1, for a source on a rail
proc to_ring {name i} {
    global device nmos_top pmos_bottom
    lassign $device($name) x y w l nf ring_y
    set xs [strip $name $i]
    if {$y < $pmos_bottom} {
        rect metal1 [expr {$xs - 0.115}] [expr {$y - $ring_y}] [expr {$xs + 0.115}] [expr {$nmos_top - $w}]
    } else {
        rect metal1 [expr {$xs - 0.115}] [expr {$pmos_bottom + $w}] [expr {$xs + 0.115}] [expr {$y + $ring_y}]
    }
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# Columns, from the left end to the tail on the axis
# Each entry is the column's half width to its guard ring's centre line;
# neighbouring rings sit 0.45 um apart.
proc half {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}] }
set gap 0.45
set columns [list \
    strobe [half 0.15 1] spare [half 0.15 1] nor_hold [half 0.15 1] nor_out [half 0.15 1] \
    end [half 0.5 1] cross_b [half 0.5 1] cross_a [half 0.5 1] input_a [half 1 2] input_b [half 1 2] \
    tail [half 0.35 2]]
set x 1.3
set previous 0
foreach {name width} $columns {
    if {$previous > 0} { set x [expr {$x + $previous + $gap + $width}] }
    set column($name) $x
    set previous $width
}
set axis $column(tail)

# PMOS row, left half and its mirror
# cross_a holds M6 (drain out_a), cross_b M7 (drain out_b); the input pair is
# split into halves in the order M4 M5 tail M5 M4, so both share one centre.
place m2 pfet_01v8 1 0.15 1 $column(strobe)
place m24 pfet_01v8 1 0.15 1 $column(spare)
place m15 pfet_01v8 1 0.15 1 $column(nor_hold)
place m14 pfet_01v8 1 0.15 1 $column(nor_out)
place pd1 pfet_01v8_lvt 2 0.5 1 $column(end)
place m7a pfet_01v8_lvt 2 0.5 1 $column(cross_b)
place m6a pfet_01v8_lvt 2 0.5 1 $column(cross_a)
place m4a pfet_01v8_lvt 4 1 2 $column(input_a)
place m5a pfet_01v8_lvt 4 1 2 $column(input_b)
place m3 pfet_01v8_lvt 2 0.35 2 $axis
place m5b pfet_01v8_lvt 4 1 2 [mirror $column(input_b)]
place m4b pfet_01v8_lvt 4 1 2 [mirror $column(input_a)]
place m6b pfet_01v8_lvt 2 0.5 1 [mirror $column(cross_a)]
place m7b pfet_01v8_lvt 2 0.5 1 [mirror $column(cross_b)]
place pd2 pfet_01v8_lvt 2 0.5 1 [mirror $column(end)]
place m18 pfet_01v8 1 0.15 1 [mirror $column(nor_out)]
place m19 pfet_01v8 1 0.15 1 [mirror $column(nor_hold)]
place m22 pfet_01v8 1 0.15 1 [mirror $column(spare)]

# NMOS row; the resets of out and node sit under the outer input halves
set pitch_n 2.03
place m1 nfet_01v8 0.5 0.15 1 $column(strobe)
place m25 nfet_01v8 0.5 0.15 1 $column(spare)
place m17 nfet_01v8 0.5 0.15 1 $column(nor_hold)
place m16 nfet_01v8 0.5 0.15 1 $column(nor_out)
place nd1 nfet_01v8 1 0.3 1 $column(end)
place m9a nfet_01v8 1 0.3 1 $column(cross_b)
place m8a nfet_01v8 1 0.3 1 $column(cross_a)
place m10 nfet_01v8 0.5 0.15 1 [expr {$column(input_a) - $pitch_n / 2.0}]
place m12 nfet_01v8 0.5 0.15 1 [expr {$column(input_a) + $pitch_n / 2.0}]
place m13 nfet_01v8 0.5 0.15 1 [mirror [expr {$column(input_a) + $pitch_n / 2.0}]]
place m11 nfet_01v8 0.5 0.15 1 [mirror [expr {$column(input_a) - $pitch_n / 2.0}]]
place m8b nfet_01v8 1 0.3 1 [mirror $column(cross_a)]
place m9b nfet_01v8 1 0.3 1 [mirror $column(cross_b)]
place nd2 nfet_01v8 1 0.3 1 [mirror $column(end)]
place m20 nfet_01v8 0.5 0.15 1 [mirror $column(nor_out)]
place m21 nfet_01v8 0.5 0.15 1 [mirror $column(nor_hold)]
place m23 nfet_01v8 0.5 0.15 1 [mirror $column(spare)]

# Tracks
# Between the rows: the out pair on the NMOS gates' line and above it, then
# strobe_b, which keeps the hold pair off the out pair, then the hold pair.
# Each pair swaps tracks at the axis, so that both nets of a pair see the same
# neighbours over the same length.
set gate_n [expr {$nmos_top + 0.275}]
set gate_p [expr {$pmos_bottom - 0.32}]
set track_out_low $gate_n
set track_out_high [expr {$gate_n + 0.45}]
set track_strobe_b [expr {$gate_n + 0.9}]
set track_hold_low [expr {$gate_n + 1.35}]
set track_hold_high [expr {$gate_n + 1.8}]
set pmos_tail [expr {$pmos_bottom + 0.25}]
set pmos_node_low [expr {$pmos_bottom + 0.7}]
set pmos_node_high [expr {$pmos_bottom + 1.15}]
set pmos_drain [expr {$pmos_bottom + 1.6}]
set pmos_mid [expr {$pmos_bottom + 0.5}]
set nmos_mid [expr {$nmos_top - 0.25}]
set left_edge 0.0
set right_edge [expr {[mirror $column(strobe)] + 1.1}]

# Rails
set vdd_y [expr {$pmos_bottom + 4.0 + 0.475}]
set vss_y [expr {$nmos_top - 1.0 - 0.475}]
rect metal1 $left_edge [expr {$vdd_y - 0.24}] $right_edge [expr {$vdd_y + 0.24}]
rect metal1 $left_edge [expr {$vss_y - 0.24}] $right_edge [expr {$vss_y + 0.24}]

set pmos_names {m2 m24 m15 m14 pd1 m7a m6a m4a m5a m3 m5b m4b m6b m7b pd2 m18 m19 m22}
set nmos_names {m1 m25 m17 m16 nd1 m9a m8a m10 m12 m13 m11 m8b m9b nd2 m20 m21 m23}
foreach name $pmos_names {
    lassign $device($name) x y w l nf ring_y
    rect metal1 [expr {$x - 0.25}] [expr {$y + $ring_y}] [expr {$x + 0.25}] $vdd_y
}
foreach name $nmos_names {
    lassign $device($name) x y w l nf ring_y
    rect metal1 [expr {$x - 0.25}] $vss_y [expr {$x + 0.25}] [expr {$y - $ring_y}]
}

# One n-well over the PMOS row
rect nwell [expr {$column(strobe) - 1.055}] [expr {$pmos_bottom - 1.1}] [expr {[mirror $column(strobe)] + 1.055}] [expr {$vdd_y + 0.35}]

# Sources on the rails
# Left-hand devices put their rail source on strip 0 or 1 as listed; the
# mirrored devices on the other strip.
foreach {left right strip} {m2 {} 0 m24 m22 0 m14 m18 1 m1 {} 0 m25 m23 0 m17 m21 1 m16 m20 1
        m9a m9b 0 m8a m8b 1 m10 m11 1 m12 m13 0} {
    to_ring $left $strip
    if {$right ne ""} { to_ring $right [expr {1 - $strip}] }
}
foreach name {m3} {
    to_ring $name 0
    to_ring $name 2
}

# Dummies at the ends of the array, every terminal on its rail
foreach name {pd1 pd2 nd1 nd2} {
    to_ring $name 0
    to_ring $name 1
}
# gate pad hooked onto the source strip
foreach name {pd1 pd2} {
    set x [lindex $device($name) 0]
    set xs [strip $name 0]
    rect metal1 [expr {$xs - 0.115}] [expr {$gate_p - 0.115}] [expr {$x + 0.13}] [expr {$gate_p + 0.115}]
    rect metal1 [expr {$xs - 0.115}] [expr {$gate_p - 0.115}] [expr {$xs + 0.115}] [expr {$pmos_bottom + 0.3}]
}
foreach name {nd1 nd2} {
    set x [lindex $device($name) 0]
    set xs [strip $name 0]
    rect metal1 [expr {$xs - 0.115}] [expr {$gate_n - 0.115}] [expr {$x + 0.13}] [expr {$gate_n + 0.115}]
    rect metal1 [expr {$xs - 0.115}] [expr {$nmos_top - 0.3}] [expr {$xs + 0.115}] [expr {$gate_n + 0.115}]
}

# Gate columns joining PMOS and NMOS gates
foreach name {strobe spare nor_hold nor_out cross_b cross_a} {
    foreach x [list $column($name) [mirror $column($name)]] {
        rect metal1 [expr {$x - 0.13}] [expr {$gate_n - 0.115}] [expr {$x + 0.13}] [expr {$gate_p + 0.115}]
    }
}
foreach {name last} {m4a 1 m5a 1 m5b 1 m4b 1} {
    rect metal1 [expr {[gate $name 0] - 0.155}] [expr {$gate_p - 0.115}] [expr {[gate $name $last] + 0.155}] [expr {$gate_p + 0.115}]
}
# The tail's gate drops to strobe_b on both sides of the axis, leaving the
# axis itself to the crossings of the out and hold pairs.
set tail_gate 0.8
rect metal1 [expr {$axis - $tail_gate - 0.13}] [expr {$gate_p - 0.115}] [expr {$axis + $tail_gate + 0.13}] [expr {$gate_p + 0.115}]
foreach x [list [expr {$axis - $tail_gate}] [expr {$axis + $tail_gate}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$gate_n - 0.13}] [expr {$x + 0.13}] $gate_p
}

# strobe_b
# The track runs on to the mirror of its left end, so that every net of a
# pair crosses it alike.
set x_strobe_b [strip m2 1]
via13 $x_strobe_b $pmos_mid
via13 $x_strobe_b $nmos_mid
wire3 $x_strobe_b $nmos_mid $pmos_mid
via23 $x_strobe_b $track_strobe_b
foreach name {m10 m12 m13 m11} {
    set x [lindex $device($name) 0]
    rect metal1 [expr {$x - 0.13}] [expr {$gate_n - 0.115}] [expr {$x + 0.13}] [expr {$track_strobe_b + 0.13}]
    via12 $x $track_strobe_b h
}
via12 [expr {$axis - $tail_gate}] $track_strobe_b h
via12 [expr {$axis + $tail_gate}] $track_strobe_b h
wire2 $x_strobe_b [mirror $x_strobe_b] $track_strobe_b

# tail
foreach name {m4a m5a m5b m4b} {
    via12 [strip $name 0] $pmos_tail
    via12 [strip $name 2] $pmos_tail
}
via12 [strip m3 1] $pmos_tail
wire2 [strip m4a 0] [strip m4b 2] $pmos_tail

# node_a and node_b
# node_a (M4 drains, M6 sources, M12) takes the lower track left of the axis
# and node_b (M5 drains, M7 sources, M13) the upper one; they swap at the axis.
# Both run out past the M7 halves.
set cross_left [expr {$axis - 0.5}]
set cross_right [expr {$axis + 0.5}]
foreach {side a_track b_track} [list left $pmos_node_low $pmos_node_high right $pmos_node_high $pmos_node_low] {
    if {$side eq "left"} {
        set m4 m4a; set m5 m5a; set m6 m6a; set m7 m7a; set m12 m12; set m13 {}
        set a_end [expr {[strip m7a 0] - 0.3}]; set b_end $a_end
        set source6 1; set source7 0
    } else {
        set m4 m4b; set m5 m5b; set m6 m6b; set m7 m7b; set m12 {}; set m13 m13
        set a_end [expr {[strip m7b 1] + 0.3}]; set b_end $a_end
        set source6 0; set source7 1
    }
    via12 [strip $m4 1] $a_track
    via12 [strip $m6 $source6] $a_track
    via12 [strip $m5 1] $b_track
    via12 [strip $m7 $source7] $b_track
    if {$side eq "left"} {
        wire2 $a_end $cross_left $a_track
        wire2 $b_end $axis $b_track
    } else {
        wire2 $cross_right $a_end $a_track
        wire2 $axis $b_end $b_track
    }
}
# node_a climbs on metal3 across the axis, node_b drops on metal2
via23 $cross_left $pmos_node_low
wire3 $cross_left [expr {$pmos_node_low - 0.165}] [expr {$pmos_node_high + 0.165}]
rect metal3 [expr {$cross_left - 0.165}] [expr {$pmos_node_high - 0.165}] [expr {$cross_right + 0.165}] [expr {$pmos_node_high + 0.165}]
via23 $cross_right $pmos_node_high
rect metal2 [expr {$axis - 0.07}] [expr {$pmos_node_low - 0.07}] [expr {$axis + 0.07}] [expr {$pmos_node_high + 0.07}]

# Node resets up to their tracks: M12 on the left lower track (node_a), M13 its mirror (node_b)
set x12 [strip m12 1]
via13 $x12 $nmos_mid
wire3 $x12 $nmos_mid [expr {$pmos_node_low + 0.165}]
via23 $x12 $pmos_node_low
set x13 [strip m13 0]
via13 $x13 $nmos_mid
wire3 $x13 $nmos_mid [expr {$pmos_node_low + 0.165}]
via23 $x13 $pmos_node_low

# out_a and out_b
# Drains of each cross column drop on metal3 to their NMOS drain, M6 and M7
# drains facing each other and every node track crossing both; out_a takes
# the lower track left of the axis, out_b the upper one, and they swap at the axis.
foreach {name nmos strip_p strip_n} {m6a m8a 0 0 m7a m9a 1 1 m6b m8b 1 1 m7b m9b 0 0} {
    set xp [strip $name $strip_p]
    set xn [strip $nmos $strip_n]
    via13 $xp $pmos_drain
    via13 $xn $nmos_mid
    rect metal3 [expr {min($xp, $xn) - 0.165}] $nmos_mid [expr {max($xp, $xn) + 0.165}] $pmos_drain
}
set out_left [expr {$column(nor_out) - 0.5}]
set out_right [mirror $out_left]
# left half
via23 [strip m6a 0] $track_out_low
via23 [strip m7a 1] $track_out_high
via12 $column(cross_b) $track_out_low h
via12 $column(cross_a) $track_out_high h
via12 $column(nor_out) $track_out_low h
set x10 [strip m10 0]
via13 $x10 $nmos_mid
wire3 $x10 $nmos_mid [expr {$track_out_low + 0.165}]
via23 $x10 $track_out_low
# right half
via23 [strip m6b 1] $track_out_high
via23 [strip m7b 0] $track_out_low
via12 [mirror $column(cross_b)] $track_out_high h
via12 [mirror $column(cross_a)] $track_out_low h
via12 [mirror $column(nor_out)] $track_out_low h
set x11 [strip m11 1]
via13 $x11 $nmos_mid
wire3 $x11 $nmos_mid [expr {$track_out_low + 0.165}]
via23 $x11 $track_out_low
# out_a: lower track on the left, climbs on metal3 and crosses to the upper track
wire2 $out_left $cross_left $track_out_low
via23 $cross_left $track_out_low
wire3 $cross_left [expr {$track_out_low - 0.165}] [expr {$track_out_high + 0.165}]
rect metal3 [expr {$cross_left - 0.165}] [expr {$track_out_high - 0.165}] [expr {$cross_right + 0.165}] [expr {$track_out_high + 0.165}]
via23 $cross_right $track_out_high
wire2 $cross_right [mirror $column(cross_b)] $track_out_high
# out_b: upper track on the left, drops on metal2 at the axis
wire2 [strip m7a 1] $axis $track_out_high
rect metal2 [expr {$axis - 0.07}] [expr {$track_out_low - 0.07}] [expr {$axis + 0.07}] [expr {$track_out_high + 0.07}]
wire2 $axis $out_right $track_out_low
# the upper track's ends mirror the lower one's
wire2 $out_left [strip m7a 1] $track_out_high
# out_b's upper run reaches the axis, 0.5 um nearer than out_a's, so out_a's
# ends 0.5 um further out to give both the same length beside strobe_b.
wire2 [mirror $column(cross_b)] [expr {$out_right + 0.5}] $track_out_high

# SR latch, left half: hold = NOR(out_a, hold_b)
# M15 drain (strip 0) and M16, M17 drains (strip 0) are hold; M14 drain (strip 0)
# and M15 source (strip 1) are nor_a.
via12 [strip m15 1] $pmos_mid
via12 [strip m14 0] $pmos_mid
wire2 [strip m15 1] [strip m14 0] $pmos_mid
set x_hold [strip m15 0]
via13 $x_hold $pmos_mid
via13 $x_hold $nmos_mid
wire3 $x_hold $nmos_mid $pmos_mid
via12 [strip m16 0] $nmos_mid
wire2 $x_hold [strip m16 0] $nmos_mid
# right half, mirrored: hold_b = NOR(out_b, hold)
via12 [strip m19 0] $pmos_mid
via12 [strip m18 1] $pmos_mid
wire2 [strip m18 1] [strip m19 0] $pmos_mid
set x_hold_b [strip m19 1]
via13 $x_hold_b $pmos_mid
via13 $x_hold_b $nmos_mid
wire3 $x_hold_b $nmos_mid $pmos_mid
via12 [strip m20 1] $nmos_mid
wire2 [strip m20 1] $x_hold_b $nmos_mid

# hold and hold_b cross between the halves, swapping tracks at the axis
# hold: lower track on the left (from the spare inverter's gate to the axis),
# upper track on the right (to M19's gate); hold_b the mirror image.
via23 $x_hold $track_hold_low
via12 $column(spare) $track_hold_low h
via12 $column(nor_hold) $track_hold_high h
via23 $x_hold_b $track_hold_low
via12 [mirror $column(spare)] $track_hold_low h
via12 [mirror $column(nor_hold)] $track_hold_high h
set hold_left [expr {$axis - 1.2}]
set hold_right [expr {$axis + 1.2}]
wire2 $column(spare) $hold_left $track_hold_low
via23 $hold_left $track_hold_low
wire3 $hold_left [expr {$track_hold_low - 0.165}] [expr {$track_hold_high + 0.165}]
rect metal3 [expr {$hold_left - 0.165}] [expr {$track_hold_high - 0.165}] [expr {$hold_right + 0.165}] [expr {$track_hold_high + 0.165}]
via23 $hold_right $track_hold_high
wire2 $hold_right [mirror $column(nor_hold)] $track_hold_high
wire2 $column(nor_hold) $axis $track_hold_high
rect metal2 [expr {$axis - 0.07}] [expr {$track_hold_low - 0.07}] [expr {$axis + 0.07}] [expr {$track_hold_high + 0.07}]
wire2 $axis [mirror $column(spare)] $track_hold_low

# Output inverter on hold_b and its spare twin on hold, drains on strip 1 and its mirror
set x_spare [strip m24 1]
via13 $x_spare $pmos_mid
via13 $x_spare $nmos_mid
wire3 $x_spare $nmos_mid $pmos_mid
set x_cmp [strip m22 0]
via13 $x_cmp $pmos_mid
via13 $x_cmp $nmos_mid
wire3 $x_cmp $nmos_mid $pmos_mid
via23 $x_cmp $track_hold_high
wire2 $x_cmp $right_edge $track_hold_high

# strobe
set track_strobe $track_hold_high
via12 $column(strobe) $track_strobe h
wire2 $left_edge $column(strobe) $track_strobe

# inp and inm
# Each reaches the gates of both its halves on metal3 and runs on metal4 over
# the vdd rail; the two metal4 runs swap heights at the axis.
set in_low [expr {$vdd_y + 0.7}]
set in_high [expr {$vdd_y + 1.5}]
set inp_left [gate m4a 0]
set inp_right [mirror $inp_left]
set inm_left [gate m5a 0]
set inm_right [mirror $inm_left]
foreach {x top} [list $inp_left $in_low $inm_left $in_high $inm_right $in_low $inp_right $in_high] {
    via12 $x $gate_p h
    via23 $x $gate_p
    wire3 $x $gate_p [expr {$top + 0.165}]
    via34 $x $top
}
# inp: low on the left, jumps on metal3 under inm and goes on high; inm drops at the axis
set in_cross 0.8
wire4 1.9 [expr {$axis - $in_cross}] $in_low
via34 [expr {$axis - $in_cross}] $in_low
wire3 [expr {$axis - $in_cross}] $in_low [expr {$in_high + 0.165}]
rect metal3 [expr {$axis - $in_cross - 0.165}] [expr {$in_high - 0.165}] [expr {$axis + $in_cross + 0.165}] [expr {$in_high + 0.165}]
via34 [expr {$axis + $in_cross}] $in_high
wire4 [expr {$axis + $in_cross}] $inp_right $in_high
wire4 2.9 $axis $in_high
rect metal4 [expr {$axis - 0.15}] [expr {$in_low - 0.15}] [expr {$axis + 0.15}] [expr {$in_high + 0.15}]
wire4 $axis $inp_right $in_low
# Port ends on metal3, where the core lands its wires; the runs above start
# one micron further apart, so both nets reach the axis with the same length.
rect metal3 $left_edge [expr {$in_low - 0.165}] 2.15 [expr {$in_low + 0.165}]
via34 1.9 $in_low
rect metal3 $left_edge [expr {$in_high - 0.165}] 3.15 [expr {$in_high + 0.165}]
via34 2.9 $in_high

# Ports
proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin vdd metal1 $left_edge [expr {$vdd_y - 0.24}] [expr {$left_edge + 0.5}] [expr {$vdd_y + 0.24}] 1
pin vss metal1 $left_edge [expr {$vss_y - 0.24}] [expr {$left_edge + 0.5}] [expr {$vss_y + 0.24}] 2
pin strobe metal2 $left_edge [expr {$track_strobe - 0.07}] [expr {$left_edge + 0.5}] [expr {$track_strobe + 0.07}] 3
pin inp metal3 $left_edge [expr {$in_low - 0.165}] [expr {$left_edge + 0.5}] [expr {$in_low + 0.165}] 4
pin inm metal3 $left_edge [expr {$in_high - 0.165}] [expr {$left_edge + 0.5}] [expr {$in_high + 0.165}] 5
pin cmp metal2 [expr {$right_edge - 0.5}] [expr {$track_hold_high - 0.07}] $right_edge [expr {$track_hold_high + 0.07}] 6

select top cell
puts "sas_latch bbox [box values]"
writeall force
if {![info exists core_build]} { gds write sas_latch.gds ; quit -noprompt }
