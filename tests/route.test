package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root nitile]
package require nitile

set leaves [nitile::spec::read_leaves [file join $root leaves leaves.tcl]]
foreach cell {gm_pair lo_quad} {
    set spec($cell) [nitile::spec::evaluate [file join $root specs $cell.tcl]]
    set placement($cell) [nitile::place::plan $spec($cell) $leaves]
    set routing($cell) [nitile::route::plan $spec($cell) $leaves $placement($cell)]
}

# via1 of each letter and terminal, found by the strip each via sits on
proc via_counts {cell} {
    global leaves spec placement routing
    set leaf [dict get $leaves [dict get $spec($cell) unit]]
    set width [dict get $placement($cell) width]
    set height [dict get $placement($cell) height]
    lassign [dict get $placement($cell) array] x0 y0
    set rows [dict get $placement($cell) rows]
    set counts {}
    foreach shape [dict get $routing($cell) shapes] {
        lassign $shape layer vx0 vy0 vx1 vy1
        if {$layer ne "via1"} {
            continue
        }
        set x [expr {($vx0 + $vx1) / 2}]
        set y [expr {($vy0 + $vy1) / 2}]
        if {$x <= $x0 || $y <= $y0} {
            continue
        }
        set column [expr {($x - $x0) / $width}]
        set row [expr {$rows - 1 - ($y - $y0) / $height}]
        set offset [expr {($x - $x0) % $width}]
        set letter [lindex [dict get $placement($cell) grid] $row $column]
        dict for {terminal centres} [dict get $leaf stripes] {
            foreach centre $centres {
                if {[nitile::place::internal $centre] == $offset} {
                    dict incr counts $letter,$terminal
                }
            }
        }
    }
    return $counts
}

test route-1.1 {every gm_pair device has the same vias on each terminal} -body {
    set counts [via_counts gm_pair]
    list [dict get $counts A,D] [dict get $counts B,D] [dict get $counts A,G] \
        [dict get $counts B,G] [dict get $counts A,S] [dict get $counts B,S]
} -result {8 8 16 16 16 16}

test route-1.2 {every lo_quad device has the same vias on each terminal} -body {
    set counts [via_counts lo_quad]
    set result {}
    foreach terminal {D G S} {
        foreach letter {A B C D} {
            lappend result [dict get $counts $letter,$terminal]
        }
    }
    set result
} -result {2 2 2 2 4 4 4 4 4 4 4 4}

test route-1.3 {one met3 strap and one port for each net but the ring net} -body {
    set straps 0
    foreach shape [dict get $routing(gm_pair) shapes] {
        if {[lindex $shape 0] eq "m3"} {
            incr straps
        }
    }
    set ports {}
    foreach label [dict get $routing(gm_pair) labels] {
        lappend ports [lindex $label 0] [lindex $label 2]
    }
    list $straps $ports
} -result {5 {drain_p m3 gate_p m3 tail m3 VSS m1 drain_n m3 gate_n m3}}

test route-1.4 {a via2 joins the strap of each net to its track in every row} -body {
    set via2 0
    foreach shape [dict get $routing(lo_quad) shapes] {
        if {[lindex $shape 0] eq "via2"} {
            incr via2
        }
    }
    set via2
} -result 12

test route-1.5 {a row with more nets than tracks is refused} -body {
    set crowded $spec(gm_pair)
    dict set crowded devices A {name M1 D n1 G n2 S n3 B VSS}
    dict set crowded devices B {name M2 D n4 G n5 S n6 B VSS}
    dict set crowded devices C {name M3 D n7 G n8 S n9 B VSS}
    dict set crowded pattern {{A B C A B C}}
    dict unset crowded tiler
    dict set crowded matched {{A}}
    nitile::route::plan $crowded $leaves [nitile::place::plan $crowded $leaves]
} -returnCodes error -match glob -result {row 1 needs 10 tracks*}

test place-1.1 {the ring closes the array on every side} -body {
    set tiles [dict get $placement(gm_pair) ring]
    set sides {}
    foreach tile $tiles {
        regexp {^ring_([a-z])} [lindex $tile 0] -> side
        dict incr sides $side
    }
    list [dict get $placement(gm_pair) bbox] $sides
} -result {{0 0 5640 3840} {c 4 b 60 t 60 l 40 r 40}}

test place-1.2 {every leaf of the array has one orientation} -body {
    lsort -unique [lmap instance [dict get $placement(lo_quad) instances] {lindex $instance 2}]
} -result 0

test netlist-1.1 {the reference netlist repeats instances and leaves dummies out} -body {
    set text [nitile::netlist::subcircuit gm_pair $spec(gm_pair) $leaves specs/gm_pair.tcl]
    set devices [regexp -all -line {^XM[12]_\d+ } $text]
    list $devices [regexp {m=} $text] [lindex [split $text \n] 1] \
        [lindex [split $text \n] 2]
} -result {32 0 {.subckt gm_pair drain_p gate_p tail VSS drain_n gate_n} {XM1_1 drain_p gate_p tail VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15}}

test netlist-1.2 {lo_quad has four fingers of each device} -body {
    set text [nitile::netlist::subcircuit lo_quad $spec(lo_quad) $leaves specs/lo_quad.tcl]
    lmap name {M3 M4 M5 M6} {regexp -all -line "^X${name}_\\d+ " $text}
} -result {4 4 4 4}

cleanupTests
