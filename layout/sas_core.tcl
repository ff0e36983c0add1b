# sas_core: serial cell, preamplifier and latch placed and wired, with the vcm decoupling

set core_build 1
set here [file dirname [file normalize [info script]]]
foreach part {sas_cell sas_preamp sas_latch} {
    source [file join $here $part.tcl]
}

units microns
drc off
snap internal
load sas_core
select top cell
edit

# The preamplifier's script defines procedures of the same names, so the shared ones come back here
source [file join $here draw.tcl]

# Via stacks with their landings, from the lower metal named to the upper one
proc via {x y from to} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set cut_half {0.13 0.14 0.16 0.59}
    set land_half {0.2 0.2 0.25 0.8 0.8}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set k $first} {$k <= $last} {incr k} {
        set h [lindex $land_half $k]
        if {$k == 3 && $last == 4} { set h 0.8 }
        rect [lindex $layers $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set k $first} {$k < $last} {incr k} {
        set h [lindex $cut_half $k]
        rect [lindex $cuts $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Parts, by their own origins
getcell sas_cell child 0 0 parent 0um 0um
identify xcell
getcell sas_preamp child 0 0 parent 135um 0um
identify xpre
getcell sas_latch child 0 0 parent 286um 60um
identify xlatch
select clear

# Decoupling of vcm in the lower two 20 um units, and more of vdd_pair's
# filter in the upper two, bottom plates on vss
set decap_origins {2 64 26 64 2 88 26 88}
set index 0
foreach {x y} $decap_origins {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 core_decap_$index w 20 l 20
    incr index
}
select clear
rect metal3 2 84.0 47.86 88.4
rect metal3 23.5 64 26.5 108.4

# Rails
# The latch's right end, where its rails, vss, vdd and cmp are met
set latch_end 336.44
set rail_end [expr {$latch_end + 4.0}]
rect metal1 -3.5 -3.5 $rail_end -0.5
rect metal1 135 -0.5 281.4 0
rect metal1 -3.5 119.5 $rail_end 121

# vss to the cell, the decoupling and the latch
vwire metal2 -2.8 -2.0 74.0 0.4
via -2.8 -2.0 metal1 metal2
hwire metal2 -2.8 0.5 59.35 0.4
rect metal3 0.6 73.6 2.5 74.4
via 1.0 74.0 metal2 metal3
hwire metal2 -2.8 1.0 74.0 0.4
set x [expr {$latch_end + 3.43}]
rect metal1 [expr {$latch_end - 0.17}] 60.085 [expr {$x + 0.3}] 60.565
vwire metal2 $x -2.0 60.325 0.4
via $x -2.0 metal1 metal2
via $x 60.325 metal1 metal2

# vdd_sw down the left edge to the cell's switch row, vdd to the latch
rect metal1 -1.9 3.2 0.2 3.68
via -1.5 3.44 metal1 metal3
vwire metal3 -1.5 3.44 113.0 0.4
set x [expr {$latch_end + 2.13}]
rect metal1 [expr {$latch_end - 0.17}] 68.88 [expr {$x + 0.3}] 69.36
via $x 69.12 metal1 metal3
vwire metal3 $x 69.12 120.25 0.4
via $x 120.25 metal1 metal3

# Kit device placed by its centre, with the generator's parameters; the
# preamplifier's segment and jumper procedures read its centre from geometry
proc put {name device x y args} {
    global geometry
    box 0 0 0 0
    eval magic::gencell sky130::$device $name $args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set geometry($name) [list $x $y]
}

# Switch supply filter: four 21 um units on vdd_sw, bottom plates on vss, and
# a 25-segment res_high_po from the top rail
set units {60.0 75.0 85.0 75.0 60.0 100.0 85.0 100.0}
set index 0
foreach {x y} $units {
    put filter_c_$index sky130_fd_pr__cap_mim_m3_1 $x $y w 21 l 21
    incr index
}
rect metal3 46.5 61.5 99.0 113.5
foreach {x y} $units {
    set x [expr {$x - 0.73}]
    vwire metal4 $x [expr {$y - 9.0}] [expr {$y + 9.0}] 2.0
}
# Each unit's bottom plate rises to a metal4 strip on its right, so the top
# plates join down each column on metal4. The left column is vdd_sw, the
# right one vdd_pair.
vwire metal4 59.27 84.0 91.0 2.0
vwire metal4 84.27 84.0 91.0 2.0
vwire metal4 59.27 109.0 113.6 2.0
hwire metal5 -1.5 59.27 113.0 1.6
via -1.5 113.0 metal3 metal5
via45 59.27 113.0
via45 59.27 75.0
vwire metal4 84.27 109.0 116.0 2.0
hwire metal4 -2.3 84.27 116.0 1.0
via -2.3 116.0 metal3 metal4

# vdd_pair's resistor sits under its own capacitor
put pair_r sky130_fd_pr__res_high_po_0p35 80.95 90.0 w 0.35 l 34 nx 9
for {set k 0} {$k < 8} {incr k} {
    jumper pair_r $k 9 34 [expr {$k % 2 ? "top" : "bottom"}]
}
set x [segment pair_r 0 9]
vwire metal1 $x 107.0 119.6 0.3
set x [segment pair_r 8 9]
via12 $x 72.0
vwire metal2 $x 60.0 72.0 0.3
via $x 60.0 metal2 metal4
vwire metal4 $x 60.0 66.0 1.0

# vdd_pair down the left edge to the pair's rail
set y [expr {([row 2] + [row 3]) / 2.0}]
vwire metal3 -2.3 $y 116.0 0.4
via12 -2.3 $y v
via23 -2.3 $y v
hwire metal1 -2.43 0.3 $y 0.3

put filter_r sky130_fd_pr__res_high_po_0p35 114.0 90.0 w 0.35 l 40 nx 25
for {set k 0} {$k < 24} {incr k} {
    jumper filter_r $k 25 40 [expr {$k % 2 ? "top" : "bottom"}]
}
set x [segment filter_r 0 25]
vwire metal1 $x 110.0 119.6 0.3
set x [segment filter_r 24 25]
via $x 69.0 metal1 metal5
vwire metal5 $x 69.0 75.0 1.6
hwire metal5 58.47 [expr {$x + 0.8}] 75.0 1.6

# vcm from the cell up to the decoupling
hwire metal2 129.2 130.8 14.6 0.3
via 130.5 14.6 metal2 metal4
vwire metal4 130.5 14.6 96.0 0.6
via 130.5 96.0 metal4 metal5
hwire metal5 10.0 131.3 96.0 1.6
foreach x {12.0 36.0} {
    vwire metal5 $x 74.0 96.0 1.6
    via $x 74.0 metal4 metal5
    vwire metal4 $x 106.0 116.0 1.0
}

# stor and vth into the preamplifier, kept short and apart
hwire metal3 129.0 133.165 44.3 0.44
vwire metal3 133.0 44.3 48.36 0.33
via 133.0 48.36 metal2 metal3
hwire metal2 133.0 135.8 48.36 0.5
vwire metal3 134.2 47.16 99.665 0.33
via 134.2 47.16 metal2 metal3
hwire metal2 134.2 135.8 47.16 0.5

# vth filter right of the preamplifier, above the latch: two 22.5 um units
# stacked 4 um apart, bottom plates on vss, the serpentine to their left.
# The lower plate keeps 1.4 um from the latch's metal3 (capm.2b).
put vth_c_0 sky130_fd_pr__cap_mim_m3_1 306.5 83.55 w 22.5 l 22.5
put vth_c_1 sky130_fd_pr__cap_mim_m3_1 306.5 110.05 w 22.5 l 22.5
rect metal3 295.05 72.1 319.41 121.5
vwire metal4 306.5 83.55 110.05 2.0
put vth_r sky130_fd_pr__res_high_po_0p35 290.0 95.0 w 0.35 l 34 nx 8
for {set k 0} {$k < 7} {incr k} {
    jumper vth_r $k 8 34 [expr {$k % 2 ? "top" : "bottom"}]
}

# vth enters at the top edge on metal2
set x [segment vth_r 0 8]
vwire metal1 $x 112.0 116.0 0.3
via12 $x 116.0
vwire metal2 $x 116.0 121.5 0.3

# vth_filt on metal5 across the preamplifier, clear of the vdd rail, down to the old vth wire
set x [segment vth_r 7 8]
vwire metal1 $x 112.0 116.5 0.3
via $x 116.5 metal1 metal5
vwire metal5 $x 99.5 116.5 1.6
hwire metal5 132.5 306.5 99.5 1.6
via45 306.5 99.5
via 132.5 99.5 metal3 metal5
hwire metal3 132.5 134.2 99.5 0.33

# vss to the filter's bottom plates, the latch's vss riser run on up the right edge
set x [expr {$latch_end + 3.43}]
vwire metal2 $x 60.325 75.2 0.4
hwire metal2 318.0 [expr {$x + 0.2}] 75.0 0.4
via23 318.0 75.0

# ibias
vwire metal3 132.0 -3.5 27.52 0.33
via 132.0 27.52 metal2 metal3
hwire metal2 132.0 136.0 27.52 0.5

# Gain stage tail capacitor right of the latch: twelve 22 um units, bottom
# plates on vss through the latch's vss riser, top plates on the tail
set index 0
foreach x {356.0 382.0 408.0} {
    foreach y {15.0 41.0 67.0 93.0} {
        put tail_c_$index sky130_fd_pr__cap_mim_m3_1 $x $y w 22 l 22
        incr index
    }
    vwire metal4 $x 15.0 93.0 2.0
    via $x 28.0 metal4 metal5
}
# The bottom plates' metal3, open around the two tail risers' via stacks
rect metal3 342.4 3.0 421.0 26.4
rect metal3 342.4 29.6 421.0 105.0
rect metal3 342.4 26.4 367.4 29.6
rect metal3 370.6 26.4 393.4 29.6
rect metal3 396.6 26.4 421.0 29.6
hwire metal2 339.87 343.0 10.0 0.4
via 343.0 10.0 metal2 metal3

# Under each unit, an nfet_01v8 gate of 20 x 20 um from the tail to vss, 3.1 pF
# more in inversion at the tail's 1.33 to 1.40 V. Source, drain and guard ring
# drop to the bottom plates in the gap below the unit, clear of the MIM caps
# (capm.8); the gates join risers on metal1 in the gaps between the columns.
# The generator's cell puts the diffusion 0.155 um below its centre, the gate's
# metal1 from y + 10.16 to y + 10.39 and the ring's from y - 10.59 to y - 10.36,
# and the source and drain strips 10.145 um either side of x.
proc tail_gate {name x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 20 l 20 nf 1 guard 1 topc 1 botc 0 viagb 100 viagt 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y + 0.155 - ($y2 - $y1) / 2.0}]]
    select clear
    foreach dx {-10.145 10.145} {
        vwire metal1 [expr {$x + $dx}] [expr {$y - 10.5}] [expr {$y - 9.9}] 0.23
    }
}

set index 0
foreach x {356.0 382.0 408.0} {
    foreach y {15.0 41.0 67.0 93.0} {
        set name tail_n_$index
        tail_gate $name $x $y
        set riser [expr {$x < 370.0 ? 369.0 : 395.0}]
        hwire metal1 [expr {$x + ($riser > $x ? 9.9 : -9.9)}] $riser [expr {$y + 10.275}] 0.23
        set gap [expr {$y < 20.0 ? 3.5 : $y - 13.0}]
        foreach dx {-6.0 6.0} {
            vwire metal1 [expr {$x + $dx}] $gap [expr {$y - 10.4}] 0.3
            via13 [expr {$x + $dx}] $gap
        }
        incr index
    }
}
foreach riser {369.0 395.0} {
    vwire metal1 $riser 25.16 103.39 0.3
    via $riser 28.0 metal1 metal5
}

# Start-up of the tail, below the latch. While the gain pair carries no current
# its common-mode node out_cm sits near vss, su_a is off, the long su_b pulls
# startup to vdd and su_c charges the tail from vdd; once the pair conducts,
# out_cm rises, startup falls and su_c is off. Places by the cells' centres:
# su_a gate metal1 y + 1.005 to 1.235, strips +-0.395, ring metal1 y - 1.745;
# su_c the same with y + 2.005 and y - 2.745; su_b gate metal1 y - 0.465 to
# -0.235, strips +-10.145 from y - 0.03 to 0.39, ring metal1 y + 0.75 to 0.98.
put su_a sky130_fd_pr__nfet_01v8 300.0 8.0 w 2 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100 viagt 0
put su_c sky130_fd_pr__nfet_01v8 316.0 8.0 w 4 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100 viagt 0
put su_b sky130_fd_pr__pfet_01v8 312.0 40.0 w 0.42 l 20 nf 1 guard 1 topc 0 botc 1 viagb 0 viagt 100

# vss: the rings down to the rail, su_a's source onto its ring, su_b's gate
vwire metal1 300.0 -0.5 6.4 0.3
vwire metal1 316.0 -0.5 5.4 0.3
rect metal1 299.49 6.3 299.72 6.9
rect metal1 300.9 6.255 304.15 6.485
vwire metal1 304.0 6.255 39.65 0.3

# vdd: a metal3 riser down from the latch's supply riser, su_b's source and
# ring and su_c's drain
vwire metal3 [expr {$latch_end + 2.13}] 8.0 69.12 0.4
via [expr {$latch_end + 2.13}] 40.865 metal1 metal3
hwire metal1 322.6 [expr {$latch_end + 2.13}] 40.865 0.23
rect metal1 301.74 40.3 301.97 40.85
via12 316.395 8.0
hwire metal2 316.395 [expr {$latch_end + 2.13}] 8.0 0.3
via23 [expr {$latch_end + 2.13}] 8.0

# tail: su_c's source up to the tail's metal5
via12 315.605 8.0
hwire metal2 310.0 315.605 8.0 0.3
vwire metal2 310.0 8.0 28.0 0.3
via 310.0 28.0 metal2 metal5

# out_cm from the load pair's gate bar to su_a's gate
via12 262.0 27.52 h
hwire metal2 262.0 298.0 27.52 0.3
vwire metal2 298.0 9.12 27.52 0.3
hwire metal2 298.0 300.0 9.12 0.3
via12 300.0 9.12 h

# startup: su_a's drain to su_c's gate and su_b's drain
via12 300.395 7.85
hwire metal2 300.395 306.0 7.85 0.3
vwire metal2 306.0 7.85 32.0 0.3
hwire metal2 306.0 322.145 32.0 0.3
vwire metal2 316.0 10.12 32.0 0.3
via12 316.0 10.12 h
vwire metal2 322.145 32.0 40.18 0.3
via12 322.145 40.18

# Tail from the preamplifier's riser on metal5, below vth_filt
via 210.0 93.0 metal3 metal5
vwire metal5 210.0 27.2 93.0 1.6
hwire metal5 210.0 408.0 28.0 1.6

# Preamplifier outputs into the latch
# outp's riser runs on above its turn by the 3.2 um that outm climbs further,
# so that both wires are equally long and run side by side.
hwire metal2 281.0 283.0 79.365 0.5
via 283.0 79.365 metal2 metal3
vwire metal3 283.0 69.655 82.565 0.33
hwire metal3 283.0 286.4 69.82 0.33
hwire metal2 281.0 284.4 83.365 0.5
via 284.4 83.365 metal2 metal3
vwire metal3 284.4 70.455 83.365 0.33
hwire metal3 284.4 286.4 70.62 0.33

# strobe
vwire metal3 284.0 -3.5 63.875 0.33
via 284.0 63.875 metal2 metal3
hwire metal2 284.0 286.4 63.875 0.14

# Phase inputs down to the edge
set phases {ph_out 3.945 ph_out_b 14.345 ph_share 40.145 ph_share_b 49.945 ph_empty 50.895 ph_empty_b 60.695
    ph_in 61.645 ph_in_b 72.045 ph_ref 95.695 ph_ref_b 106.095}
foreach {name x} $phases {
    vwire metal3 $x -3.5 0.5 0.33
}

# Ports
pin vdd metal1 -3.5 119.5 -3.0 121 1
pin vss metal1 -3.5 -3.5 -3.0 -0.5 2
pin ibias metal3 131.835 -3.5 132.165 -3.0 3
pin vcm metal5 10.0 95.2 11.0 96.8 4
set x [segment vth_r 0 8]
pin vth metal2 [expr {$x - 0.15}] 121.0 [expr {$x + 0.15}] 121.5 5
pin tia_in metal2 0 13.85 0.5 14.15 6
pin tia_out metal2 0 15.65 0.5 15.95 7
set index 8
foreach {name x} $phases {
    pin $name metal3 [expr {$x - 0.165}] -3.5 [expr {$x + 0.165}] -3.0 $index
    incr index
}
pin strobe metal3 283.835 -3.5 284.165 -3.0 18
pin cmp metal2 [expr {$latch_end - 0.5}] 63.805 $latch_end 63.945 19

select top cell
puts "sas_core bbox [box values]"
writeall force
gds write sas_core.gds
quit -noprompt
