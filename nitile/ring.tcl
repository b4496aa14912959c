namespace eval nitile::ring {}

# Corner and edge tiles around the array x0 y0 x1 y1, in internal units.
# Each tile is {name cell orientation llx lly}. Side tiles are the edge
# tile turned by 90 degrees.
proc nitile::ring::tiles {x0 y0 x1 y1 length depth corner} {
    if {($x1 - $x0) % $length || ($y1 - $y0) % $length} {
        error "the array is [expr {$x1 - $x0}] by [expr {$y1 - $y0}], which edge tiles of $length do not fill"
    }
    set tiles {}
    set index 0
    foreach {x y} [list [expr {$x0 - $corner}] [expr {$y0 - $corner}] $x1 [expr {$y0 - $corner}] \
            [expr {$x0 - $corner}] $y1 $x1 $y1] {
        lappend tiles [list ring_c$index ring_corner 0 $x $y]
        incr index
    }
    set index 0
    for {set x $x0} {$x < $x1} {incr x $length} {
        lappend tiles [list ring_b$index ring_edge 0 $x [expr {$y0 - $depth}]]
        lappend tiles [list ring_t$index ring_edge 0 $x $y1]
        incr index
    }
    set index 0
    for {set y $y0} {$y < $y1} {incr y $length} {
        lappend tiles [list ring_l$index ring_edge 90 [expr {$x0 - $depth}] $y]
        lappend tiles [list ring_r$index ring_edge 90 $x1 $y]
        incr index
    }
    return $tiles
}
