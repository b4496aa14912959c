# cap_mim_unit and match_cap
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join $root checks layout.tcl]
lappend auto_path [file join $root nitile]
package require nitile

set leaves [nitile::spec::read_leaves [file join $root leaves leaves.tcl]]
set leaf [dict get $leaves cap_mim_unit]
set spec [nitile::spec::evaluate [file join $root specs match_cap.tcl]]

# Gives {STATUS OUTPUT} of a command run in a folder; a command that cannot
# be started has the status "none"
proc run_in {directory args} {
    set here [pwd]
    cd $directory
    set failed [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {!$failed} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind - status
    if {$kind ne "CHILDSTATUS"} {
        set status none
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc scratch_copy {} {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $::root $part] $work
    }
    return $work
}

# Builds and extracts match_cap in a scratch copy, with a patch of
# tests/cases/checks/built applied first, and gives "exit STATUS: OUTPUT"
# of each named check
proc built {patch args} {
    set cell match_cap
    set work [scratch_copy]
    try {
        if {$patch ne ""} {
            exec patch -d $work -p1 -s -i [file join $::cases checks built $patch.patch]
        }
        lassign [run_in $work make PDK_ROOT=$::pdk_root build/check/$cell/extracted] status output
        if {$status ne "0"} {
            return "make: exit $status\n$output"
        }
        set folder [file join build check $cell]
        set results {}
        foreach check $args {
            if {$check ni {centroid edges}} {
                error "no check $check"
            }
            lassign [run_in $work [info nameofexecutable] checks/$check.tcl specs/$cell.tcl \
                $folder/$cell.mag $folder/${cell}_flat.ext] status output
            lappend results "exit $status: $output"
        }
        return [join $results \n]
    } finally {
        file delete -force $work
    }
}

# leaf

test mim-leaf-capm-declared {the capm drawn in the leaf is the box that leaves.tcl declares} -body {
    set layout [layout::read_mag [file join $root leaves cap_mim_unit.mag]]
    set xs {}
    set ys {}
    foreach layer {mimcap mimcapcontact} {
        foreach rect [dict get $layout rects $layer] {
            lassign $rect x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    set drawn [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
    set corner [lindex [dict get $leaf corners] 0]
    list [expr {$drawn eq [lmap value [lrange $corner 0 3] {layout::from_um $value}]}] \
        [lrange $corner 4 5] [llength [dict get $leaf corners]]
} -result {1 {CT CB} 1}

# The least gap in nm from each strap column, 0.4 um wide on every declared
# centre of this leaf and of its neighbours, to the capm and to any other
# shape on the met3 plane. capm.11 asks 1.34 um, met3 next to a wide plate
# 0.4 um.
test mim-leaf-strap-column {straps on the declared columns keep clear of the capm and the plates} -body {
    set layout [layout::read_mag [file join $root leaves cap_mim_unit.mag]]
    set width [layout::from_um [dict get $leaf width]]
    set least [dict create capm "" metal3 ""]
    foreach layer {mimcap mimcapcontact metal3 via2 via3} {
        set kind [expr {$layer in {mimcap mimcapcontact} ? "capm" : "metal3"}]
        foreach rect [dict get $layout rects $layer] {
            lassign $rect x0 - x1
            foreach centre [dict get $leaf straps] {
                foreach shift [list [expr {-$width}] 0 $width] {
                    set x [expr {[layout::from_um $centre] + $shift}]
                    set gap [expr {max($x0 - ($x + 200), ($x - 200) - $x1)}]
                    if {[dict get $least $kind] eq "" || $gap < [dict get $least $kind]} {
                        dict set least $kind $gap
                    }
                }
            }
        }
    }
    set least
} -result {capm 1340 metal3 1200}

# router and netlist

# Each strap is two met3 rects on one centre, 0.4 um wide through the
# array and 1.6 um wide under the buses.
test mim-route-straps-on-columns {every strap of match_cap runs on an inner leaf edge} -body {
    set placement [nitile::place::plan $spec $leaves]
    set routing [nitile::route::plan $spec $leaves $placement]
    lassign [dict get $placement array] ax0
    set width [dict get $placement width]
    set edges {}
    foreach shape [dict get $routing shapes] {
        lassign $shape layer x0 - x1
        if {$layer eq "m3"} {
            set x [expr {($x0 + $x1) / 2 - $ax0}]
            lappend edges [expr {$x / $width}] [expr {$x % $width}]
        }
    }
    set edges
} -result {1 0 1 0 2 0 2 0 3 0 3 0 4 0 4 0 6 0 6 0 7 0 7 0 8 0 8 0 9 0 9 0}

test mim-route-no-strap-column {a MIM leaf that offers no strap column cannot be routed} -body {
    set closed [dict replace $leaves cap_mim_unit [dict replace $leaf straps {}]]
    set placement [nitile::place::plan $spec $closed]
    list [catch {nitile::route::plan $spec $closed $placement} message] $message
} -result {1 {no place for met3 strap 1 of bp}}

test mim-route-straps-garbled {a strap column that is no number stops the router} -body {
    set garbled [dict replace $leaves cap_mim_unit [dict replace $leaf straps {edge}]]
    set placement [nitile::place::plan $spec $garbled]
    catch {nitile::route::plan $spec $garbled $placement}
} -result 1

test mim-netlist {one line per unit, top plate first, with the kit's w and l} -body {
    set lines [split [nitile::netlist::subcircuit match_cap $spec $leaves specs/match_cap.tcl] \n]
    join [lrange $lines 1 end] \n
} -result {.subckt match_cap bp ap bn an VSS
XCP_1 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP_2 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP_3 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP_4 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_1 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_2 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_3 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_4 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends match_cap
}

# built cases; without make, magic, klayout or the PDK they fail

test mim-built-passes {match_cap as built passes the centroid and edge checks} -body {
    built "" centroid edges
} -result {exit 0: centroid: pass: match_cap: units A 4, B 4; {A B} at 60.900 19.950 um
exit 0: edges: pass: match_cap: 22 dummies around 10 by 3 leaves on a 13.080 by 15.100 um grid, one transform (1 0 0 1)}

test mim-built-unit-rerouted {one CP unit routed as CN} -body {
    built mim_unit_rerouted centroid
} -result {exit 1: centroid: FAIL: match_cap: A (CP) has 3 units, and the spec gives 4}

test mim-built-capm-wider {one capm 5 nm wider, drawn in the top cell} -body {
    built mim_capm_wider centroid
} -result {exit 1: centroid: FAIL: match_cap: u_r1_c1 device 1 is sky130_fd_pr__cap_mim_m3_1 W 10.005 L 10.000 um, and cap_mim_unit declares sky130_fd_pr__cap_mim_m3_1 W 10.000 L 10.000 um}

test mim-built-capm-taller {one capm 5 nm taller, drawn in the top cell} -body {
    built mim_capm_taller centroid
} -result {exit 1: centroid: FAIL: match_cap: u_r1_c1 device 1 is sky130_fd_pr__cap_mim_m3_1 W 10.000 L 10.005 um, and cap_mim_unit declares sky130_fd_pr__cap_mim_m3_1 W 10.000 L 10.000 um}

test mim-built-plates-exchanged {one CP unit with CT on ap and CB on bp} -body {
    built mim_plates_exchanged centroid
} -result {exit 1: centroid: FAIL: match_cap: u_r1_c1 device 1 has CT and CB exchanged against A (CP): CT on ap, CB on bp}

test mim-built-unit-moved {one CP unit moved by one grid step} -body {
    built mim_unit_moved edges centroid
} -result {exit 1: edges: FAIL: match_cap: u_r1_c1 is off the grid by 0.005 um in x and 0.000 um in y, at 13.585 15.100 um
exit 1: centroid: FAIL: match_cap: centroids differ: A at 60.9012 19.9500 um and B at 60.9000 19.9500 um}

test mim-built-dummy-routed {a top dummy routed as a CP unit} -body {
    built mim_dummy_routed edges
} -result {exit 1: edges: FAIL: match_cap: u_r0_c3 at row 0, column 3 is on the edge and has a device on ap bp, not a dummy on VSS}

# signoff

test mim-signoff {match_cap passes signoff drc, lvs, pex and lef} -setup {
    set work [scratch_copy]
    file copy [file join $cases mim match_cap.toml] $work
} -body {
    foreach tool {make magic signoff} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }
    lassign [run_in $work make PDK_ROOT=$pdk_root build/gds/match_cap.gds] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }
    lassign [run_in $work signoff run match_cap.toml --only drc,lvs,pex,lef -j 2] status output
    set checks {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(\S+)} $line -> verdict check]} {
            lappend checks $check $verdict
        }
    }
    set checks [lsort -stride 2 $checks]
    if {$status ne "0" || $checks ne {drc PASS lef PASS lvs PASS pex PASS}} {
        return "signoff: exit $status\n$output"
    }
    set checks
} -cleanup {
    file delete -force $work
} -result {drc PASS lef PASS lvs PASS pex PASS}

cleanupTests
