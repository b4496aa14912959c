namespace eval nitile::pattern {}

# Letters of a pattern in the order they first appear.
proc nitile::pattern::letters {pattern} {
    set seen {}
    foreach row $pattern {
        foreach letter $row {
            if {$letter ni $seen} {
                lappend seen $letter
            }
        }
    }
    return $seen
}

# Sums of column and row indices and the count of each letter. Positions
# are whole leaves, so the sums stay integers.
proc nitile::pattern::sums {pattern} {
    set sums {}
    set row 0
    foreach letters $pattern {
        set column 0
        foreach letter $letters {
            if {![dict exists $sums $letter]} {
                dict set sums $letter {0 0 0}
            }
            lassign [dict get $sums $letter] x y n
            dict set sums $letter [list [expr {$x + $column}] [expr {$y + $row}] [expr {$n + 1}]]
            incr column
        }
        incr row
    }
    return $sums
}

# True when every letter of set has the centroid of the first, compared by
# cross-multiplying the sums so that no division rounds.
proc nitile::pattern::centred {pattern set} {
    set sums [sums $pattern]
    lassign [dict get $sums [lindex $set 0]] x0 y0 n0
    foreach letter [lrange $set 1 end] {
        lassign [dict get $sums $letter] x y n
        if {$x * $n0 != $x0 * $n || $y * $n0 != $y0 * $n} {
            return 0
        }
    }
    return 1
}

# The whole grid with the dummies around it, as rows of letters and "-".
proc nitile::pattern::with_dummies {pattern dummies} {
    set columns [llength [lindex $pattern 0]]
    set left [dict get $dummies left]
    set right [dict get $dummies right]
    set width [expr {$left + $columns + $right}]
    set blank [lrepeat $width -]
    set grid {}
    for {set i 0} {$i < [dict get $dummies top]} {incr i} {
        lappend grid $blank
    }
    foreach row $pattern {
        lappend grid [concat [lrepeat $left -] $row [lrepeat $right -]]
    }
    for {set i 0} {$i < [dict get $dummies bottom]} {incr i} {
        lappend grid $blank
    }
    return $grid
}
