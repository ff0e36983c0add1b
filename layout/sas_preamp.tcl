# Comparator preamplifier of the skin-conductance channel
units microns
drc off
snap internal
load sas_preamp -force

proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hwire {layer x1 x2 y {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Device placement
#
# Every kit cell is placed so that its bounding box is centred on x and on the
# diffusion centre y. With the gate contact at the top only, the diffusion sits
# 0.155 um below the centre of the cell.
proc place {name device x y args} {
    global geometry
    box 0 0 0 0
    eval magic::gencell sky130::$device $name $args
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set offset [dict get $args offset]
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y + $offset - ($y2 - $y1) / 2.0}]]
    select clear
    set geometry($name) [list $x $y]
}

proc fet {name device x y w l nf} {
    global geometry
    box 0 0 0 0
    magic::gencell sky130::$device $name w $w l $l nf $nf topc 1 botc 0 viagb 100
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y + 0.155 - ($y2 - $y1) / 2.0}]]
    select clear
    set geometry($name) [list $x $y $w $l $nf]
    set top [expr {$y + $w / 2.0}]
    rect metal1 [expr {[strip $name 0] + 0.165}] [expr {$top + 0.16}] [expr {[strip $name $nf] - 0.165}] [expr {$top + 0.39}]
}

proc strip {name k} {
    global geometry
    lassign $geometry($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc top {name} {
    global geometry
    lassign $geometry($name) x y w
    return [expr {$y + $w / 2.0}]
}

proc bottom {name} {
    global geometry
    lassign $geometry($name) x y w
    return [expr {$y - $w / 2.0}]
}

# Strip k joined to the guard ring
proc tie {name k} {
    set x [strip $name $k]
    rect metal1 [expr {$x - 0.115}] [expr {[bottom $name] - 0.5}] [expr {$x + 0.115}] [expr {[bottom $name] + 0.1}]
}

# Strips joined to a horizontal metal2 track
proc tap {name strips y} {
    foreach k $strips { via1 [strip $name $k] $y }
}

# Gate, source and drain shorted for a dummy
proc dummy {name} {
    global geometry
    lassign $geometry($name) x y w l nf
    rect metal1 [expr {[strip $name 0] - 0.115}] [expr {[top $name] - 0.5}] [expr {[strip $name $nf] + 0.115}] [expr {[top $name] + 0.39}]
}

proc gate {name} {
    global geometry
    lassign $geometry($name) x y w l
    return [list [expr {[strip $name 0] + ($l + 0.29) / 2.0}] [expr {[top $name] + 0.32}]]
}

proc even {nf} { set list {} ; for {set k 0} {$k <= $nf} {incr k 2} { lappend list $k } ; return $list }
proc odd {nf} { set list {} ; for {set k 1} {$k <= $nf} {incr k 2} { lappend list $k } ; return $list }

set right 146.4
set ceiling 121.0

# Rails
rect metal1 0 0 $right 2.8
rect metal1 0 119.5 $right $ceiling

# Sink row
set ys 15.245
fet m1 sky130_fd_pr__nfet_01v8 2.98 [expr {2.5 + 0.74 + 1.0}] 2 2 1
fet m14 sky130_fd_pr__nfet_01v8 7.54 [expr {2.5 + 0.74 + 0.5}] 1 2 1
set x 14.1
foreach name {m6 m7 m8 m9 m13 m12 m11 m10} {
    fet $name sky130_fd_pr__nfet_01v8 $x $ys 24 6 1
    set x [expr {$x + 8.56}]
}
tie m1 0
tie m14 0
tie m9 1
tie m13 0
foreach {left next} {m6 m7 m7 m8 m8 m9 m13 m12 m12 m11 m11 m10} {
    rect metal1 [expr {[strip $left 1] - 0.115}] [expr {$ys + 2}] [expr {[strip $next 0] + 0.115}] [expr {$ys + 3}]
}

# Bias gate line
set gatebar [expr {[top m6] + 0.16}]
rect metal1 0.5 $gatebar [expr {[strip m10 1] - 0.165}] [expr {$gatebar + 0.23}]
vwire metal1 2.98 [top m1] [expr {$gatebar + 0.1}] 0.3
vwire metal1 7.54 [top m14] [expr {$gatebar + 0.1}] 0.3
rect metal1 3.8 [expr {[top m1] - 0.14}] [expr {[strip m1 1] + 0.115}] [expr {[top m1] + 0.39}]
rect metal1 0.5 [expr {$gatebar - 0.045}] 1.2 [expr {$gatebar + 0.275}]
via1 0.85 [expr {$gatebar + 0.115}]
rect metal2 0 [expr {$gatebar - 0.2}] 1.2 [expr {$gatebar + 0.43}]

# Load pair
fet m19 sky130_fd_pr__nfet_01v8 109.98 $ys 24 12 1
fet m20 sky130_fd_pr__nfet_01v8 124.54 $ys 24 12 1
tie m19 0
tie m20 0
rect metal1 [expr {[strip m19 0] + 0.165}] $gatebar [expr {[strip m20 1] - 0.165}] [expr {$gatebar + 0.23}]

# Follower well
set dnw_left 1.0
set dnw_right 96.48
set dnw_bottom 31.4
set dnw_top 68.76
set yf 39.96
set yc 58.39
rect dnwell $dnw_left $dnw_bottom $dnw_right $dnw_top
rect nwell [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_bottom + 1.03}]
rect nwell [expr {$dnw_left - 0.4}] [expr {$dnw_top - 1.03}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
rect nwell [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_left + 1.03}] [expr {$dnw_top + 0.4}]
rect nwell [expr {$dnw_right - 1.03}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]

# Nwell walls between the isolated p-wells
rect nwell 32.13 $dnw_bottom 33.69 49.36
rect nwell 63.79 $dnw_bottom 65.35 49.36
rect nwell $dnw_left 47.8 $dnw_right 49.36
rect nwell 24.945 47.8 72.455 $dnw_top

# Well tap
rect nsubdiff [expr {$dnw_left + 1.2}] [expr {$dnw_top - 0.8}] [expr {$dnw_right - 1.2}] [expr {$dnw_top + 0.1}]
rect nsubdiffcont [expr {$dnw_left + 1.5}] [expr {$dnw_top - 0.435}] [expr {$dnw_right - 1.5}] [expr {$dnw_top - 0.265}]
rect locali [expr {$dnw_left + 1.42}] [expr {$dnw_top - 0.515}] [expr {$dnw_right - 1.42}] [expr {$dnw_top - 0.185}]
rect viali [expr {$dnw_left + 1.5}] [expr {$dnw_top - 0.435}] [expr {$dnw_right - 1.5}] [expr {$dnw_top - 0.265}]
rect metal1 [expr {$dnw_left + 1.44}] [expr {$dnw_top - 0.495}] 101.2 [expr {$dnw_top - 0.205}]

# Followers, common centroid with dummies
foreach {name x} {fd1 9.8 m2a 24.36 m3a 41.46 m3b 56.02 m2b 73.12 fd2 87.68} {
    fet $name sky130_fd_pr__nfet_01v8_lvt $x $yf 12 12 1
    tie $name 0
}
dummy fd1
dummy fd2

# Cascodes
fet m4 sky130_fd_pr__nfet_01v8_lvt 17.0 $yc 15 0.5 16
fet m5 sky130_fd_pr__nfet_01v8_lvt 80.4 $yc 15 0.5 16
tie m4 0
tie m5 0
foreach name {m4 m5} {
    vwire metal1 [lindex $geometry($name) 0] [expr {[top $name] + 0.3}] [expr {$dnw_top - 0.35}] 0.3
}

# Follower wiring
hwire metal2 2.5 [strip fd2 1] [expr {$yf - 1}]
tap fd1 {0 1} [expr {$yf - 1}]
tap m2a 0 [expr {$yf - 1}]
tap m2b 0 [expr {$yf - 1}]
tap fd2 {0 1} [expr {$yf - 1}]
hwire metal2 [strip m3a 0] 97.0 [expr {$yf - 3}]
tap m3a 0 [expr {$yf - 3}]
tap m3b 0 [expr {$yf - 3}]
hwire metal2 [strip m3a 1] [strip m3b 1] [expr {$yf + 1}]
tap m3a 1 [expr {$yf + 1}]
tap m3b 1 [expr {$yf + 1}]
hwire metal2 [strip m2a 1] [strip m2b 1] [expr {$yf + 3}]
tap m2a 1 [expr {$yf + 3}]
tap m2b 1 [expr {$yf + 3}]

# Cascode wiring
set source [expr {$yc - 3}]
hwire metal2 [strip m4 0] [strip m2a 1] $source
tap m4 [even 16] $source
vwire metal3 [strip m2a 1] [expr {$yf + 3}] $source
via2 [strip m2a 1] [expr {$yf + 3}]
via2 [strip m2a 1] $source
hwire metal2 [strip m3b 1] [strip m5 16] $source
tap m5 [even 16] $source
vwire metal3 [strip m3b 1] [expr {$yf + 1}] $source
via2 [strip m3b 1] [expr {$yf + 1}]
via2 [strip m3b 1] $source
hwire metal2 [strip m4 1] 95.0 [expr {$yc + 3}]
tap m4 [odd 16] [expr {$yc + 3}]
tap m5 [odd 16] [expr {$yc + 3}]

# Input gates
set inm_track [expr {[top m2a] + 1.2}]
set inp_track [expr {[top m2a] + 2.4}]
hwire metal2 0 [lindex [gate m3b] 0] $inm_track
hwire metal2 0 [lindex [gate m2b] 0] $inp_track
foreach name {m3a m3b} {
    lassign [gate $name] x y
    via1 $x $y
    vwire metal2 $x $y $inm_track
}
foreach name {m2a m2b} {
    lassign [gate $name] x y
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y $inp_track
    via2 $x $inp_track
}

# Gain pair, common centroid with one-finger dummies at the ends
set yp 85.365
foreach {name x nf} {pd1 7.9 1 m17a 20.9 4 m18a 40.33 4 m18b 59.76 4 m17b 79.19 4 pd2 92.19 1} {
    fet $name sky130_fd_pr__pfet_01v8 $x $yp 21.25 4 $nf
    tie $name 0
    tap $name [even $nf] [expr {$yp + 6}]
}
dummy pd1
dummy pd2
tap pd1 1 [expr {$yp + 6}]
tap pd2 1 [expr {$yp + 6}]
rect nwell 4.6 73.9 95.3 97.15
hwire metal2 [strip pd1 0] [strip pd2 1] [expr {$yp + 6}]
hwire metal2 [strip m17a 1] $right [expr {$yp - 2}]
tap m17a [odd 4] [expr {$yp - 2}]
tap m17b [odd 4] [expr {$yp - 2}]
hwire metal2 [strip m18a 1] $right [expr {$yp - 6}]
tap m18a [odd 4] [expr {$yp - 6}]
tap m18b [odd 4] [expr {$yp - 6}]
set follow_m_track [expr {[top m17a] + 1.2}]
set follow_p_track [expr {[top m17a] + 2.4}]
hwire metal2 [lindex [gate m18a] 0] 97.0 $follow_m_track
hwire metal2 2.5 [lindex [gate m17b] 0] $follow_p_track
foreach name {m18a m18b} {
    lassign [gate $name] x y
    via1 $x $y
    vwire metal2 $x $y $follow_m_track
}
foreach name {m17a m17b} {
    lassign [gate $name] x y
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y $follow_p_track
    via2 $x $follow_p_track
}

# Tail and mirror
set yt 109.24
fet m16a sky130_fd_pr__pfet_01v8 15.575 $yt 16 2 12
fet m15 sky130_fd_pr__pfet_01v8 36.165 $yt 16 2 4
fet m16b sky130_fd_pr__pfet_01v8 56.755 $yt 16 2 12
rect metal1 [expr {[strip m16a 0] + 0.165}] [expr {[top m16a] + 0.16}] [expr {[strip m16b 12] - 0.165}] [expr {[top m16a] + 0.39}]
foreach k [odd 4] {
    set x [strip m15 $k]
    rect metal1 [expr {$x - 0.115}] [expr {[top m15] - 0.1}] [expr {$x + 0.115}] [expr {[top m15] + 0.2}]
}
foreach name {m16a m15 m16b} { tie $name 0 }
rect nwell 0.9 100.4 71.43 118.4
hwire metal2 [strip m16a 0] [strip m16b 12] [expr {$yt + 4}]
tap m16a [even 12] [expr {$yt + 4}]
tap m15 [even 4] [expr {$yt + 4}]
tap m16b [even 12] [expr {$yt + 4}]
vwire metal2 36.165 [expr {$yt + 4}] 120.25
via1 36.165 120.25
hwire metal2 [strip m16a 1] 75.0 [expr {$yt - 2}]
tap m16a [odd 12] [expr {$yt - 2}]
tap m16b [odd 12] [expr {$yt - 2}]
vwire metal3 75.0 [expr {$yp + 6}] [expr {$yt - 2}]
via2 75.0 [expr {$yp + 6}]
via2 75.0 [expr {$yt - 2}]

# Bias to mirror
set x [strip m14 1]
via1 $x [lindex $geometry(m14) 1]
via2 $x [lindex $geometry(m14) 1]
vwire metal3 $x [lindex $geometry(m14) 1] [expr {$yt - 5}]
via2 $x [expr {$yt - 5}]
hwire metal2 $x [strip m15 1] [expr {$yt - 5}]
via1 [strip m15 1] [expr {$yt - 5}]

# Follower outputs to sinks and gain pair
set sink_track [expr {$ys - 4}]
hwire metal2 2.5 [strip m6 0] $sink_track
via1 [strip m6 0] $sink_track
vwire metal3 2.5 $sink_track $follow_p_track
foreach y [list $sink_track [expr {$yf - 1}] $follow_p_track] { via2 2.5 $y }
hwire metal2 [strip m10 1] 97.0 $sink_track
via1 [strip m10 1] $sink_track
# follow_m rises on metal4 above its follower, clear of outm's riser at 98.5
vwire metal3 97.0 $sink_track [expr {$yf - 3}]
vwire metal3 97.0 $follow_m_track $follow_m_track
foreach y [list $sink_track [expr {$yf - 3}] $follow_m_track] { via2 97.0 $y }
foreach y [list [expr {$yf - 3}] $follow_m_track] { via3 97.0 $y }
vwire metal4 97.0 [expr {$yf - 3}] $follow_m_track 0.6

# Supply to cascode drains
vwire metal3 95.0 [expr {$yc + 3}] 120.25
via2 95.0 [expr {$yc + 3}]
via2 95.0 120.25
via1 95.0 120.25

# Common-mode resistors
foreach {name x} {r1 107.74 r2 118.22} {
    place $name sky130_fd_pr__res_high_po_0p35 $x 44.9 w 0.35 l 24 nx 10 offset 0
}
place r3 sky130_fd_pr__res_high_po_0p35 132.85 45.4 w 0.35 l 25 nx 20 offset 0

proc segment {name k nx} {
    global geometry
    return [expr {[lindex $geometry($name) 0] + ($k - ($nx - 1) / 2.0) * 0.83}]
}

proc jumper {name k nx length side} {
    global geometry
    set y [lindex $geometry($name) 1]
    if {$side eq "top"} {
        set y1 [expr {$y + $length / 2.0 - 0.055}]
    } else {
        set y1 [expr {$y - $length / 2.0 - 2.05}]
    }
    rect metal1 [expr {[segment $name $k $nx] - 0.125}] $y1 [expr {[segment $name [expr {$k + 1}] $nx] + 0.125}] [expr {$y1 + 2.105}]
}

foreach name {r1 r2} {
    for {set k 0} {$k < 9} {incr k} {
        jumper $name $k 10 24 [expr {$k % 2 ? "bottom" : "top"}]
    }
}
for {set k 0} {$k < 19} {incr k} {
    jumper r3 $k 20 25 [expr {$k % 2 ? "top" : "bottom"}]
}

# Resistor ends
rect metal1 [expr {[segment r1 9 10] - 0.125}] 30.85 [expr {[segment r2 0 10] + 0.125}] 31.35
vwire metal1 112.9 [expr {$gatebar + 0.1}] 31.1 0.3
via1 [segment r1 0 10] 31.5
hwire metal2 98.5 [segment r1 0 10] 31.5
via1 [segment r2 9 10] 32.5
hwire metal2 100.0 [segment r2 9 10] 32.5

# Outputs down to the load pair
# outm's wires run on past M19 and below its turn by what outp needs to reach
# M20, so the two outputs carry equal wiring to vss
via1 [strip m19 1] [expr {$ys + 4}]
hwire metal2 98.5 [expr {98.5 + [strip m20 1] - 100.0}] [expr {$ys + 4}]
via1 [strip m20 1] $sink_track
hwire metal2 100.0 [strip m20 1] $sink_track
vwire metal3 98.5 $sink_track [expr {$yp - 2}]
foreach y [list [expr {$ys + 4}] 31.5 [expr {$yp - 2}]] { via2 98.5 $y }
vwire metal3 100.0 $sink_track [expr {$yp - 6}]
foreach y [list $sink_track 32.5 [expr {$yp - 6}]] { via2 100.0 $y }

# Filter resistor ends
via1 [segment r3 0 20] 59.0
hwire metal2 101.0 [segment r3 0 20] 59.0
vwire metal2 101.0 59.0 [expr {$dnw_top - 0.35}]
rect metal1 [expr {[segment r3 19 20] - 0.125}] 58.5 143.55 59.5
vwire metal1 143.3 59.0 120.0

# Filter capacitor, four units in parallel
set units {113.93 73.7 135.93 73.7 113.93 94.5 135.93 94.5}
set index 0
foreach {x y} $units {
    place c1_$index sky130_fd_pr__cap_mim_m3_1 $x $y w 19 l 19 offset 0
    incr index
}
rect metal3 103.5 64.0 $right 104.2
set bar 83.8
rect metal4 100.8 $bar $right [expr {$bar + 0.6}]
foreach {x y} $units {
    set x [expr {$x - 0.73}]
    if {$y < $bar} {
        rect metal4 [expr {$x - 1}] [expr {$y + 9.0}] [expr {$x + 1}] [expr {$bar + 0.1}]
    } else {
        rect metal4 [expr {$x - 1}] [expr {$bar + 0.5}] [expr {$x + 1}] [expr {$y - 9.0}]
    }
}
vwire metal4 101.0 [expr {$dnw_top - 0.35}] [expr {$bar + 0.3}]
foreach layer {via1 via2 via3} { $layer 101.0 [expr {$dnw_top - 0.35}] }
rect metal3 100.7 [expr {$dnw_top - 0.65}] 101.3 [expr {$dnw_top - 0.05}]
vwire metal3 145.5 1.2 64.5 0.8
via2 145.5 1.2
via1 145.5 1.2

# Lead capacitors across the common-mode resistors, bottom plates on out_cm
place c2 sky130_fd_pr__cap_mim_m3_1 84.0 21.0 w 10 l 10 offset 0
place c3 sky130_fd_pr__cap_mim_m3_1 84.0 8.5 w 10 l 10 offset 0
rect metal3 80.0 12.0 86.0 17.0
vwire metal3 80.0 25.0 27.2 0.8
via2 80.0 27.2
hwire metal2 80.0 112.9 27.2
vwire metal2 112.9 26.4 27.2
via1 112.9 26.4
vwire metal1 112.9 26.4 [expr {$gatebar + 0.1}] 0.32
vwire metal4 83.3 21.0 28.5 1.0
hwire metal4 83.3 98.5 28.5 1.0
via3 98.5 28.5
vwire metal4 83.3 8.5 2.0 1.0
hwire metal4 83.3 100.0 2.0 1.0
vwire metal3 100.0 2.0 $sink_track
via3 100.0 2.0

# Ports
proc pin {name layer x1 y1 x2 y2 number} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}
pin vdd metal1 0 119.5 $right $ceiling 1
pin vss metal1 0 0 $right 2.8 2
pin ibias metal2 0 [expr {$gatebar - 0.2}] 1.2 [expr {$gatebar + 0.43}] 3
pin inp metal2 0 [expr {$inp_track - 0.25}] 1.0 [expr {$inp_track + 0.25}] 4
pin inm metal2 0 [expr {$inm_track - 0.25}] 1.0 [expr {$inm_track + 0.25}] 5
pin outp metal2 [expr {$right - 1.0}] [expr {$yp - 6.25}] $right [expr {$yp - 5.75}] 6
pin outm metal2 [expr {$right - 1.0}] [expr {$yp - 2.25}] $right [expr {$yp - 1.75}] 7

# Reused generator cells leave a spare instance at the origin
save sas_preamp
set file [open sas_preamp.mag]
set spares [regexp -all -inline {use \S+\s+(sky130_fd_pr__\S+)} [read $file]]
close $file
foreach {line spare} $spares {
    select cell $spare
    delete
}

select top cell
save sas_preamp
foreach child [cellname list children sas_preamp] { load $child ; save $child }
load sas_preamp

if {![info exists core_build]} { gds write sas_preamp.gds ; quit -noprompt }
