# Junction areas of the MOS leaves: the declared figures against the drawing
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root nitile]
package require nitile

set leaves [nitile::spec::read_leaves [file join $root leaves leaves.tcl]]

# The committed leaf table with nfet_rf's junctions written otherwise, read
# from a scratch file
proc leaves_with {junctions} {
    global root
    set channel [open [file join $root leaves leaves.tcl]]
    set text [read $channel]
    close $channel
    set old "junctions {D {0.42 3.28} S {0.87 6.58}}"
    set at [string first $old $text]
    if {$at < 0} {
        error "leaves.tcl no longer declares nfet_rf's junctions as $old"
    }
    set path [file join [exec mktemp -d] leaves.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $at [expr {$at + [string length $old] - 1}] \
        "junctions $junctions"]
    close $channel
    nitile::spec::read_leaves $path
}

# Rectangles of the named layers in a .mag file, in um
proc mag_rects {path layers} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.005
    set layer ""
    set rects {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
        }
    }
    return $rects
}

# Drain and source of one finger from the drawing. The diffusion spans the
# bounding box of its shapes, the gates cut it into three pieces, and the
# middle piece is the drain that two fingers share.
proc drawn_junctions {leaf diffusion gate} {
    global root
    set path [file join $root leaves $leaf.mag]
    set shapes [mag_rects $path [list $diffusion ${diffusion}c]]
    set gates [lsort -real -index 0 [mag_rects $path [list $gate]]]
    if {[llength $shapes] == 0 || [llength $gates] != 2} {
        error "$path: [llength $shapes] diffusion shapes and [llength $gates] gates"
    }
    set x0 [tcl::mathfunc::min {*}[lmap rect $shapes {lindex $rect 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap rect $shapes {lindex $rect 2}]]
    set y0 [tcl::mathfunc::min {*}[lmap rect $shapes {lindex $rect 1}]]
    set y1 [tcl::mathfunc::max {*}[lmap rect $shapes {lindex $rect 3}]]
    set height [expr {$y1 - $y0}]
    lassign [lindex $gates 0] left_gate_x0 - left_gate_x1
    lassign [lindex $gates 1] right_gate_x0 - right_gate_x1
    set source [expr {$left_gate_x0 - $x0}]
    set drain [expr {$right_gate_x0 - $left_gate_x1}]
    if {abs(($x1 - $right_gate_x1) - $source) > 1e-9} {
        error "$path: the two sources differ in width"
    }
    return [list \
        D [list [expr {$drain * $height / 2}] [expr {($drain + $height)}]] \
        S [list [expr {$source * $height}] [expr {2 * ($source + $height)}]]]
}

proc same {pairs declared} {
    foreach terminal {D S} {
        foreach drawn [dict get $pairs $terminal] value [dict get $declared $terminal] {
            if {abs($drawn - $value) > 1e-9} {
                return "$terminal: drawn $drawn, declared $value"
            }
        }
    }
    return same
}

# By hand from leaves/draw.tcl: ndiff 0.77 to 1.93 by 0.85 to 3.85 um, gates
# at 1.06 to 1.21 and 1.49 to 1.64. The drain is 0.28 x 3.00 um, half of it
# a finger: 0.42 um2 and (2 x 0.28 + 2 x 3.00) / 2 = 3.28 um. Each source is
# 0.29 x 3.00 um: 0.87 um2 and 6.58 um.
test junctions-hand {nfet_rf declares the hand figures} -body {
    dict get $leaves nfet_rf junctions
} -result {D {0.42 3.28} S {0.87 6.58}}

test junctions-nfet-drawn {nfet_rf's drawing gives its declared figures} -body {
    same [drawn_junctions nfet_rf ndiff nmos] [dict get $leaves nfet_rf junctions]
} -result same

test junctions-pfet-drawn {pfet's drawing gives its declared figures} -body {
    same [drawn_junctions pfet pdiff pmos] [dict get $leaves pfet junctions]
} -result same

test junctions-netlist {every finger of gm_pair carries the leaf's junctions} -body {
    set spec [nitile::spec::evaluate [file join $root specs gm_pair.tcl]]
    set text [nitile::netlist::subcircuit gm_pair $spec $leaves specs/gm_pair.tcl]
    list [regexp -all -line {^XM[12]_\d+ .* AD=0.42 AS=0.87 PD=3.28 PS=6.58$} $text] \
        [regexp -all -line {^XM} $text]
} -result {48 48}

test junctions-source-missing {a leaf with a drain and no source junction} -body {
    leaves_with {{D {0.42 3.28}}}
} -returnCodes error -match glob -result {*: nfet_rf has junctions for other terminals than D and S}

test junctions-gate {a leaf with a junction on its gate} -body {
    leaves_with {{D {0.42 3.28} S {0.87 6.58} G {0.1 1}}}
} -returnCodes error -match glob -result {*: nfet_rf has junctions for other terminals than D and S}

test junctions-garbled {a perimeter written with a comma} -body {
    leaves_with {{D {0.42 3.28} S {0.87 6,58}}}
} -returnCodes error -match glob -result {*: nfet_rf has junction S {0.87 6,58}, which is no positive area and perimeter}

test junctions-negative {a negative source area} -body {
    leaves_with {{D {0.42 3.28} S {-0.87 6.58}}}
} -returnCodes error -match glob -result {*: nfet_rf has junction S {-0.87 6.58}, which is no positive area and perimeter}

cleanupTests
