# usage: tclsh checks/ring.tcl FLAT.mag
# Puts the tap shapes on a grid compressed to their own edges and floods it
# from outside. The ring is open when the flood reaches a transistor.
set here [file dirname [file normalize [info script]]]
source [file join $here layout.tcl]

set taps {psubdiff psubdiffcont}
set transistors {nmos pmos nmoslvt pmoslvt pmoshvt pmosmvt nnmos mvnmos mvpmos mvnnmos}

if {[llength $argv] != 1} {
    layout::fail ring "usage: ring.tcl FLAT.mag"
}
set path [lindex $argv 0]
set cell [file rootname [file tail $path]]
if {[catch {layout::read_mag $path} layout]} {
    layout::fail ring $layout
}
if {[llength [dict get $layout uses]]} {
    layout::fail ring "$cell: $path is not flat"
}
set rects [dict get $layout rects]
set tap_boxes {}
set device_boxes {}
foreach layer $taps {
    if {[dict exists $rects $layer]} {
        lappend tap_boxes {*}[dict get $rects $layer]
    }
}
foreach layer $transistors {
    if {[dict exists $rects $layer]} {
        lappend device_boxes {*}[dict get $rects $layer]
    }
}
if {[llength $tap_boxes] == 0} {
    layout::fail ring "$cell: no tap shapes in $path"
}
if {[llength $device_boxes] == 0} {
    layout::fail ring "$cell: no transistors in $path"
}

# compressed grid, with a free border one cell wide
set xs {}
set ys {}
foreach box [concat $tap_boxes $device_boxes] {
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

foreach box $tap_boxes {
    lassign [cells $box $xs $ys] i0 j0 i1 j1
    for {set i $i0} {$i < $i1} {incr i} {
        for {set j $j0} {$j < $j1} {incr j} {
            set blocked($i,$j) 1
        }
    }
}

# The flood steps diagonally too, so two tap pieces that touch only at a
# corner count as a gap.
set reached(0,0) 1
set queue [list 0 0]
set head 0
while {$head < [llength $queue]} {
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
        set reached($ni,$nj) 1
        lappend queue $ni $nj
    }
}

set open 0
foreach box $device_boxes {
    lassign [cells $box $xs $ys] i0 j0 i1 j1
    for {set i $i0} {$i < $i1 && !$open} {incr i} {
        for {set j $j0} {$j < $j1} {incr j} {
            if {[info exists reached($i,$j)]} {
                set open 1
                set where [format "%.3f %.3f um" [expr {[lindex $box 0] / 1000.0}] [expr {[lindex $box 1] / 1000.0}]]
                break
            }
        }
    }
    if {$open} {
        break
    }
}
if {$open} {
    layout::fail ring "$cell: ring open, the outside reaches the transistor at $where"
}
puts "ring: pass: $cell: ring closed around [llength $device_boxes] transistors ([llength $tap_boxes] tap shapes, $columns by $rows grid)"
