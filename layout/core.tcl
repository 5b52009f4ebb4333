proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# vias from metal bottom to metal top over one rectangle, each metal grown around it
proc via {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        if {$level < $top} {rect via$level $x1 $y1 $x2 $y2}
    }
}

# the kit's draw procedures paint at the origin whatever the box, so each device is drawn in a
# cell of its own and placed with its origin at x y
proc device {name gen x y args} {
    load $name
    set p [sky130::${gen}_defaults]
    foreach {key value} $args {dict set p $key $value}
    sky130::${gen}_draw $p
    load $::cell
    getcell $name child 0 0 parent ${x}um ${y}um
}

# strip centres of a fingered device at x; the generator's finger pitch
proc strips {x l nf} {
    set pitch [expr {max($l + 0.29, 0.48)}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# m2 bar from x1 to x2 over y1..y2, with via1 on every second strip from first
proc strap {xs first x1 x2 y1 y2} {
    rect m2 $x1 $y1 $x2 $y2
    for {set i $first} {$i < [llength $xs]} {incr i 2} {
        set xc [lindex $xs $i]
        rect m1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
        rect via1 [expr {$xc - 0.13}] [expr {$y1 + 0.03}] [expr {$xc + 0.13}] [expr {$y2 - 0.03}]
    }
}

# m2 bar from x1 to x2 over y1..y2, with via1 on each strip listed
proc bar {xs x1 x2 y1 y2} {
    rect m2 $x1 $y1 $x2 $y2
    foreach xc $xs {
        rect m1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
        rect via1 [expr {$xc - 0.13}] [expr {$y1 + 0.03}] [expr {$xc + 0.13}] [expr {$y2 - 0.03}]
    }
}

# a net name that the extraction keeps, on metal
proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc flotac_sf {} {
    # follower in its own p-well inside deep n-well, body on source
    device flotac_sf_follower sky130_fd_pr__nfet_01v8_lvt 0 0 w 8 l 0.15 nf 8
    box values -4.3um -6.6um 4.3um 6.6um
    sky130::deep_nwell_draw
    set xs [strips 0 0.15 8]
    rect li -2.575 -3.9 -1.835 3.9
    rect li 1.835 -3.9 2.575 3.9
    strap $xs 0 -2.1 5.0 -3.9 -1.1
    strap $xs 1 -4.6 2.2 1.1 3.9

    # gate rows joined inside the ring
    rect m1 -3.15 4.16 2.1 4.39
    rect m1 -3.15 -4.39 2.1 -4.16
    rect m1 -3.15 -4.39 -2.85 4.39

    # n-well ring to avdd
    rect mcon -4.415 -5.5 -4.245 5.5
    rect m1 -4.5 -5.6 -4.16 5.6
    rect via1 -4.46 -5.5 -4.2 5.5
    rect m2 -4.6 -7.0 -4.0 7.0

    # sink beside the well, strip 0 on its ring
    device flotac_sf_sink sky130_fd_pr__nfet_01v8 10.1 0 w 10 l 0.5 nf 9
    set xs [strips 10.1 0.5 9]
    rect li 5.9 -4.9 6.6 4.9
    rect m2 4.0 -3.9 5.0 4.9
    strap $xs 1 4.0 14.0 2.0 4.9
    strap $xs 0 6.3 15.3 -4.9 -2.0
    rect m2 14.5 -6.5 15.3 6.5
    rect m1 6.2 5.16 15.0 5.39
    rect m1 6.2 -5.39 15.0 -5.16
    rect m1 14.7 -5.39 15.0 5.39

    label_port avdd m2 -4.6 -7.0 -4.0 7.0 1
    label_port avss m2 14.5 -6.5 15.3 6.5 2
    label_port in m1 -3.15 -4.39 -2.85 4.39 3
    label_port out m2 4.0 -3.9 5.0 4.9 4
    label_port vbn m1 6.2 5.16 15.0 5.39 5
}

# one end of R3 and R3b: a via onto each strip's contact row and a metal-2 bar joining them
proc resistor_pair_end {y1 y2} {
    via 1 2 -5.6 $y1 -0.2 $y2
    via 1 2 0.6 $y1 6.0 $y2
    rect m2 -5.66 [expr {$y1 - 0.06}] 6.06 [expr {$y2 + 0.06}]
}

proc flotac_tia {} {
    # capacitor side as in the schematic; the wiring follows it
    set feedback 4.85

    # input device as two rows of 42 fingers and the cascode in one substrate ring: the rows share
    # a ring side, the cascode shares the upper row's right side
    device flotac_tia_input_a sky130_fd_pr__nfet_01v8_lvt 0 0 w 10 l 0.18 nf 42
    device flotac_tia_input_b sky130_fd_pr__nfet_01v8_lvt 0 -11.57 w 10 l 0.18 nf 42
    device flotac_tia_cascode sky130_fd_pr__nfet_01v8 12.8 0 w 10 l 0.5 nf 4
    set input [strips 0 0.18 42]
    set cascode [strips 12.8 0.5 4]
    foreach yc {0 -11.57} {
        rect li -10.735 [expr {$yc - 4.9}] -9.995 [expr {$yc + 4.9}]
        rect li 9.995 [expr {$yc - 4.9}] 10.735 [expr {$yc + 4.9}]
        strap $input 0 -13.3 10.4 [expr {$yc - 4.9}] [expr {$yc - 2.0}]
        strap $input 0 -13.3 10.4 [expr {$yc + 2.0}] [expr {$yc + 4.9}]
        strap $input 1 -10.4 10.4 [expr {$yc - 1.45}] [expr {$yc + 1.45}]
    }
    strap $cascode 0 10.0 14.7 -1.45 1.45
    strap $cascode 1 11.7 16.8 3.0 4.9

    # input gate rows, joined on the left
    foreach {y1 y2} {5.16 5.39 -5.39 -5.16 -6.41 -6.18 -16.96 -16.73} {
        rect m1 -11.5 $y1 10.36 $y2
    }
    rect m1 -11.5 -16.96 -11.1 5.39

    # cascode gate rows
    rect m1 11.16 5.16 15.435 5.39
    rect m1 11.16 -5.39 15.435 -5.16
    rect m1 15.135 -5.39 15.435 5.39

    # pmos sources in one n-well ring: four rows of 30 fingers, the load and shift above them
    box values -11.0um 7.9um 15.0um 26.3um
    sky130::nwell_draw
    set rows {10.0 13.5 17.0 20.5}
    foreach yc $rows name {a b c d} {
        device flotac_tia_drain_$name sky130_fd_pr__pfet_01v8_lvt 2.0 $yc w 2 l 0.5 nf 30 guard 0
    }
    device flotac_tia_shift sky130_fd_pr__pfet_01v8_lvt -9.0 24.0 w 2 l 1 nf 1 guard 0
    device flotac_tia_load sky130_fd_pr__pfet_01v8_lvt 3.5 24.0 w 2 l 1 nf 16 guard 0
    set drain [strips 2.0 0.5 30]
    set shift [strips -9.0 1 1]
    set load [strips 3.5 1 16]
    foreach yc $rows {
        strap $drain 1 -10.2 14.2 [expr {$yc - 0.95}] [expr {$yc - 0.15}]
        strap $drain 0 -10.2 14.2 [expr {$yc + 0.15}] [expr {$yc + 0.95}]
    }
    strap $load 1 -7.1 16.8 23.05 23.65
    strap $load 0 -7.1 14.1 24.35 24.95
    strap $shift 1 -13.9 -8.1 23.05 23.85
    strap $shift 0 -10.1 -8.1 24.15 24.95

    # pmos gate rows on one spine
    foreach yc [concat $rows 24.0] {
        rect m1 -12.0 [expr {$yc - 1.435}] 13.8 [expr {$yc - 1.205}]
        rect m1 -12.0 [expr {$yc + 1.205}] 13.8 [expr {$yc + 1.435}]
    }
    rect m1 -12.0 8.565 -11.6 25.435

    # n-well ring to avdd along its lower side
    rect mcon -10.6 7.815 14.6 7.985
    rect m1 -10.7 7.6 14.7 8.2
    rect via1 -10.6 7.63 14.6 8.17
    rect m2 -10.7 7.6 18.8 8.2

    # resistors above the well; R3 and R3b side by side in one ring
    device flotac_tia_shift_source sky130_fd_pr__res_high_po_0p69 -9.0 40.93 l 19.5
    device flotac_tia_drain_source sky130_fd_pr__res_high_po_5p73 0.2 31.775 l 1.72 nx 2
    device flotac_tia_load_source sky130_fd_pr__res_high_po_5p73 11.9 41.63 l 20.9
    device flotac_tia_feedback sky130_fd_pr__res_high_po_0p69 -16.5 13.4 l 60.2 nx 3 viagb 100

    # x: input drains, cascode source, pmos drains
    foreach x1 {-6.2 7.8} {
        set x2 [expr {$x1 + 2.4}]
        rect m3 $x1 -13.02 $x2 20.35
        via 2 3 [expr {$x1 + 0.1}] -12.92 [expr {$x2 - 0.1}] -10.22
        via 2 3 [expr {$x1 + 0.1}] -1.35 [expr {$x2 - 0.1}] 1.35
        foreach yc $rows {
            via 2 3 [expr {$x1 + 0.1}] [expr {$yc - 0.85}] [expr {$x2 - 0.1}] [expr {$yc - 0.25}]
        }
    }

    # s3: pmos sources up to the feet of R3 and R3b
    rect m3 -1.0 10.15 1.4 30.94
    foreach yc $rows {
        via 2 3 -0.9 [expr {$yc + 0.25}] 1.3 [expr {$yc + 0.85}]
    }
    resistor_pair_end 28.96 30.88
    via 2 3 -0.9 29.0 1.3 30.84

    # s4 and s5 on metal 2
    rect m2 11.3 24.35 12.5 31.1
    via 1 2 11.37 29.3 12.43 31.0
    rect m2 -9.4 24.15 -8.6 31.1
    via 1 2 -9.13 29.3 -8.87 31.0

    # out: cascode drain and load drain only
    rect m3 15.6 3.0 16.8 23.65
    via 2 3 15.7 3.1 16.7 4.8
    via 2 3 15.7 23.15 16.7 23.55

    # avdd: resistor heads and the well tie
    rect m2 -10.0 56.0 18.8 58.5
    resistor_pair_end 32.67 34.59
    rect m2 3.0 32.61 5.0 57.5
    rect m2 11.3 52.2 12.5 57.5
    via 1 2 11.37 52.3 12.43 53.9
    rect m2 -9.4 50.8 -8.6 57.5
    via 1 2 -9.13 50.9 -8.87 52.5
    rect m3 17.6 7.6 18.8 58.5
    via 2 3 17.7 7.7 18.7 8.1
    via 2 3 17.7 56.1 18.7 58.4

    # avss: bottom rail, left spine, feedback resistor ring and dummies
    rect m2 -19.0 -21.1 18.8 -19.1
    rect m2 -13.9 -21.1 -11.9 4.9
    rect m1 -18.5 -19.55 -14.5 -19.15
    rect via1 -18.3 -19.48 -14.7 -19.22
    foreach {x1 x2} {-18.6 -17.5 -15.1 -14.4} {
        rect li $x1 -18.6 $x2 -16.8
        rect li $x1 43.6 $x2 45.4
    }

    # in: feedback resistor foot, input gates, shift drain, feedback capacitor
    rect m3 -13.9 -18.56 -13.3 41.5
    via 1 3 -16.7 -18.5 -16.3 -16.9
    rect m3 -16.76 -18.56 -13.3 -16.84
    via 1 3 -11.5 -0.3 -11.1 0.3
    rect m3 -13.9 -0.36 -11.04 0.36
    via 2 3 -13.8 23.15 -13.4 23.75
    device flotac_tia_feedback_cap sky130_fd_pr__cap_mim_m3_1 -2.5 41.0 w $feedback l $feedback
    rect m3 -13.9 40.5 [expr {-2.5 - $feedback / 2 - 0.63}] 41.5

    # fb: feedback resistor head and capacitor top
    via 1 4 -16.7 43.7 -16.3 45.3
    rect m4 -16.76 44.1 -2.73 44.9
    rect m4 -3.73 41.0 -2.73 44.9

    label_port avdd m2 -10.0 56.0 18.8 58.5 1
    label_port avss m2 -19.0 -21.1 18.8 -19.1 2
    label_port in m3 -13.9 -18.56 -13.3 41.5 3
    label_port out m3 15.6 3.0 16.8 23.65 4
    label_port fb m4 -16.76 44.1 -2.73 44.9 5
    label_port vbp m1 -12.0 8.565 -11.6 25.435 6
    label_port vcas m1 11.16 5.16 15.435 5.39 7
}

proc flotac_disc {} {
    # supply rails and the left-hand ground spine
    rect m2 0 0 98.0 1.6
    rect m2 0 0 1.2 77.1
    rect m2 0 97.9 98.0 99.5

    # reference capacitor, bottom plate on the ground rail
    device flotac_disc_reference sky130_fd_pr__cap_mim_m3_1 22.45 22.8 w 40 l 40
    rect m3 3.0 0.2 41.0 2.7
    via 2 3 3.1 0.3 40.9 1.3

    # bypass capacitors side by side, Cbs then Cbr; top plates to the comparator side
    device flotac_disc_bypass_sig sky130_fd_pr__cap_mim_m3_1 13.45 55.6 w 22 l 22
    device flotac_disc_bypass_ref sky130_fd_pr__cap_mim_m3_1 38.75 55.6 w 22 l 22
    rect m4 30.0 42.0 34.0 45.5

    # followers A B B A (Mfs Mfr Mfr Mfs), each in its own n-well tied to its source
    foreach {name x} {sig_a 6.0 ref_a 15.5 ref_b 25.0 sig_b 34.5} {
        device flotac_disc_follower_$name sky130_fd_pr__pfet_01v8_lvt $x 77.6 w 10 l 1 nf 5
        set xs [strips $x 1 5]
        rect li [expr {$x - 3.85}] 73.1 [expr {$x - 3.2}] 82.1
        strap $xs 1 [expr {$x - 3.6}] [expr {$x + 3.6}] 73.1 75.1
        strap $xs 0 [expr {$x - 3.6}] [expr {$x + 3.6}] 78.1 79.6
    }
    rect m2 0 73.1 39.9 75.1
    rect m2 11.9 78.1 28.6 79.6

    # follower gates: bl on the inner pair's lower pads, sig on the outer pair's upper pads
    rect m1 12.44 72.165 28.06 72.395
    rect m1 2.94 82.805 9.06 83.035
    rect m1 31.44 82.805 37.56 83.035
    foreach x {5.3 33.7} {
        rect m1 [expr {$x - 0.26}] 82.805 [expr {$x + 0.26}] 83.6
        via 1 2 [expr {$x - 0.2}] 83.6 [expr {$x + 0.2}] 84.1
    }
    rect m2 5.04 83.54 33.96 84.16

    # shift resistors D Rsig Rref D, dummies and ring on ground
    device flotac_disc_shift sky130_fd_pr__res_high_po_1p41 43.75 73.7 l 7.5 nx 4 viagl 100
    foreach {x1 x2} {39.56 41.0 46.5 47.94} {
        rect li $x1 68.4 $x2 69.5
        rect li $x1 77.9 $x2 79.0
    }
    rect m1 39.44 73.6 39.84 76.5
    rect via1 39.51 73.7 39.77 75.0

    # follower sources: two rows, drains alternating Mss Msr along a row and between rows
    box values 1.6um 85.25um 42.4um 97.45um
    sky130::nwell_draw
    device flotac_disc_source_a sky130_fd_pr__pfet_01v8 22.0 88.35 w 4 l 1 nf 30 guard 0
    device flotac_disc_source_b sky130_fd_pr__pfet_01v8 22.0 94.35 w 4 l 1 nf 30 guard 0
    set xs [strips 22.0 1 30]
    set drains {}
    for {set i 1} {$i < 31} {incr i 2} {lappend drains [lindex $xs $i]}
    strap $xs 0 0.4 41.6 86.45 87.6
    strap $drains 0 2.0 42.0 88.0 88.6
    strap $drains 1 2.0 42.0 89.5 90.1
    strap $xs 0 0.4 41.6 92.45 93.6
    strap $drains 1 2.0 42.0 94.0 94.6
    strap $drains 0 2.0 42.0 95.5 96.1
    rect m2 0.4 86.45 1.3 99.5
    rect m1 2.9 90.555 41.1 92.145

    # source ring to avdd
    rect mcon 2.0 97.365 42.0 97.535
    rect m1 1.9 97.25 42.1 98.6
    rect via1 2.0 97.95 42.0 98.5

    # rs_top: Cbs bottom plate, Mfs sources, Mss drains, Rsig head
    rect m3 5.5 66.7 6.5 95.0
    rect m3 33.9 79.3 34.9 95.0
    foreach x {6.0 34.4} {
        via 2 3 [expr {$x - 0.4}] 78.3 [expr {$x + 0.4}] 79.4
        via 2 3 [expr {$x - 0.4}] 88.05 [expr {$x + 0.4}] 88.55
        via 2 3 [expr {$x - 0.4}] 94.05 [expr {$x + 0.4}] 94.55
    }
    rect m2 38.1 78.1 43.3 79.4
    via 1 2 42.4 78.3 43.2 79.3

    # rr_top: Cbr bottom plate, Mfr sources, Msr drains, Rref head
    via 1 3 44.25 78.3 45.15 79.3
    rect m3 44.19 78.24 45.21 81.4
    via 3 4 44.25 80.3 45.15 81.3
    rect m4 19.5 80.2 50.66 81.4
    rect m4 50.18 66.5 50.66 81.4
    via 2 3 19.6 78.3 20.4 79.3
    via 3 4 19.6 80.3 20.4 81.3
    rect m3 19.5 78.2 20.5 96.3
    via 2 3 19.6 89.55 20.4 90.05
    via 2 3 19.6 95.55 20.4 96.05

    # rs_bot: Rsig foot to the Cbs top plate, on to the comparator below the channel
    via 1 4 42.4 68.4 43.2 69.6
    rect m4 18.0 68.34 43.26 69.66
    rect m4 18.0 66.0 20.0 69.66
    rect m2 42.34 66.9 43.26 69.66

    # rr_bot: Rref foot to the Cbr top plate
    via 1 4 44.25 68.4 45.15 69.6
    rect m4 44.19 66.0 45.21 69.66

    # input pair in common centroid on one diffusion, fingers left to right:
    #   D  M1a M1a  M2a M2a  M2b M2b  M1b M1b  D   (A B B A between dummies)
    # strips: o1n on 2 and 8, o1p on 4 and 6, tail1 on the rest; the dummies sit on tail1
    device flotac_disc_pair sky130_fd_pr__nfet_01v8_lvt 64.5 52.9 w 8 l 1 nf 10
    set pair [strips 64.5 1 10]
    bar [lmap i {0 1 3 5 7 9 10} {lindex $pair $i}] 57.85 71.15 49.1 50.3
    bar [lmap i {4 6} {lindex $pair $i}] 63.0 66.0 51.8 52.4
    bar [lmap i {2 8} {lindex $pair $i}] 60.43 68.57 54.2 54.8
    rect m1 57.935 56.7 58.5 57.29
    rect m1 70.5 56.7 71.065 57.29

    # pair gates: rs_bot on the A fingers' lower pads, rr_bot on the B fingers' upper pads
    set finger [lmap j {0 1 2 3 4 5 6 7 8 9} {expr {64.5 + ($j - 4.5) * 1.29}}]
    foreach {first last} {1 2 7 8} {
        rect m1 [expr {[lindex $finger $first] - 0.48}] 48.51 [expr {[lindex $finger $last] + 0.48}] 48.74
    }
    rect m1 60.45 46.9 60.95 48.74
    rect m1 68.2 46.9 68.7 48.74
    via 1 2 60.57 47.07 60.83 47.33
    via 1 2 68.32 47.07 68.58 47.33
    rect m1 [expr {[lindex $finger 3] - 0.48}] 57.06 [expr {[lindex $finger 6] + 0.48}] 57.29
    rect m1 62.1 57.06 62.6 58.6

    # first-stage loads D Rln Rlp D above the pair, dummies and ring on ground
    device flotac_disc_load sky130_fd_pr__res_high_po_0p69 64.5 78.4 l 32 nx 4 viagb 100
    foreach {x1 x2} {61.8 62.5 66.5 67.2} {
        rect li $x1 60.35 $x2 62.45
        rect li $x1 94.35 $x2 96.45
    }

    # tails Mt1 Mt2 Mt3 in one row, sources on ground
    device flotac_disc_tails sky130_fd_pr__nfet_01v8 74.82 42.0 w 6 l 1 nf 32
    set tails [strips 74.82 1 32]
    set sources {}
    for {set i 0} {$i <= 32} {incr i 2} {lappend sources [lindex $tails $i]}
    bar $sources 51.9 97.8 39.1 40.3
    bar [lmap i {1 3 5 7 9 11 13 15} {lindex $tails $i}] 55.27 73.73 43.6 44.8
    bar [lmap i {17 19 21 23} {lindex $tails $i}] 73.4 84.05 41.0 42.2
    bar [lmap i {25 27 29 31} {lindex $tails $i}] 83.9 94.37 43.6 44.8
    rect m1 54.345 45.16 96.2 45.39
    rect m1 54.345 38.61 96.2 38.84
    rect m1 95.9 38.61 96.2 45.39
    rect mcon 53.525 39.3 53.695 40.1
    rect m1 53.47 39.2 53.75 40.2
    rect via1 53.47 39.25 53.75 40.15

    # pair ring to the tails ring on li
    rect li 57.4 45.75 57.9 48.1
    rect li 71.1 45.75 71.6 48.1

    # avss legs down to the rail
    rect m2 51.9 0 53.1 40.3
    rect m2 96.6 0 97.8 48.2

    # tail1: tails to the pair's common source
    foreach x {61.7 66.8} {
        rect m3 $x 43.6 [expr {$x + 0.5}] 50.3
        via 2 3 [expr {$x + 0.05}] 43.9 [expr {$x + 0.45}] 44.5
        via 2 3 [expr {$x + 0.05}] 49.4 [expr {$x + 0.45}] 50.0
    }

    # o1n and o1p: pair drains up to the load feet, on to the switches and the second pair
    rect m3 63.7 54.2 64.1 60.85
    via 2 3 63.7 54.3 64.1 54.7
    via 1 3 63.7 60.45 64.1 60.85
    rect m3 64.9 51.8 65.3 62.35
    via 2 3 64.9 51.9 65.3 52.3
    via 1 3 64.9 61.95 65.3 62.35
    rect m2 55.85 60.5 72.0 60.8
    rect m2 57.25 62.0 71.45 62.3

    # second pair M3 M4 under its loads D R2n R2p D
    device flotac_disc_second sky130_fd_pr__nfet_01v8 71.5 65.5 w 4 l 0.3 nf 2
    device flotac_disc_second_load sky130_fd_pr__res_high_po_0p69 71.5 83.6 l 21.5 nx 4 viagb 100
    foreach {x1 x2} {68.85 69.45 73.55 74.15} {
        rect li $x1 70.8 $x2 72.9
        rect li $x1 94.3 $x2 96.4
    }
    rect m1 71.06 62.0 71.35 63.34
    via 1 2 71.075 62.02 71.335 62.28
    rect m1 71.65 60.5 71.94 63.34
    via 1 2 71.665 60.52 71.925 60.78
    rect m1 71.06 67.66 71.35 68.1
    rect m1 71.65 67.66 71.94 68.1

    # tail2
    bar {71.5} 71.3 74.0 64.75 65.45
    rect m3 73.5 41.0 74.0 65.45
    via 2 3 73.55 64.85 73.95 65.35
    via 2 3 73.55 41.2 73.95 42.0

    # o2n and o2p: second-pair drains to their loads, over to the third pair's gates
    bar {70.91} 70.71 71.11 66.7 67.3
    rect m2 70.71 66.7 71.11 73.0
    via 1 2 70.785 71.6 71.045 71.86
    bar {72.09} 71.89 72.29 66.7 67.3
    rect m2 71.89 66.7 72.29 71.5
    via 1 2 71.955 70.9 72.215 71.16
    via 2 3 70.71 72.2 71.11 72.6
    rect m3 70.65 72.14 76.0 72.66
    rect m3 75.5 47.3 76.0 72.66
    via 2 3 75.55 47.4 75.95 47.8
    rect m2 75.5 47.3 81.95 47.9
    via 2 3 71.89 70.9 72.29 71.3
    rect m3 71.83 70.84 74.9 71.36
    rect m3 74.4 48.4 74.9 71.36
    via 2 3 74.45 48.5 74.85 48.9
    rect m2 74.4 48.4 82.5 49.0

    # third pair: M8 on the left finger (gate o2n, drain o3m), M7 on the right (gate o2p, drain o3)
    device flotac_disc_third sky130_fd_pr__nfet_01v8 82.0 52.5 w 4 l 0.3 nf 2
    rect m1 81.56 47.3 81.85 50.34
    via 1 2 81.575 47.47 81.835 47.73
    rect m1 82.15 48.4 82.44 50.34
    via 1 2 82.165 48.57 82.425 48.83
    rect m1 81.56 54.66 81.85 55.1
    rect m1 82.15 54.66 82.44 55.1
    rect li 80.8 45.75 81.2 49.7

    # tail3
    bar {82.0} 81.8 84.5 52.15 52.85
    rect m3 84.0 43.6 84.5 52.85
    via 2 3 84.05 52.3 84.45 52.7
    via 2 3 84.05 43.9 84.45 44.5

    # output well: mirror M5 M6 over the third pair, inverter pmos over their nmos
    box values 80.2um 58.2um 95.0um 64.8um
    sky130::nwell_draw
    device flotac_disc_mirror sky130_fd_pr__pfet_01v8_lvt 82.0 61.5 w 2 l 0.5 nf 2 guard 0
    rect m1 81.375 60.065 82.625 60.295
    rect m1 81.08 60.065 81.4 61.3

    # o3m and o3 up to the mirror; mirror source to avdd
    rect m2 81.1 53.7 81.6 61.3
    bar {81.41} 81.1 81.6 53.7 54.3
    bar {81.21} 81.1 81.6 60.7 61.3
    rect m2 82.4 53.7 83.0 61.3
    bar {82.59} 82.4 83.0 53.7 54.3
    bar {82.79} 82.4 83.0 60.7 61.3
    rect m2 81.8 61.8 82.2 66.0
    bar {82.0} 81.8 82.2 61.8 62.3

    # inverters: output chain, cal and eq; left strip source, right strip drain
    box values 84.4um 49.6um 95.0um 55.4um
    sky130::subconn_guard_draw
    set inverters {
        output_first 85.6 0.42 4
        output_second 87.6 0.84 1.68
        output_third 89.6 1.68 3.36
        cal 91.8 0.42 0.84
        eq 93.8 0.42 0.84
    }
    foreach {name x wn wp} $inverters {
        device flotac_disc_${name}_n sky130_fd_pr__nfet_01v8 $x 52.5 w $wn l 0.15 guard 0
        device flotac_disc_${name}_p sky130_fd_pr__pfet_01v8 $x 61.5 w $wp l 0.15 guard 0
        set source [expr {$x - 0.22}]
        set drain [expr {$x + 0.22}]
        rect m1 [expr {$x - 0.145}] [expr {52.66 + $wn / 2}] [expr {$x + 0.145}] [expr {61.295 - $wp / 2}]
        rect m1 [expr {$x - 0.145}] [expr {52.11 - $wn / 2 - 0.2}] [expr {$x + 0.145}] [expr {52.34 - $wn / 2}]
        rect m1 [expr {$x - 0.145}] [expr {61.705 + $wp / 2}] [expr {$x + 0.145}] [expr {61.935 + $wp / 2 + 0.2}]
        foreach {strip y} [list $source 52.5 $source 61.5 $drain 52.5 $drain 61.5] {
            bar [list $strip] [expr {$strip - 0.13}] [expr {$strip + 0.13}] [expr {$y - 0.16}] [expr {$y + 0.16}]
        }
        rect m2 [expr {$source - 0.13}] 47.0 [expr {$source + 0.13}] 52.66
        rect m2 [expr {$source - 0.13}] 61.34 [expr {$source + 0.13}] 66.0
        rect m2 [expr {$drain - 0.13}] 52.34 [expr {$drain + 0.13}] 61.66
    }
    rect m2 84.9 47.0 97.8 48.2
    rect mcon 85.295 49.515 85.465 49.685
    rect m1 85.25 49.42 85.51 49.78
    rect via1 85.25 49.47 85.51 49.73

    # inverter inputs from the left on metal 2, through a jog off each gate link
    rect m2 82.4 56.0 85.26 56.5
    foreach {from x} {85.82 87.6 87.82 89.6} {
        rect m2 [expr {$from - 0.13}] 56.0 [expr {$x - 0.34}] 56.5
    }
    foreach x {85.6 87.6 89.6} {
        rect m1 [expr {$x - 0.6}] 56.0 [expr {$x + 0.145}] 56.5
        rect via1 [expr {$x - 0.6}] 56.12 [expr {$x - 0.34}] 56.38
    }

    # avdd: output well, its ring, and the spine up to the rail
    rect m2 80.2 65.2 96.3 66.0
    rect m2 95.5 65.2 96.3 99.5
    rect mcon 80.6 64.715 80.9 64.885
    rect m1 80.5 64.6 81.0 65.95
    rect via1 80.6 65.3 80.9 65.9

    # cal switches Mcn Mcp and equaliser Meq in one well at avdd, just above the o1 lines;
    # o1 on the inner strips of each switch, capn and capp on the outer ones
    box values 52.0um 62.9um 61.0um 75.3um
    sky130::nwell_draw
    device flotac_disc_switch_n sky130_fd_pr__pfet_01v8_lvt 54.3 65.9 w 4 l 0.35 nf 4 guard 0
    device flotac_disc_switch_p sky130_fd_pr__pfet_01v8_lvt 58.7 65.9 w 4 l 0.35 nf 4 guard 0
    device flotac_disc_equaliser sky130_fd_pr__pfet_01v8_lvt 56.5 71.9 w 4 l 0.35 nf 1 guard 0
    set switch_n [strips 54.3 0.35 4]
    set switch_p [strips 58.7 0.35 4]
    bar [lmap i {1 3} {lindex $switch_n $i}] 53.5 56.35 63.95 64.55
    bar [lmap i {1 3} {lindex $switch_p $i}] 57.25 59.5 63.95 64.55
    bar [lmap i {0 2 4} {lindex $switch_n $i}] 52.85 55.75 67.25 67.85
    bar [lmap i {0 2 4} {lindex $switch_p $i}] 57.25 60.15 67.25 67.85
    rect m1 53.185 68.105 60.96 68.335
    rect m1 53.185 63.465 55.415 63.695
    rect m1 57.585 63.465 59.815 63.695
    rect m1 56.345 69.2 56.655 69.695
    rect m2 52.2 75.4 53.2 97.9
    rect mcon 52.45 75.215 52.95 75.385
    rect m1 52.35 75.1 53.05 75.9
    rect via1 52.5 75.5 52.9 75.8

    # o1n and o1p up to the switches
    rect m3 55.9 60.45 56.3 64.55
    via 2 3 55.9 60.45 56.3 60.85
    via 2 3 55.9 64.05 56.3 64.45
    rect m3 57.3 61.95 57.7 64.55
    via 2 3 57.3 61.95 57.7 62.35
    via 2 3 57.3 64.05 57.7 64.45

    # capn: Mcn sources, Meq drain, down to the cal capacitor's top plate
    rect m3 54.6 33.9 55.0 73.7
    via 2 3 54.6 67.35 55.0 67.75
    bar {56.18} 54.6 56.31 73.2 73.7
    via 2 3 54.6 73.25 55.0 73.65

    # capp: Mcp sources, Meq source, down to the bottom plate
    rect m2 57.25 67.25 57.75 69.1
    rect m2 53.4 68.6 57.75 69.1
    bar {56.82} 56.69 56.95 70.0 70.5
    rect m2 56.69 68.6 56.95 70.5
    rect m3 53.4 19.5 53.8 69.1
    via 2 3 53.4 68.65 53.8 69.05

    # cal capacitor below the tails, top plate capn
    device flotac_disc_cal sky130_fd_pr__cap_mim_m3_1 74.0 19.6 w 32 l 32
    rect m3 53.4 19.5 57.1 20.5
    via 3 4 54.65 34.0 55.05 34.5
    rect m4 54.59 33.9 60.0 34.6

    # rs_bot from the signal shift resistor's foot, rr_bot on metal 4 from the reference capacitor
    rect m2 42.34 66.9 52.6 67.7
    rect m3 52.1 46.9 52.6 67.7
    via 2 3 52.15 67.1 52.55 67.5
    via 2 3 52.15 47.0 52.55 47.4
    rect m2 52.1 46.9 68.9 47.5
    rect m4 30.0 43.3 62.65 44.1
    rect m4 62.05 43.3 62.65 58.6
    via 1 4 62.15 58.1 62.55 58.5

    # cal_b and eq_b from their inverters to the switch gates
    via 2 3 91.9 57.0 92.3 57.4
    rect m3 91.9 57.0 92.4 77.6
    via 2 3 91.95 77.1 92.35 77.5
    rect m2 60.45 77.0 92.4 77.6
    rect m3 60.45 67.94 60.95 77.6
    via 2 3 60.5 77.1 60.9 77.5
    via 1 3 60.5 68.0 60.9 68.4
    via 2 3 93.9 57.0 94.3 57.4
    rect m3 93.9 57.0 94.4 79.0
    via 2 3 93.95 78.5 94.35 78.9
    rect m2 56.3 78.4 94.4 79.0
    rect m2 56.3 74.4 56.7 79.0
    rect m1 56.345 74.105 56.655 74.8
    via 1 2 56.37 74.45 56.63 74.71

    # avdd: load tops up to the rail
    foreach x {63.915 65.085 70.915 72.085} {
        bar [list $x] [expr {$x - 0.2}] [expr {$x + 0.2}] 95.9 97.9
    }

    label_net o1n m2 55.85 60.5 72.0 60.8
    label_net o1p m2 57.25 62.0 71.45 62.3
    label_net tail1 m2 55.27 43.6 73.73 44.8

    label_port avdd m2 0 97.9 98.0 99.5 1
    label_port avss m2 0 0 98.0 1.6 2
    label_port sig m2 5.04 83.54 33.96 84.16 3
    label_port bl m1 12.44 72.165 28.06 72.395 4
    label_port cal m1 91.655 53.0 91.945 60.8 5
    label_port eq m1 93.655 53.0 93.945 60.8 6
    label_port vbp m1 2.9 90.555 41.1 92.145 7
    label_port vbn m1 54.345 45.16 96.2 45.39 8
    label_port rs_top m3 5.5 66.7 6.5 95.0 9
    label_port rs_bot m4 18.0 68.34 43.26 69.66 10
    label_port rr_top m4 19.5 80.2 50.66 81.4 11
    label_port rr_bot m4 44.19 66.0 45.21 69.66 12
    label_port dout m2 89.69 52.34 89.95 61.66 13
}

# one cell a run, in um, written to build/layout/CELL.gds
set cell $env(LAYOUT_CELL)
cellname rename (UNNAMED) $cell
$cell
select top cell
gds write build/layout/$cell
quit -noprompt
