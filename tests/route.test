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
} -result {12 12 24 24 24 24}

test route-1.2 {every lo_quad device has the same vias on each terminal} -body {
    set counts [via_counts lo_quad]
    set result {}
    foreach terminal {D G S} {
        foreach letter {A B C D} {
            lappend result [dict get $counts $letter,$terminal]
        }
    }
    set result
} -result {6 6 6 6 12 12 12 12 12 12 12 12}

test route-1.3 {one met3 strap and one port for each net, and four ring straps for VSS} -body {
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
} -result {8 {drain_p m3 gate_p m3 VSS m1 drain_n m3 gate_n m3}}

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
} -result {{0 0 7800 3840} {c 4 b 84 t 84 l 40 r 40}}

test place-1.2 {every leaf of the array has one orientation} -body {
    lsort -unique [lmap instance [dict get $placement(lo_quad) instances] {lindex $instance 2}]
} -result 0

test netlist-1.1 {the reference netlist repeats instances and leaves dummies out} -body {
    set text [nitile::netlist::subcircuit gm_pair $spec(gm_pair) $leaves specs/gm_pair.tcl]
    set devices [regexp -all -line {^XM[12]_\d+ } $text]
    list $devices [regexp {m=} $text] [lindex [split $text \n] 1] \
        [lindex [split $text \n] 2]
} -result {48 0 {.subckt gm_pair drain_p gate_p VSS drain_n gate_n} {XM1_1 drain_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.42 AS=0.87 PD=3.28 PS=6.58}}

test netlist-1.2 {lo_quad has twelve fingers of each device} -body {
    set text [nitile::netlist::subcircuit lo_quad $spec(lo_quad) $leaves specs/lo_quad.tcl]
    lmap name {M3 M4 M5 M6} {regexp -all -line "^X${name}_\\d+ " $text}
} -result {12 12 12 12}

# A mirror with its sources on the dummy net and no ring. Each test makes
# its own plan, so that a routing error fails that test and not the file.
set mirror [nitile::spec::evaluate [file join $root tests cases specs mirror_dummy_source.tcl]]

proc mirror_plan {{ring none}} {
    global leaves mirror
    set spec $mirror
    dict set spec ring $ring
    set placement [nitile::place::plan $spec $leaves]
    return [list $placement [nitile::route::plan $spec $leaves $placement]]
}

proc shapes_on {routing layer} {
    set found {}
    foreach shape [dict get $routing shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend found [lrange $shape 1 end]
        }
    }
    return $found
}

test place-2.1 {without a ring the cell grows by a rail on the left and right only} -body {
    lassign [mirror_plan] mirror_placement
    list [dict get $mirror_placement array] [dict get $mirror_placement bbox] \
        [dict get $mirror_placement rails]
} -result {{100 0 3340 5400} {0 0 3440 5400} {{0 0 60 5400} {3380 0 3440 5400}}}

test route-2.1 {without a ring the dummy net has no met3 strap and its port is on the left rail} -body {
    lassign [mirror_plan] mirror_placement mirror_routing
    set ports {}
    foreach label [dict get $mirror_routing labels] {
        lappend ports [lindex $label 0] [lindex $label 2]
    }
    list [llength [shapes_on $mirror_routing m3]] $ports \
        [lrange [lindex [dict get $mirror_routing labels] 1] 3 end]
} -result {2 {ref m3 VSS m2 out m3} {0 5340 60 5400}}

# VSS is the only net of the dummy rows and the middle one of ref VSS out
# in the other rows.
test route-2.2 {every track of the dummy net runs onto both rails} -body {
    lassign [mirror_plan] mirror_placement mirror_routing
    set onto_rails {}
    set inside 0
    set rails {}
    set stray {}
    foreach shape [shapes_on $mirror_routing m2] {
        lassign $shape x0 y0 x1 y1
        if {$y1 - $y0 != 56} {
            lappend rails $shape
        } elseif {$x0 == 0 && $x1 == 3440} {
            lappend onto_rails [expr {($y0 + $y1) / 2}]
        } elseif {$x0 > 100 && $x1 < 3340} {
            incr inside
        } else {
            lappend stray $shape
        }
    }
    list [lsort -integer $onto_rails] $inside $rails $stray
} -result {{150 1326 2226 3126 4026 4650} 8 {{0 0 60 5400} {3380 0 3440 5400}} {}}

test route-2.3 {every other net keeps one strap to the top edge with a via2 on each of its tracks} -body {
    lassign [mirror_plan] mirror_placement mirror_routing
    set straps [shapes_on $mirror_routing m3]
    set landed 0
    foreach via [shapes_on $mirror_routing via2] {
        foreach strap $straps {
            if {[lindex $via 0] >= [lindex $strap 0] && [lindex $via 2] <= [lindex $strap 2]} {
                incr landed
            }
        }
    }
    list [llength $straps] [lmap strap $straps {lindex $strap 3}] \
        [llength [shapes_on $mirror_routing via2]] $landed
} -result {2 {5400 5400} 8 8}

# met2 spacing is 0.14 um, 28 internal units
test route-2.4 {the tracks of the other nets end at their outermost via1, 3.18 um short of the rails} -body {
    lassign [mirror_plan] mirror_placement mirror_routing
    lassign [dict get $mirror_placement rails] left right
    set gap ""
    foreach shape [shapes_on $mirror_routing m2] {
        lassign $shape x0 y0 x1 y1
        if {$shape in [list $left $right] || ($x0 <= [lindex $left 2] && $x1 >= [lindex $right 0])} {
            continue
        }
        foreach space [list [expr {$x0 - [lindex $left 2]}] [expr {[lindex $right 0] - $x1}]] {
            if {$gap eq "" || $space < $gap} {
                set gap $space
            }
        }
    }
    set gap
} -result 636

test route-2.5 {with a ring the mirror gets no rails and its dummy net lands on the ring} -body {
    lassign [mirror_plan {kind ptap net VSS}] mirror_placement mirror_routing
    set on_ring 0
    foreach via [shapes_on $mirror_routing via1] {
        if {([lindex $via 0] + [lindex $via 2]) / 2 in {60 3420}} {
            incr on_ring
        }
    }
    list [dict get $mirror_placement bbox] [dict get $mirror_placement rails] $on_ring \
        [llength [shapes_on $mirror_routing m3]] [lindex [dict get $mirror_routing labels] 1]
} -result {{0 0 3480 5640} {} 12 2 {VSS 2 m1 0 5520 120 5640}}

# An n-well leaf: its dummy net is the supply, so the rail port is power.
set pfet_pair [nitile::spec::evaluate [file join $root tests cases specs pfet_pair.tcl]]

proc pfet_plan {} {
    global leaves pfet_pair
    set placement [nitile::place::plan $pfet_pair $leaves]
    return [list $placement [nitile::route::plan $pfet_pair $leaves $placement]]
}

test route-3.1 {the rail port of pfet_pair is power and the others are signals} -body {
    lassign [pfet_plan] pfet_placement pfet_routing
    list [dict get $pfet_routing rail_net] [dict get $pfet_routing uses] \
        [lindex [dict get $pfet_routing labels] 1]
} -result {VDD {ifp signal VDD power ifn signal} {VDD 2 m2 0 2640 60 2700}}

test route-3.2 {the rail port of the nfet_rf mirror stays ground} -body {
    lassign [mirror_plan] mirror_placement mirror_routing
    dict get $mirror_routing uses
} -result {ref signal VSS ground out signal}

test route-3.3 {the ring port of gm_pair stays ground} -body {
    dict get $routing(gm_pair) uses
} -result {drain_p signal gate_p signal VSS ground drain_n signal gate_n signal}

test route-3.4 {a leaf table without well gives the same cell a ground rail} -body {
    set nowell $leaves
    dict set nowell pfet [dict remove [dict get $leaves pfet] well]
    set nowell_placement [nitile::place::plan $pfet_pair $nowell]
    dict get [nitile::route::plan $pfet_pair $nowell $nowell_placement] uses VDD
} -result ground

test route-3.5 {pfet_pair gives both loads the same vias on each terminal} -body {
    lassign [pfet_plan] placement(pfet_pair) routing(pfet_pair)
    set spec(pfet_pair) $pfet_pair
    set counts [via_counts pfet_pair]
    lmap key {A,D B,D A,G B,G A,S B,S} {dict get $counts $key}
} -result {4 4 8 8 8 8}

# Straps joined by met4 buses (spec key straps). Each helper makes its own
# plan, so that a routing error fails that test and not the file.
proc spec_with {path args} {
    set spec [dict remove [nitile::spec::evaluate [file join $::root {*}$path]] straps]
    foreach {key value} $args {
        dict set spec $key $value
    }
    return $spec
}

proc plan_of {spec} {
    global leaves
    set placement [nitile::place::plan $spec $leaves]
    return [list $placement [nitile::route::plan $spec $leaves $placement]]
}

# the 36 columns of the band switch study, fixed here so that a new width
# in specs/band_switch.tcl does not move these tests
proc switch_spec {count} {
    spec_with {specs band_switch.tcl} straps [list count $count] tiler {abba columns 36}
}

# CRC-32 of the placement and routing dicts without the straps key. The
# placements are those of commit 74646e2, before the key existed. The
# routings changed twice since, when tracks came to end at their landings
# and straps moved onto the leaf edges, and when a strap at a track's end
# came to grow the track 0.19 um past it instead of 0.18 um (lo_quad_four,
# route-4.6).
test route-4.1 {without the straps key every plan is the one drawn since the via2 end fix} -body {
    set sums {}
    foreach path {{tests cases specs gm_pair_tail.tcl} {tests cases specs lo_quad_four.tcl} {specs match_cap.tcl} {specs bias_res.tcl}
            {tests cases specs mirror_dummy_source.tcl} {tests cases specs pfet_pair.tcl}} {
        lassign [plan_of [spec_with $path]] placement_now routing_now
        lappend sums [zlib crc32 $placement_now] [zlib crc32 $routing_now]
    }
    set sums
} -result {2704042877 1558530603 3513507416 108460907 548896247 1213689988 3408282303 1825525386 1098950679 2862729841 1550005232 861613536}

# A strap's via2 sits on a 0.28 um track, so the track must run 0.085 um
# past each side of its 0.2 um cut (via2.4a): 37 internal units from the
# centre. lo_quad_four and the mirror cells put straps at track ends.
proc short_via2_ends {spec} {
    lassign [plan_of $spec] - routing
    set tracks {}
    set short {}
    foreach shape [dict get $routing shapes] {
        if {[lindex $shape 0] eq "m2"} {
            lappend tracks [lrange $shape 1 end]
        }
    }
    foreach shape [dict get $routing shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer ne "via2"} {
            continue
        }
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        set covered 0
        foreach track $tracks {
            lassign $track tx0 ty0 tx1 ty1
            if {$ty0 <= $y && $y <= $ty1 && $tx0 <= $x - 37 && $x + 37 <= $tx1} {
                set covered 1
            }
        }
        if {!$covered} {
            lappend short "$x $y"
        }
    }
    return $short
}

test route-4.6 {every strap via2 has its met2 end beyond the cut} -body {
    set found {}
    foreach path {{tests cases specs lo_quad_four.tcl} {specs fal_load.tcl} {specs bleeders.tcl}
            {specs bias_mirror.tcl} {tests cases specs leaf_nfet_l1.tcl} {specs gm_pair.tcl}} {
        lappend found [file rootname [file tail [lindex $path end]]] [llength [short_via2_ends [spec_with $path]]]
    }
    set found
} -result {lo_quad_four 0 fal_load 0 bleeders 0 bias_mirror 0 leaf_nfet_l1 0 gm_pair 0}

test route-4.2 {two straps a net put match_cap on eight of its nine inner leaf edges} -body {
    lassign [plan_of [spec_with {specs match_cap.tcl} straps {count 2}]] placement_now routing_now
    lassign [dict get $placement_now array] ax0
    set width [dict get $placement_now width]
    set edges {}
    dict for {net xs} [dict get $routing_now straps] {
        dict set edges $net [lmap x $xs {expr {($x - $ax0) % $width ? "off" : ($x - $ax0) / $width}}]
    }
    set edges
} -result {bp {1 6} ap {2 7} bn {3 8} an {4 9}}

# The largest departure of a gap between two straps of a net from the
# array width over the count, in um.
proc spread {placement routing} {
    lassign [dict get $placement array] ax0 - ax1
    set result {}
    dict for {net xs} [dict get $routing straps] {
        set xs [lsort -integer $xs]
        set even [expr {double($ax1 - $ax0) / [llength $xs]}]
        set worst 0
        for {set index 1} {$index < [llength $xs]} {incr index} {
            set gap [expr {[lindex $xs $index] - [lindex $xs $index-1]}]
            set worst [expr {max($worst, abs($gap - $even))}]
        }
        lappend result $net [llength $xs] [format %.2f [expr {$worst / 200.0}]]
    }
    return $result
}

test route-4.3 {six straps a net spread evenly along bias_res} -body {
    spread {*}[plan_of [spec_with {specs bias_res.tcl} straps {count 6}]]
} -result {gp 6 0.28 vbrf 6 0.03 gn 6 0.03}

test route-4.4 {eight straps a net spread evenly along the 36 columns of band_switch} -body {
    spread {*}[plan_of [switch_spec 8]]
} -result {rfp 8 0.57 band 8 1.52 ap 8 1.62 rfn 8 0.78 an 8 1.82}

test route-4.5 {with a count of one the strap of each net sits in the middle of its share of the row} -body {
    lassign [plan_of [spec_with {specs bias_res.tcl} straps {count 1}]] placement_now routing_now
    lassign [dict get $placement_now array] ax0
    dict map {net xs} [dict get $routing_now straps] {
        format %.2f [expr {($xs - $ax0) / 200.0}]
    }
} -result {gp 16.35 vbrf 49.00 gn 81.65}

# bias_res: the array ends at 29.4 um, the buses are 3 um wide with 0.3 um
# between them, and the lowest is 1.1 um above the array
test route-5.1 {one met4 bus a strap net, stacked in port order up to the top edge} -body {
    lassign [plan_of [spec_with {specs bias_res.tcl} straps {count 6}]] placement_now routing_now
    lassign [dict get $placement_now array] ax0 - ax1 ay1
    set stacked {}
    foreach shape [shapes_on $routing_now m4] {
        lassign $shape x0 y0 x1 y1
        lappend stacked [expr {$x0 == $ax0 && $x1 == $ax1}] [expr {$y0 / 200.0}] [expr {$y1 / 200.0}]
    }
    list [expr {$ay1 / 200.0}] [dict get $routing_now buses] $stacked [lindex [dict get $placement_now bbox] 3]
} -result {29.4 {gp {6100 6700} vbrf {6760 7360} gn {7420 8020}} {1 30.5 33.5 1 33.8 36.8 1 37.1 40.1} 8020}

test route-5.2 {the rails run up past the buses to the top edge} -body {
    lassign [plan_of [spec_with {specs bias_res.tcl} straps {count 6}]] placement_now
    dict get $placement_now rails
} -result {{0 0 60 8020} {19740 0 19800 8020}}

test route-5.3 {each strap net has its port as a met4 square in the middle of its own bus} -body {
    lassign [plan_of [spec_with {specs bias_res.tcl} straps {count 6}]] placement_now routing_now
    lassign [dict get $placement_now array] ax0 - ax1
    set ports {}
    foreach label [dict get $routing_now labels] {
        lassign $label net number layer x0 y0 x1 y1
        if {$layer eq "m4"} {
            lappend ports $net $layer [expr {$x0 + $x1 == $ax0 + $ax1 && $x1 - $x0 == $y1 - $y0}] \
                [expr {[list $y0 $y1] eq [dict get $routing_now buses $net]}]
        } else {
            lappend ports $net $layer [lrange $label 3 end]
        }
    }
    set ports
} -result {gp m4 1 1 vbrf m4 1 1 VSS m2 {0 7960 60 8020} gn m4 1 1}

test route-5.4 {with a ring the buses sit above it and the ring port stays on its top left corner} -body {
    lassign [plan_of [spec_with {tests cases specs gm_pair_tail.tcl} straps {count 2}]] placement_now routing_now
    lassign [dict get $placement_now array] - - - ay1
    list [expr {$ay1 + 120}] [lindex [dict get $routing_now buses drain_p] 0] \
        [lindex [dict get $routing_now labels] 3] [lindex [dict get $placement_now bbox] 3]
} -result {3840 4060 {VSS 4 m1 0 3720 120 3840} 7300}

test route-5.5 {a via3 array joins every strap to its own bus and no other} -body {
    lassign [plan_of [switch_spec 8]] placement_now routing_now
    set owner {}
    dict for {net xs} [dict get $routing_now straps] {
        foreach x $xs {
            dict set owner $x $net
        }
    }
    set joined {}
    set sizes {}
    foreach via [shapes_on $routing_now via3] {
        lassign $via x0 y0 x1 y1
        set net [dict get $owner [expr {($x0 + $x1) / 2}]]
        lassign [dict get $routing_now buses $net] bus0 bus1
        dict incr joined $net [expr {$y0 > $bus0 && $y1 < $bus1}]
        lappend sizes [expr {$x1 - $x0}] [expr {$y1 - $y0}]
    }
    list $joined [lsort -unique $sizes]
} -result {{rfp 8 band 8 ap 8 rfn 8 an 8} {304 544}}

# A via2 row is 0.28 um tall on its track and holds N cuts in 80 N - 24
# internal units. It is "short" when it comes within 0.03 um of a via1 on
# its track (the via1s on a track are those of its net) and "wasted" when
# it holds fewer than MOST cuts although one more would keep that clear.
proc via2_summary {routing most} {
    set landings {}
    foreach via [shapes_on $routing via1] {
        lassign $via x0 y0 x1 y1
        dict lappend landings [expr {$y0 + $y1}] [expr {($x0 + $x1) / 2}]
    }
    set summary {}
    foreach via [shapes_on $routing via2] {
        lassign $via x0 y0 x1 y1
        set cuts [nitile::route::cuts [expr {$x1 - $x0}] 8]
        set near ""
        if {[dict exists $landings [expr {$y0 + $y1}]]} {
            foreach other [dict get $landings [expr {$y0 + $y1}]] {
                set gap [expr {abs(($x0 + $x1) / 2 - $other) - ($x1 - $x0) / 2 - 26}]
                if {$near eq "" || $gap < $near} {
                    set near $gap
                }
            }
        }
        if {$near ne "" && $near < 6} {
            set verdict short
        } elseif {$cuts < $most && ($near eq "" || $near >= 46)} {
            set verdict wasted
        } else {
            set verdict ok
        }
        dict incr summary "$cuts [expr {$y1 - $y0}] $verdict"
    }
    return [lsort -stride 2 $summary]
}

test route-6.1 {every via2 row of band_switch holds as many cuts as its strap and the via1s of its net allow} -body {
    via2_summary [lindex [plan_of [switch_spec 8]] 1] 4
} -result {{2 56 ok} 3 {3 56 ok} 8 {4 56 ok} 29}

test route-6.2 {gm_pair keeps the rule on both rows of every net} -body {
    via2_summary [lindex [plan_of [spec_with {tests cases specs gm_pair_tail.tcl} straps {count 2}]] 1] 4
} -result {{3 56 ok} 3 {4 56 ok} 17}

test route-6.3 {a strap on a MIM strap column is 0.4 um wide and takes one via2 cut} -body {
    via2_summary [lindex [plan_of [spec_with {specs match_cap.tcl} straps {count 2}]] 1] 1
} -result {{1 56 ok} 8}

test route-6.4 {the summary finds a row cut one short} -body {
    lassign [plan_of [spec_with {specs bias_res.tcl} straps {count 6}]] - routing_now
    set shapes {}
    set done 0
    foreach shape [dict get $routing_now shapes] {
        if {!$done && [lindex $shape 0] eq "via2"} {
            lassign $shape layer x0 y0 x1 y1
            set shape [list via2 [expr {$x0 + 40}] $y0 [expr {$x1 - 40}] $y1]
            set done 1
        }
        lappend shapes $shape
    }
    dict set routing_now shapes $shapes
    via2_summary $routing_now 4
} -result {{3 56 wasted} 1 {4 56 ok} 17}

test route-6.5 {cut counts at the length limits} -body {
    list [nitile::route::cuts 296 8] [nitile::route::cuts 295 8] [nitile::route::span 4 8] \
        [nitile::route::cuts 304 12] [nitile::route::cuts 303 12] [nitile::route::span 4 12] \
        [nitile::route::cuts 55 8] [nitile::route::cuts 56 8]
} -result {4 3 296 4 3 304 0 1}

# four cuts need 0.9 um from the via2 centre to a via1 centre, three 0.7 um
test route-6.6 {via2 cuts left by a via1 just at and just past each limit, in both orders} -body {
    list [nitile::route::via2_fit 0 {180} 4] [nitile::route::via2_fit 0 {179} 4] \
        [nitile::route::via2_fit 0 {-140} 4] [nitile::route::via2_fit 0 {-139} 4] \
        [nitile::route::via2_fit 0 {179 500} 4] [nitile::route::via2_fit 0 {500 179} 4] \
        [nitile::route::via2_fit 0 {139 -179} 4] [nitile::route::via2_fit 0 {-179 139} 4] \
        [nitile::route::via2_fit 0 {59} 4] [nitile::route::via2_fit 0 {} 4]
} -result {4 3 3 2 3 3 2 2 0 4}

test route-7.1 {a straps count that is no number stops the router} -body {
    catch {plan_of [spec_with {specs bias_res.tcl} straps {count two}]}
} -result 1

test route-7.2 {straps without a count stop the router} -body {
    catch {plan_of [spec_with {specs bias_res.tcl} straps {}]}
} -result 1

test route-7.3 {a count past the room of the row leaves a strap without a place} -body {
    list [catch {plan_of [switch_spec 10]} message] $message
} -result {1 {no place for met3 strap 10 of rfn}}

cleanupTests
