# usage: tclsh checks/edges.tcl SPEC CELL.mag FLAT.ext
# Every leaf must sit on the grid that the leaf pitch and the array origin
# give, with one transform, and every position of the outer rows and
# columns must hold a dummy, a leaf whose transistors have every terminal
# on the dummy net.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here layout.tcl]
lappend auto_path [file join $root nitile]
package require nitile

if {[llength $argv] != 3} {
    layout::fail edges "usage: edges.tcl SPEC CELL.mag FLAT.ext"
}
lassign $argv spec_path mag_path ext_path
set cell [file rootname [file tail $spec_path]]
if {[catch {
    lassign [layout::read_spec $spec_path $root] spec leaves
    set unit [dict get $spec unit]
    set leaf [dict get $leaves $unit]
    set dummies [dict get $spec dummies]
    set dummy [dict get $dummies net]
    foreach side {left right top bottom} {
        set count($side) [dict get $dummies $side]
    }
    set pattern [nitile::spec::pattern $spec]
    set layout [layout::read_mag $mag_path]
    set devices [layout::read_ext $ext_path]
} message]} {
    layout::fail edges $message
}
set columns [expr {[llength [lindex $pattern 0]] + $count(left) + $count(right)}]
set rows [expr {[llength $pattern] + $count(top) + $count(bottom)}]
set pitch_x [layout::from_um [dict get $leaf width]]
set pitch_y [layout::from_um [dict get $leaf height]]

set leaves_used [layout::leaf_uses $layout $unit $leaf]
if {[llength $leaves_used] == 0} {
    layout::fail edges "$cell: no $unit leaf in $mag_path"
}
if {[llength $devices] == 0} {
    layout::fail edges "$cell: no devices in $ext_path"
}

# one transform
set first [lindex $leaves_used 0]
lassign [dict get $first transform] a b - d e
foreach use $leaves_used {
    lassign [dict get $use transform] a2 b2 - d2 e2
    if {[list $a2 $b2 $d2 $e2] ne [list $a $b $d $e]} {
        layout::fail edges "$cell: [dict get $use name] has transform $a2 $b2 $d2 $e2 and [dict get $first name] has $a $b $d $e"
    }
}

# The grid's phase is the one most leaves share, so the leaf that moved is
# the one named, and its origin is the lowest corner on that phase.
foreach axis {x y} pitch [list $pitch_x $pitch_y] index {0 1} {
    set votes {}
    foreach use $leaves_used {
        dict incr votes [expr {[lindex [dict get $use placed] $index] % $pitch}]
    }
    set phase ""
    foreach residue [lsort -integer [dict keys $votes]] {
        if {$phase eq "" || [dict get $votes $residue] > [dict get $votes $phase]} {
            set phase $residue
        }
    }
    set origin($axis) ""
    foreach use $leaves_used {
        set value [lindex [dict get $use placed] $index]
        if {$value % $pitch == $phase && ($origin($axis) eq "" || $value < $origin($axis))} {
            set origin($axis) $value
        }
    }
}

set at {}
foreach use $leaves_used {
    lassign [dict get $use placed] x0 y0
    set name [dict get $use name]
    set dx [expr {$x0 - $origin(x)}]
    set dy [expr {$y0 - $origin(y)}]
    if {$dx % $pitch_x || $dy % $pitch_y} {
        layout::fail edges "$cell: $name is off the grid by [layout::um_text [expr {$dx % $pitch_x}]] um in x and [layout::um_text [expr {$dy % $pitch_y}]] um in y, at [layout::um_text $x0] [layout::um_text $y0] um"
    }
    set column [expr {$dx / $pitch_x}]
    set row [expr {$rows - 1 - $dy / $pitch_y}]
    if {$column >= $columns || $row < 0} {
        layout::fail edges "$cell: $name at [layout::um_text $x0] [layout::um_text $y0] um lies outside the $columns by $rows array, in row $row, column $column"
    }
    if {[dict exists $at $row,$column]} {
        layout::fail edges "$cell: $name lies on [dict get $at $row,$column name]"
    }
    dict set at $row,$column $use
}
if {[llength $leaves_used] != $rows * $columns} {
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $at $row,$column]} {
                layout::fail edges "$cell: no leaf at row $row, column $column of the $columns by $rows array"
            }
        }
    }
}

# dummies on the outer rows and columns
set checked 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set edge [expr {$row < $count(top) || $row >= $rows - $count(bottom)
            || $column < $count(left) || $column >= $columns - $count(right)}]
        if {!$edge} {
            continue
        }
        set use [dict get $at $row,$column]
        lassign [dict get $use placed] x0 y0 x1 y1
        set inside 0
        foreach device $devices {
            set x [dict get $device x]
            set y [dict get $device y]
            if {$x < $x0 || $x >= $x1 || $y < $y0 || $y >= $y1} {
                continue
            }
            incr inside
            # a MIM's substrate node is no terminal of the leaf
            set nets [concat [dict get $device gate] [dict get $device terminals]]
            if {"B" in [dict get $leaf terminals]} {
                lappend nets [dict get $device body]
            }
            set nets [lsort -unique $nets]
            if {$nets ne [list $dummy]} {
                layout::fail edges "$cell: [dict get $use name] at row $row, column $column is on the edge and has a device on [join $nets { }], not a dummy on $dummy"
            }
        }
        if {$inside == 0} {
            layout::fail edges "$cell: [dict get $use name] at row $row, column $column holds no device"
        }
        incr checked
    }
}
puts "edges: pass: $cell: $checked dummies around $columns by $rows leaves on a [layout::um_text $pitch_x] by [layout::um_text $pitch_y] um grid, one transform ($a $b $d $e)"
