# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# draws the cell named by LAYOUT_CELL into build/layout/CELL.gds; units are um throughout

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# via from m1 up to m2, m3 or m4 over one rectangle, metals grown around it
proc via {top x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
    rect m2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    if {$top in {m3 m4}} {
        rect via2 $x1 $y1 $x2 $y2
        rect m3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    if {$top eq "m4"} {
        rect via3 $x1 $y1 $x2 $y2
        rect m4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
}

# a kit device drawn in a cell of its own, placed with its origin at x y
proc device {name gen x y args} {
    set parent [cellname list self]
    load $name
    set p [sky130::${gen}_defaults]
    foreach {key value} $args {dict set p $key $value}
    sky130::${gen}_draw $p
    load $parent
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

set cell $env(LAYOUT_CELL)
cellname rename (UNNAMED) $cell
$cell
select top cell
gds write build/layout/$cell
quit -noprompt
