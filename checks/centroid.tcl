# usage: tclsh checks/centroid.tcl SPEC CELL.mag FLAT.ext
# Maps each leaf of the array to its spec device by the nets of its devices
# and requires every matched set to share one centroid exactly.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here layout.tcl]
lappend auto_path [file join $root nitile]
package require nitile

if {[llength $argv] != 3} {
    layout::fail centroid "usage: centroid.tcl SPEC CELL.mag FLAT.ext"
}
lassign $argv spec_path mag_path ext_path
set cell [file rootname [file tail $spec_path]]
if {[catch {
    lassign [layout::read_spec $spec_path $root] spec leaves
    set unit [dict get $spec unit]
    set leaf [dict get $leaves $unit]
    foreach key {kind model w l corners terminals} {
        if {![dict exists $leaf $key]} {
            error "$unit declares no $key"
        }
    }
    set letters [dict get $spec devices]
    set dummy [dict get $spec dummies net]
    set pattern [nitile::spec::pattern $spec]
    set layout [layout::read_mag $mag_path]
    set devices [layout::read_ext $ext_path]
} message]} {
    layout::fail centroid $message
}
set uses [layout::leaf_uses $layout $unit $leaf]
if {[llength $uses] == 0} {
    layout::fail centroid "$cell: no $unit leaf in $mag_path"
}
if {[llength $devices] == 0} {
    layout::fail centroid "$cell: no devices in $ext_path"
}
if {[catch {layout::devices_by_leaf $devices $uses $leaf} by_leaf]} {
    layout::fail centroid "$cell: $by_leaf"
}

# Magic lists the left terminal of a gate first and the top end of a
# resistor body first. A MOS leaf mirrored left to right swaps the sides,
# and so does a resistor leaf, which is drawn vertical, turned upside down.
set kind [dict get $leaf kind]
set want_model [dict get $leaf model]
set want_w [layout::from_um [dict get $leaf w]]
set want_l [layout::from_um [dict get $leaf l]]
set ends {}
foreach corner [dict get $leaf corners] {
    lappend ends [lrange $corner 4 5]
}
set fingers [llength $ends]
set order [dict get $leaf terminals]
lassign [lindex $ends 0] first second
set swapped [lmap terminal $order {
    expr {$terminal eq $first ? $second : $terminal eq $second ? $first : $terminal}
}]

# each leaf is one device of the spec or a dummy
set sums {}
dict for {letter device} $letters {
    dict set sums $letter {0 0 0}
}
foreach use $uses {
    set name [dict get $use name]
    lassign [dict get $use transform] a b - d e
    if {$b != 0 || $d != 0} {
        layout::fail centroid "$cell: $name is turned by a quarter turn, and the check knows the terminal order of $unit only unturned"
    }
    set found {}
    foreach device [dict get $by_leaf $name] {
        set index [dict get $device corner_index]
        set at "$name device [expr {$index + 1}]"
        set model [dict get $device model]
        set l [dict get $device l]

        # a fixed-width resistor model gives no w
        set w $want_w
        if {[dict exists $device w]} {
            set w [dict get $device w]
        }
        if {[dict get $device kind] ne $kind || $model ne $want_model || $w != $want_w || $l != $want_l} {
            layout::fail centroid "$cell: $at is $model W [layout::um_text $w] L [layout::um_text $l] um, and $unit declares $want_model W [layout::um_text $want_w] L [layout::um_text $want_l] um"
        }
        set terminals [dict get $device terminals]
        if {[llength $terminals] != 2} {
            layout::fail centroid "$cell: $at has [llength $terminals] end terminals, not 2"
        }
        lassign [lindex $ends $index] left right
        if {($kind eq "mos" && $a < 0) || ($kind eq "res" && $e < 0)} {
            lassign [list $left $right] right left
        }
        set nets [dict create $left [lindex $terminals 0] $right [lindex $terminals 1]]
        if {$kind eq "mos"} {
            dict set nets G [dict get $device gate]
        }
        if {"B" in $order} {
            dict set nets B [dict get $device body]
        }
        set all [lsort -unique [dict values $nets]]
        set got [lmap terminal $order {dict get $nets $terminal}]

        set match ""
        set exchanged ""
        dict for {letter spec_device} $letters {
            if {$got eq [lmap terminal $order {dict get $spec_device $terminal}]} {
                set match $letter
                break
            }
            if {$exchanged eq "" && $got eq [lmap terminal $swapped {dict get $spec_device $terminal}]} {
                set exchanged $letter
            }
        }
        if {$match eq "" && $exchanged ne ""} {
            set spec_device [dict get $letters $exchanged]
            set pair [lmap terminal $order {
                if {$terminal ni [list $first $second]} continue
                list $terminal on [dict get $nets $terminal]
            }]
            layout::fail centroid "$cell: $at has [join [lmap item $pair {lindex $item 0}] { and }] exchanged against $exchanged ([dict get $spec_device name]): [join [lmap item $pair {join $item}] {, }]"
        }
        if {$match eq "" && $all eq [list $dummy]} {
            set match -
        }
        if {$match eq ""} {
            set described [join [lmap terminal $order {list $terminal [dict get $nets $terminal]}]]
            layout::fail centroid "$cell: $at has $described, which no spec device has"
        }
        lappend found $match
    }
    if {[llength $found] != $fingers} {
        layout::fail centroid "$cell: $name holds [llength $found] of the $fingers devices of $unit"
    }
    set kinds [lsort -unique $found]
    if {[llength $kinds] != 1} {
        layout::fail centroid "$cell: the devices of $name belong to [join $kinds { and }]"
    }
    set letter [lindex $kinds 0]
    if {$letter eq "-"} {
        continue
    }
    foreach device [dict get $by_leaf $name] {
        lassign [dict get $sums $letter] x y n
        dict set sums $letter [list [expr {$x + [dict get $device x]}] \
            [expr {$y + [dict get $device y]}] [incr n]]
    }
}

# units of each device against the spec
set wanted [nitile::pattern::sums $pattern]
set counts {}
dict for {letter sum} $sums {
    set count [lindex $sum 2]
    set expected [expr {[lindex [dict get $wanted $letter] 2] * $fingers}]
    if {$count != $expected} {
        layout::fail centroid "$cell: $letter ([dict get $letters $letter name]) has $count units, and the spec gives $expected"
    }
    lappend counts "$letter $count"
}

# exact comparison, sums cross-multiplied
if {[dict exists $spec matched]} {
    set matched [dict get $spec matched]
} else {
    set matched [list [lsort [dict keys $letters]]]
}
foreach set $matched {
    foreach letter $set {
        if {![dict exists $sums $letter]} {
            layout::fail centroid "$cell: matched letter $letter has no device in the spec"
        }
    }
}
set failures {}
foreach set $matched {
    set first [lindex $set 0]
    lassign [dict get $sums $first] x0 y0 n0
    foreach letter [lrange $set 1 end] {
        lassign [dict get $sums $letter] x y n
        if {$x * $n0 != $x0 * $n || $y * $n0 != $y0 * $n} {
            lappend failures [format "%s at %.4f %.4f um and %s at %.4f %.4f um" \
                $first [expr {$x0 / 1000.0 / $n0}] [expr {$y0 / 1000.0 / $n0}] \
                $letter [expr {$x / 1000.0 / $n}] [expr {$y / 1000.0 / $n}]]
        }
    }
}
if {[llength $failures]} {
    layout::fail centroid "$cell: centroids differ: [join $failures {; }]"
}
set centres {}
foreach set $matched {
    lassign [dict get $sums [lindex $set 0]] x y n
    lappend centres [format "{%s} at %.3f %.3f um" $set [expr {$x / 1000.0 / $n}] [expr {$y / 1000.0 / $n}]]
}
puts "centroid: pass: $cell: units [join $counts {, }]; [join $centres {; }]"
