# sas_latch: StrongARM latch with its SR latch, one PMOS row over one NMOS row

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
    set device($name) [list $x $y $w $l $nf $ring_y [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]]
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

# Columns
# Neighbouring guard rings sit 0.45 um apart, centre line to centre line
proc half {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}] }
set gap 0.45
set pitch_n 2.03
set x_m2 1.3
set x_m6 [expr {$x_m2 + [half 0.15 1] + $gap + [half 0.3 2]}]
set x_m4 [expr {$x_m6 + [half 0.5 1] + $gap + [half 1 4]}]
set axis [expr {$x_m4 + [half 1 4] + $gap + [half 0.35 2]}]
set x_m5 [expr {2 * $axis - $x_m4}]
set x_m7 [expr {2 * $axis - $x_m6}]
set x_m14 [expr {2 * $axis - $x_m2}]
set x_m15 [expr {$x_m14 + $pitch_n}]
set x_m19 [expr {$x_m15 + $pitch_n}]
set x_m18 [expr {$x_m19 + $pitch_n}]
set x_m22 [expr {$x_m18 + $pitch_n}]

# PMOS row
place m2 pfet_01v8 1 0.15 1 $x_m2
place m6 pfet_01v8_lvt 4 0.5 1 $x_m6
place m4 pfet_01v8_lvt 4 1 4 $x_m4
place m3 pfet_01v8_lvt 2 0.35 2 $axis
place m5 pfet_01v8_lvt 4 1 4 $x_m5
place m7 pfet_01v8_lvt 4 0.5 1 $x_m7
place m14 pfet_01v8 1 0.15 1 $x_m14
place m15 pfet_01v8 1 0.15 1 $x_m15
place m19 pfet_01v8 1 0.15 1 $x_m19
place m18 pfet_01v8 1 0.15 1 $x_m18
place m22 pfet_01v8 1 0.15 1 $x_m22

# NMOS row
# node_a drops from m4's inner drain straight onto m12's drain
set x_m12 [expr {[strip m4 3] + 0.22}]
set x_m10 [expr {$x_m12 - $pitch_n}]
set x_m13 [expr {2 * $axis - $x_m12}]
set x_m11 [expr {2 * $axis - $x_m10}]
place m1 nfet_01v8 0.5 0.15 1 $x_m2
place m8 nfet_01v8 1 0.3 2 $x_m6
place m10 nfet_01v8 0.5 0.15 1 $x_m10
place m12 nfet_01v8 0.5 0.15 1 $x_m12
place m13 nfet_01v8 0.5 0.15 1 $x_m13
place m11 nfet_01v8 0.5 0.15 1 $x_m11
place m9 nfet_01v8 1 0.3 2 $x_m7
place m16 nfet_01v8 0.5 0.15 1 $x_m14
place m17 nfet_01v8 0.5 0.15 1 $x_m15
place m21 nfet_01v8 0.5 0.15 1 $x_m19
place m20 nfet_01v8 0.5 0.15 1 $x_m18
place m23 nfet_01v8 0.5 0.15 1 $x_m22

# Tracks
set gate_n [expr {$nmos_top + 0.275}]
set gate_p [expr {$pmos_bottom - 0.32}]
# hold_b takes the track next to strobe_b, so that out_a and out_b see it alike
set track_hold_b [expr {$gate_n + 0.45}]
set track_low [expr {$gate_n + 0.9}]
set track_high [expr {$gate_n + 1.35}]
set track_edge [expr {$gate_n + 1.8}]
set pmos_low [expr {$pmos_bottom + 0.25}]
set pmos_mid [expr {$pmos_bottom + 0.5}]
set pmos_node [expr {$pmos_bottom + 0.8}]
set pmos_out [expr {$pmos_bottom + 1.0}]
set nmos_mid [expr {$nmos_top - 0.25}]
set left_edge 0.0
set right_edge [expr {$x_m22 + 1.1}]

# Rails
set vdd_y [expr {$pmos_bottom + 4.0 + 0.475}]
set vss_y [expr {$nmos_top - 1.0 - 0.475}]
rect metal1 $left_edge [expr {$vdd_y - 0.24}] $right_edge [expr {$vdd_y + 0.24}]
rect metal1 $left_edge [expr {$vss_y - 0.24}] $right_edge [expr {$vss_y + 0.24}]

foreach name {m2 m3 m14 m15 m19 m18 m22} {
    lassign $device($name) x y w l nf ring_y
    rect metal1 [expr {$x - 0.25}] [expr {$y + $ring_y}] [expr {$x + 0.25}] $vdd_y
}
foreach name {m1 m10 m12 m13 m11 m16 m17 m21 m20 m23} {
    lassign $device($name) x y w l nf ring_y
    rect metal1 [expr {$x - 0.25}] $vss_y [expr {$x + 0.25}] [expr {$y - $ring_y}]
}

# One n-well over the PMOS row
rect nwell [expr {$x_m2 - 1.055}] [expr {$pmos_bottom - 1.1}] [expr {$x_m22 + 1.055}] [expr {$vdd_y + 0.35}]

# Sources on the rails
to_ring m2 0
to_ring m3 0
to_ring m3 2
to_ring m14 0
to_ring m18 1
to_ring m22 0
foreach name {m1 m11 m13 m16 m17 m23} { to_ring $name 0 }
foreach name {m10 m12 m20 m21} { to_ring $name 1 }
foreach name {m8 m9} {
    to_ring $name 0
    to_ring $name 2
}

# Gate columns joining PMOS and NMOS gates
foreach x [list $x_m2 $x_m6 $x_m7 $x_m14 $x_m15 $x_m19 $x_m18 $x_m22] {
    rect metal1 [expr {$x - 0.13}] [expr {$gate_n - 0.115}] [expr {$x + 0.13}] [expr {$gate_p + 0.115}]
}
foreach {name last} {m3 1 m4 3 m5 3} {
    rect metal1 [expr {[gate $name 0] - 0.155}] [expr {$gate_p - 0.115}] [expr {[gate $name $last] + 0.155}] [expr {$gate_p + 0.115}]
}
foreach name {m8 m9} {
    rect metal1 [expr {[gate $name 0] - 0.155}] [expr {$gate_n - 0.115}] [expr {[gate $name 1] + 0.155}] [expr {$gate_n + 0.115}]
}
rect metal1 [expr {$axis - 0.13}] [expr {$gate_n - 0.13}] [expr {$axis + 0.13}] $gate_p

# strobe_b
set x_strobe_b [strip m2 1]
via13 $x_strobe_b $pmos_mid
via13 $x_strobe_b $nmos_mid
wire3 $x_strobe_b $nmos_mid $pmos_mid
via23 $x_strobe_b $gate_n
foreach x [list $x_m10 $x_m12 $axis $x_m13 $x_m11] { via12 $x $gate_n h }
# Run on to the mirror of its left end, so that out_a and out_b cross it alike
wire2 $x_strobe_b [expr {2 * $axis - $x_strobe_b}] $gate_n

# tail
foreach x [list [strip m4 0] [strip m4 2] [strip m4 4] [strip m3 1] [strip m5 0] [strip m5 2] [strip m5 4]] {
    via12 $x $pmos_low
}
wire2 [strip m4 0] [strip m5 4] $pmos_low

# node_a and node_b
set x_node_a [strip m12 0]
set x_node_b [strip m13 1]
via12 [strip m6 1] $pmos_node
via12 [strip m4 1] $pmos_node
via13 $x_node_a $pmos_node
wire2 [strip m6 1] $x_node_a $pmos_node
via12 [strip m7 0] $pmos_node
via12 [strip m5 3] $pmos_node
via13 $x_node_b $pmos_node
wire2 $x_node_b [strip m7 0] $pmos_node
via13 $x_node_a $nmos_mid
via13 $x_node_b $nmos_mid
wire3 $x_node_a $nmos_mid $pmos_node
wire3 $x_node_b $nmos_mid $pmos_node

# out_a and out_b
# The trunks are mirror images and swap tracks at the axis, so that strobe_b
# below them and the tail above them couple to both alike.
set trunk_left [expr {[strip m6 0] - 0.185}]
set trunk_right [expr {$x_m18 + 0.16}]
set cross_a [expr {$axis - 0.5}]
set cross_b [expr {$axis + 0.5}]
via13 [strip m6 0] $pmos_out
via13 [strip m8 1] $nmos_mid
rect metal3 [expr {[strip m6 0] - 0.165}] $nmos_mid [expr {[strip m8 1] + 0.165}] $pmos_out
via23 [strip m6 0] $track_low
via13 [strip m10 0] $nmos_mid
wire3 [strip m10 0] $nmos_mid [expr {$track_low + 0.165}]
via23 [strip m10 0] $track_low
wire2 $trunk_left $cross_a $track_low
via23 $cross_a $track_low
wire3 $cross_a $track_low $track_high
rect metal3 [expr {$cross_a - 0.165}] [expr {$track_high - 0.165}] [expr {$cross_b + 0.165}] [expr {$track_high + 0.165}]
via23 $cross_b $track_high
wire2 $cross_b $trunk_right $track_high
via12 $x_m7 $track_high h
via12 $x_m14 $track_high h

via13 [strip m7 1] $pmos_out
via13 [strip m9 1] $nmos_mid
rect metal3 [expr {[strip m9 1] - 0.165}] $nmos_mid [expr {[strip m7 1] + 0.165}] $pmos_out
via23 [strip m7 1] $track_low
via13 [strip m11 1] $nmos_mid
wire3 [strip m11 1] $nmos_mid [expr {$track_low + 0.165}]
via23 [strip m11 1] $track_low
wire2 $trunk_left $axis $track_high
rect metal2 [expr {$axis - 0.07}] [expr {$track_low - 0.07}] [expr {$axis + 0.07}] [expr {$track_high + 0.07}]
wire2 $axis $trunk_right $track_low
via12 $x_m6 $track_high h
via12 $x_m18 $track_low h

# nor_a and nor_b
via12 [strip m14 1] $pmos_mid
via12 [strip m15 0] $pmos_mid
wire2 [strip m14 1] [strip m15 0] $pmos_mid
via12 [strip m19 1] $pmos_mid
via12 [strip m18 0] $pmos_mid
wire2 [strip m19 1] [strip m18 0] $pmos_mid

# hold
set x_hold [strip m15 1]
via13 $x_hold $pmos_mid
via13 $x_hold $nmos_mid
wire3 $x_hold $nmos_mid $pmos_mid
via12 [strip m16 1] $nmos_mid
wire2 [strip m16 1] $x_hold $nmos_mid
via23 $x_hold $track_edge
via12 $x_m19 $track_edge h
wire2 $x_hold $x_m19 $track_edge

# hold_b
set x_hold_b [strip m19 0]
via13 $x_hold_b $pmos_mid
via13 $x_hold_b $nmos_mid
wire3 $x_hold_b $nmos_mid $pmos_mid
via12 [strip m20 0] $nmos_mid
wire2 $x_hold_b [strip m20 0] $nmos_mid
via23 $x_hold_b $track_hold_b
via12 $x_m15 $track_hold_b h
via12 $x_m22 $track_hold_b h
wire2 $x_m15 $x_m22 $track_hold_b

# cmp
set x_cmp [strip m22 1]
via13 $x_cmp $pmos_mid
via13 $x_cmp $nmos_mid
wire3 $x_cmp $nmos_mid $pmos_mid
via23 $x_cmp $track_edge
wire2 $x_cmp $right_edge $track_edge

# strobe
via12 $x_m2 $track_edge h
wire2 $left_edge $x_m2 $track_edge

# inp and inm, mirrored up to metal3 runs over the vdd rail
set inp_y [expr {$vdd_y + 0.7}]
set inm_y [expr {$vdd_y + 1.4}]
set x_inp [gate m4 0]
set x_inm [gate m5 3]
via12 $x_inp $gate_p h
via23 $x_inp $gate_p
wire3 $x_inp $gate_p [expr {$inp_y + 0.165}]
rect metal3 $left_edge [expr {$inp_y - 0.165}] [expr {$x_inp + 0.165}] [expr {$inp_y + 0.165}]
via12 $x_inm $gate_p h
via23 $x_inm $gate_p
wire3 $x_inm $gate_p [expr {$inm_y + 0.165}]
rect metal3 $left_edge [expr {$inm_y - 0.165}] [expr {$x_inm + 0.165}] [expr {$inm_y + 0.165}]

# Ports
proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin vdd metal1 $left_edge [expr {$vdd_y - 0.24}] [expr {$left_edge + 0.5}] [expr {$vdd_y + 0.24}] 1
pin vss metal1 $left_edge [expr {$vss_y - 0.24}] [expr {$left_edge + 0.5}] [expr {$vss_y + 0.24}] 2
pin strobe metal2 $left_edge [expr {$track_edge - 0.07}] [expr {$left_edge + 0.5}] [expr {$track_edge + 0.07}] 3
pin inp metal3 $left_edge [expr {$inp_y - 0.165}] [expr {$left_edge + 0.5}] [expr {$inp_y + 0.165}] 4
pin inm metal3 $left_edge [expr {$inm_y - 0.165}] [expr {$left_edge + 0.5}] [expr {$inm_y + 0.165}] 5
pin cmp metal2 [expr {$right_edge - 0.5}] [expr {$track_edge - 0.07}] $right_edge [expr {$track_edge + 0.07}] 6

select top cell
puts "sas_latch bbox [box values]"
writeall force
if {![info exists core_build]} { gds write sas_latch.gds ; quit -noprompt }
