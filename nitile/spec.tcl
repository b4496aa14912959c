namespace eval nitile::spec {
    variable required {unit devices dummies ring}
    variable optional {pattern tiler matched straps rf}
    variable sides {left right top bottom}
}

# Specs and the leaf table are Tcl scripts whose value is a dict. They run
# in a safe interpreter, so a spec can use dict create but not touch files.
# The sandbox's dict create returns its arguments as a plain list, because
# the real one keeps only the last value of a repeated key and we want the
# checker to see every repeat.
proc nitile::spec::evaluate {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sandbox [interp create -safe]
    $sandbox eval {
        rename ::tcl::dict::create {}
        proc ::tcl::dict::create {args} {
            if {[llength $args] % 2} {
                return -code error {wrong # args: should be "dict create ?key value ...?"}
            }
            return $args
        }
    }
    set failed [catch {$sandbox eval $text} value]
    interp delete $sandbox
    if {$failed} {
        return -code error "$path does not evaluate: $value"
    }
    if {[catch {llength $value} count] || $count % 2} {
        return -code error "$path is not a dict"
    }
    return $value
}

# The netlist writer takes device sizes from this table unchecked, so a
# repeated leaf or field is refused here.
proc nitile::spec::read_leaves {path} {
    set leaves [evaluate $path]
    set problems {}
    foreach name [repeated $leaves] {
        lappend problems "repeated leaf $name"
    }
    dict for {name leaf} $leaves {
        if {[catch {llength $leaf} count] || $count % 2} {
            lappend problems "leaf $name is not a dict"
            continue
        }
        foreach field [repeated $leaf] {
            lappend problems "$name has $field more than once"
        }
        if {[dict exists $leaf stripes]} {
            foreach terminal [repeated [dict get $leaf stripes]] {
                lappend problems "$name has stripes for $terminal more than once"
            }
        }
        if {[dict exists $leaf straps]} {
            foreach centre [dict get $leaf straps] {
                if {![string is double -strict $centre] || $centre < 0
                        || ![dict exists $leaf width] || $centre > [dict get $leaf width]} {
                    lappend problems "$name has strap column $centre, which is no number within its width"
                }
            }
        }
        if {[dict exists $leaf junctions]} {
            set junctions [dict get $leaf junctions]
            if {[catch {dict size $junctions}] || [lsort [dict keys $junctions]] ne {D S}
                    || [llength [repeated $junctions]]} {
                lappend problems "$name has junctions for other terminals than D and S"
            } else {
                dict for {terminal pair} $junctions {
                    if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                            || ![string is double -strict [lindex $pair 1]]
                            || [lindex $pair 0] <= 0 || [lindex $pair 1] <= 0} {
                        lappend problems "$name has junction $terminal {$pair}, which is no positive area and perimeter"
                    }
                }
            }
        }
        if {[dict exists $leaf well] && [dict get $leaf well] ne "n"} {
            lappend problems "$name has well [dict get $leaf well], and only n is known"
        }
    }
    if {[llength $problems]} {
        return -code error "$path: [join $problems {, }]"
    }
    return $leaves
}

# Keys given more than once in a list of key and value pairs. This must see
# the list as written, before a dict operation drops the earlier values.
proc nitile::spec::repeated {pairs} {
    if {[catch {llength $pairs} count] || $count % 2} {
        return {}
    }
    set seen {}
    set repeats {}
    foreach {key value} $pairs {
        if {$key in $seen && $key ni $repeats} {
            lappend repeats $key
        }
        lappend seen $key
    }
    return $repeats
}

# A leaf with well n sits in an n-well and its body is the supply.
proc nitile::spec::in_nwell {leaf} {
    return [expr {[dict exists $leaf well] && [dict get $leaf well] eq "n"}]
}

proc nitile::spec::spice_name {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

# Returns every error of a spec as a list of {key message} pairs; an empty
# list means the spec may be drawn. leafdir holds the leaves' .mag files.
# Some checks also set the variables named last in their call, which the
# later checks read.
proc nitile::spec::check {spec leaves leafdir} {
    if {[catch {dict size $spec}]} {
        return [list [list spec "not a dict"]]
    }
    set errors [check_keys $spec]
    lappend errors {*}[check_unit $spec $leaves $leafdir leaf]
    lappend errors {*}[check_devices $spec $leaf devices letters nets]
    lappend errors {*}[check_pattern $spec $letters pattern used]
    lappend errors {*}[check_matched $spec $pattern $used]
    lappend errors {*}[check_dummies $spec dummies dummy_net]
    lappend errors {*}[check_ring $spec $leaf ring_net]
    lappend errors {*}[check_bodies $spec $leaf $nets $dummy_net $ring_net]
    lappend errors {*}[check_ring_tiles $spec $leaves $leaf $ring_net]
    lappend errors {*}[check_tracks $spec $leaf $pattern $devices $dummy_net]
    lappend errors {*}[check_rf $spec $leaf $devices $dummy_net $ring_net]
    lappend errors {*}[check_straps $spec $leaf $pattern $devices $dummies $dummy_net $ring_net]
    if {![llength $errors]} {
        lappend errors {*}[check_strap_routes $spec $leaves]
    }
    return $errors
}

proc nitile::spec::check_keys {spec} {
    variable required
    variable optional
    set errors {}
    foreach key [repeated $spec] {
        lappend errors [list $key "repeated key"]
    }
    dict for {key value} $spec {
        if {$key ni $required && $key ni $optional} {
            lappend errors [list $key "unknown key"]
        }
    }
    foreach key $required {
        if {![dict exists $spec $key]} {
            lappend errors [list $key "missing key"]
        }
    }
    set has_pattern [dict exists $spec pattern]
    set has_tiler [dict exists $spec tiler]
    if {$has_pattern && $has_tiler} {
        lappend errors [list pattern "give pattern or tiler, not both"]
    } elseif {!$has_pattern && !$has_tiler} {
        lappend errors [list pattern "missing key (or tiler)"]
    }
    return $errors
}

# Sets the leaf variable to the unit's leaf, or to "" when the unit is bad.
proc nitile::spec::check_unit {spec leaves leafdir leaf_var} {
    upvar 1 $leaf_var leaf
    set leaf {}
    set errors {}
    if {[dict exists $spec unit]} {
        set unit [dict get $spec unit]
        if {![dict exists $leaves $unit]} {
            lappend errors [list unit "unknown leaf $unit"]
        } elseif {![file readable [file join $leafdir $unit.mag]]} {
            lappend errors [list unit "leaf file $unit.mag is missing"]
        } elseif {[dict get $leaves $unit kind] ni {mos res cap}} {
            lappend errors [list unit "$unit is a [dict get $leaves $unit kind] leaf and cannot be tiled"]
        } else {
            set leaf [dict get $leaves $unit]
        }
    }
    return $errors
}

# Sets the devices (empty when not a dict), the good letters and the nets
# on each terminal of the leaf.
proc nitile::spec::check_devices {spec leaf devices_var letters_var nets_var} {
    upvar 1 $devices_var devices $letters_var letters $nets_var nets
    set letters {}
    set nets {}
    set devices {}
    set errors {}
    if {![dict exists $spec devices]} {
        return $errors
    }
    set devices [dict get $spec devices]
    foreach letter [repeated $devices] {
        lappend errors [list devices "repeated letter $letter"]
    }
    if {[catch {dict size $devices}]} {
        lappend errors [list devices "not a dict of letter and device"]
        set devices {}
    }
    set names {}
    dict for {letter device} $devices {
        if {![regexp {^[A-Z]$} $letter]} {
            lappend errors [list devices "$letter is not one upper-case letter"]
            continue
        }
        foreach field [repeated $device] {
            lappend errors [list devices "$letter has $field more than once"]
        }
        if {[catch {dict size $device}]} {
            lappend errors [list devices "$letter is not a dict"]
            continue
        }
        lappend letters $letter
        if {![dict exists $device name]} {
            lappend errors [list devices "$letter has no name"]
        } else {
            set name [dict get $device name]
            if {![spice_name $name]} {
                lappend errors [list devices "$letter name $name is not a SPICE name"]
            } elseif {$name in $names} {
                lappend errors [list devices "$letter repeats the name $name"]
            }
            lappend names $name
        }
        if {$leaf eq ""} {
            continue
        }
        set unit [dict get $spec unit]
        set terminals [dict get $leaf terminals]
        dict for {field value} $device {
            if {$field ne "name" && $field ni $terminals} {
                lappend errors [list devices "$letter has $field, which $unit has no terminal for"]
            }
        }
        foreach terminal $terminals {
            if {![dict exists $device $terminal]} {
                lappend errors [list devices "$letter has no net on $terminal"]
                continue
            }
            set net [dict get $device $terminal]
            if {![spice_name $net]} {
                lappend errors [list devices "$letter net $net is not a SPICE name"]
            }
            dict lappend nets $terminal $net
        }
    }
    return $errors
}

# The pattern or tiler key. Sets the pattern, or "" when it is bad, and
# the letters it uses.
proc nitile::spec::check_pattern {spec letters pattern_var used_var} {
    upvar 1 $pattern_var pattern $used_var used
    set has_pattern [dict exists $spec pattern]
    set has_tiler [dict exists $spec tiler]
    set pattern {}
    set errors {}
    if {$has_pattern && !$has_tiler} {
        set pattern [dict get $spec pattern]
        foreach error [pattern_errors $pattern] {
            lappend errors [list pattern $error]
        }
    } elseif {$has_tiler && !$has_pattern} {
        if {![catch {lrange [dict get $spec tiler] 1 end} options]} {
            foreach option [repeated $options] {
                lappend errors [list tiler "repeated option $option"]
            }
        }
        if {[catch {nitile::tilers::expand [dict get $spec tiler] $letters} pattern]} {
            lappend errors [list tiler $pattern]
            set pattern {}
        }
    }

    # letters against devices
    set used {}
    if {[pattern_errors $pattern] eq ""} {
        set used [nitile::pattern::letters $pattern]
        foreach letter $used {
            if {$letter ni $letters} {
                lappend errors [list pattern "letter $letter has no device"]
            }
        }
        foreach letter $letters {
            if {$letter ni $used} {
                lappend errors [list devices "device $letter has no letter in the pattern"]
            }
        }
    } else {
        set pattern {}
    }
    return $errors
}

# Without the matched key every letter of the pattern is one set.
proc nitile::spec::check_matched {spec pattern used} {
    if {[dict exists $spec matched]} {
        set matched [dict get $spec matched]
    } elseif {[llength $used]} {
        set matched [list $used]
    } else {
        set matched {}
    }
    if {[catch {llength $matched}]} {
        return [list [list matched "not a list of sets"]]
    }
    set errors {}
    foreach set $matched {
        if {[catch {llength $set}]} {
            lappend errors [list matched "a set is not a list of letters"]
            continue
        }
        if {[llength $set] == 0} {
            lappend errors [list matched "a set is empty"]
            continue
        }
        set known 1
        foreach letter $set {
            if {$letter ni $used} {
                lappend errors [list matched "letter $letter of set {$set} is not in the pattern"]
                set known 0
            }
        }
        if {$known && [llength $pattern] && ![nitile::pattern::centred $pattern $set]} {
            lappend errors [list matched "the centroids of {$set} differ in the pattern"]
        }
    }
    return $errors
}

# Sets the dummies (empty when not a dict) and the dummy net, or "" when
# the net is bad.
proc nitile::spec::check_dummies {spec dummies_var dummy_net_var} {
    variable sides
    upvar 1 $dummies_var dummies $dummy_net_var dummy_net
    set dummy_net ""
    set dummies {}
    set errors {}
    if {![dict exists $spec dummies]} {
        return $errors
    }
    set dummies [dict get $spec dummies]
    foreach field [repeated $dummies] {
        lappend errors [list dummies "repeated field $field"]
    }
    if {[catch {dict size $dummies}]} {
        lappend errors [list dummies "not a dict"]
        set dummies {}
    }
    dict for {field value} $dummies {
        if {$field ni $sides && $field ne "net"} {
            lappend errors [list dummies "unknown field $field"]
        }
    }
    foreach side $sides {
        if {![dict exists $dummies $side]} {
            lappend errors [list dummies "no count for $side"]
        } elseif {![string is integer -strict [dict get $dummies $side]]} {
            lappend errors [list dummies "$side count [dict get $dummies $side] is not an integer"]
        } elseif {[dict get $dummies $side] < 1} {
            lappend errors [list dummies "$side count [dict get $dummies $side] is below one"]
        }
    }
    if {![dict exists $dummies net]} {
        lappend errors [list dummies "no net"]
    } elseif {![spice_name [dict get $dummies net]]} {
        lappend errors [list dummies "net [dict get $dummies net] is not a SPICE name"]
    } else {
        set dummy_net [dict get $dummies net]
    }
    return $errors
}

# Sets the ring net, or "" without a good ring.
proc nitile::spec::check_ring {spec leaf ring_net_var} {
    upvar 1 $ring_net_var ring_net
    set ring_net ""
    set errors {}
    if {![dict exists $spec ring] || [dict get $spec ring] eq "none"} {
        return $errors
    }
    set ring [dict get $spec ring]
    foreach field [repeated $ring] {
        lappend errors [list ring "repeated field $field"]
    }
    if {[catch {dict get $ring kind} kind]} {
        lappend errors [list ring "neither none nor a dict with kind"]
    } elseif {$kind ne "ptap"} {
        lappend errors [list ring "unknown ring kind $kind"]
    } elseif {![dict exists $ring net] || ![spice_name [dict get $ring net]]} {
        lappend errors [list ring "the ring needs a net that is a SPICE name"]
    } else {
        set ring_net [dict get $ring net]
        dict for {field value} $ring {
            if {$field ni {kind net straps}} {
                lappend errors [list ring "unknown field $field"]
            } elseif {$field eq "straps" && (![string is integer -strict $value] || $value < 1)} {
                lappend errors [list ring "straps $value is no positive count"]
            } elseif {$field eq "straps" && [dict exists $spec straps]} {
                lappend errors [list ring "ring straps cannot go with the straps key"]
            }
        }
    }

    # A p-tap beside the n-well breaks the well spacing rules and
    # would tie nothing the leaf needs.
    if {$kind eq "ptap" && $leaf ne "" && [in_nwell $leaf]} {
        lappend errors [list ring "[dict get $spec unit] sits in an n-well, and a p-tap ring cannot be drawn around it"]
    }
    return $errors
}

# body joined by abutment: one net for every leaf of the array
proc nitile::spec::check_bodies {spec leaf nets dummy_net ring_net} {
    if {$leaf eq "" || ![dict exists $leaf body]} {
        return {}
    }
    set terminal [lindex [dict get $leaf body] 0]
    set bodies {}
    if {[dict exists $nets $terminal]} {
        set bodies [dict get $nets $terminal]
    }
    set bodies [lsort -unique [concat $bodies $dummy_net $ring_net]]
    if {[llength $bodies] > 1} {
        set unit [dict get $spec unit]
        return [list [list devices "$unit joins its $terminal by abutment, so $terminal, the dummy net and the ring net must be one net, not {$bodies}"]]
    }
    return {}
}

# ring tiles must fill the sides exactly
proc nitile::spec::check_ring_tiles {spec leaves leaf ring_net} {
    set errors {}
    if {$ring_net eq "" || $leaf eq "" || ![dict exists $leaves ring_edge]} {
        return $errors
    }
    set length [nitile::place::internal [dict get $leaves ring_edge width]]
    foreach side {width height} {
        if {[nitile::place::internal [dict get $leaf $side]] % $length} {
            lappend errors [list ring "the $side of [dict get $spec unit] is no multiple of the ring edge tile"]
        }
    }
    return $errors
}

# tracks in each row
proc nitile::spec::check_tracks {spec leaf pattern devices dummy_net} {
    set errors {}
    if {$leaf eq "" || ![dict exists $leaf band] || ![llength $pattern]} {
        return $errors
    }
    set most [lindex [dict get $leaf band] 2]
    set row_index 0
    foreach row $pattern {
        set row_nets [list $dummy_net]
        foreach letter $row {
            if {[dict exists $devices $letter]
                    && ![catch {dict size [dict get $devices $letter]}]} {
                dict for {field net} [dict get $devices $letter] {
                    if {$field ne "name"} {
                        lappend row_nets $net
                    }
                }
            }
        }
        set count [llength [lsort -unique $row_nets]]
        if {$count > $most} {
            lappend errors [list pattern "row $row_index needs $count tracks and [dict get $spec unit] has $most"]
        }
        incr row_index
    }
    return $errors
}

proc nitile::spec::check_rf {spec leaf devices dummy_net ring_net} {
    set errors {}
    if {[dict exists $spec rf]} {
        foreach error [rf_errors [dict get $spec rf] $leaf $devices $dummy_net $ring_net \
                [dict exists $spec straps]] {
            lappend errors [list rf $error]
        }
    }
    return $errors
}

proc nitile::spec::check_straps {spec leaf pattern devices dummies dummy_net ring_net} {
    set errors {}
    if {[dict exists $spec straps]} {
        set ring [expr {[dict exists $spec ring] ? [dict get $spec ring] : "none"}]
        foreach error [strap_errors [dict get $spec straps] $leaf $pattern $devices $dummies \
                $dummy_net $ring $ring_net] {
            lappend errors [list straps $error]
        }
    }
    return $errors
}

# The room above counts sites only. Whether every strap also keeps clear
# of the via1s of its net shows when the router places them, which it can
# once the rest of the spec is good.
proc nitile::spec::check_strap_routes {spec leaves} {
    if {[dict exists $spec straps] && [catch {
        nitile::route::plan $spec $leaves [nitile::place::plan $spec $leaves]
    } message]} {
        return [list [list straps "count [dict get $spec straps count]: $message"]]
    }
    return {}
}

# Errors of the rf key: one or two nets, each on a terminal of a device
# and neither the dummy nor the ring net. Only the router without buses
# gives them the band edges, so the key cannot go with straps.
proc nitile::spec::rf_errors {rf leaf devices dummy_net ring_net with_buses} {
    set errors {}
    if {[catch {llength $rf} count]} {
        return [list "not a list of nets"]
    }
    if {$count == 0 || $count > 2} {
        lappend errors "names $count nets, and one or two are allowed"
    }
    if {$with_buses} {
        lappend errors "cannot go with straps"
    }
    foreach net [lsort -unique $rf] {
        if {[llength [lsearch -all -exact $rf $net]] > 1} {
            lappend errors "names $net twice"
        }
    }
    set used {}
    if {[dict exists $leaf terminals] && ![catch {dict size $devices}]} {
        dict for {letter device} $devices {
            foreach terminal [dict get $leaf terminals] {
                if {![catch {dict get $device $terminal} net]} {
                    lappend used $net
                }
            }
        }
    }
    foreach net $rf {
        if {$net in [list $dummy_net $ring_net]} {
            lappend errors "$net is the dummy or ring net"
        } elseif {$net ni $used} {
            lappend errors "$net is on no device terminal"
        }
    }
    return $errors
}

# Errors of the straps key as plain messages. The room on the row is
# judged only when the leaf, pattern and dummies are good.
proc nitile::spec::strap_errors {straps leaf pattern devices dummies dummy_net ring ring_net} {
    set errors {}
    foreach option [repeated $straps] {
        lappend errors "repeated option $option"
    }
    if {[catch {dict size $straps}]} {
        return [concat $errors [list "not a dict of options"]]
    }
    dict for {option value} $straps {
        if {$option ne "count"} {
            lappend errors "unknown option $option"
        }
    }
    if {![dict exists $straps count]} {
        lappend errors "no count"
        return $errors
    }
    set count [dict get $straps count]
    if {![string is integer -strict $count] || $count < 1} {
        lappend errors "count $count is not a positive integer"
        return $errors
    }
    if {$leaf eq "" || ![llength $pattern] || $dummy_net eq ""
            || ($ring ne "none" && $ring_net eq "")} {
        return $errors
    }

    # nets that get straps: every device net and the dummy net, less the
    # ring net or, without a ring, the dummy net
    set nets [list $dummy_net]
    dict for {letter device} $devices {
        if {[catch {dict size $device}]} {
            continue
        }
        dict for {field net} $device {
            if {$field ne "name"} {
                lappend nets $net
            }
        }
    }
    set skip [expr {$ring eq "none" ? $dummy_net : $ring_net}]
    set nets [lsearch -all -inline -exact -not [lsort -unique $nets] $skip]

    set columns [llength [lindex $pattern 0]]
    foreach side {left right} {
        if {[catch {incr columns [dict get $dummies $side]}]} {
            return $errors
        }
    }
    set room [nitile::route::room $leaf $columns]
    set needed [expr {$count * [llength $nets]}]
    if {$needed > $room} {
        lappend errors "count $count needs $needed straps for [llength $nets] nets, and a row of $columns [dict get $leaf width] um leaves has room for $room"
    }
    return $errors
}

# Errors in the shape of a pattern, as plain messages.
proc nitile::spec::pattern_errors {pattern} {
    if {[catch {llength $pattern} rows] || $rows == 0} {
        return [list "no rows"]
    }
    set errors {}
    set length -1
    set index 0
    foreach row $pattern {
        if {[catch {llength $row} count]} {
            lappend errors "row $index is not a list"
            incr index
            continue
        }
        foreach letter $row {
            if {![regexp {^[A-Z]$} $letter]} {
                lappend errors "row $index holds $letter, not an upper-case letter"
            }
        }
        if {$length < 0} {
            set length $count
        } elseif {$count != $length} {
            lappend errors "row $index has $count letters and row 0 has $length"
        }
        incr index
    }
    if {$length == 0} {
        lappend errors "rows are empty"
    }
    return $errors
}

# The pattern of a spec that has passed the check.
proc nitile::spec::pattern {spec} {
    if {[dict exists $spec pattern]} {
        return [dict get $spec pattern]
    }
    return [nitile::tilers::expand [dict get $spec tiler] [dict keys [dict get $spec devices]]]
}

proc nitile::spec::format_errors {errors} {
    set lines {}
    foreach error $errors {
        lassign $error key message
        lappend lines "spec error: $key: $message"
    }
    return [join $lines \n]
}
