namespace eval nitile::tilers {}

# A tiler call is a list: the tiler's name, then option and value pairs.
proc nitile::tilers::expand {call letters} {
    set name [lindex $call 0]
    set options [lrange $call 1 end]
    if {[llength $options] % 2} {
        error "options of $name must come in pairs"
    }
    set letters [lsort $letters]
    switch -- $name {
        abba {
            return [abba $letters {*}$options]
        }
        cross_quad {
            return [cross_quad $letters {*}$options]
        }
        mirror {
            return [mirror $letters {*}$options]
        }
        default {
            error "unknown tiler $name"
        }
    }
}

proc nitile::tilers::columns_option {options} {
    if {![dict exists $options columns]} {
        error "needs columns"
    }
    dict for {key value} $options {
        if {$key ne "columns"} {
            error "unknown option $key"
        }
    }
    set columns [dict get $options columns]
    if {![string is integer -strict $columns] || $columns < 1} {
        error "columns $columns is not a positive integer"
    }
    return $columns
}

# One row, A B B A repeated.
proc nitile::tilers::abba {letters args} {
    set columns [columns_option $args]
    if {[llength $letters] != 2} {
        error "abba takes two devices, not [llength $letters]"
    }
    if {$columns % 4} {
        error "abba needs a multiple of 4 columns, not $columns"
    }
    lassign $letters a b
    set row {}
    for {set i 0} {$i < $columns / 4} {incr i} {
        lappend row $a $b $b $a
    }
    return [list $row]
}

# Two rows. For two devices the second row exchanges the letters of the
# first (A B B A over B A A B). For four the second row is the first read
# backwards (A B C D over D C B A), which turns the pattern into itself
# under a half turn, so all four centroids coincide.
proc nitile::tilers::cross_quad {letters args} {
    set columns [columns_option $args]
    switch -- [llength $letters] {
        2 {
            lassign $letters a b
            if {$columns == 2} {
                set top [list $a $b]
            } elseif {$columns % 4 == 0} {
                set top {}
                for {set i 0} {$i < $columns / 4} {incr i} {
                    lappend top $a $b $b $a
                }
            } else {
                error "cross_quad of two devices needs 2 columns or a multiple of 4, not $columns"
            }
            set bottom [string map [list $a $b $b $a] $top]
        }
        4 {
            if {$columns % 4} {
                error "cross_quad of four devices needs a multiple of 4 columns, not $columns"
            }
            set top {}
            for {set i 0} {$i < $columns / 4} {incr i} {
                if {$i % 2} {
                    lappend top {*}[lreverse $letters]
                } else {
                    lappend top {*}$letters
                }
            }
            set bottom [lreverse $top]
        }
        default {
            error "cross_quad takes two or four devices, not [llength $letters]"
        }
    }
    return [list $top $bottom]
}

# Spreads the letters of counts evenly along a run of their total length:
# each place takes the letter furthest behind its share so far, the
# earlier letter on a tie.
proc nitile::tilers::spread {counts} {
    set length 0
    foreach {letter count} $counts {
        incr length $count
    }
    set placed [dict map {letter count} $counts {set count 0}]
    set run {}
    for {set place 1} {$place <= $length} {incr place} {
        set best ""
        foreach {letter count} $counts {
            set behind [expr {$count * $place - [dict get $placed $letter] * $length}]
            if {[dict get $placed $letter] < $count && ($best eq "" || $behind > $most)} {
                set best $letter
                set most $behind
            }
        }
        lappend run $best
        dict incr placed $best
    }
    return $run
}

# A reference and its outputs at the ratio of their leaf counts. Every
# device sits point-symmetric about the array's centre, so each centroid
# lies on it. In two rows the bottom row is the top row read backwards,
# which needs every count even. In one row the right half mirrors the
# left, and one device with an odd count takes the middle place.
proc nitile::tilers::mirror {letters args} {
    foreach key {rows counts} {
        if {![dict exists $args $key]} {
            error "needs $key"
        }
    }
    dict for {key value} $args {
        if {$key ni {rows counts}} {
            error "unknown option $key"
        }
    }
    set rows [dict get $args rows]
    if {$rows ni {1 2}} {
        error "rows $rows is not 1 or 2"
    }
    set counts [dict get $args counts]
    if {[catch {dict size $counts}] || [llength $counts] % 2} {
        error "counts must be letter and count pairs"
    }
    if {[dict size $counts] * 2 != [llength $counts]} {
        error "counts names a letter twice"
    }
    foreach letter $letters {
        if {![dict exists $counts $letter]} {
            error "counts has no count for $letter"
        }
    }
    set odd {}
    dict for {letter count} $counts {
        if {$letter ni $letters} {
            error "counts names $letter, which is no device"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "count $count of $letter is not a positive integer"
        }
        if {$count % 2} {
            lappend odd "$letter $count"
        }
    }
    if {[llength $letters] < 2} {
        error "mirror needs a reference and at least one output, not [llength $letters] device"
    }

    if {$rows == 2 && [llength $odd] > 0} {
        error "counts [join $odd {, }] cannot share the centre of two rows, which needs every count even"
    }
    if {$rows == 1 && [llength $odd] > 1} {
        error "counts [join $odd {, }] cannot all lie symmetric about the middle of one row, which holds one odd count"
    }

    set half {}
    set middle {}
    foreach letter $letters {
        set count [dict get $counts $letter]
        lappend half $letter [expr {$count / 2}]
        if {$count % 2} {
            set middle $letter
        }
    }
    set run [spread $half]
    if {$rows == 2} {
        return [list $run [lreverse $run]]
    }
    return [list [concat $run $middle [lreverse $run]]]
}
