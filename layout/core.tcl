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

proc flotac_tia {} {
    # capacitor sides as in the schematic; the wiring follows them
    set compensation 4.85
    set feedback 4.85

    # input array and cascode in one substrate ring
    device flotac_tia_input sky130_fd_pr__nfet_01v8_lvt 0 0 w 10 l 0.18 nf 48
    device flotac_tia_cascode sky130_fd_pr__nfet_01v8 14.24 0 w 10 l 0.5 nf 4
    set input [strips 0 0.18 48]
    set cascode [strips 14.24 0.5 4]
    rect li -12.175 -4.9 -11.435 4.9
    rect li 11.435 -4.9 12.175 4.9
    strap $input 0 -14.6 11.8 -4.9 -2.0
    strap $input 0 -14.6 11.8 2.0 4.9
    strap $input 1 -12.0 17.0 -1.45 1.45
    strap $cascode 0 12.3 17.0 -1.45 1.45
    strap $cascode 1 13.1 18.4 3.0 4.9

    # input gate rows, joined on the left
    rect m1 -13.0 5.16 11.8 5.39
    rect m1 -13.0 -5.39 11.8 -5.16
    rect m1 -13.0 -5.39 -12.6 5.39

    # cascode gate rows
    rect m1 12.6 5.16 18.0 5.39
    rect m1 12.6 -5.39 17.0 -5.16
    rect m1 16.7 -5.39 17.0 5.39

    # pmos sources in one n-well ring
    box values -12.4um 7.9um 16.4um 19.3um
    sky130::nwell_draw
    device flotac_tia_drain_a sky130_fd_pr__pfet_01v8_lvt 2.0 10.0 w 2 l 0.5 nf 34 guard 0
    device flotac_tia_drain_b sky130_fd_pr__pfet_01v8_lvt 2.0 13.5 w 2 l 0.5 nf 34 guard 0
    device flotac_tia_shift sky130_fd_pr__pfet_01v8_lvt -10.5 17.0 w 2 l 1 nf 1 guard 0
    device flotac_tia_load sky130_fd_pr__pfet_01v8_lvt 3.0 17.0 w 2 l 1 nf 16 guard 0
    set drain_a [strips 2.0 0.5 34]
    set drain_b [strips 2.0 0.5 34]
    set shift [strips -10.5 1 1]
    set load [strips 3.0 1 16]
    strap $drain_a 1 -11.6 15.6 9.05 9.85
    strap $drain_a 0 -11.6 15.6 10.15 10.95
    strap $drain_b 1 -11.6 15.6 12.55 13.35
    strap $drain_b 0 -11.6 15.6 13.65 14.45
    strap $load 1 -7.6 18.4 16.05 16.65
    strap $load 0 -7.6 13.6 17.35 17.95
    strap $shift 1 -15.4 -9.4 16.05 16.85
    strap $shift 0 -11.6 -9.4 17.15 17.95

    # pmos gate rows on one spine
    foreach {y1 y2} {8.565 8.795 11.205 11.435 12.065 12.295 14.705 14.935} {
        rect m1 -13.6 $y1 15.3 $y2
    }
    rect m1 -13.6 15.565 13.2 15.795
    rect m1 -13.6 18.205 13.2 18.435
    rect m1 -13.6 8.565 -13.2 18.435

    # n-well ring to avdd along its lower side
    rect mcon -12.0 7.815 16.0 7.985
    rect m1 -12.1 7.6 16.1 8.2
    rect via1 -12.0 7.63 16.0 8.17
    rect m2 -12.1 7.6 20.5 8.2

    # resistors above the well
    device flotac_tia_shift_source sky130_fd_pr__res_high_po_0p69 -10.5 33.93 l 19.5
    device flotac_tia_drain_source sky130_fd_pr__res_high_po_5p73 2.0 24.6 l 1.37
    device flotac_tia_load_source sky130_fd_pr__res_high_po_5p73 11.0 34.63 l 20.9
    device flotac_tia_feedback sky130_fd_pr__res_high_po_0p69 -18.0 25.0 l 60.2 nx 3 viagb 100

    # x: input drains, cascode source, pmos drains
    foreach x1 {-7.0 8.6} {
        set x2 [expr {$x1 + 2.4}]
        rect m3 $x1 -1.45 $x2 13.35
        via 2 3 [expr {$x1 + 0.1}] -1.35 [expr {$x2 - 0.1}] 1.35
        via 2 3 [expr {$x1 + 0.1}] 9.15 [expr {$x2 - 0.1}] 9.75
        via 2 3 [expr {$x1 + 0.1}] 12.65 [expr {$x2 - 0.1}] 13.25
    }

    # s3: pmos sources up to the drain-side resistor
    rect m3 0.8 10.15 3.2 23.7
    via 2 3 0.9 10.25 3.1 10.85
    via 2 3 0.9 13.75 3.1 14.35
    via 1 3 0.9 22.1 3.1 23.7

    # s4 and s5 on metal 2
    rect m2 10.4 17.15 11.6 24.2
    via 1 2 10.47 22.3 11.53 24.0
    rect m2 -10.9 17.15 -10.1 24.2
    via 1 2 -10.63 22.3 -10.37 24.0

    # out: cascode drain, load drain, compensation capacitor
    rect m3 17.2 -0.5 18.4 16.85
    via 2 3 17.3 3.1 18.3 4.8
    via 2 3 17.3 16.1 18.3 16.6
    device flotac_tia_compensation sky130_fd_pr__cap_mim_m3_1 2.0 0 w $compensation l $compensation
    set strip [expr {2.0 + $compensation / 2 + 0.43}]
    rect m4 $strip -4.8 [expr {$strip + 0.48}] 0
    via 2 4 [expr {$strip + 0.06}] -4.8 [expr {$strip + 0.42}] -4.2
    rect m4 0.77 0 1.77 7.0
    rect m4 0.77 6.0 18.4 7.0
    via 3 4 17.4 6.1 18.2 6.9

    # avdd: resistor tops and the well tie
    rect m2 -11.5 49.0 20.5 51.5
    rect m2 10.4 45.2 11.6 50.5
    via 1 2 10.47 45.3 11.53 46.9
    rect m2 -10.9 43.8 -10.1 50.5
    via 1 2 -10.63 43.9 -10.37 45.5
    rect m2 0.6 25.4 3.4 50.5
    via 1 2 0.7 25.5 3.3 27.1
    rect m3 19.3 7.6 20.5 50.5
    via 2 3 19.4 7.7 20.4 8.1
    via 2 3 19.4 49.1 20.4 50.4

    # avss: bottom rail, left spine, feedback resistor ring and dummies
    rect m2 -20.5 -9.5 20.5 -7.5
    rect m2 -15.4 -9.5 -13.4 4.9
    rect m1 -20.0 -7.95 -16.0 -7.55
    rect via1 -19.8 -7.88 -16.2 -7.62
    foreach {x1 x2} {-20.1 -19.0 -16.6 -15.9} {
        rect li $x1 -7.0 $x2 -5.2
        rect li $x1 55.2 $x2 57.0
    }

    # in: feedback resistor foot, input gates, shift drain, feedback capacitor
    rect m3 -15.4 -6.96 -14.8 44.0
    via 1 3 -18.2 -6.9 -17.8 -5.3
    rect m3 -18.26 -6.96 -14.8 -5.24
    via 1 3 -13.0 -0.3 -12.6 0.3
    rect m3 -15.4 -0.36 -12.54 0.36
    via 2 3 -15.3 16.1 -14.9 16.8
    device flotac_tia_feedback_cap sky130_fd_pr__cap_mim_m3_1 -5.0 44.0 w $feedback l $feedback
    rect m3 -15.4 43.5 [expr {-5.0 - $feedback / 2 - 0.63}] 44.5

    # fb: feedback resistor head and capacitor top
    via 1 4 -18.2 55.3 -17.8 56.9
    rect m4 -18.26 55.6 -5.23 56.4
    rect m4 -6.23 44.0 -5.23 56.4

    label_port avdd m2 -11.5 49.0 20.5 51.5 1
    label_port avss m2 -20.5 -9.5 20.5 -7.5 2
    label_port in m3 -15.4 -6.96 -14.8 44.0 3
    label_port out m3 17.2 -0.5 18.4 16.85 4
    label_port fb m4 -18.26 55.6 -5.23 56.4 5
    label_port vbp m1 -13.6 8.565 -13.2 18.435 6
    label_port vcas m1 12.6 5.16 18.0 5.39 7
}

proc flotac_disc {} {
    # supply rails and the left-hand ground spine
    rect m2 0 0 100.2 1.6
    rect m2 0 0 1.2 77.1
    rect m2 0 97.9 100.2 99.5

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
        strap $xs 1 [expr {$x - 3.6}] [expr {$x + 3.6}] 73.1 77.1
        strap $xs 0 [expr {$x - 3.6}] [expr {$x + 3.6}] 78.1 82.1
    }
    rect m2 0 73.1 39.9 77.1
    rect m2 11.9 78.1 28.6 82.1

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
    rect m1 39.44 74.0 39.84 76.5
    rect via1 39.51 74.1 39.77 76.4

    # follower sources: two rows, drains alternating Mss Msr along a row and between rows
    box values 1.6um 85.25um 42.4um 97.45um
    sky130::nwell_draw
    device flotac_disc_source_a sky130_fd_pr__pfet_01v8 22.0 88.35 w 4 l 1 nf 30 guard 0
    device flotac_disc_source_b sky130_fd_pr__pfet_01v8 22.0 94.35 w 4 l 1 nf 30 guard 0
    set xs [strips 22.0 1 30]
    set drains {}
    for {set i 1} {$i < 31} {incr i 2} {lappend drains [lindex $xs $i]}
    strap $xs 0 0.4 41.6 86.45 87.6
    strap $drains 0 2.0 42.0 87.8 88.9
    strap $drains 1 2.0 42.0 89.1 90.25
    strap $xs 0 0.4 41.6 92.45 93.6
    strap $drains 1 2.0 42.0 93.8 94.9
    strap $drains 0 2.0 42.0 95.1 96.25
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
        via 2 3 [expr {$x - 0.4}] 79.4 [expr {$x + 0.4}] 81.0
        via 2 3 [expr {$x - 0.4}] 87.9 [expr {$x + 0.4}] 88.8
        via 2 3 [expr {$x - 0.4}] 93.9 [expr {$x + 0.4}] 94.8
    }
    rect m2 38.1 78.1 43.3 79.4
    via 1 2 42.4 78.3 43.2 79.3

    # rr_top: Cbr bottom plate, Mfr sources, Msr drains, Rref head
    via 1 4 44.25 78.3 45.15 79.3
    rect m4 19.5 78.14 50.66 79.36
    rect m4 50.18 66.5 50.66 79.36
    via 2 4 19.6 78.3 20.4 79.3
    rect m3 19.5 78.2 20.5 96.3
    via 2 3 19.6 89.2 20.4 90.15
    via 2 3 19.6 95.2 20.4 96.15

    # rs_bot: Rsig foot to the Cbs top plate, on to the comparator below the channel
    via 1 4 42.4 68.4 43.2 69.6
    rect m4 18.0 68.34 43.26 69.66
    rect m4 18.0 66.0 20.0 69.66
    rect m2 42.34 66.9 43.26 69.66

    # rr_bot: Rref foot to the Cbr top plate
    via 1 4 44.25 68.4 45.15 69.6
    rect m4 44.19 66.0 45.21 69.66

    label_port avdd m2 0 97.9 100.2 99.5 1
    label_port avss m2 0 0 100.2 1.6 2
    label_port sig m2 5.04 83.54 33.96 84.16 3
    label_port bl m1 12.44 72.165 28.06 72.395 4
    label_port vbp m1 2.9 90.555 41.1 92.145 7
    label_port rs_top m3 5.5 66.7 6.5 95.0 9
    label_port rs_bot m4 18.0 68.34 43.26 69.66 10
    label_port rr_top m4 19.5 78.14 50.66 79.36 11
    label_port rr_bot m4 44.19 66.0 45.21 69.66 12
}

# one cell a run, in um, written to build/layout/CELL.gds
set cell $env(LAYOUT_CELL)
cellname rename (UNNAMED) $cell
$cell
select top cell
gds write build/layout/$cell
quit -noprompt
