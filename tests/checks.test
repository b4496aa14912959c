# Layout checks run on small hand-made .ext and .mag files
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases checks]

proc case {args} {
    return [file join $::cases {*}$args]
}

# Runs checks/NAME.tcl in its own tclsh and gives "exit STATUS: OUTPUT".
proc check {name args} {
    set script [file join $::root checks $name.tcl]
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return "no exit status: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return "exit $status: $output"
    }
    return "exit 0: $output"
}

proc centroid {spec ext} {
    return [check centroid [case centroid $spec] [case centroid $ext]]
}

proc edges {mag ext} {
    return [check edges [case edges grid.tcl] [case edges $mag] [case edges $ext]]
}

proc ring {mag} {
    return [check ring [case ring $mag]]
}

# centroid

test centroid-pair-passes {A and B of pattern A B B A share one centroid} -body {
    centroid pair.tcl pair.ext
} -match glob -result {exit 0: centroid: pass: pair: *units A 2, B 2*}

test centroid-pair-a-moved {one unit of A moved by one 5 nm grid step} -body {
    centroid pair.tcl pair_a_moved.ext
} -result {exit 1: centroid: FAIL: pair: centroids differ: A at 8.4125 1.4500 um and B at 8.4100 1.4500 um}

test centroid-pair-b-moved {one unit of B moved by one 5 nm grid step} -body {
    centroid pair.tcl pair_b_moved.ext
} -result {exit 1: centroid: FAIL: pair: centroids differ: A at 8.4100 1.4500 um and B at 8.4125 1.4500 um}

test centroid-quad-passes {four letters on one centroid} -body {
    centroid quad.tcl quad.ext
} -match glob -result {exit 0: centroid: pass: quad: *units A 2, B 2, C 2, D 2*}

test centroid-quad-c-d-swapped {a C and a D unit trade places, so C and D move apart} -body {
    centroid quad.tcl quad_c_d_swapped.ext
} -match glob -result {exit 1: centroid: FAIL: quad: centroids differ: A at * um and C at * um; A at * um and D at * um}

test centroid-unit-misrouted {a B unit with its drain on drain_p matches no spec device} -body {
    centroid pair.tcl pair_unit_misrouted.ext
} -result {exit 1: centroid: FAIL: pair: the device at 7060 1450 nm has nets gate_n {drain_p tail} VSS, which no spec device has}

test centroid-dummy-drain-on-signal {a dummy with one terminal off VSS} -body {
    centroid pair.tcl pair_dummy_drain_on_signal.ext
} -result {exit 1: centroid: FAIL: pair: the device at 15160 1450 nm has nets VSS {VSS drain_p} VSS, which no spec device has}

test centroid-letter-missing {every B unit tied off as a dummy} -body {
    centroid pair.tcl pair_b_tied_off.ext
} -result {exit 1: centroid: FAIL: pair: no device of B (M2) in the layout}

test centroid-no-devices {an .ext without device lines} -body {
    centroid pair.tcl pair_no_devices.ext
} -match glob -result {exit 1: centroid: FAIL: pair: no devices in */pair_no_devices.ext}

test centroid-ext-missing {} -body {
    centroid pair.tcl pair_missing.ext
} -match glob -result {exit 1: centroid: FAIL: cannot read */pair_missing.ext}

test centroid-ext-unparsed-line {an old-style fet line} -body {
    centroid pair.tcl pair_unparsed_line.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_unparsed_line.ext:16: unparsed line: fet nfet *}

test centroid-ext-short-device {a device line cut after its gate} -body {
    centroid pair.tcl pair_short_device.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_short_device.ext:15: unparsed device: *}

test centroid-ext-bad-coordinate {} -body {
    centroid pair.tcl pair_bad_coordinate.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_bad_coordinate.ext:15: 1412.5 is not an integer}

test centroid-spec-missing {} -body {
    centroid missing.tcl pair.ext
} -match glob -result {exit 1: centroid: FAIL: cannot read */missing.tcl}

test centroid-matched-unknown-letter {a matched set naming C, which has no device} -body {
    centroid pair_matched_unknown_letter.tcl pair.ext
} -match glob -result {exit 1: centroid: FAIL: pair_matched_unknown_letter: *C*}

test centroid-argument-count {} -body {
    check centroid [case centroid pair.tcl]
} -result {exit 1: centroid: FAIL: usage: centroid.tcl SPEC FLAT.ext}

# edges

test edges-grid-passes {4 by 4 leaves with a ring of 12 dummies} -body {
    edges grid.mag grid_flat.ext
} -match glob -result {exit 0: edges: pass: grid: 12 dummies around 4 by 4 leaves*}

test edges-dummy-gate-on-signal {} -body {
    edges grid.mag grid_dummy_gate_on_signal_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r0_c2 at row 0, column 2 is on the edge and has a device on VSS gate_p, not a dummy on VSS}

test edges-edge-leaf-removed {} -body {
    edges grid_edge_leaf_removed.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: no leaf at row 0, column 2}

test edges-edge-leaf-mirrored {u_r0_c1 mirrored in place} -body {
    edges grid_edge_leaf_mirrored.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r0_c1 has transform -1 0 0 1 and u_r0_c0 has 1 0 0 1}

test edges-inner-leaf-mirrored {u_r2_c1 mirrored in place} -body {
    edges grid_inner_leaf_mirrored.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r2_c1 has transform -1 0 0 1 and u_r0_c0 has 1 0 0 1}

test edges-edge-leaf-empty {no device inside u_r3_c1} -body {
    edges grid.mag grid_edge_leaf_empty_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r3_c1 at row 3, column 1 holds no device}

test edges-mag-missing {} -body {
    edges grid_missing.mag grid_flat.ext
} -match glob -result {exit 1: edges: FAIL: cannot read */grid_missing.mag}

test edges-mag-unparsed-line {} -body {
    edges grid_unparsed_line.mag grid_flat.ext
} -match glob -result {exit 1: edges: FAIL: */grid_unparsed_line.mag:7: unparsed line: paint metal1 *}

test edges-mag-use-without-box {} -body {
    edges grid_use_without_box.mag grid_flat.ext
} -match glob -result {exit 1: edges: FAIL: */grid_use_without_box.mag: use u_r1_c3 has no transform or box}

test edges-ext-missing {} -body {
    edges grid.mag grid_missing_flat.ext
} -match glob -result {exit 1: edges: FAIL: cannot read */grid_missing_flat.ext}

test edges-ext-bad-coordinate {} -body {
    edges grid.mag grid_bad_coordinate_flat.ext
} -match glob -result {exit 1: edges: FAIL: */grid_bad_coordinate_flat.ext:14: 872.5 is not an integer}

test edges-spec-no-bottom-count {} -body {
    check edges [case edges grid_no_bottom_count.tcl] [case edges grid.mag] [case edges grid_flat.ext]
} -match glob -result {exit 1: edges: FAIL: grid_no_bottom_count: *bottom*}

test edges-argument-count {} -body {
    check edges [case edges grid.tcl] [case edges grid.mag]
} -result {exit 1: edges: FAIL: usage: edges.tcl SPEC CELL.mag FLAT.ext}

# ring

test ring-closed-passes {psubdiff sides joined by psubdiffcont} -body {
    ring closed.mag
} -match glob -result {exit 0: ring: pass: closed: ring closed around 1 transistors*}

test ring-open-edge {upper right piece removed} -body {
    ring open_edge.mag
} -result {exit 1: ring: FAIL: open_edge: ring open, the outside reaches the transistor at 1.425 1.000 um}

test ring-corner-touch {bottom and right sides meet only at a point} -body {
    ring corner_touch.mag
} -result {exit 1: ring: FAIL: corner_touch: ring open, the outside reaches the transistor at 1.425 1.000 um}

test ring-device-outside {a second nmos to the right of a closed ring} -body {
    ring device_outside.mag
} -result {exit 1: ring: FAIL: device_outside: ring open, the outside reaches the transistor at 3.525 1.000 um}

test ring-no-taps {} -body {
    ring no_taps.mag
} -match glob -result {exit 1: ring: FAIL: no_taps: no tap shapes in */no_taps.mag}

test ring-no-transistors {} -body {
    ring no_transistors.mag
} -match glob -result {exit 1: ring: FAIL: no_transistors: no transistors in */no_transistors.mag}

test ring-not-flat {} -body {
    ring not_flat.mag
} -match glob -result {exit 1: ring: FAIL: *: */not_flat.mag is not flat}

# Only the _flat that extract.tcl appends may be dropped from the name.
test ring-cell-name {not_flat.mag is cell not_flat} -body {
    ring not_flat.mag
} -match glob -result {exit 1: ring: FAIL: not_flat: *}

test ring-file-missing {} -body {
    ring missing.mag
} -match glob -result {exit 1: ring: FAIL: cannot read */missing.mag}

test ring-unparsed-line {} -body {
    ring unparsed_line.mag
} -match glob -result {exit 1: ring: FAIL: */unparsed_line.mag:8: unparsed line: paint ndiff *}

test ring-short-rect {a rect with three numbers} -body {
    ring short_rect.mag
} -match glob -result {exit 1: ring: FAIL: */short_rect.mag:15: unparsed line: rect 0 34 34}

test ring-argument-count {} -body {
    check ring
} -result {exit 1: ring: FAIL: usage: ring.tcl FLAT.mag}

# end to end

# Builds and extracts gm_pair and lo_quad with Magic in a scratch copy of the
# repository. It is skipped where magic or PDK_ROOT is missing.
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists ::env(PDK_ROOT)]
    && [file isdirectory $::env(PDK_ROOT)]}]

proc make_in {directory args} {
    if {[catch {exec make -C $directory {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            set status "none"
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

test checks-cut-tap-ring {make check passes, then the cut_tap_ring fault opens the ring} -constraints magic -setup {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $root $part] $work
    }
} -body {
    lassign [make_in $work check] status output
    if {$status ne "0"} {
        return "make check: exit $status\n$output"
    }
    exec patch -d $work -p1 -s -i [file join $root tests cases faults cut_tap_ring.patch]
    lassign [make_in $work] status output
    if {$status ne "0"} {
        return "make with the fault: exit $status\n$output"
    }
    lassign [make_in $work check-ring] status output
    if {$status eq "0" || ![string match "*ring open*" $output]} {
        return "make check-ring with the fault: exit $status\n$output"
    }
    return "ring open"
} -cleanup {
    file delete -force $work
} -result {ring open}

cleanupTests
