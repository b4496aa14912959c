# Readers for Magic's .mag and .ext files, shared by the layout checks.
# Every length they return is in nm, so the checks compare integers.

namespace eval layout {
    # a b d e of the eight orientations Magic writes
    variable orientations {
        {1 0 0 1} {-1 0 0 1} {1 0 0 -1} {-1 0 0 -1}
        {0 1 1 0} {0 -1 1 0} {0 1 -1 0} {0 -1 -1 0}
    }
}

proc layout::lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc layout::integers {values where} {
    foreach value $values {
        if {![string is wide -strict $value]} {
            error "$where: $value is not an integer"
        }
    }
    return $values
}

# Four integers in file units as a box in nm. A box must have its lower
# left corner first and, unless empty is allowed, some area.
proc layout::box {values nm where line {empty 0}} {
    lassign [integers $values $where] x0 y0 x1 y1
    if {$x0 > $x1 || $y0 > $y1 || (!$empty && ($x0 == $x1 || $y0 == $y1))} {
        error "$where: not a well-formed box: $line"
    }
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [expr {round($value * $nm)}]
    }
    return $box
}

# A .mag file: its rectangles by layer, its cell uses and its labels.
# Without a magscale line the file is in lambda (10 nm on sky130A).
proc layout::read_mag {path} {
    variable orientations
    set nm 10.0
    set layer ""
    set rects {}
    set uses {}
    set labels {}
    set use {}
    set number 0
    set seen_header 0
    foreach line [lines $path] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set keyword [lindex $words 0]
        switch -- $keyword {
            magic {
                set seen_header 1
            }
            tech - timestamp {
            }
            magscale {
                if {[llength $words] != 3} {
                    error "$where: unparsed line: $line"
                }
                lassign [integers [lrange $words 1 2] $where] numerator denominator
                if {$numerator <= 0 || $denominator <= 0} {
                    error "$where: magscale must be two positive integers: $line"
                }
                set nm [expr {10.0 * $numerator / $denominator}]
            }
            << {
                if {[lindex $words end] ne ">>" || [llength $words] != 3} {
                    error "$where: unparsed line: $line"
                }
                set layer [lindex $words 1]
            }
            rect {
                if {[llength $words] != 5 || $layer eq ""} {
                    error "$where: unparsed line: $line"
                }
                dict lappend rects $layer [box [lrange $words 1 4] $nm $where $line]
            }
            use {
                if {[llength $words] < 3} {
                    error "$where: unparsed line: $line"
                }
                if {[llength $use]} {
                    lappend uses $use
                }
                set use [dict create cell [lindex $words 1] name [lindex $words 2]]
            }
            transform {
                if {![llength $use] || [llength $words] != 7} {
                    error "$where: unparsed line: $line"
                }
                lassign [integers [lrange $words 1 6] $where] a b c d e f
                if {[list $a $b $d $e] ni $orientations} {
                    error "$where: not an orientation: $line"
                }
                dict set use transform [list $a $b [expr {round($c * $nm)}] \
                    $d $e [expr {round($f * $nm)}]]
            }
            box {
                if {![llength $use] || [llength $words] != 5} {
                    error "$where: unparsed line: $line"
                }
                dict set use box [box [lrange $words 1 4] $nm $where $line 1]
            }
            flabel - rlabel {
                lappend labels [lindex $words end]
            }
            port - string {
            }
            default {
                error "$where: unparsed line: $line"
            }
        }
    }
    if {!$seen_header} {
        error "$path is not a Magic layout"
    }
    if {[llength $use]} {
        lappend uses $use
    }
    foreach use $uses {
        if {![dict exists $use transform] || ![dict exists $use box]} {
            error "$path: use [dict get $use name] has no transform or box"
        }
    }
    return [dict create rects $rects uses $uses labels $labels]
}

# The box x0 y0 x1 y1 of the child's own coordinates, placed by a use.
proc layout::place {use x0 y0 x1 y1} {
    lassign [dict get $use transform] a b c d e f
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1 $x0 $y1 $x1 $y0] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# The abutment box of a leaf use, from the leaf's declared size in um.
# The box in the .mag is not used, because a cell read back from GDS has
# its implants in it.
proc layout::leaf_box {use leaf} {
    return [place $use 0 0 [from_um [dict get $leaf width]] [from_um [dict get $leaf height]]]
}

proc layout::from_um {value} {
    return [expr {round($value * 1000)}]
}

# The devices of a flat .ext file, in their order. Each is a dict of kind
# (mos, res or cap), model, x and y (the lower left corner Magic gives for
# the gate, resistor body or MIM plate), w and l where the .ext gives them,
# gate (MOS only), body, terminals (the two ends in Magic's order, which
# for a vertical gate is left first) and line.
proc layout::read_ext {path} {
    set known {timestamp version tech style resistclasses parameters node attr
        equiv cap merge substrate port killnode subcap}
    set kinds {msubckt mos rsubckt res csubckt cap}
    set scale ""
    set devices {}
    set seen {}
    set number 0
    foreach line [lines $path] {
        incr number
        set where "$path:$number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lindex $line 0} keyword]} {
            error "$where: unparsed line: $line"
        }
        if {$keyword eq "scale"} {
            if {[llength $line] != 4} {
                error "$where: unparsed line: $line"
            }
            set values [integers [lrange $line 1 3] $where]
            foreach value $values {
                if {$value <= 0} {
                    error "$where: every scale factor must be positive: $line"
                }
            }
            set scale [lindex $values 2]
            continue
        }
        if {$keyword eq "use"} {
            error "$where: the layout is not flat"
        }
        if {$keyword ne "device"} {
            if {$keyword ni $known} {
                error "$where: unparsed line: $line"
            }
            continue
        }
        if {$scale eq ""} {
            error "$where: device before the scale line"
        }
        if {![dict exists $kinds [lindex $line 1]]} {
            error "$where: unparsed device: $line"
        }
        set kind [dict get $kinds [lindex $line 1]]
        set model [lindex $line 2]
        lassign [integers [lrange $line 3 6] $where] x0 y0
        set index 7
        set parameters {}
        while {[regexp {^([a-z]\w*)=(.*)$} [lindex $line $index] -> name value]} {
            dict set parameters $name $value
            incr index
        }

        # substrate, then name, length and attributes of each terminal: a
        # MOS gate and a resistor body come before the two ends
        set rest [lrange $line $index end]
        set count [llength $rest]
        if {$kind eq "mos"} {
            set parsed [expr {$count >= 7 && ($count - 1) % 3 == 0}]
        } else {
            set parsed [expr {$count == ($kind eq "cap" ? 7 : 10)}]
        }
        if {!$parsed} {
            error "$where: unparsed device: $line"
        }
        set ends [expr {$kind eq "cap" ? 1 : 4}]
        set device [dict create kind $kind model $model \
            x [nm $x0 $scale $where] y [nm $y0 $scale $where] \
            gate [expr {$kind eq "mos" ? [lindex $rest 1] : ""}] \
            body [lindex $rest 0] line $number]
        set required [expr {$kind eq "res" ? {l} : {w l}}]
        foreach name {w l} {
            if {[dict exists $parameters $name]} {
                dict set device $name [nm [integers [dict get $parameters $name] $where] $scale $where]
            } elseif {$name in $required} {
                error "$where: device without $name: $line"
            }
        }
        set terminals {}
        foreach {name length attributes} [lrange $rest $ends end] {
            lappend terminals $name
        }
        dict set device terminals $terminals

    # Magic never gives two devices one corner
        set key [dict get $device x],[dict get $device y]
        if {[dict exists $seen $key]} {
            error "$where: a second device at [dict get $device x] [dict get $device y] nm, first on line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend devices $device
    }
    if {$scale eq ""} {
        error "$path has no scale line"
    }
    return $devices
}

# A length of the .ext in nm. The scale line gives the unit in 1e-5 nm.
proc layout::nm {value scale where} {
    set product [expr {$value * $scale}]
    if {$product % 100000} {
        error "$where: $value at scale $scale is no whole number of nm"
    }
    return [expr {$product / 100000}]
}

# A um value for messages
proc layout::um_text {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# A spec and the leaf table, held to the spec checker. Needs the nitile
# package loaded.
proc layout::read_spec {path root} {
    set spec [nitile::spec::evaluate $path]
    set leaves [nitile::spec::read_leaves [file join $root leaves leaves.tcl]]
    set errors [nitile::spec::check $spec $leaves [file join $root leaves]]
    if {[llength $errors]} {
        error [nitile::spec::format_errors $errors]
    }
    return [list $spec $leaves]
}

proc layout::fail {check message} {
    puts "$check: FAIL: $message"
    exit 1
}

# The uses of one leaf cell, each with its abutment box.
proc layout::leaf_uses {layout cell leaf} {
    set found {}
    foreach use [dict get $layout uses] {
        if {[dict get $use cell] eq $cell} {
            dict set use placed [leaf_box $use $leaf]
            lappend found $use
        }
    }
    return $found
}

# Gives every device the leaf use it lies in and its place in the leaf, by
# the lower left corner of the box that the leaf declares for it, placed by
# the use. Returns a dict of use name and its devices, each with corner_index
# set, or an error that names the device.
proc layout::devices_by_leaf {devices uses leaf} {
    set corners {}
    foreach corner [dict get $leaf corners] {
        lappend corners [lmap value [lrange $corner 0 3] {from_um $value}]
    }
    set by_leaf {}
    foreach use $uses {
        dict set by_leaf [dict get $use name] {}
    }
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set owner ""
        foreach use $uses {
            lassign [dict get $use placed] x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                set owner $use
                break
            }
        }
        set at "the device at [um_text $x] [um_text $y] um (line [dict get $device line])"
        if {$owner eq ""} {
            error "$at lies in no leaf of the array"
        }
        set index ""
        set number 0
        foreach corner $corners {
            lassign [place $owner {*}$corner] cx cy
            if {$cx == $x && $cy == $y} {
                set index $number
                break
            }
            incr number
        }
        if {$index eq ""} {
            error "$at lies in [dict get $owner name] where the leaf has no device"
        }
        dict set device corner_index $index
        dict lappend by_leaf [dict get $owner name] $device
    }
    return $by_leaf
}
