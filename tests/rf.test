# RF routing of gm_pair and lo_quad: track slots, stubs, strap sites, ring straps
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root nitile]
package require nitile

set leaves [nitile::spec::read_leaves [file join $root leaves leaves.tcl]]
set leafdir [file join $root leaves]
foreach cell {gm_pair lo_quad} {
    set spec($cell) [nitile::spec::evaluate [file join $root specs $cell.tcl]]
    set placement($cell) [nitile::place::plan $spec($cell) $leaves]
    set routing($cell) [nitile::route::plan $spec($cell) $leaves $placement($cell)]
}

proc shapes_on {cell layer} {
    set found {}
    foreach shape [dict get $::routing($cell) shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend found [lrange $shape 1 end]
        }
    }
    return $found
}

# Slot of each met2 track of a pattern row, from the bottom of the band,
# as {x0 x1 slot}, where a slot is the track's y in band pitches
proc row_tracks {cell row} {
    global placement leaves
    lassign [dict get $leaves nfet_rf band] start pitch
    set start [nitile::place::internal $start]
    set pitch [nitile::place::internal $pitch]
    lassign [dict get $placement($cell) array] ax0 ay0
    set rows [dict get $placement($cell) rows]
    set height [dict get $placement($cell) height]
    set y [expr {$ay0 + ($rows - 1 - $row) * $height}]
    set found {}
    foreach shape [shapes_on $cell m2] {
        lassign $shape x0 y0 x1 y1
        set centre [expr {($y0 + $y1) / 2 - $y - $start}]
        if {$centre >= 0 && $centre < $height - $start && $centre % $pitch == 0} {
            lappend found [list $x0 $x1 [expr {$centre / $pitch}]]
        }
    }
    return [lsort -integer -index 2 $found]
}

test rf-slots-gm-pair {drain_p and drain_n take the band edges with a free slot beside each} -body {
    lmap track [row_tracks gm_pair 1] {lindex $track 2}
} -result {0 2 3 4 6}

test rf-slots-lo-quad {lo_quad's stubbed VSS shares no run with drain_p beside it} -body {
    set tracks [row_tracks lo_quad 1]
    set slot1 [lmap track $tracks {expr {[lindex $track 2] == 1 ? [lrange $track 0 1] : [continue]}}]
    set slot0 [lmap track $tracks {expr {[lindex $track 2] == 0 ? [lrange $track 0 1] : [continue]}}]
    lassign [lindex $slot0 0] dp0 dp1
    set overlap 0
    foreach stub $slot1 {
        lassign $stub x0 x1
        if {$x1 > $dp0 && $x0 < $dp1} {
            incr overlap
        }
    }
    list [lmap track $tracks {lindex $track 2}] [llength $slot1] $overlap
} -result {{0 1 1 2 3 4 5 6} 2 0}

test rf-no-track-over-gate-bar {no met2 runs over the gate bar of a device row} -body {
    set hits {}
    foreach cell {gm_pair lo_quad} {
        lassign [dict get $placement($cell) array] ax0 ay0 ax1 ay1
        set height [dict get $placement($cell) height]
        set bar0 [nitile::place::internal 4.00]
        set bar1 [nitile::place::internal 4.27]
        foreach shape [shapes_on $cell m2] {
            lassign $shape x0 y0 x1 y1
            for {set base [expr {$ay0 + $height}]} {$base < $ay1 - $height} {incr base $height} {
                if {$y1 > $base + $bar0 && $y0 < $base + $bar1 && $x1 > $ax0 && $x0 < $ax1} {
                    lappend hits $cell $shape
                }
            }
        }
    }
    set hits
} -result {}

test rf-straps-on-edges {every met3 strap of both cells sits on a leaf edge} -body {
    set off {}
    foreach cell {gm_pair lo_quad} {
        lassign [dict get $placement($cell) array] ax0
        set width [dict get $placement($cell) width]
        foreach shape [shapes_on $cell m3] {
            lassign $shape x0 - x1
            if {(($x0 + $x1) / 2 - $ax0) % $width} {
                lappend off $cell $shape
            }
        }
    }
    set off
} -result {}

test rf-drain-straps-central {the drain straps sit on the two leaf edges nearest the middle} -body {
    set result {}
    foreach cell {gm_pair lo_quad} {
        lassign [dict get $placement($cell) array] ax0 - ax1
        set middle [expr {($ax0 + $ax1) / 2}]
        set width [dict get $placement($cell) width]
        foreach net {drain_p drain_n} {
            set x [lindex [dict get $routing($cell) ports] [lsearch [dict get $routing($cell) ports] $net]]
            set index [lsearch [lmap label [dict get $routing($cell) labels] {lindex $label 0}] $net]
            lassign [lindex [dict get $routing($cell) labels] $index] - - - x0 - x1
            lappend result [expr {abs(($x0 + $x1) / 2 - $middle) <= $width}]
        }
    }
    set result
} -result {1 1 1 1}

test rf-lo-quad-no-body-vias {lo_quad's pattern rows have no via1 on a leaf edge} -body {
    lassign [dict get $placement(lo_quad) array] ax0 ay0 ax1
    set width [dict get $placement(lo_quad) width]
    set height [dict get $placement(lo_quad) height]
    set count 0
    foreach via [shapes_on lo_quad via1] {
        lassign $via x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        if {$y > $ay0 + $height && $y < $ay0 + 3 * $height && $x > $ax0 && $x < $ax1
                && ($x - $ax0) % $width == 0} {
            incr count
        }
    }
    set count
} -result 0

test rf-ring-straps {gm_pair's four ring straps reach the ring at both ends} -body {
    lassign [dict get $placement(gm_pair) array] ax0 ay0 ax1 ay1
    lassign [dict get $placement(gm_pair) bbox] bx0 by0 bx1 by1
    set ends {}
    foreach shape [shapes_on gm_pair m3] {
        lassign $shape x0 y0 x1 y1
        if {$y0 < $ay0} {
            lappend ends [expr {$y0 < $ay0 && $y1 > $ay1 && $y1 < $by1}]
        }
    }
    set on_ring 0
    foreach via [shapes_on gm_pair via1] {
        lassign $via x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]
        if {$y < $ay0 || $y > $ay1} {
            incr on_ring
        }
    }
    list $ends $on_ring
} -result {{1 1 1 1} 8}

# slot plans
test rf-slot-plan {rf nets at the edges, a stub beside the first, the rest spread} -body {
    list [nitile::route::slots {dp g s dn} {dp dn} "" 7 0] \
        [nitile::route::slots {dp g s dn} {dn dp} "" 7 0] \
        [nitile::route::slots {dp a VSS b c d dn} {dp dn} VSS 7 0] \
        [nitile::route::slots {a b c} {} "" 7 0] \
        [nitile::route::slots {a b c} {} "" 7 1]
} -result {{dp 0 dn 6 g 2 s 4} {dn 0 dp 6 g 2 s 4} {dp 0 dn 6 VSS 1 a 2 b 3 c 4 d 5} {a 0 b 3 c 6} {a 0 b 1 c 2}}

test rf-slot-plan-one {one rf net keeps the slot beside it free} -body {
    nitile::route::slots {a dp b} {dp} "" 7 0
} -result {dp 0 a 2 b 6}

# spec checks
proc rf_errors {value} {
    set changed [dict replace $::spec(gm_pair) rf $value]
    nitile::spec::check $changed $::leaves $::leafdir
}

test rf-spec-three {three rf nets} -body {
    rf_errors {drain_p drain_n gate_p}
} -result {{rf {names 3 nets, and one or two are allowed}}}

test rf-spec-unknown {a net on no device} -body {
    rf_errors {drain_p tail}
} -result {{rf {tail is on no device terminal}}}

test rf-spec-ring-net {the ring net} -body {
    rf_errors {VSS}
} -result {{rf {VSS is the dummy or ring net}}}

test rf-spec-twice {one net twice} -body {
    rf_errors {drain_p drain_p}
} -result {{rf {names drain_p twice}}}

test rf-spec-with-straps {rf with the straps key} -body {
    set changed [dict replace $::spec(gm_pair) straps {count 2} ring {kind ptap net VSS}]
    lindex [nitile::spec::check $changed $::leaves $::leafdir] 0
} -result {rf {cannot go with straps}}

test rf-spec-ring-straps-zero {ring straps 0} -body {
    set changed [dict replace $::spec(gm_pair) ring {kind ptap net VSS straps 0}]
    nitile::spec::check $changed $::leaves $::leafdir
} -result {{ring {straps 0 is no positive count}}}

test rf-spec-ring-straps-garbled {ring straps four} -body {
    set changed [dict replace $::spec(gm_pair) ring {kind ptap net VSS straps four}]
    nitile::spec::check $changed $::leaves $::leafdir
} -result {{ring {straps four is no positive count}}}

test rf-spec-built {both built specs pass} -body {
    list [nitile::spec::check $::spec(gm_pair) $::leaves $::leafdir] \
        [nitile::spec::check $::spec(lo_quad) $::leaves $::leafdir]
} -result {{} {}}

cleanupTests
