# usage: tclsh checks/edges.tcl SPEC CELL.mag FLAT.ext
# Every position of the outer rows and columns must hold a dummy, a leaf
# whose transistors have every terminal on the dummy net, and every leaf
# of the array must have one transform.
set here [file dirname [file normalize [info script]]]
source [file join $here layout.tcl]
lappend auto_path [file join [file dirname $here] nitile]
package require nitile

if {[llength $argv] != 3} {
    layout::fail edges "usage: edges.tcl SPEC CELL.mag FLAT.ext"
}
lassign $argv spec_path mag_path ext_path
set cell [file rootname [file tail $spec_path]]
if {[catch {
    set spec [nitile::spec::evaluate $spec_path]
    set unit [dict get $spec unit]
    set dummies [dict get $spec dummies]
    set dummy [dict get $dummies net]
    foreach side {left right top bottom} {
        if {![dict exists $dummies $side]} {
            error "$cell: the spec gives no $side dummy count"
        }
        set count($side) [dict get $dummies $side]
    }
    set layout [layout::read_mag $mag_path]
    set devices [layout::read_ext $ext_path]
} message]} {
    layout::fail edges $message
}

set leaves {}
foreach use [dict get $layout uses] {
    if {[dict get $use cell] eq $unit} {
        lappend leaves $use
    }
}
if {[llength $leaves] == 0} {
    layout::fail edges "$cell: no $unit leaf in $mag_path"
}
if {[llength $devices] == 0} {
    layout::fail edges "$cell: no devices in $ext_path"
}

# one transform
set first [lindex $leaves 0]
lassign [dict get $first transform] a b - d e
foreach use $leaves {
    lassign [dict get $use transform] a2 b2 - d2 e2
    if {[list $a2 $b2 $d2 $e2] ne [list $a $b $d $e]} {
        layout::fail edges "$cell: [dict get $use name] has transform $a2 $b2 $d2 $e2 and [dict get $first name] has $a $b $d $e"
    }
}

# the grid of leaf positions, columns from the left and rows from the top
set xs {}
set ys {}
set at {}
foreach use $leaves {
    lassign [layout::use_box $use] x0 y0
    lappend xs $x0
    lappend ys $y0
    if {[dict exists $at $x0,$y0]} {
        layout::fail edges "$cell: [dict get $use name] lies on [dict get $at $x0,$y0]"
    }
    dict set at $x0,$y0 $use
}
set xs [lsort -integer -unique $xs]
set ys [lsort -integer -decreasing -unique $ys]
set columns [llength $xs]
set rows [llength $ys]
if {$count(left) + $count(right) >= $columns || $count(top) + $count(bottom) >= $rows} {
    layout::fail edges "$cell: $columns by $rows leaves leave no room inside the dummies"
}

set checked 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set key [lindex $xs $column],[lindex $ys $row]
        if {![dict exists $at $key]} {
            layout::fail edges "$cell: no leaf at row $row, column $column"
        }
        set edge [expr {$row < $count(top) || $row >= $rows - $count(bottom)
            || $column < $count(left) || $column >= $columns - $count(right)}]
        if {!$edge} {
            continue
        }
        set use [dict get $at $key]
        lassign [layout::use_box $use] x0 y0 x1 y1
        set inside 0
        foreach device $devices {
            set x [dict get $device x]
            set y [dict get $device y]
            if {$x < $x0 || $x >= $x1 || $y < $y0 || $y >= $y1} {
                continue
            }
            incr inside
            set nets [lsort -unique [concat [dict get $device gate] \
                [dict get $device terminals] [dict get $device body]]]
            if {$nets ne [list $dummy]} {
                layout::fail edges "$cell: [dict get $use name] at row $row, column $column is on the edge and has a device on $nets, not a dummy on $dummy"
            }
        }
        if {$inside == 0} {
            layout::fail edges "$cell: [dict get $use name] at row $row, column $column holds no device"
        }
        incr checked
    }
}
puts "edges: pass: $cell: $checked dummies around $columns by $rows leaves, one transform ($a $b $d $e)"
