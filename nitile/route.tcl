namespace eval nitile::route {
    # half sizes in internal units: met2 track, via1, via2, met3 strap
    variable track 28
    variable via1 26
    variable via2 28
    variable strap 40
    # least distance of a via2 from a via1 on its track, and of two straps
    variable clear1 60
    variable clear3 140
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

# Every shape the router draws: a list of {layer x0 y0 x1 y1} in internal
# units, and the port labels as {net index layer x0 y0 x1 y1}.
proc nitile::route::plan {spec leaves placement} {
    variable track
    variable via1
    variable via2
    variable strap
    variable clear1
    variable clear3

    set leaf [dict get $leaves [dict get $spec unit]]
    set stripes [dict get $leaf stripes]
    lassign [dict get $leaf band] band_start band_pitch band_count
    set band_start [nitile::place::internal $band_start]
    set band_pitch [nitile::place::internal $band_pitch]
    lassign [dict get $placement array] ax0 ay0 ax1 ay1
    lassign [dict get $placement bbox] bx0 by0 bx1 by1
    set width [dict get $placement width]
    set height [dict get $placement height]
    set rows [dict get $placement rows]
    set columns [dict get $placement columns]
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
    set body ""
    if {[dict exists $leaf body]} {
        set body [lindex [dict get $leaf body] 0]
    }

    set shapes {}
    set tracks {}
    set vias {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$ay0 + ($rows - 1 - $row) * $height}]
        set letters [lindex [dict get $placement grid] $row]

        # tracks in port order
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
        set track_y {}
        set index 0
        foreach net $order {
            set ty [expr {$y + $band_start + $index * $band_pitch}]
            dict set track_y $net $ty
            dict lappend tracks $net $ty
            if {$net eq $ring_net} {
                set x0 $bx0
                set x1 $bx1
                set margin [expr {($ax0 - $bx0) / 2}]
                lappend vias [list $net $ty [expr {$ax0 - $margin}]] [list $net $ty [expr {$ax1 + $margin}]]
            } elseif {$net eq $rail_net} {
                set x0 $bx0
                set x1 $bx1
            } else {
                set x0 $ax0
                set x1 $ax1
            }
            lappend shapes [list m2 $x0 [expr {$ty - $track}] $x1 [expr {$ty + $track}]]
            incr index
        }

        # via1 on every terminal strip
        set column 0
        foreach letter $letters {
            set x [expr {$ax0 + $column * $width}]
            set nets [terminal_nets $spec $leaf $letter]
            dict for {terminal centres} $stripes {
                set net [dict get $nets $terminal]
                foreach centre $centres {
                    lappend vias [list $net [dict get $track_y $net] \
                        [expr {$x + [nitile::place::internal $centre]}]]
                }
            }
            if {$body ne "" && $column > 0} {
                set net [dict get $nets $body]
                lappend vias [list $net [dict get $track_y $net] $x]
            }
            incr column
        }
    }
    foreach rail [dict get $placement rails] {
        lappend shapes [list m2 {*}$rail]
    }
    foreach via $vias {
        lassign $via net ty x
        lappend shapes [list via1 [expr {$x - $via1}] [expr {$ty - $via1}] \
            [expr {$x + $via1}] [expr {$ty + $via1}]]
    }

    # one met3 strap per net, from its lowest track to the top edge
    set strap_nets {}
    foreach net $ports {
        if {$net ni [list $ring_net $rail_net] && [dict exists $tracks $net]} {
            lappend strap_nets $net
        }
    }

    # A leaf whose plates fill its width on met3 (a MIM unit) declares the
    # x centres where a strap may pass, and straps go only there.
    set candidates {}
    if {[dict exists $leaf straps]} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach centre [dict get $leaf straps] {
                set x [expr {$ax0 + $column * $width + [nitile::place::internal $centre]}]
                if {$x >= $ax0 + $strap && $x <= $ax1 - $strap} {
                    lappend candidates $x
                }
            }
        }
    } else {
        for {set x [expr {$ax0 + $strap}]} {$x <= $ax1 - $strap} {incr x 10} {
            lappend candidates $x
        }
    }
    set straps {}
    set count [llength $strap_nets]
    set index 0
    foreach net $strap_nets {
        set blocked {}
        foreach via $vias {
            lassign $via via_net ty x
            if {$via_net eq $net} {
                lappend blocked $x
            }
        }
        set ideal [expr {$ax0 + (2 * $index + 1) * ($ax1 - $ax0) / (2 * $count)}]
        set best ""
        foreach x $candidates {
            set free 1
            foreach other $blocked {
                if {abs($x - $other) < $clear1} {
                    set free 0
                    break
                }
            }
            foreach other $straps {
                if {abs($x - $other) < $clear3} {
                    set free 0
                    break
                }
            }
            if {$free && ($best eq "" || abs($x - $ideal) < abs($best - $ideal))} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "no place for the met3 strap of $net"
        }
        lappend straps $best
        set levels [lsort -integer [dict get $tracks $net]]
        lappend shapes [list m3 [expr {$best - $strap}] [expr {[lindex $levels 0] - $strap}] \
            [expr {$best + $strap}] $by1]
        foreach ty $levels {
            lappend shapes [list via2 [expr {$best - $via2}] [expr {$ty - $via2}] \
                [expr {$best + $via2}] [expr {$ty + $via2}]]
        }
        incr index
    }

    # ports on the top edge, the ring net on the ring's top left corner and
    # the rail net on the top of the left rail
    set labels {}
    foreach net $ports {
        set number [expr {[lsearch $ports $net] + 1}]
        if {$net eq $ring_net} {
            set depth [expr {$ay0 - $by0}]
            lappend labels [list $net $number m1 $bx0 [expr {$by1 - $depth}] [expr {$bx0 + $depth}] $by1]
        } elseif {$net eq $rail_net} {
            lassign [lindex [dict get $placement rails] 0] x0 - x1 y1
            lappend labels [list $net $number m2 $x0 [expr {$y1 - ($x1 - $x0)}] $x1 $y1]
        } else {
            set x [lindex $straps [lsearch $strap_nets $net]]
            lappend labels [list $net $number m3 [expr {$x - $strap}] [expr {$by1 - 2 * $strap}] \
                [expr {$x + $strap}] $by1]
        }
    }

    # the ring or rail net is the ground, or the supply of an n-well leaf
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
    return [dict create shapes $shapes labels $labels ports $ports ring_net $ring_net \
        rail_net $rail_net uses $uses]
}

# Magic: paints the routing into the edit cell. Tracks go first so that
# the vias compose with the metal under them.
proc nitile::route::draw {routing} {
    foreach layer {m2 via1 m3 via2} {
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
