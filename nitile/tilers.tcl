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
