namespace eval nitile::place {
    # internal units of Magic on sky130A per um
    variable scale 200
    # met2 rails of a cell without a ring, in um: the space to the track
    # ends of the other nets and the rail width
    variable rail_space 0.2
    variable rail_width 0.3
}

proc nitile::place::internal {um} {
    variable scale
    return [expr {round($um * $scale)}]
}

# Where every leaf and ring tile goes. All lengths are internal units.
# Row 0 of the grid is the top row of the array.
proc nitile::place::plan {spec leaves} {
    variable rail_space
    variable rail_width
    set unit [dict get $spec unit]
    set leaf [dict get $leaves $unit]
    set width [internal [dict get $leaf width]]
    set height [internal [dict get $leaf height]]
    set grid [nitile::pattern::with_dummies [nitile::spec::pattern $spec] [dict get $spec dummies]]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]

    set ring [dict get $spec ring]
    set margin 0
    set edge ""
    if {$ring ne "none"} {
        set edge [dict get $leaves ring_edge]
        set corner [dict get $leaves ring_corner]
        set margin [internal [dict get $edge height]]
        set side_margin $margin
    } else {
        set side_margin [internal [expr {$rail_space + $rail_width}]]
    }
    set x0 $side_margin
    set y0 $margin
    set x1 [expr {$x0 + $columns * $width}]
    set y1 [expr {$y0 + $rows * $height}]
    set right [expr {$x1 + $side_margin}]
    set top [expr {$y1 + $margin + [nitile::route::bus_band $spec $leaves]}]

    # rails from the bottom of the array to the top edge, left one first
    set rails {}
    if {$ring eq "none"} {
        set rail [internal $rail_width]
        lappend rails [list 0 $y0 $rail $top] [list [expr {$right - $rail}] $y0 $right $top]
    }

    set instances {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + ($rows - 1 - $row) * $height}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + $column * $width}]
            set letter [lindex $grid $row $column]
            lappend instances [list u_r${row}_c$column $unit 0 $x $y $row $column $letter]
        }
    }

    set sizes [dict create $unit [list $width $height]]
    set tiles {}
    if {$ring ne "none"} {
        foreach cell {ring_edge ring_corner} {
            set tile [dict get $leaves $cell]
            dict set sizes $cell [list [internal [dict get $tile width]] [internal [dict get $tile height]]]
        }
        set tiles [nitile::ring::tiles $x0 $y0 $x1 $y1 [internal [dict get $edge width]] \
            $margin [internal [dict get $corner width]]]
    }
    return [dict create unit $unit grid $grid rows $rows columns $columns \
        width $width height $height array [list $x0 $y0 $x1 $y1] \
        bbox [list 0 0 $right $top] rails $rails \
        instances $instances ring $tiles sizes $sizes]
}

# Magic: puts every instance of the plan into the edit cell.
proc nitile::place::draw {plan} {
    foreach instance [dict get $plan instances] {
        lassign $instance name cell orientation x y
        put $name $cell $orientation $x $y [dict get $plan sizes $cell]
    }
    foreach tile [dict get $plan ring] {
        lassign $tile name cell orientation x y
        put $name $cell $orientation $x $y [dict get $plan sizes $cell]
    }
}

# Magic's getcell places the child's origin; for a quarter turn the tile
# lies below that point, so the origin moves up by the tile's width.
proc nitile::place::put {name cell orientation x y size} {
    switch -- $orientation {
        0 {
            getcell $cell child 0 0 parent $x $y
        }
        90 {
            getcell $cell 90 child 0 0 parent $x [expr {$y + [lindex $size 0]}]
        }
        default {
            error "orientation $orientation is not placed"
        }
    }
    identify $name
}
