namespace eval nitile::netlist {}

# Ports in the order their nets first appear: devices by letter, terminals
# in the leaf's order, then the dummy and ring nets.
proc nitile::netlist::ports {spec leaves} {
    set leaf [dict get $leaves [dict get $spec unit]]
    set ports {}
    foreach letter [lsort [dict keys [dict get $spec devices]]] {
        set device [dict get $spec devices $letter]
        foreach terminal [dict get $leaf terminals] {
            set net [dict get $device $terminal]
            if {$net ni $ports} {
                lappend ports $net
            }
        }
    }
    set extra [list [dict get $spec dummies net]]
    set ring [dict get $spec ring]
    if {$ring ne "none"} {
        lappend extra [dict get $ring net]
    }
    foreach net $extra {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    return $ports
}

# The reference netlist. Each leaf gives one instance per finger, because
# our own cells never carry m=. Dummies have every terminal on one net and
# LVS drops them, so they are left out.
proc nitile::netlist::subcircuit {cell spec leaves source} {
    set leaf [dict get $leaves [dict get $spec unit]]
    set pattern [nitile::spec::pattern $spec]
    set sums [nitile::pattern::sums $pattern]
    set fingers [dict get $leaf fingers]
    set model [dict get $leaf model]
    if {[dict exists $leaf params]} {
        set size [dict get $leaf params]
    } else {
        set size "W=[dict get $leaf w] L=[dict get $leaf l]"
    }
    if {[dict exists $leaf junctions]} {
        lassign [dict get $leaf junctions D] drain_area drain_perimeter
        lassign [dict get $leaf junctions S] source_area source_perimeter
        append size " AD=$drain_area AS=$source_area PD=$drain_perimeter PS=$source_perimeter"
    }

    set lines [list "* $cell: written by nitile from $source" \
        ".subckt $cell [join [ports $spec $leaves]]"]
    foreach letter [lsort [dict keys [dict get $spec devices]]] {
        set device [dict get $spec devices $letter]
        set nets {}
        foreach terminal [dict get $leaf terminals] {
            lappend nets [dict get $device $terminal]
        }
        set count [expr {[lindex [dict get $sums $letter] 2] * $fingers}]
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "X[dict get $device name]_$i [join $nets] $model $size"
        }
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}
