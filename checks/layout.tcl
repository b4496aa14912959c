# Readers for Magic's .mag and .ext files, shared by the layout checks.
# Every length they return is in nm, so the checks compare integers.

namespace eval layout {}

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
        if {![string is integer -strict $value]} {
            error "$where: $value is not an integer"
        }
    }
    return $values
}

# A .mag file: its rectangles by layer, its cell uses and its labels.
# Without a magscale line the file is in lambda (10 nm on sky130A).
proc layout::read_mag {path} {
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
                lassign [integers [lrange $words 1 2] $where] numerator denominator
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
                set box {}
                foreach value [integers [lrange $words 1 4] $where] {
                    lappend box [expr {round($value * $nm)}]
                }
                dict lappend rects $layer $box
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
                dict set use transform [list $a $b [expr {round($c * $nm)}] \
                    $d $e [expr {round($f * $nm)}]]
            }
            box {
                if {![llength $use] || [llength $words] != 5} {
                    error "$where: unparsed line: $line"
                }
                set box {}
                foreach value [integers [lrange $words 1 4] $where] {
                    lappend box [expr {round($value * $nm)}]
                }
                dict set use box $box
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

# The bounding box of a use in its parent's coordinates.
proc layout::use_box {use} {
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use box] x0 y0 x1 y1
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

# The devices of a flat .ext file. Each is a dict of model, x and y (the
# lower left corner Magic gives for the gate), gate, terminals (a sorted
# list of the source and drain nets) and body.
proc layout::read_ext {path} {
    set known {timestamp version tech style resistclasses parameters node attr
        equiv cap merge substrate port killnode subcap}
    set scale ""
    set devices {}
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
            set values [integers [lrange $line 1 3] $where]
            if {[llength $values] != 3} {
                error "$where: unparsed line: $line"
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
        if {[lindex $line 1] ne "msubckt"} {
            error "$where: unparsed device: $line"
        }
        set model [lindex $line 2]
        lassign [integers [lrange $line 3 6] $where] x0 y0
        set index 7
        while {[string match *=* [lindex $line $index]]} {
            incr index
        }
        set rest [lrange $line $index end]
        if {[llength $rest] < 7 || ([llength $rest] - 1) % 3} {
            error "$where: unparsed device: $line"
        }
        set body [lindex $rest 0]
        set gate [lindex $rest 1]
        set terminals {}
        foreach {name length attributes} [lrange $rest 4 end] {
            lappend terminals $name
        }
        lappend devices [dict create model $model \
            x [expr {$x0 * $scale / 100000}] y [expr {$y0 * $scale / 100000}] \
            gate $gate terminals [lsort $terminals] body $body]
    }
    if {$scale eq ""} {
        error "$path has no scale line"
    }
    return $devices
}

proc layout::fail {check message} {
    puts "$check: FAIL: $message"
    exit 1
}
