# usage: tclsh checks/ring.tcl CELL.mag FLAT.mag FLAT.ext
# Floods the cell from outside over a grid compressed to the edges of the
# tap shapes, the array's leaves and the extracted devices. The ring is open
# when the flood reaches a leaf of the array or a device.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here layout.tcl]
lappend auto_path [file join $root nitile]
package require nitile

set taps {psubdiff psubdiffcont}

if {[llength $argv] != 3} {
    layout::fail ring "usage: ring.tcl CELL.mag FLAT.mag FLAT.ext"
}
lassign $argv mag_path flat_path ext_path
set cell [file rootname [file tail $mag_path]]
if {[catch {
    set leaves [nitile::spec::read_leaves [file join $root leaves leaves.tcl]]
    set layout [layout::read_mag $mag_path]
    set flat [layout::read_mag $flat_path]
    set devices [layout::read_ext $ext_path]
} message]} {
    layout::fail ring $message
}
if {[llength [dict get $flat uses]]} {
    layout::fail ring "$cell: $flat_path is not flat"
}

# The array's leaves are every use of a leaf that is not a tap. Their own
# tap bars are not part of the ring and block nothing.
set array_boxes {}
foreach use [dict get $layout uses] {
    set name [dict get $use cell]
    if {[dict exists $leaves $name] && [dict get $leaves $name kind] ne "tap"} {
        lappend array_boxes [layout::leaf_box $use [dict get $leaves $name]]
    }
}
set rects [dict get $flat rects]
set tap_boxes {}
foreach layer $taps {
    if {[dict exists $rects $layer]} {
        lappend tap_boxes {*}[dict get $rects $layer]
    }
}
set device_boxes {}
foreach device $devices {
    set x [dict get $device x]
    set y [dict get $device y]
    lappend device_boxes [list $x $y [expr {$x + 1}] [expr {$y + 1}]]
}
if {[llength $array_boxes] == 0} {
    layout::fail ring "$cell: no leaf of an array in $mag_path"
}
if {[llength $tap_boxes] == 0} {
    layout::fail ring "$cell: no tap shapes in $flat_path"
}
if {[llength $device_boxes] == 0} {
    layout::fail ring "$cell: no devices in $ext_path"
}

# compressed grid, with a free border one cell wide
set xs {}
set ys {}
foreach box [concat $tap_boxes $array_boxes $device_boxes] {
    lassign $box x0 y0 x1 y1
    lappend xs $x0 $x1
    lappend ys $y0 $y1
}
set xs [lsort -integer -unique $xs]
set ys [lsort -integer -unique $ys]
set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
set columns [expr {[llength $xs] - 1}]
set rows [expr {[llength $ys] - 1}]

proc cells {box xs ys} {
    lassign $box x0 y0 x1 y1
    return [list [lsearch -sorted -integer $xs $x0] [lsearch -sorted -integer $ys $y0] \
        [lsearch -sorted -integer $xs $x1] [lsearch -sorted -integer $ys $y1]]
}

foreach box $array_boxes {
    lassign [cells $box $xs $ys] i0 j0 i1 j1
    for {set i $i0} {$i < $i1} {incr i} {
        for {set j $j0} {$j < $j1} {incr j} {
            set target($i,$j) "the array"
        }
    }
}
foreach box $device_boxes {
    lassign [cells $box $xs $ys] i0 j0
    set target($i0,$j0) "the device at [layout::um_text [lindex $box 0]] [layout::um_text [lindex $box 1]] um"
}
foreach box $tap_boxes {
    lassign [cells $box $xs $ys] i0 j0 i1 j1
    for {set i $i0} {$i < $i1} {incr i} {
        for {set j $j0} {$j < $j1} {incr j} {
            if {![info exists target($i,$j)]} {
                set blocked($i,$j) 1
            }
        }
    }
}

# The flood steps diagonally too, so two tap pieces that touch only at a
# corner count as a gap.
set reached(0,0) 1
set queue [list 0 0]
set head 0
set open ""
while {$head < [llength $queue] && $open eq ""} {
    set i [lindex $queue $head]
    set j [lindex $queue [expr {$head + 1}]]
    incr head 2
    foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
            continue
        }
        if {[info exists blocked($ni,$nj)] || [info exists reached($ni,$nj)]} {
            continue
        }
        if {[info exists target($ni,$nj)]} {
            set open [format "%s, through %s %s um" $target($ni,$nj) \
                [layout::um_text [lindex $xs $i]] [layout::um_text [lindex $ys $j]]]
            break
        }
        set reached($ni,$nj) 1
        lappend queue $ni $nj
    }
}
if {$open ne ""} {
    layout::fail ring "$cell: ring open, the outside reaches $open"
}
puts "ring: pass: $cell: ring closed around [llength $array_boxes] leaves and [llength $device_boxes] devices ([llength $tap_boxes] tap shapes, $columns by $rows grid)"
