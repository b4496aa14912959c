namespace eval nitile::route {
    # half sizes in internal units: met2 track, via1, via2, met3 strap
    variable track 28
    variable via1 26
    variable via2 28
    variable strap 40
    # half length of a track end past its last via1, for met2.5's 0.085 um,
    # and past a via2, for via2.4a's 0.085 um beyond the 0.2 um cut
    variable end 36
    variable end2 38
    # least distance of a via2 from a via1 on its track, and of two straps
    variable clear1 60
    variable clear3 140

    # Straps joined by met4 buses (spec key straps), full sizes. A strap is
    # 1.6 um wide where the leaf leaves room, which holds four via2 cuts
    # along a track. Buses are 3 um wide, the widest that met4.2's 0.3 um
    # spacing still covers. At the kit's 6.8 mA per um of met4 that is
    # 20 mA, far more than these cells carry, so resistance sets the width.
    # The lowest bus sits 1.1 um above the array, so that a MIM strap
    # widened under it keeps capm.11's 1.34 um from the capms of the top
    # row, which end 0.25 um below the array's edge.
    variable wide 320
    variable space3 60
    variable bus 600
    variable bus_space 60
    variable bus_gap 220
    # via1 to via2 edge on one track, and the met3 and met4 margins of the
    # via2 and via3 arrays
    variable gap1 6
    variable margin3 6
    variable margin4 2
}

# Cuts of a via array whose Magic contact area is LENGTH long: Magic puts
# 0.2 um cuts at a 0.4 um pitch, BORDER in from each end of the area.
proc nitile::route::cuts {length border} {
    return [expr {max(0, ($length - 2 * $border + 40) / 80)}]
}

# The shortest contact area that holds COUNT cuts.
proc nitile::route::span {count border} {
    return [expr {80 * $count - 40 + 2 * $border}]
}

# Nets that get straps: every port but the ring net, or without a ring
# the dummy net, which runs onto the rails.
proc nitile::route::strap_nets {spec leaves} {
    if {[dict get $spec ring] ne "none"} {
        set skip [dict get $spec ring net]
    } else {
        set skip [dict get $spec dummies net]
    }
    return [lsearch -all -inline -exact -not [nitile::netlist::ports $spec $leaves] $skip]
}

# Height of the bus band above the array or ring, 0 without the straps key.
proc nitile::route::bus_band {spec leaves} {
    variable bus
    variable bus_space
    variable bus_gap
    if {![dict exists $spec straps]} {
        return 0
    }
    set count [llength [strap_nets $spec $leaves]]
    return [expr {$bus_gap + $count * $bus + ($count - 1) * $bus_space}]
}

# Every x, from the array's left edge, where a strap of half width HALF
# may run. A leaf whose plates fill its width on met3 (a MIM unit) declares
# the x centres where a strap may pass, and straps go only there.
proc nitile::route::sites {leaf columns half} {
    set width [nitile::place::internal [dict get $leaf width]]
    set right [expr {$columns * $width}]
    set sites {}
    if {[dict exists $leaf straps]} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach centre [dict get $leaf straps] {
                set x [expr {$column * $width + [nitile::place::internal $centre]}]
                if {$x >= $half && $x <= $right - $half} {
                    lappend sites $x
                }
            }
        }
    } else {
        for {set x $half} {$x <= $right - $half} {incr x 10} {
            lappend sites $x
        }
    }
    return [lsort -integer -unique $sites]
}

# Half width of a strap inside the array with buses: 0.4 um on declared
# strap columns, the wide strap elsewhere.
proc nitile::route::bus_strap_half {leaf} {
    variable strap
    variable wide
    if {[dict exists $leaf straps]} {
        return $strap
    }
    return [expr {$wide / 2}]
}

# How many straps with buses a row of COLUMNS leaves can hold, taking the
# sites from the left at the least spacing of two wide straps.
proc nitile::route::room {leaf columns} {
    variable wide
    variable space3
    set count 0
    set last ""
    foreach x [sites $leaf $columns [bus_strap_half $leaf]] {
        if {$last eq "" || $x - $last >= $wide + $space3} {
            incr count
            set last $x
        }
    }
    return $count
}

# Nets on each terminal of each grid position: a device's nets, or the
# dummy net on every terminal.
proc nitile::route::terminal_nets {spec leaf letter} {
    set nets {}
    set dummy [dict get $spec dummies net]
    foreach terminal [dict get $leaf terminals] {
        if {$letter eq "-"} {
            dict set nets $terminal $dummy
        } else {
            dict set nets $terminal [dict get $spec devices $letter $terminal]
        }
    }
    return $nets
}

# A ring net that a row's inner columns never land on, bodies aside. Its
# track then reaches the outer columns from the ring as two stubs, and the
# row's body vias go, because the bodies join by abutment anyway.
proc nitile::route::stubbed_row {spec leaf letters ring_net} {
    if {$ring_net eq ""} {
        return 0
    }
    set last [expr {[llength $letters] - 1}]
    for {set column 1} {$column < $last} {incr column} {
        set nets [terminal_nets $spec $leaf [lindex $letters $column]]
        foreach terminal [dict keys [dict get $leaf stripes]] {
            if {[dict get $nets $terminal] eq $ring_net} {
                return 0
            }
        }
    }
    return 1
}

# Slot of each track in a row's band. With buses the tracks keep port
# order from the bottom. Otherwise the rf nets take the two band edges, a
# stubbed ring track the slot beside the first of them (the two never run
# side by side), and the other nets spread over the slots left, keeping
# clear of the rf tracks while there is room.
proc nitile::route::slots {order rf stub count with_buses} {
    set result {}
    if {$with_buses} {
        set slot 0
        foreach net $order {
            dict set result $net $slot
            incr slot
        }
        return $result
    }

    set edges [lmap net $rf {expr {$net in $order ? $net : [continue]}}]
    set beside {}
    if {[llength $edges] >= 1} {
        dict set result [lindex $edges 0] 0
        lappend beside 1
    }
    if {[llength $edges] == 2} {
        dict set result [lindex $edges 1] [expr {$count - 1}]
        lappend beside [expr {$count - 2}]
    }
    if {$stub ne "" && $stub in $order && [llength $beside]} {
        dict set result $stub [lindex $beside 0]
        set beside [lrange $beside 1 end]
    }

    set rest [lmap net $order {expr {[dict exists $result $net] ? [continue] : $net}}]
    set free {}
    for {set slot 0} {$slot < $count} {incr slot} {
        if {$slot ni [dict values $result]} {
            lappend free $slot
        }
    }
    set preferred [lmap slot $free {expr {$slot in $beside ? [continue] : $slot}}]
    if {[llength $rest] <= [llength $preferred]} {
        set free $preferred
    }
    set last [expr {[llength $rest] - 1}]
    set index 0
    foreach net $rest {
        set pick 0
        if {$last > 0} {
            set pick [expr {round(double($index) * ([llength $free] - 1) / $last)}]
        }
        dict set result $net [lindex $free $pick]
        incr index
    }
    return $result
}

# Every shape the router draws: a list of {layer x0 y0 x1 y1} in internal
# units, and the port labels as {net index layer x0 y0 x1 y1}.
proc nitile::route::plan {spec leaves placement} {
    set leaf [dict get $leaves [dict get $spec unit]]
    set ports [nitile::netlist::ports $spec $leaves]

    # the net whose tracks leave the array: onto the ring, or without a
    # ring the dummy net onto the met2 rails
    set ring_net ""
    set rail_net ""
    if {[dict get $spec ring] ne "none"} {
        set ring_net [dict get $spec ring net]
    } else {
        set rail_net [dict get $spec dummies net]
    }

    # tracks and via1s, row by row
    set tracks {}
    set spans {}
    set vias {}
    for {set row 0} {$row < [dict get $placement rows]} {incr row} {
        set assigned [row_tracks $spec $leaf $placement $ports $row $ring_net $rail_net]
        set levels [dict get $assigned levels]
        dict for {net ty} $levels {
            dict lappend tracks $net $ty
        }
        set spans [dict merge $spans [dict get $assigned spans]]
        lappend vias {*}[dict get $assigned vias] \
            {*}[via1_drops $spec $leaf $placement $row $levels [dict get $assigned stubbed]]
    }
    set pieces [track_pieces $spans $vias $placement]
    set shapes [lmap rail [dict get $placement rails] {list m2 {*}$rail}]
    lappend shapes {*}[via1_shapes $vias]

    # one met3 strap per net, from its lowest track to the top edge, or
    # with the straps key several per net, joined by met4 buses
    set strap_nets [lmap net $ports {
        expr {$net ni [list $ring_net $rail_net] && [dict exists $tracks $net] ? $net : [continue]}
    }]
    set straps {}
    set buses {}
    if {[dict exists $spec straps]} {
        set bused [bus_plan $spec $leaf $placement $strap_nets $tracks $vias]
        lappend shapes {*}[dict get $bused shapes]
        set buses [dict get $bused buses]
    } else {
        set strapped [met3_straps $spec $leaf $placement $strap_nets $tracks $vias $pieces]
        lappend shapes {*}[dict get $strapped shapes]
        set pieces [dict get $strapped pieces]
        set placed [dict get $strapped placed]
        set straps [lmap net $strap_nets {dict get $placed $net}]
        set shapes [ring_straps $spec $placement $ring_net $tracks $placed $shapes]
    }
    lappend shapes {*}[track_shapes $pieces]

    set labels [port_labels $spec $placement $ports $ring_net $rail_net $strap_nets $straps $buses]
    set uses [port_uses $leaf $ports $ring_net $rail_net]
    set routing [dict create shapes $shapes labels $labels ports $ports ring_net $ring_net \
        rail_net $rail_net uses $uses]
    if {[dict exists $spec straps]} {
        dict set routing straps [dict get $bused straps]
        dict set routing buses $buses
    }
    return $routing
}

# Tracks of one row in port order. Gives the y of each net's track
# (levels), what each track spans, the via1s that take the ring net's
# track onto the ring and whether the ring track is stubbed.
proc nitile::route::row_tracks {spec leaf placement ports row ring_net rail_net} {
    lassign [dict get $leaf band] band_start band_pitch band_count
    set band_start [nitile::place::internal $band_start]
    set band_pitch [nitile::place::internal $band_pitch]
    lassign [dict get $placement array] ax0 ay0 ax1 ay1
    lassign [dict get $placement bbox] bx0 by0 bx1 by1
    set rows [dict get $placement rows]
    set y [expr {$ay0 + ($rows - 1 - $row) * [dict get $placement height]}]
    set letters [lindex [dict get $placement grid] $row]
    set with_buses [dict exists $spec straps]
    set rf [expr {[dict exists $spec rf] ? [dict get $spec rf] : {}}]

    set used {}
    foreach letter $letters {
        dict for {terminal net} [terminal_nets $spec $leaf $letter] {
            lappend used $net
        }
    }
    set order {}
    foreach net $ports {
        if {$net in $used} {
            lappend order $net
        }
    }
    if {[llength $order] > $band_count} {
        error "row $row needs [llength $order] tracks and the leaf has $band_count"
    }
    set stubbed [stubbed_row $spec $leaf $letters $ring_net]
    set stub [expr {$stubbed ? $ring_net : ""}]
    set row_slots [slots $order $rf $stub $band_count $with_buses]

    set levels {}
    set spans {}
    set vias {}
    foreach net $order {
        set ty [expr {$y + $band_start + [dict get $row_slots $net] * $band_pitch}]
        dict set levels $net $ty
        if {$net eq $ring_net} {
            set margin [expr {($ax0 - $bx0) / 2}]
            lappend vias [list $net $ty [expr {$ax0 - $margin}]] [list $net $ty [expr {$ax1 + $margin}]]
            dict set spans $net,$ty [expr {$stubbed ? "stub" : [list $bx0 $bx1]}]
        } elseif {$net eq $rail_net} {
            dict set spans $net,$ty [list $bx0 $bx1]
        } elseif {$with_buses} {
            dict set spans $net,$ty [list $ax0 $ax1]
        } else {
            dict set spans $net,$ty landings
        }
    }
    return [dict create levels $levels spans $spans vias $vias stubbed $stubbed]
}

# via1 on every terminal strip of a row, and on the body between leaves
# unless the row is stubbed. Each via is {net y x}.
proc nitile::route::via1_drops {spec leaf placement row levels stubbed} {
    lassign [dict get $placement array] ax0
    set width [dict get $placement width]
    set letters [lindex [dict get $placement grid] $row]
    set body ""
    if {[dict exists $leaf body]} {
        set body [lindex [dict get $leaf body] 0]
    }
    set vias {}
    set column 0
    foreach letter $letters {
        set x [expr {$ax0 + $column * $width}]
        set nets [terminal_nets $spec $leaf $letter]
        dict for {terminal centres} [dict get $leaf stripes] {
            set net [dict get $nets $terminal]
            foreach centre $centres {
                lappend vias [list $net [dict get $levels $net] \
                    [expr {$x + [nitile::place::internal $centre]}]]
            }
        }
        if {$body ne "" && $column > 0 && !$stubbed} {
            set net [dict get $nets $body]
            lappend vias [list $net [dict get $levels $net] $x]
        }
        incr column
    }
    return $vias
}

# The met2 pieces of each track, keyed net,y. Without buses a signal track
# ends at its outermost landings, and a stubbed ring track runs from the
# ring to the outer columns only.
proc nitile::route::track_pieces {spans vias placement} {
    variable end
    lassign [dict get $placement array] ax0 - ax1
    lassign [dict get $placement bbox] bx0 - bx1
    set width [dict get $placement width]
    set ends {}
    foreach via $vias {
        lassign $via net ty x
        dict lappend ends $net,$ty $x
    }
    set pieces {}
    dict for {key span} $spans {
        set xs [lsort -integer [dict get $ends $key]]
        if {$span eq "landings"} {
            dict set pieces $key [list [list [expr {[lindex $xs 0] - $end}] [expr {[lindex $xs end] + $end}]]]
        } elseif {$span eq "stub"} {
            set left [lmap x $xs {expr {$x < $ax0 + $width ? $x : [continue]}}]
            set right [lmap x $xs {expr {$x > $ax1 - $width ? $x : [continue]}}]
            dict set pieces $key [list [list $bx0 [expr {[lindex $left end] + $end}]] \
                [list [expr {[lindex $right 0] - $end}] $bx1]]
        } else {
            dict set pieces $key [list $span]
        }
    }
    return $pieces
}

proc nitile::route::via1_shapes {vias} {
    variable via1
    set shapes {}
    foreach via $vias {
        lassign $via net ty x
        lappend shapes [list via1 [expr {$x - $via1}] [expr {$ty - $via1}] \
            [expr {$x + $via1}] [expr {$ty + $via1}]]
    }
    return $shapes
}

# x of the leaf edges inside the array
proc nitile::route::leaf_edges {placement} {
    lassign [dict get $placement array] ax0
    set edges {}
    for {set column 1} {$column < [dict get $placement columns]} {incr column} {
        lappend edges [expr {$ax0 + $column * [dict get $placement width]}]
    }
    return $edges
}

# One met3 strap per net without buses, from its lowest track to the top
# edge. Gives the shapes, the x of each net's strap (placed) and the track
# pieces grown to reach the straps.
proc nitile::route::met3_straps {spec leaf placement strap_nets tracks vias pieces} {
    variable end2
    variable via2
    variable strap
    lassign [dict get $placement array] ax0 - ax1
    lassign [dict get $placement bbox] - - - by1
    set rf [expr {[dict exists $spec rf] ? [dict get $spec rf] : {}}]

    # straps on the leaf edges, where only the body lies under them,
    # and only where the edges run out anywhere else in the array
    set candidates [leaf_edges $placement]
    set elsewhere [lmap x [sites $leaf [dict get $placement columns] $strap] {expr {$ax0 + $x}}]
    # rf straps first, nearest the middle, which halves the longest
    # run of their tracks
    set shapes {}
    set placed {}
    set count [llength $strap_nets]
    set first [lmap net $strap_nets {expr {$net in $rf ? $net : [continue]}}]
    set rest [lmap net $strap_nets {expr {$net in $rf ? [continue] : $net}}]
    foreach net [concat $first $rest] {
        set index [lsearch $strap_nets $net]
        set blocked {}
        foreach via $vias {
            lassign $via via_net ty x
            if {$via_net eq $net} {
                lappend blocked $x
            }
        }
        set ideal [expr {$ax0 + (2 * $index + 1) * ($ax1 - $ax0) / (2 * $count)}]
        if {$net in $rf} {
            set ideal [expr {($ax0 + $ax1) / 2}]
        }
        set best [strap_site $net $ideal $candidates $elsewhere $blocked [dict values $placed] \
            $tracks $pieces]
        if {$best eq ""} {
            error "no place for the met3 strap of $net"
        }
        foreach ty [dict get $tracks $net] {
            lassign [lindex [dict get $pieces $net,$ty] 0] x0 x1
            dict set pieces $net,$ty [list [list [expr {min($x0, $best - $end2)}] \
                [expr {max($x1, $best + $end2)}]]]
        }
        dict set placed $net $best
        set levels [lsort -integer [dict get $tracks $net]]
        lappend shapes [list m3 [expr {$best - $strap}] [expr {[lindex $levels 0] - $strap}] \
            [expr {$best + $strap}] $by1]
        foreach ty $levels {
            lappend shapes [list via2 [expr {$best - $via2}] [expr {$ty - $via2}] \
                [expr {$best + $via2}] [expr {$ty + $via2}]]
        }
    }
    return [dict create shapes $shapes placed $placed pieces $pieces]
}

# The x nearest IDEAL for the strap of NET, clear of the net's via1s
# (BLOCKED) and the straps placed so far (TAKEN), or "" when none is free.
# A strap inside the span of every track of its net needs no longer track.
# Failing that, the tracks grow to the strap.
proc nitile::route::strap_site {net ideal candidates elsewhere blocked taken tracks pieces} {
    variable end2
    variable clear1
    variable clear3
    set best ""
    foreach pass {inside anywhere off_edges} {
        foreach x [expr {$pass eq "off_edges" ? $elsewhere : $candidates}] {
            set free 1
            foreach other $blocked {
                if {abs($x - $other) < $clear1} {
                    set free 0
                    break
                }
            }
            foreach other $taken {
                if {abs($x - $other) < $clear3} {
                    set free 0
                    break
                }
            }
            if {$free && $pass eq "inside"} {
                foreach ty [dict get $tracks $net] {
                    lassign [lindex [dict get $pieces $net,$ty] 0] x0 x1
                    if {$x < $x0 + $end2 || $x > $x1 - $end2} {
                        set free 0
                    }
                }
            }
            if {$free && ($best eq "" || abs($x - $ideal) < abs($best - $ideal))} {
                set best $x
            }
        }
        if {$best ne ""} {
            break
        }
    }
    return $best
}

# Ring straps carry the ring net's current from its tracks to the ring
# above and below the array. Each takes a leaf edge of its own, where it
# replaces the body via1 of the ring tracks by a via2. Gives SHAPES with
# those via1s gone and the ring straps added.
proc nitile::route::ring_straps {spec placement ring_net tracks placed shapes} {
    variable via1
    variable via2
    variable strap
    variable clear3
    set ring_spec [dict get $spec ring]
    if {$ring_net eq "" || ![dict exists $ring_spec straps]} {
        return $shapes
    }
    lassign [dict get $placement array] ax0 ay0 ax1 ay1
    lassign [dict get $placement bbox] bx0 by0
    set count [dict get $ring_spec straps]
    set levels [lsort -integer [dict get $tracks $ring_net]]
    set candidates [leaf_edges $placement]
    set taken [dict values $placed]
    set ring_straps {}
    for {set index 0} {$index < $count} {incr index} {
        set ideal [expr {$ax0 + (2 * $index + 1) * ($ax1 - $ax0) / (2 * $count)}]
        set best ""
        foreach x $candidates {
            set free 1
            foreach other [concat $taken $ring_straps] {
                if {abs($x - $other) < $clear3} {
                    set free 0
                }
            }
            if {$free && ($best eq "" || abs($x - $ideal) < abs($best - $ideal))} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "no place for ring strap [expr {$index + 1}] of $ring_net"
        }
        lappend ring_straps $best
    }

    set low [expr {$ay0 - ($ay0 - $by0) / 2}]
    set high [expr {$ay1 + ($ay0 - $by0) / 2}]
    set kept {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set centre_x [expr {($x0 + $x1) / 2}]
        set centre_y [expr {($y0 + $y1) / 2}]
        if {$layer eq "via1" && $centre_x in $ring_straps && $centre_y in $levels} {
            continue
        }
        lappend kept $shape
    }
    set shapes $kept
    # at each end a via1 on the ring and a via2 0.4 um further in,
    # on one met2 pad, because a via2 may not sit on a via1
    set step 80
    foreach x $ring_straps {
        lappend shapes [list m3 [expr {$x - $strap}] [expr {$low - $strap}] \
            [expr {$x + $strap}] [expr {$high + $strap}]]
        foreach ty [concat [expr {$low + $step}] $levels [expr {$high - $step}]] {
            lappend shapes [list via2 [expr {$x - $via2}] [expr {$ty - $via2}] \
                [expr {$x + $via2}] [expr {$ty + $via2}]]
        }
        lappend shapes [list m2 [expr {$x - $strap}] [expr {$low - $strap}] \
                [expr {$x + $strap}] [expr {$low + $step + $strap}]] \
            [list m2 [expr {$x - $strap}] [expr {$high - $step - $strap}] \
                [expr {$x + $strap}] [expr {$high + $strap}]]
        foreach ty [list $low $high] {
            lappend shapes [list via1 [expr {$x - $via1}] [expr {$ty - $via1}] \
                [expr {$x + $via1}] [expr {$ty + $via1}]]
        }
    }
    return $shapes
}

proc nitile::route::track_shapes {pieces} {
    variable track
    set shapes {}
    dict for {key list} $pieces {
        set ty [lindex [split $key ,] 1]
        foreach piece $list {
            lassign $piece x0 x1
            lappend shapes [list m2 $x0 [expr {$ty - $track}] $x1 [expr {$ty + $track}]]
        }
    }
    return $shapes
}

# Ports on the top edge, or on the middle of each bus; the ring net on
# the ring's top left corner and the rail net on the top of the left rail.
# STRAPS holds the x of each strap net's strap without buses.
proc nitile::route::port_labels {spec placement ports ring_net rail_net strap_nets straps buses} {
    variable strap
    lassign [dict get $placement array] ax0 ay0 ax1 ay1
    lassign [dict get $placement bbox] bx0 by0 bx1 by1
    set labels {}
    set depth [expr {$ay0 - $by0}]
    set top [expr {$ay1 + $depth}]
    foreach net $ports {
        set number [expr {[lsearch $ports $net] + 1}]
        if {$net eq $ring_net} {
            lappend labels [list $net $number m1 $bx0 [expr {$top - $depth}] [expr {$bx0 + $depth}] $top]
        } elseif {$net eq $rail_net} {
            lassign [lindex [dict get $placement rails] 0] x0 - x1 y1
            lappend labels [list $net $number m2 $x0 [expr {$y1 - ($x1 - $x0)}] $x1 $y1]
        } elseif {[dict exists $spec straps]} {
            lassign [dict get $buses $net] y0 y1
            set middle [expr {($ax0 + $ax1) / 2}]
            set half [expr {($y1 - $y0) / 2}]
            lappend labels [list $net $number m4 [expr {$middle - $half}] $y0 [expr {$middle + $half}] $y1]
        } else {
            set x [lindex $straps [lsearch $strap_nets $net]]
            lappend labels [list $net $number m3 [expr {$x - $strap}] [expr {$by1 - 2 * $strap}] \
                [expr {$x + $strap}] $by1]
        }
    }
    return $labels
}

# the ring or rail net is the ground, or the supply of an n-well leaf
proc nitile::route::port_uses {leaf ports ring_net rail_net} {
    set uses {}
    foreach net $ports {
        if {$net ni [list $ring_net $rail_net]} {
            dict set uses $net signal
        } elseif {[nitile::spec::in_nwell $leaf]} {
            dict set uses $net power
        } else {
            dict set uses $net ground
        }
    }
    return $uses
}

# Most via2 cuts, up to MOST, in a row along a track centred on X that
# keeps clear of the via1 landings OTHERS of the same net on that track.
proc nitile::route::via2_fit {x others most} {
    variable via1
    variable gap1
    set fit $most
    foreach other $others {
        while {$fit > 0 && abs($x - $other) < [span $fit 8] / 2 + $via1 + $gap1} {
            incr fit -1
        }
    }
    return $fit
}

proc nitile::route::landed {landings net ty} {
    if {[dict exists $landings $net,$ty]} {
        return [dict get $landings $net,$ty]
    }
    return {}
}

# Straps and buses for the straps key: COUNT straps a net, spread evenly
# along the array, each with via2 arrays onto its net's tracks and a via3
# array onto the net's bus. Gives the shapes, the x of each net's straps
# and the y span of each net's bus.
proc nitile::route::bus_plan {spec leaf placement nets tracks vias} {
    variable strap
    variable via2
    variable wide
    variable space3
    variable bus
    variable bus_space
    variable bus_gap
    variable margin3
    variable margin4

    set count [dict get $spec straps count]
    lassign [dict get $placement array] ax0 ay0 ax1 ay1
    lassign [dict get $placement bbox] - by0
    set half [bus_strap_half $leaf]
    set wide_half [expr {$wide / 2}]
    set candidates [lmap x [sites $leaf [dict get $placement columns] $half] {expr {$ax0 + $x}}]

    # via1 landings of each net on each of its tracks
    set landings {}
    foreach via $vias {
        lassign $via net ty x
        dict lappend landings $net,$ty $x
    }

    # buses from the array or ring up, in port order
    set shapes {}
    set buses {}
    set bottom [expr {$ay1 + ($ay0 - $by0) + $bus_gap}]
    set y $bottom
    foreach net $nets {
        dict set buses $net [list $y [expr {$y + $bus}]]
        lappend shapes [list m4 $ax0 $y $ax1 [expr {$y + $bus}]]
        incr y [expr {$bus + $bus_space}]
    }

    set most [cuts [expr {2 * ($half - $margin3)}] 8]
    set slots [expr {[llength $nets] * $count}]
    set window [expr {($ax1 - $ax0) / (2 * $slots)}]
    set placed {}
    set straps {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set net [lindex $nets [expr {$slot % [llength $nets]}]]
        set levels [lsort -integer [dict get $tracks $net]]
        set ideal [expr {$ax0 + (2 * $slot + 1) * ($ax1 - $ax0) / (2 * $slots)}]

        # Inside the slot's own window the site with the most via2 cuts
        # wins, then the nearer one; past the window the nearest that
        # takes any via2 at all.
        set best ""
        foreach pass {window beyond} {
            foreach x $candidates {
                set distance [expr {abs($x - $ideal)}]
                if {($pass eq "window") != ($distance <= $window)} {
                    continue
                }
                set free 1
                foreach other $placed {
                    if {abs($x - $other) < $wide + $space3} {
                        set free 0
                        break
                    }
                }
                if {!$free} {
                    continue
                }
                set fewest $most
                foreach ty $levels {
                    set fewest [expr {min($fewest, [via2_fit $x [landed $landings $net $ty] $most])}]
                }
                if {$fewest == 0} {
                    continue
                }
                if {$pass eq "window"} {
                    set better [expr {$best eq "" || $fewest > $best_cuts
                        || ($fewest == $best_cuts && $distance < $best_distance)}]
                } else {
                    set better [expr {$best eq "" || $distance < $best_distance}]
                }
                if {$better} {
                    set best $x
                    set best_cuts $fewest
                    set best_distance $distance
                }
            }
            if {$best ne ""} {
                break
            }
        }
        if {$best eq ""} {
            error "no place for met3 strap [expr {$slot / [llength $nets] + 1}] of $net"
        }
        lappend placed $best
        dict lappend straps $net $best

        # the strap, wide from the bottom of the bus band up to its own bus
        lassign [dict get $buses $net] bus0 bus1
        set foot [expr {[lindex $levels 0] - $strap}]
        if {$half == $wide_half} {
            lappend shapes [list m3 [expr {$best - $half}] $foot [expr {$best + $half}] $bus1]
        } else {
            lappend shapes [list m3 [expr {$best - $half}] $foot [expr {$best + $half}] $bottom] \
                [list m3 [expr {$best - $wide_half}] $bottom [expr {$best + $wide_half}] $bus1]
        }
        foreach ty $levels {
            set reach [expr {[span [via2_fit $best [landed $landings $net $ty] $most] 8] / 2}]
            lappend shapes [list via2 [expr {$best - $reach}] [expr {$ty - $via2}] \
                [expr {$best + $reach}] [expr {$ty + $via2}]]
        }
        set across [expr {[span [cuts [expr {$wide - 2 * $margin3}] 12] 12] / 2}]
        set along [expr {[span [cuts [expr {$bus - 2 * $margin4}] 12] 12] / 2}]
        set middle [expr {($bus0 + $bus1) / 2}]
        lappend shapes [list via3 [expr {$best - $across}] [expr {$middle - $along}] \
            [expr {$best + $across}] [expr {$middle + $along}]]
    }
    return [dict create shapes $shapes straps $straps buses $buses]
}

# Magic: paints the routing into the edit cell. Tracks go first so that
# the vias compose with the metal under them.
proc nitile::route::draw {routing} {
    foreach layer {m2 via1 m3 via2 m4 via3} {
        foreach shape [dict get $routing shapes] {
            lassign $shape kind x0 y0 x1 y1
            if {$kind eq $layer} {
                box values $x0 $y0 $x1 $y1
                paint $layer
            }
        }
    }
    foreach label [dict get $routing labels] {
        lassign $label net number layer x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        paint $layer
        label $net FreeSans 0 0 0 0 c $layer
        port make $number
        port class inout
        port use [dict get $routing uses $net]
    }
}
