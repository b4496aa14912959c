# usage: tclsh checks/centroid.tcl SPEC FLAT.ext
# Maps each transistor of the flat extraction to its spec device by its
# nets and requires every matched set to share one centroid exactly.
set here [file dirname [file normalize [info script]]]
source [file join $here layout.tcl]
lappend auto_path [file join [file dirname $here] nitile]
package require nitile

if {[llength $argv] != 2} {
    layout::fail centroid "usage: centroid.tcl SPEC FLAT.ext"
}
lassign $argv spec_path ext_path
set cell [file rootname [file tail $spec_path]]
if {[catch {
    set spec [nitile::spec::evaluate $spec_path]
    set devices [layout::read_ext $ext_path]
    set letters [dict get $spec devices]
    set dummy [dict get $spec dummies net]
} message]} {
    layout::fail centroid $message
}
if {[llength $devices] == 0} {
    layout::fail centroid "$cell: no devices in $ext_path"
}

# sums of the gate corners of each letter
set sums {}
dict for {letter device} $letters {
    dict set sums $letter {0 0 0}
}
foreach unit $devices {
    set nets [list [dict get $unit gate] [dict get $unit terminals] [dict get $unit body]]
    set found ""
    dict for {letter device} $letters {
        set want [list [dict get $device G] \
            [lsort [list [dict get $device D] [dict get $device S]]] [dict get $device B]]
        if {$nets eq $want} {
            set found $letter
            break
        }
    }
    if {$found eq ""} {
        set all [lsort -unique [concat {*}$nets]]
        if {$all eq [list $dummy]} {
            continue
        }
        layout::fail centroid "$cell: the device at [dict get $unit x] [dict get $unit y] nm has nets $nets, which no spec device has"
    }
    lassign [dict get $sums $found] x y n
    dict set sums $found [list [expr {$x + [dict get $unit x]}] [expr {$y + [dict get $unit y]}] [incr n]]
}
dict for {letter sum} $sums {
    if {[lindex $sum 2] == 0} {
        layout::fail centroid "$cell: no device of $letter ([dict get $letters $letter name]) in the layout"
    }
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
set counts {}
dict for {letter sum} $sums {
    lappend counts "$letter [lindex $sum 2]"
}
set centres {}
foreach set $matched {
    lassign [dict get $sums [lindex $set 0]] x y n
    lappend centres [format "{%s} at %.3f %.3f um" $set [expr {$x / 1000.0 / $n}] [expr {$y / 1000.0 / $n}]]
}
puts "centroid: pass: $cell: units [join $counts {, }]; [join $centres {; }]"
