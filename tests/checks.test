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

proc centroid {spec mag ext} {
    return [check centroid [case centroid $spec] [case centroid $mag] [case centroid $ext]]
}

proc edges {mag ext} {
    return [check edges [case edges grid.tcl] [case edges $mag] [case edges $ext]]
}

proc ring {flat {ext closed.ext} {mag array.mag}} {
    return [check ring [case ring $mag] [case ring $flat] [case ring $ext]]
}

# centroid

test centroid-pair-passes {A and B of pattern A B B A share one centroid} -body {
    centroid pair.tcl pair.mag pair.ext
} -result {exit 0: centroid: pass: pair: units A 4, B 4; {A B} at 8.625 1.450 um}

test centroid-pair-a-moved {one leaf of A and its two gates moved by one 5 nm grid step} -body {
    centroid pair.tcl pair_a_moved.mag pair_a_moved.ext
} -result {exit 1: centroid: FAIL: pair: centroids differ: A at 8.6275 1.4500 um and B at 8.6250 1.4500 um}

test centroid-pair-b-moved {one leaf of B and its two gates moved by one 5 nm grid step} -body {
    centroid pair.tcl pair_b_moved.mag pair_b_moved.ext
} -result {exit 1: centroid: FAIL: pair: centroids differ: A at 8.6250 1.4500 um and B at 8.6275 1.4500 um}

test centroid-gate-without-leaf {a gate moved by one grid step while its leaf stays} -body {
    centroid pair.tcl pair.mag pair_a_moved.ext
} -result {exit 1: centroid: FAIL: pair: the device at 12.465 1.450 um (line 21) lies in u_r0_c4 where the leaf has no device}

test centroid-quad-passes {four letters on one centroid} -body {
    centroid quad.tcl quad.mag quad.ext
} -result {exit 0: centroid: pass: quad: units A 4, B 4, C 4, D 4; {A B C D} at 5.925 12.700 um}

test centroid-quad-c-d-swapped {a C and a D unit trade places, so C and D move apart} -body {
    centroid quad.tcl quad.mag quad_c_d_swapped.ext
} -match glob -result {exit 1: centroid: FAIL: quad: centroids differ: A at * um and C at * um; A at * um and D at * um}

test centroid-unit-misrouted {a B unit with its drain on drain_p matches no spec device} -body {
    centroid pair.tcl pair.mag pair_unit_misrouted.ext
} -result {exit 1: centroid: FAIL: pair: u_r0_c2 device 1 has D drain_p G gate_n S tail B VSS, which no spec device has}

test centroid-dummy-drain-on-signal {a dummy with one terminal off VSS} -body {
    centroid pair.tcl pair.mag pair_dummy_drain_on_signal.ext
} -result {exit 1: centroid: FAIL: pair: u_r0_c5 device 1 has D drain_p G VSS S VSS B VSS, which no spec device has}

test centroid-letter-missing {every B unit tied off as a dummy} -body {
    centroid pair.tcl pair.mag pair_b_tied_off.ext
} -result {exit 1: centroid: FAIL: pair: B (M2) has 0 units, and the spec gives 4}

test centroid-model-differs {one gate extracted as nfet_01v8_lvt} -body {
    centroid pair.tcl pair.mag pair_model_lvt.ext
} -result {exit 1: centroid: FAIL: pair: u_r0_c1 device 2 is sky130_fd_pr__nfet_01v8_lvt W 3.000 L 0.150 um, and nfet_rf declares sky130_fd_pr__nfet_01v8 W 3.000 L 0.150 um}

test centroid-gate-longer {one gate one grid step longer than the leaf declares} -body {
    centroid pair.tcl pair.mag pair_gate_longer.ext
} -result {exit 1: centroid: FAIL: pair: u_r0_c1 device 2 is sky130_fd_pr__nfet_01v8 W 3.000 L 0.155 um, and nfet_rf declares sky130_fd_pr__nfet_01v8 W 3.000 L 0.150 um}

test centroid-drain-source-exchanged {both gates of one A unit with drain and source exchanged} -body {
    centroid pair.tcl pair.mag pair_drain_source_exchanged.ext
} -result {exit 1: centroid: FAIL: pair: u_r0_c1 device 1 has D and S exchanged against A (M1): D on tail, S on drain_p}

test centroid-device-lines-twice {every device line of pair.ext appears twice} -body {
    centroid pair.tcl pair.mag pair_device_lines_twice.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_device_lines_twice.ext:15: a second device at 1660 1450 nm, first on line 14}

test centroid-scale-zero {scale 1000 1 0} -body {
    centroid pair.tcl pair.mag pair_scale_zero.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_scale_zero.ext:5: every scale factor must be positive: scale 1000 1 0}

test centroid-no-devices {an .ext without device lines} -body {
    centroid pair.tcl pair.mag pair_no_devices.ext
} -match glob -result {exit 1: centroid: FAIL: pair: no devices in */pair_no_devices.ext}

test centroid-ext-missing {} -body {
    centroid pair.tcl pair.mag pair_missing.ext
} -match glob -result {exit 1: centroid: FAIL: cannot read */pair_missing.ext}

test centroid-mag-missing {} -body {
    centroid pair.tcl pair_missing.mag pair.ext
} -match glob -result {exit 1: centroid: FAIL: cannot read */pair_missing.mag}

test centroid-ext-unparsed-line {an old-style fet line} -body {
    centroid pair.tcl pair.mag pair_unparsed_line.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_unparsed_line.ext:19: unparsed line: fet nfet *}

test centroid-ext-short-device {a device line cut after its gate} -body {
    centroid pair.tcl pair.mag pair_short_device.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_short_device.ext:17: unparsed device: *}

test centroid-ext-bad-coordinate {} -body {
    centroid pair.tcl pair.mag pair_bad_coordinate.ext
} -match glob -result {exit 1: centroid: FAIL: */pair_bad_coordinate.ext:17: 1412.5 is not an integer}

test centroid-spec-missing {} -body {
    centroid missing.tcl pair.mag pair.ext
} -match glob -result {exit 1: centroid: FAIL: cannot read */missing.tcl}

test centroid-spec-refused {a spec that the checker refuses, here S given twice in A} -body {
    check centroid [file join $root tests cases specs device_terminal_repeated.tcl] \
        [case centroid pair.mag] [case centroid pair.ext]
} -match glob -result {exit 1: centroid: FAIL: spec error: devices: A has S more than once*}

test centroid-matched-unknown-letter {a matched set naming C, which has no device} -body {
    centroid pair_matched_unknown_letter.tcl pair.mag pair.ext
} -result {exit 1: centroid: FAIL: spec error: matched: letter C of set {A C} is not in the pattern}

test centroid-argument-count {} -body {
    check centroid [case centroid pair.tcl] [case centroid pair.ext]
} -result {exit 1: centroid: FAIL: usage: centroid.tcl SPEC CELL.mag FLAT.ext}

# edges

test edges-grid-passes {4 by 4 leaves with a ring of 12 dummies} -body {
    edges grid.mag grid_flat.ext
} -result {exit 0: edges: pass: grid: 12 dummies around 4 by 4 leaves on a 2.700 by 4.500 um grid, one transform (1 0 0 1)}

test edges-dummy-gate-on-signal {} -body {
    edges grid.mag grid_dummy_gate_on_signal_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r0_c2 at row 0, column 2 is on the edge and has a device on VSS gate_p, not a dummy on VSS}

test edges-edge-leaf-removed {} -body {
    edges grid_edge_leaf_removed.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: no leaf at row 0, column 2 of the 4 by 4 array}

test edges-unit-moved {u_r1_c2 moved by one 5 nm grid step} -body {
    edges grid_unit_moved.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r1_c2 is off the grid by 0.005 um in x and 0.000 um in y, at 6.005 9.600 um}

test edges-right-column-moved {the right dummy column moved by one 5 nm grid step} -body {
    edges grid_right_column_moved.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r0_c3 is off the grid by 0.005 um in x and 0.000 um in y, at 8.705 14.100 um}

test edges-top-row-lifted {the top dummy row lifted by one leaf height} -body {
    edges grid_top_row_lifted.mag grid_flat.ext
} -result {exit 1: edges: FAIL: grid: u_r0_c0 at 0.600 18.600 um lies outside the 4 by 4 array, in row -1, column 0}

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
} -match glob -result {exit 1: edges: FAIL: spec error: dummies: no count for bottom*}

test edges-argument-count {} -body {
    check edges [case edges grid.tcl] [case edges grid.mag]
} -result {exit 1: edges: FAIL: usage: edges.tcl SPEC CELL.mag FLAT.ext}

# ring

test ring-closed-passes {a 0.6 um ring of psubdiff around one leaf} -body {
    ring closed.mag
} -result {exit 0: ring: pass: array: ring closed around 1 leaves and 2 devices (5 tap shapes, 9 by 8 grid)}

test ring-open-edge {a 5 nm gap in the right side} -body {
    ring open_edge.mag
} -result {exit 1: ring: FAIL: array: ring open, the outside reaches the array, through 3.300 3.000 um}

test ring-bottom-gap {a 5 nm gap in the bottom side, beside the leaf's own tap bar} -body {
    ring bottom_gap.mag
} -result {exit 1: ring: FAIL: array: ring open, the outside reaches the array, through 2.000 0.000 um}

test ring-corner-touch {bottom and right sides meet only at a point} -body {
    ring corner_touch.mag
} -result {exit 1: ring: FAIL: array: ring open, the outside reaches the array, through 3.300 0.000 um}

test ring-device-outside {a third device 5 nm to the right of the ring} -body {
    ring closed.mag device_outside.ext
} -result {exit 1: ring: FAIL: array: ring open, the outside reaches the device at 3.905 2.500 um, through 3.900 1.451 um}

test ring-rect-reversed {a rect with x0 above x1} -body {
    ring rect_reversed.mag
} -match glob -result {exit 1: ring: FAIL: */rect_reversed.mag:12: not a well-formed box: rect 780 120 660 1020}

test ring-magscale-zero {magscale 1 0} -body {
    ring magscale_zero.mag
} -match glob -result {exit 1: ring: FAIL: */magscale_zero.mag:3: magscale must be two positive integers: magscale 1 0}

test ring-no-taps {} -body {
    ring no_taps.mag
} -match glob -result {exit 1: ring: FAIL: array: no tap shapes in */no_taps.mag}

test ring-no-devices {} -body {
    ring closed.mag no_devices.ext
} -match glob -result {exit 1: ring: FAIL: array: no devices in */no_devices.ext}

test ring-no-leaves {a cell with no leaf of an array} -body {
    ring closed.mag closed.ext no_leaves.mag
} -match glob -result {exit 1: ring: FAIL: no_leaves: no leaf of an array in */no_leaves.mag}

test ring-not-flat {} -body {
    ring not_flat.mag
} -match glob -result {exit 1: ring: FAIL: array: */not_flat.mag is not flat}

test ring-file-missing {} -body {
    ring missing.mag
} -match glob -result {exit 1: ring: FAIL: cannot read */missing.mag}

test ring-unparsed-line {} -body {
    ring unparsed_line.mag
} -match glob -result {exit 1: ring: FAIL: */unparsed_line.mag:14: unparsed line: paint ndiff *}

test ring-short-rect {a rect with three numbers} -body {
    ring short_rect.mag
} -match glob -result {exit 1: ring: FAIL: */short_rect.mag:14: unparsed line: rect 0 34 34}

test ring-argument-count {} -body {
    check ring [case ring array.mag] [case ring closed.mag]
} -result {exit 1: ring: FAIL: usage: ring.tcl CELL.mag FLAT.mag FLAT.ext}

# end to end

# Built cases copy the repository into a scratch folder, apply a patch of
# tests/cases/checks/built or tests/cases/faults, build and extract one cell
# with Magic, and run the checks on it. Without magic, klayout or the PDK
# they fail.
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

proc make_in {directory args} {
    if {[catch {exec make -C $directory PDK_ROOT=$::pdk_root {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            set status "none"
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc scratch_copy {} {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $::root $part] $work
    }
    return $work
}

# Gives "exit STATUS: OUTPUT" of each named check on the patched cell
proc built {patch cell args} {
    set work [scratch_copy]
    try {
        exec patch -d $work -p1 -s -i [file join $::cases built $patch.patch]
        lassign [make_in $work build/check/$cell/extracted] status output
        if {$status ne "0"} {
            return "make: exit $status\n$output"
        }
        set folder [file join $work build check $cell]
        set results {}
        foreach name $args {
            switch -- $name {
                centroid - edges {
                    set files [list [file join $work specs $cell.tcl] \
                        [file join $folder $cell.mag] [file join $folder ${cell}_flat.ext]]
                }
                ring {
                    set files [list [file join $folder $cell.mag] \
                        [file join $folder ${cell}_flat.mag] [file join $folder ${cell}_flat.ext]]
                }
                default {
                    error "no check $name"
                }
            }
            lappend results [check $name {*}$files]
        }
        return [join $results \n]
    } finally {
        file delete -force $work
    }
}

test built-ring-bottom-tile-moved {a bottom edge tile of gm_pair moved by one grid step} -body {
    built ring_bottom_tile_moved gm_pair ring
} -match glob -result {exit 1: ring: FAIL: gm_pair: ring open, the outside reaches the array, through * um}

test built-ring-bottom-corner-removed {the bottom left corner tile of lo_quad removed} -body {
    built ring_bottom_corner_removed lo_quad ring
} -match glob -result {exit 1: ring: FAIL: lo_quad: ring open, the outside reaches the array, through * um}

test built-scnmos-outside-ring {an scnmos device 0.1 um outside gm_pair's ring} -body {
    built scnmos_outside_ring gm_pair ring centroid
} -match glob -result {exit 1: ring: FAIL: gm_pair: ring open, the outside reaches the device at -0.475 2.000 um, through * um
exit 1: centroid: FAIL: gm_pair: the device at -0.475 2.000 um (line *) lies in no leaf of the array}

test built-units-rerouted {four M1 units of gm_pair rerouted as M2, centroids unchanged} -body {
    built units_rerouted gm_pair centroid
} -result {exit 1: centroid: FAIL: gm_pair: A (M1) has 16 units, and the spec gives 24}

test built-units-tied-off {four M1 units of gm_pair tied to VSS, centroids unchanged} -body {
    built units_tied_off gm_pair centroid
} -result {exit 1: centroid: FAIL: gm_pair: A (M1) has 16 units, and the spec gives 24}

test built-gate-longer {poly in the top cell makes one gate 0.155 um long} -body {
    built gate_longer gm_pair centroid
} -result {exit 1: centroid: FAIL: gm_pair: u_r1_c1 device 1 is sky130_fd_pr__nfet_01v8 W 3.000 L 0.155 um, and nfet_rf declares sky130_fd_pr__nfet_01v8 W 3.000 L 0.150 um}

test built-lvt-over-gate {nmoslvt in the top cell over one gate, seen only in the GDS} -body {
    built lvt_over_gate gm_pair centroid
} -match glob -result {exit 1: centroid: FAIL: gm_pair: u_r1_c1 device * is sky130_fd_pr__nfet_01v8_lvt W 3.000 L 0.150 um, *}

test built-drain-source-exchanged {one M1 unit routed with drain and source exchanged} -body {
    built drain_source_exchanged gm_pair centroid
} -match glob -result {exit 1: centroid: FAIL: gm_pair: u_r1_c1 device * has D and S exchanged against A (M1): D on VSS, S on drain_p}

test built-unit-moved {one M1 unit moved by one grid step} -body {
    built unit_moved gm_pair edges centroid
} -result {exit 1: edges: FAIL: gm_pair: u_r1_c1 is off the grid by 0.005 um in x and 0.000 um in y, at 3.305 9.600 um
exit 1: centroid: FAIL: gm_pair: centroids differ: A at 19.4254 8.2000 um and B at 19.4250 8.2000 um}

test built-top-row-lifted {the top dummy row lifted by one leaf height} -body {
    built top_row_lifted gm_pair edges
} -result {exit 1: edges: FAIL: gm_pair: u_r0_c0 at 0.600 18.600 um lies outside the 14 by 4 array, in row -1, column 0}

test built-right-column-moved {the right dummy column moved by one grid step} -body {
    built right_column_moved gm_pair edges
} -result {exit 1: edges: FAIL: gm_pair: u_r0_c9 is off the grid by 0.005 um in x and 0.000 um in y, at 24.905 14.100 um}

# the mirror cells
test built-mirror-gate-longer {poly in the top cell makes one MVP gate of fal_load 0.505 um long} -body {
    built mirror_gate_longer fal_load centroid
} -result {exit 1: centroid: FAIL: fal_load: u_r1_c1 device 1 is sky130_fd_pr__pfet_01v8 W 3.000 L 0.505 um, and pfet_l0p5 declares sky130_fd_pr__pfet_01v8 W 3.000 L 0.500 um}

test built-mirror-unit-moved {one M7 unit of bleeders moved by one grid step} -body {
    built mirror_unit_moved bleeders edges centroid
} -result {exit 1: edges: FAIL: bleeders: u_r1_c1 is off the grid by 0.005 um in x and 0.000 um in y, at 3.505 9.000 um
exit 1: centroid: FAIL: bleeders: centroids differ: A at 24.3500 7.6000 um and B at 24.3505 7.6000 um}

test built-mirror-drain-source-exchanged {one MNV unit of bias_mirror routed with drain and source exchanged} -body {
    built mirror_drain_source_exchanged bias_mirror centroid
} -match glob -result {exit 1: centroid: FAIL: bias_mirror: u_r1_c1 device * has D and S exchanged against C (MNV): D on VSS, S on vload}

test built-mirror-ring-tile-moved {a bottom edge tile of bias_mirror moved by one grid step} -body {
    built mirror_ring_tile_moved bias_mirror ring
} -match glob -result {exit 1: ring: FAIL: bias_mirror: ring open, the outside reaches the array, through * um}

# flattening and extraction

proc flatten {source} {
    set target [file join [exec mktemp -d] flat.gds]
    set failed [catch {exec klayout -b -r [file join $::root checks flatten.py] \
        -rd source=$source -rd target=$target -rd name=flat 2>@1} output]
    file delete -force [file dirname $target]
    return "$failed: $output"
}

test flatten-source-missing {} -body {
    flatten [case extract missing.gds]
} -match glob -result {1: flatten: *missing.gds*}

test flatten-garbled {a text file in place of a GDS stream} -body {
    flatten [case extract garbled.txt]
} -match glob -result {1: flatten: *garbled.txt*}

test extract-gds-missing {extract.tcl on a cell whose GDS was never written} -body {
    set work [exec mktemp -d]
    file mkdir [file join $work build check nosuch]
    set here [pwd]
    cd $work
    set failed [catch {exec env CHECK_CELL=nosuch magic -dnull -noconsole \
        -rcfile [file join $::pdk_root sky130A libs.tech magic sky130A.magicrc] \
        [file join $::root checks extract.tcl] 2>@1} output]
    cd $here
    file delete -force $work
    list $failed [regexp -inline {extract: nosuch: [^\n]*} $output]
} -result {1 {{extract: nosuch: the GDS holds no cell nosuch}}}

# the .ext reader on resistor and MIM lines
source [file join $root checks layout.tcl]

proc read_devices {name} {
    set devices [layout::read_ext [case ext $name]]
    lmap device $devices {
        dict remove $device line
    }
}

test ext-res-cap {a MIM unit and a fixed-width resistor} -body {
    read_devices res_cap.ext
} -result {{kind cap model sky130_fd_pr__cap_mim_m3_1 x 11000 y 1000 gate {} body None w 4000 l 4000 terminals {c1_2200_200# m3_2000_0#}} {kind res model sky130_fd_pr__res_high_po_0p69 x 0 y 2000 gate {} body VSUBS l 4000 terminals {a_0_1200# a_0_0#}}}

test ext-res-end-missing {a resistor line that lacks one end} -body {
    list [catch {read_devices res_end_missing.ext} message] [string match "*res_end_missing.ext:7: unparsed device:*" $message]
} -result {1 1}

test ext-cap-without-w {a MIM line without w} -body {
    list [catch {read_devices cap_without_w.ext} message] [string match "*cap_without_w.ext:6: device without w:*" $message]
} -result {1 1}

# make check passes on the cells as built, then each ring fault opens the ring
test checks-make-check {make check on every cell: two checks each, and the ring check on gm_pair, lo_quad and bias_mirror} -body {
    set work [scratch_copy]
    lassign [make_in $work check] status output
    file delete -force $work
    list $status [regexp -all {: pass: } $output]
} -result {0 19}

foreach fault {cut_tap_ring cut_tap_ring_bottom} {
    test checks-$fault "the $fault fault opens the ring" -body {
        set work [scratch_copy]
        exec patch -d $work -p1 -s -i [file join $root tests cases faults $fault.patch]
        lassign [make_in $work check-ring] status output
        file delete -force $work
        if {$status eq "0" || ![string match "*ring open*" $output]} {
            return "make check-ring with the fault: exit $status\n$output"
        }
        return "ring open"
    } -result {ring open}
}

cleanupTests
