# sas_cell: storage array, dosing unit and switches of the serial passive converter

set dose_size 4.24

units microns
drc off
snap internal

# Start from empty cells, since load would read back a previous run's files
foreach file [glob -nocomplain sas_cell.mag cell_tgate*.mag cell_dose_pair*.mag cell_mim_*.mag cell_xm1.mag] {
    file delete $file
}

source [file join [file dirname [info script]] draw.tcl]

proc pin {name layer x1 y1 x2 y2 index} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Switch rows
# Every switch shares one frame: vdd rail at the bottom, PMOS row with its gate
# contacts on top, NMOS row with its gate contacts below, vss rail on top.
set switch_height 9.52
set pmos_top 3.36
set nmos_bottom 6.16
set gate_p [expr {$pmos_top + 0.32}]
set gate_n [expr {$nmos_bottom - 0.275}]

# A device is placed by the centre of its diffusion; the generator's cell
# centre sits 0.155 um below (nfet) or 0.18 um above (pfet) that point.
proc device {prefix name model w l x y} {
    box 0 0 0 0
    if {[string match *nfet* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 topc 0 botc 1 viagt 100
        set centre [expr {$y - 0.155}]
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100
        set centre [expr {$y + 0.18}]
    }
    cellname rename [instance list celldef $name] ${prefix}_$name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$centre - ($y2 - $y1) / 2.0}]]
    select clear
}

# Guard ring's metal bar on the rail side, carried onto the rail
proc ring_to_rail {x w kind} {
    global pmos_top nmos_bottom switch_height
    if {$kind eq "n"} {
        rect metal1 [expr {$x - 0.25}] [expr {$nmos_bottom + $w + 0.475}] [expr {$x + 0.25}] [expr {$switch_height - 0.48}]
    } else {
        rect metal1 [expr {$x - 0.25}] 0.48 [expr {$x + 0.25}] [expr {$pmos_top - $w - 0.475}]
    }
}

proc source_to_ring {x w kind} {
    global pmos_top nmos_bottom
    if {$kind eq "n"} {
        rect metal1 [expr {$x - 0.115}] [expr {$nmos_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$nmos_bottom + $w + 0.475}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$pmos_top - $w - 0.475}] [expr {$x + 0.115}] [expr {$pmos_top - $w + 0.1}]
    }
}

# Transmission gate with half-size dummies on both sides and the two
# inverters that drive the dummy gates. The columns are spaced for a p length
# of pitch_l, so that gates of shorter p devices keep the same slot in the row.
proc draw_switch {cell nmodel pmodel wn wp lp wd {pitch_l 0.35}} {
    global switch_height pmos_top nmos_bottom gate_p gate_n switch_pins
    load $cell
    select top cell
    edit

    set half [expr {(max($lp, $pitch_l) + 0.29) / 2.0 + 0.655}]
    set strip_n 0.22
    set strip_p [expr {($lp + 0.29) / 2.0}]
    set x1 1.075
    set x2 [expr {$x1 + 1.275 + $half}]
    set x3 [expr {$x2 + 2 * $half + 0.4}]
    set x4 [expr {$x3 + 2 * $half + 0.4}]
    set x5 [expr {$x4 + $half + 1.275}]
    set width [expr {$x5 + 1.075}]

    device $cell inverter_on_p pfet_01v8 0.84 0.15 $x1 [expr {$pmos_top - 0.42}]
    device $cell inverter_on_n nfet_01v8 0.42 0.15 $x1 [expr {$nmos_bottom + 0.21}]
    device $cell dummy_a_p $pmodel $wd $lp $x2 [expr {$pmos_top - $wd / 2.0}]
    device $cell dummy_a_n $nmodel $wd 0.15 $x2 [expr {$nmos_bottom + $wd / 2.0}]
    device $cell main_p $pmodel $wp $lp $x3 [expr {$pmos_top - $wp / 2.0}]
    device $cell main_n $nmodel $wn 0.15 $x3 [expr {$nmos_bottom + $wn / 2.0}]
    device $cell dummy_b_p $pmodel $wd $lp $x4 [expr {$pmos_top - $wd / 2.0}]
    device $cell dummy_b_n $nmodel $wd 0.15 $x4 [expr {$nmos_bottom + $wd / 2.0}]
    device $cell inverter_on_b_p pfet_01v8 0.84 0.15 $x5 [expr {$pmos_top - 0.42}]
    device $cell inverter_on_b_n nfet_01v8 0.42 0.15 $x5 [expr {$nmos_bottom + 0.21}]

    # Rails, well and bodies
    rect metal1 0 0 $width 0.48
    rect metal1 0 [expr {$switch_height - 0.48}] $width $switch_height
    rect nwell 0 0 $width [expr {$pmos_top + 1.1}]
    foreach x [list $x1 $x5] {
        ring_to_rail $x 0.84 p
        ring_to_rail $x 0.42 n
    }
    foreach x [list $x2 $x4] {
        ring_to_rail $x $wd p
        ring_to_rail $x $wd n
    }
    ring_to_rail $x3 $wp p
    ring_to_rail $x3 $wn n
    source_to_ring [expr {$x1 - 0.22}] 0.84 p
    source_to_ring [expr {$x1 - 0.22}] 0.42 n
    source_to_ring [expr {$x5 + 0.22}] 0.84 p
    source_to_ring [expr {$x5 + 0.22}] 0.42 n

    # Gates
    foreach x [list $x1 $x5] {
        rect metal1 [expr {$x - 0.13}] [expr {$gate_p - 0.115}] [expr {$x + 0.13}] [expr {$gate_n + 0.115}]
    }
    via12 $x1 $gate_n h
    via12 $x5 $gate_p h
    via12 $x3 $gate_p h
    via12 $x3 $gate_n h
    set dummy_p_y [expr {$gate_p + 0.5}]
    set dummy_n_y [expr {$gate_n - 0.5}]
    foreach x [list $x2 $x4] {
        rect metal1 [expr {$x - 0.13}] [expr {$gate_p - 0.115}] [expr {$x + 0.13}] $dummy_p_y
        via12 $x $dummy_p_y h
        rect metal1 [expr {$x - 0.13}] $dummy_n_y [expr {$x + 0.13}] [expr {$gate_n + 0.115}]
        via12 $x $dummy_n_y h
    }

    # on down to the bottom edge on metal3. The main p gate and the second
    # inverter hang on the first inverter's output, so on_b is only a stub.
    set on_x [expr {$x1 - 0.6}]
    set on_b_x [expr {$x5 + 0.6}]
    hwire metal2 $on_x $x3 $gate_n 0.2
    via23 $on_x $gate_n
    vwire metal3 $on_x 0 $gate_n 0.33
    hwire metal2 $x3 [expr {$x5 + 0.16}] $gate_p 0.2
    vwire metal3 $on_b_x 0 0.5 0.33
    via23 $x3 [expr {$gate_n - 0.5}]
    vwire metal3 $x3 [expr {$gate_n - 0.5}] $gate_p 0.33
    via23 $x3 $gate_p

    # Inverter outputs to the dummy gates
    set out_x [expr {$x1 + 0.22}]
    via13 $out_x [expr {$pmos_top - 0.42}]
    via13 $out_x [expr {$nmos_bottom + 0.21}]
    vwire metal3 $out_x [expr {$pmos_top - 0.42}] [expr {$nmos_bottom + 0.21}] 0.33
    via23 $out_x $dummy_n_y
    hwire metal2 $out_x $x4 $dummy_n_y 0.2
    set out_x [expr {$x5 - 0.22}]
    via13 $out_x [expr {$pmos_top - 0.42}]
    via13 $out_x [expr {$nmos_bottom + 0.21}]
    vwire metal3 $out_x [expr {$pmos_top - 0.42}] [expr {$nmos_bottom + 0.21}] 0.33
    via23 $out_x $dummy_p_y
    hwire metal2 $x2 $out_x $dummy_p_y 0.2

    # Terminals a and b, up to the top edge on metal3
    set row_p [expr {$pmos_top - $wd / 2.0}]
    set row_n [expr {$nmos_bottom + $wd / 2.0}]
    foreach {side x_dummy x_main sign} [list a $x2 $x3 -1 b $x4 $x3 1] {
        foreach {y strip} [list $row_p $strip_p $row_n $strip_n] {
            set main_strip [expr {$x_main + $sign * $strip}]
            foreach x [list [expr {$x_dummy - $strip}] [expr {$x_dummy + $strip}] $main_strip] {
                via12 $x $y v
            }
            hwire metal2 [expr {$x_dummy + $sign * $strip}] $main_strip $y 0.2
            via23 [expr {$x_dummy - $sign * $strip}] $y v
        }
        set x [expr {$x_dummy - $sign * $strip_n}]
        rect metal3 [expr {min($x, $x_dummy - $sign * $strip_p) - 0.165}] [expr {$row_p - 0.185}] \
            [expr {max($x, $x_dummy - $sign * $strip_p) + 0.165}] [expr {$row_p + 0.185}]
        vwire metal3 $x $row_p $switch_height 0.33
        set local($side) $x
    }

    set switch_pins($cell) [list $width $local(a) $local(b) $on_x $on_b_x]
    save $cell
}

# share and empty with their dummies and dummy drivers, for the space under
# the array: metal1 and metal2 only, rails on metal2, dose in the middle.
# Columns: share drivers, share, empty, empty drivers.
proc draw_pair {cell} {
    global switch_height pmos_top nmos_bottom gate_p gate_n pair_pitch
    load $cell
    select top cell
    edit

    for {set k 0} {$k < 10} {incr k} { set x($k) [expr {1.075 + $k * $pair_pitch}] }
    set width [expr {$x(9) + 1.075}]

    foreach {k name} {0 share_on 1 share_on_b 8 empty_on_b 9 empty_on} {
        device $cell ${name}_p pfet_01v8 0.84 0.15 $x($k) [expr {$pmos_top - 0.42}]
        device $cell ${name}_n nfet_01v8 0.42 0.15 $x($k) [expr {$nmos_bottom + 0.21}]
    }
    foreach {k name} {2 share_dummy_a 4 share_dummy_b 5 empty_dummy_a 7 empty_dummy_b} {
        device $cell ${name}_p pfet_01v8 0.42 0.15 $x($k) [expr {$pmos_top - 0.21}]
        device $cell ${name}_n nfet_01v8_lvt 0.42 0.15 $x($k) [expr {$nmos_bottom + 0.21}]
    }
    foreach {k name} {3 share_main 6 empty_main} {
        device $cell ${name}_p pfet_01v8 0.84 0.15 $x($k) [expr {$pmos_top - 0.42}]
        device $cell ${name}_n nfet_01v8_lvt 0.84 0.15 $x($k) [expr {$nmos_bottom + 0.42}]
    }

    # Rails, well and bodies
    rect metal2 0 0 $width 0.48
    rect metal2 0 [expr {$switch_height - 0.48}] $width $switch_height
    rect nwell 0 0 $width [expr {$pmos_top + 1.1}]
    for {set k 0} {$k < 10} {incr k} {
        set wp [expr {$k in {2 4 5 7} ? 0.42 : 0.84}]
        set wn [expr {$k in {3 6} ? 0.84 : 0.42}]
        ring_to_rail $x($k) $wp p
        ring_to_rail $x($k) $wn n
        rect metal1 [expr {$x($k) - 0.25}] 0 [expr {$x($k) + 0.25}] 0.48
        rect metal1 [expr {$x($k) - 0.25}] [expr {$switch_height - 0.48}] [expr {$x($k) + 0.25}] $switch_height
        via12 $x($k) 0.24 h
        via12 $x($k) [expr {$switch_height - 0.24}] h
    }

    # Dummy drivers; the output jogs outward past the gate riser on metal1
    foreach {k side input_y output_y} [list 0 1 $gate_n [expr {$gate_n - 0.5}] 1 1 $gate_p [expr {$gate_p + 0.5}] \
            8 -1 $gate_p [expr {$gate_p + 0.5}] 9 -1 $gate_n [expr {$gate_n - 0.5}]] {
        source_to_ring [expr {$x($k) - $side * 0.22}] 0.84 p
        source_to_ring [expr {$x($k) - $side * 0.22}] 0.42 n
        rect metal1 [expr {$x($k) - 0.13}] [expr {$gate_p - 0.115}] [expr {$x($k) + 0.13}] [expr {$gate_n + 0.115}]
        via12 $x($k) $input_y h
        set drain [expr {$x($k) + $side * 0.22}]
        set out [expr {$x($k) + $side * 0.5}]
        rect metal1 [expr {min($drain, $out) - 0.115}] [expr {$pmos_top - 0.84}] [expr {max($drain, $out) + 0.115}] $pmos_top
        rect metal1 [expr {min($drain, $out) - 0.115}] $nmos_bottom [expr {max($drain, $out) + 0.115}] [expr {$nmos_bottom + 0.42}]
        vwire metal1 $out [expr {$pmos_top - 0.84}] [expr {$nmos_bottom + 0.42}] 0.23
        via12 $out $output_y h
        set output($k) $out
    }

    # Gates
    set dummy_p_y [expr {$gate_p + 0.5}]
    set dummy_n_y [expr {$gate_n - 0.5}]
    foreach k {3 6} {
        via12 $x($k) $gate_p h
        via12 $x($k) $gate_n h
    }
    foreach k {2 4 5 7} {
        rect metal1 [expr {$x($k) - 0.13}] [expr {$gate_p - 0.115}] [expr {$x($k) + 0.13}] $dummy_p_y
        via12 $x($k) $dummy_p_y h
        rect metal1 [expr {$x($k) - 0.13}] $dummy_n_y [expr {$x($k) + 0.13}] [expr {$gate_n + 0.115}]
        via12 $x($k) $dummy_n_y h
    }
    hwire metal2 $x(0) $x(3) $gate_n 0.2
    hwire metal2 $x(1) $x(3) $gate_p 0.2
    hwire metal2 $output(0) $x(4) $dummy_n_y 0.2
    hwire metal2 $output(1) $x(4) $dummy_p_y 0.2
    hwire metal2 $x(6) $x(9) $gate_n 0.2
    hwire metal2 $x(6) $x(8) $gate_p 0.2
    hwire metal2 $x(5) $output(9) $dummy_n_y 0.2
    hwire metal2 $x(5) $output(8) $dummy_p_y 0.2

    # Terminals: stor, dose and vcm collectors on both rows
    foreach y [list [expr {$pmos_top - 0.21}] [expr {$nmos_bottom + 0.21}]] {
        for {set k 2} {$k <= 7} {incr k} {
            via12 [expr {$x($k) - 0.22}] $y v
            via12 [expr {$x($k) + 0.22}] $y v
        }
        hwire metal2 [expr {$x(2) - 0.22}] [expr {$x(3) - 0.22}] $y 0.2
        hwire metal2 [expr {$x(3) + 0.22}] [expr {$x(6) - 0.22}] $y 0.2
        hwire metal2 [expr {$x(6) + 0.22}] [expr {$x(7) + 0.22}] $y 0.2
    }
    save $cell
}

set pair_pitch 2.15
draw_switch cell_tgate_lvt nfet_01v8_lvt pfet_01v8_lvt 2 2 0.35 1
draw_switch cell_tgate_out nfet_01v8_lvt pfet_01v8 2 2 0.18 1
draw_pair cell_dose_pair

load sas_cell
select top cell
edit

# Floorplan
# The switch row runs below the array. share and empty sit under the array
# beside the dosing unit, and their slots in the row carry only the phases.
set pitch_x 8.57
set pitch_y 5.95
set array_x 3.285
set array_y 20.5
set switch_x 3.47
set switch_y 3.2
set on_bus 1.2
set on_b_bus 2.2
set switch_top [expr {$switch_y + $switch_height}]
set tia_in_bus 14.0
set vcm_bus 14.6
set bot_bus 15.2
set tia_out_bus 15.8
set stor_bus 16.4

proc column {c} { global array_x pitch_x; return [expr {$array_x + $c * $pitch_x}] }
proc row {r} { global array_y pitch_y; return [expr {$array_y + $r * $pitch_y}] }

# Switches
set order {out1 out2 out3 xm1 share empty in1 in2 in3 ref1 ref2 ref3}
set x $switch_x
array set switch_at {}
foreach name $order {
    if {$name eq "xm1"} {
        set xm1_x [expr {$x + 1.075}]
        set x [expr {$x + 2.15}]
        continue
    }
    if {$name in {share empty}} {
        set switch_at($name) [list {} {} [expr {$x + 0.475}] [expr {$x + 10.275}]]
        set x [expr {$x + 10.75}]
        continue
    }
    set cell cell_tgate_lvt
    if {$name in {out1 out2 out3}} {
        set cell cell_tgate_out
    }
    getcell $cell child 0 0 parent [grid $x] [grid $switch_y]
    identify $name
    select clear
    lassign $switch_pins($cell) width a b on on_b
    set switch_at($name) [list [expr {$x + $a}] [expr {$x + $b}] [expr {$x + $on}] [expr {$x + $on_b}]]
    set x [expr {$x + $width}]
}
set right_edge [expr {$x + 0.2}]

proc terminal {name index} {
    global switch_at
    return [lindex $switch_at($name) $index]
}

# Rails
rect metal1 0 $switch_y $right_edge [expr {$switch_y + 0.48}]
rect metal1 0 [expr {$switch_top - 0.48}] $right_edge $switch_top

# Phase inputs
foreach name $order {
    if {$name in {xm1 share empty}} { continue }
    vwire metal3 [terminal $name 2] 0 [expr {$switch_y + 0.5}] 0.33
    vwire metal3 [terminal $name 3] 0 [expr {$switch_y + 0.5}] 0.33
}
foreach group {out in ref} {
    foreach index {2 3} bus [list $on_bus $on_b_bus] {
        set xs {}
        foreach k {1 2 3} {
            via23 [terminal $group$k $index] $bus
            lappend xs [terminal $group$k $index]
        }
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $bus 0.3
    }
}

# Switch terminals up to their buses
proc riser {name index bus} {
    set x [terminal $name $index]
    global switch_top
    vwire metal3 $x $switch_top $bus 0.33
    via23 $x $bus
}
foreach k {1 2 3} {
    riser out$k 0 $stor_bus
    riser out$k 1 $tia_out_bus
    riser in$k 0 $bot_bus
    riser in$k 1 $tia_in_bus
    riser ref$k 0 $bot_bus
    riser ref$k 1 $vcm_bus
}
hwire metal2 0 [terminal out3 1] $tia_out_bus 0.3
hwire metal2 [terminal out1 0] [terminal out3 0] $stor_bus 0.3
hwire metal2 0 [terminal in3 1] $tia_in_bus 0.3
hwire metal2 [terminal in1 0] [terminal ref3 0] $bot_bus 0.3

# Capacitor units
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 4.31 l 4.31
cellname rename [instance list celldef unit] cell_mim_unit
select cell unit
delete
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 dose w $dose_size l $dose_size
cellname rename [instance list celldef dose] cell_mim_dose
select cell dose
delete

# Positions: 5 x 11 core with its corners dummy and the dosing unit at the
# centre, inside one ring of dummies; every unit on the same pitch
array set kind {}
for {set r 0} {$r <= 6} {incr r} {
    for {set c 0} {$c <= 12} {incr c} {
        if {$r == 0 || $r == 6 || $c == 0 || $c == 12} {
            set kind($r,$c) dummy
        } elseif {($r == 1 || $r == 5) && ($c == 1 || $c == 11)} {
            set kind($r,$c) dummy
        } elseif {$r == 3 && $c == 6} {
            set kind($r,$c) dose
        } else {
            set kind($r,$c) stor
        }
        set cell [expr {$kind($r,$c) eq "dose" ? "cell_mim_dose" : "cell_mim_unit"}]
        getcell $cell child 0 0 parent [grid [column $c]] [grid [row $r]]
        identify c_${r}_$c
        select clear
    }
}

# Unit geometry about its origin, for w = l = 4.31
set plate_centre -0.73
set plate_half 1.96
set bottom_half_x 3.085
set bottom_half_y 2.355
set strip_left 2.585
set strip_right 3.065

# Bottom plates: bot between storage units on metal3, vss between dummies
for {set r 0} {$r <= 6} {incr r} {
    for {set c 0} {$c <= 12} {incr c} {
        set x [column $c]
        set y [row $r]
        if {$c < 12 && $kind($r,$c) eq $kind($r,[expr {$c + 1}]) && $kind($r,$c) ne "dose"} {
            rect metal3 [expr {$x + $bottom_half_x - 0.1}] [expr {$y - 0.5}] [expr {$x + $pitch_x - $bottom_half_x + 0.1}] [expr {$y + 0.5}]
        }
        if {$r < 6 && $kind($r,$c) eq $kind([expr {$r + 1}],$c) && $kind($r,$c) ne "dose"} {
            rect metal3 [expr {$x - 0.5}] [expr {$y + $bottom_half_y - 0.1}] [expr {$x + 0.5}] [expr {$y + $pitch_y - $bottom_half_y + 0.1}]
        }
        if {$kind($r,$c) eq "dummy"} {
            rect metal4 [expr {$x + 0.9}] [expr {$y - 0.5}] [expr {$x + $strip_right}] [expr {$y + 0.5}]
        }
    }
}

# Fixed capacitance on stor under the array: a metal2 plate of stor under
# each unit's bottom plate, over a metal1 plate tied up to that bottom plate
# (bot, or vss under the dummies). Wiring capacitance does not follow the MIM
# corner, so it balances the fixed capacitance on dose and holds the step
# over the cap corners. The plates keep clear of the dosing unit, of share
# and empty below it, and of their phase entries, and every plate drawn is
# joined to the one tie at column 2 of row 0.
set under_x 2.8
set under_y 2.05
proc under {r c} {
    global kind
    if {$kind($r,$c) eq "dose"} { return 0 }
    if {$r >= 2 && $r <= 4 && $c >= 4 && $c <= 7} { return 0 }
    if {$r <= 1 && $c >= 4 && $c <= 7} { return 0 }
    return 1
}
for {set r 0} {$r <= 6} {incr r} {
    for {set c 0} {$c <= 12} {incr c} {
        if {![under $r $c]} { continue }
        set x [column $c]
        set y [row $r]
        rect metal1 [expr {$x - $under_x}] [expr {$y - $under_y}] [expr {$x + $under_x}] [expr {$y + $under_y}]
        rect metal2 [expr {$x - $under_x}] [expr {$y - $under_y}] [expr {$x + 1.5}] [expr {$y + $under_y}]
        rect metal2 [expr {$x + 1.5}] [expr {$y - 0.9}] [expr {$x + $under_x}] [expr {$y + $under_y}]
        via12 [expr {$x + 2.1}] [expr {$y - 1.5}]
        via23 [expr {$x + 2.1}] [expr {$y - 1.5}] v
        if {$c < 12 && [under $r [expr {$c + 1}]]} {
            hwire metal2 [expr {$x + $under_x}] [expr {$x + $pitch_x - $under_x}] $y 1.0
        }
        if {$r < 6 && [under [expr {$r + 1}] $c]} {
            vwire metal2 $x [expr {$y + $under_y}] [expr {$y + $pitch_y - $under_y}] 1.0
        }
    }
}
vwire metal2 [column 2] $stor_bus [expr {[row 0] - $under_y}] 0.6

# Top plates: stor columns on metal4, rows 2 and 4 strapped on metal5
for {set r 1} {$r <= 5} {incr r} {
    for {set c 1} {$c <= 11} {incr c} {
        set x [expr {[column $c] + $plate_centre}]
        set y [row $r]
        if {$kind($r,$c) ne "stor"} { continue }
        if {$r < 5 && $kind([expr {$r + 1}],$c) eq "stor"} {
            rect metal4 [expr {$x - 0.5}] [expr {$y + $plate_half - 0.1}] [expr {$x + 0.5}] [expr {$y + $pitch_y - $plate_half + 0.1}]
        }
        if {$r == 2 || $r == 4} { via45 $x $y }
    }
}
set left_plate [expr {[column 1] + $plate_centre}]
hwire metal5 [expr {$left_plate - 0.8}] [expr {[column 5] + $plate_centre + 0.8}] [row 2] 1.6
hwire metal5 [expr {[column 6] + $plate_centre - 0.8}] [expr {[column 11] + $plate_centre + 0.8}] [row 2] 1.6
set stor_exit [expr {$right_edge - 1.0}]
hwire metal5 [expr {$left_plate - 0.8}] [expr {$right_edge - 0.2}] [row 4] 1.6
via45 $stor_exit [row 4]
via34 $stor_exit [row 4]
hwire metal3 [expr {$stor_exit - 0.22}] $right_edge [row 4] 0.44

# stor down to the out and share switches
set channel [expr {[column 2] + $bottom_half_x}]
set x [expr {$channel + 1.2}]
rect metal4 [expr {$x - 0.2}] [expr {[row 1] - 0.5}] [expr {[column 3] + $plate_centre - $plate_half + 0.5}] [expr {[row 1] + 0.5}]
vwire metal4 $x $stor_bus [expr {[row 1] + 0.5}] 0.4
via34 $x $stor_bus
via23 $x $stor_bus

# bot down to the in and ref switches
set channel [expr {[column 7] + $bottom_half_x}]
set x [expr {$channel + 1.2}]
rect metal4 [expr {[column 7] + $strip_left}] [expr {[row 1] - 0.5}] [expr {$x + 0.2}] [expr {[row 1] + 0.5}]
vwire metal4 $x $bot_bus [expr {[row 1] + 0.5}] 0.4
via34 $x $bot_bus
via23 $x $bot_bus

# share and empty under the array
# The pair is placed so that its dose collectors meet in the channel left of
# the dosing unit, where one via stack rises to the plate. stor and vcm rise
# in the channels on either side. Every metal3 landing keeps 1.34 um from the
# capacitors on both sides (the decks measure from the capacitor layer, not
# from the bottom plate) and 0.4 um from the bottom plates.
set dose_x [expr {[column 5] + $bottom_half_x + 0.965}]
set pair_x [expr {$dose_x - 1.075 - 4.5 * $pair_pitch}]
set pair_y [expr {[row 3] - 4.78}]
getcell cell_dose_pair child 0 0 parent [grid $pair_x] [grid $pair_y]
identify pair
select clear
proc pair_column {k} { global pair_x pair_pitch; return [expr {$pair_x + 1.075 + $k * $pair_pitch}] }
set pair_p [expr {$pair_y + $pmos_top - 0.21}]
set pair_n [expr {$pair_y + $nmos_bottom + 0.21}]

# dose up to its plate
set dose_plate_left [expr {[column 6] + $plate_centre - $dose_size / 2.0 + 0.195}]
vwire metal2 $dose_x $pair_p $pair_n 0.2
via23 $dose_x [row 3] v
via34 $dose_x [row 3]
# The tab is 0.75 um wide; its area trims the dosing unit between the 0.005 um steps of its size
rect metal4 [expr {$dose_x - 0.15}] [expr {[row 3] - 0.375}] [expr {$dose_plate_left + 0.5}] [expr {[row 3] + 0.375}]

# stor up the channel left of column 5 to its unit in row 3
set stor_x [expr {[column 4] + $bottom_half_x + 0.83}]
foreach y [list $pair_p $pair_n] {
    hwire metal2 $stor_x [expr {[pair_column 2] - 0.22}] $y 0.2
    via23 $stor_x $y v
    via34 $stor_x $y
}
vwire metal4 $stor_x $pair_p $pair_n 0.44
rect metal4 [expr {$stor_x - 0.22}] [expr {[row 3] - 0.5}] [expr {[column 5] + $plate_centre - $plate_half + 0.5}] [expr {[row 3] + 0.5}]

# vcm from the dosing unit's bottom plate down the next channel
set channel [expr {[column 6] + $bottom_half_x}]
set vcm_x [expr {$channel + 0.7}]
rect metal4 [expr {[column 6] + $dose_size / 2.0 + 0.43}] [expr {[row 3] - 0.5}] [expr {$vcm_x + 0.2}] [expr {[row 3] + 0.5}]
vwire metal4 $vcm_x $vcm_bus [expr {$pair_n + 0.25}] 0.4
via34 $vcm_x $vcm_bus
via23 $vcm_x $vcm_bus
hwire metal2 $vcm_x $right_edge $vcm_bus 0.3
foreach y [list $pair_p $pair_n] {
    hwire metal2 [expr {[pair_column 7] + 0.22}] $vcm_x $y 0.2
    via23 $vcm_x $y v
    via34 $vcm_x $y
}

# Phases up to the pair, on metal3 below the array and metal1 under it
# The empty phases turn lower, where the stor bus leaves room, so that their
# landings stay clear of the capacitor above them in row 0.
set entry_low 16.9
set entry_high 17.4
set left_entry [expr {[pair_column 0] - 1.25}]
set right_entry [expr {[pair_column 9] + 1.25}]
foreach {name index bus entry gate target} [list \
        share 2 $entry_low $left_entry $gate_n 0 \
        share 3 $entry_high [expr {$left_entry - 0.5}] $gate_p 1 \
        empty 2 [expr {$entry_low - 0.6}] $right_entry $gate_n 9 \
        empty 3 [expr {$entry_high - 0.6}] [expr {$right_entry + 0.5}] $gate_p 8] {
    set x [terminal $name $index]
    set y [expr {$pair_y + $gate}]
    vwire metal3 $x 0 $bus 0.33
    via23 $x $bus
    hwire metal2 $x $entry $bus 0.2
    via12 $entry $bus v
    vwire metal1 $entry $bus $y 0.23
    via12 $entry $y h
    hwire metal2 $entry [pair_column $target] $y 0.2
}

# Pair rails: vdd_pair from the left edge between array rows 2 and 3, vss
# from the switch row
set y [expr {([row 2] + [row 3]) / 2.0}]
set x [expr {[column 3] + 4.0}]
hwire metal1 0 $x $y 0.3
via12 $x $y h
hwire metal2 $x [expr {$pair_x - 0.43}] $y 0.26
vwire metal2 [expr {$pair_x - 0.43}] [expr {$pair_y + 0.24}] $y 0.26
hwire metal2 [expr {$pair_x - 0.56}] [expr {$pair_x + 0.5}] [expr {$pair_y + 0.24}] 0.48
set vdd_pair_y $y
set x [expr {$left_entry - 1.1}]
vwire metal1 $x [expr {$switch_top - 0.24}] [expr {$pair_y + $switch_height - 0.24}] 0.23
via12 $x [expr {$pair_y + $switch_height - 0.24}] h
hwire metal2 $x $pair_x [expr {$pair_y + $switch_height - 0.24}] 0.48

# Dummy ring to vss
set vss_top [expr {[row 6] + $bottom_half_y + 0.8}]
rect metal2 0 [expr {$vss_top - 0.25}] $right_edge [expr {$vss_top + 0.25}]
for {set c 0} {$c <= 12} {incr c} {
    set x [column $c]
    vwire metal3 $x [expr {[row 6] + $bottom_half_y - 0.3}] [expr {$vss_top + 0.25}] 1.0
    via23 $x $vss_top
}
foreach c {0 12} {
    set x [column $c]
    set y [expr {$switch_top - 0.24}]
    vwire metal3 $x $y [expr {[row 0] - $bottom_half_y + 0.3}] 0.8
    via23 $x $y
    via12 $x $y h
}

# Ports
set top_edge [expr {$vss_top + 0.25}]
pin vdd metal1 0 $switch_y 0.5 [expr {$switch_y + 0.48}] 1
pin vdd_pair metal1 0 [expr {$vdd_pair_y - 0.15}] 0.5 [expr {$vdd_pair_y + 0.15}] 17
pin vss metal2 0 [expr {$vss_top - 0.25}] 0.5 $top_edge 2
pin vcm metal2 [expr {$right_edge - 0.5}] [expr {$vcm_bus - 0.15}] $right_edge [expr {$vcm_bus + 0.15}] 3
pin tia_in metal2 0 [expr {$tia_in_bus - 0.15}] 0.5 [expr {$tia_in_bus + 0.15}] 4
pin tia_out metal2 0 [expr {$tia_out_bus - 0.15}] 0.5 [expr {$tia_out_bus + 0.15}] 5
pin stor metal3 [expr {$right_edge - 0.5}] [expr {[row 4] - 0.22}] $right_edge [expr {[row 4] + 0.22}] 6
set index 7
foreach {name switch} {ph_in in1 ph_out out1 ph_ref ref1 ph_share share ph_empty empty} {
    foreach suffix {"" _b} stub {2 3} {
        set x [terminal $switch $stub]
        pin $name$suffix metal3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.5 $index
        incr index
    }
}

select top cell
puts "sas_cell bbox [box values]"
writeall force
if {![info exists core_build]} { gds write sas_cell.gds ; quit -noprompt }
