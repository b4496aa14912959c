# The res_hipo leaf and the bias_res array
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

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

# Gives {STATUS OUTPUT} of a command run in a folder. A command that cannot
# be started has the status "none".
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
    return [list $status $output]
}

proc scratch_copy {} {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $::root $part] $work
    }
    return $work
}

# Applies a patch of tests/cases/checks/built (none for "") to a scratch
# copy, builds and extracts bias_res, and gives "exit STATUS: OUTPUT" of
# each named check. Without magic, klayout or the PDK it fails.
proc built {patch args} {
    set cell bias_res
    set work [scratch_copy]
    try {
        if {$patch ne ""} {
            exec patch -d $work -p1 -s -i [case checks built $patch.patch]
        }
        lassign [run_in $work make PDK_ROOT=$::pdk_root build/check/$cell/extracted] status output
        if {$status ne "0"} {
            return "make: exit $status\n$output"
        }
        set folder [file join $work build check $cell]
        set results {}
        foreach name $args {
            lappend results [check $name [file join $work specs $cell.tcl] \
                [file join $folder $cell.mag] [file join $folder ${cell}_flat.ext]]
        }
        return [join $results \n]
    } finally {
        file delete -force $work
    }
}

# hand-made arrays of 3 by 6 leaves, every leaf under one transform

test res-flipped-passes {every leaf upside down, so Magic lists M first} -body {
    check centroid [case res pair.tcl] [case res flipped.mag] [case res flipped.ext]
} -result {exit 0: centroid: pass: pair: units A 2, B 2; {A B} at 18.135 12.580 um}

test res-flipped-exchanged {every leaf upside down and one R2 unit with P and M exchanged} -body {
    check centroid [case res pair.tcl] [case res flipped_exchanged.mag] [case res flipped_exchanged.ext]
} -result {exit 1: centroid: FAIL: pair: u_r1_c3 device 1 has P and M exchanged against B (R2): P on m, M on p2}

test res-mirrored-passes {every leaf mirrored left to right, which keeps P on top} -body {
    check centroid [case res pair.tcl] [case res mirrored.mag] [case res mirrored.ext]
} -result {exit 0: centroid: pass: pair: units A 2, B 2; {A B} at 18.135 12.870 um}

test res-flipped-edges {one transform for every leaf, upside down} -body {
    check edges [case res pair.tcl] [case res flipped.mag] [case res flipped.ext]
} -result {exit 0: edges: pass: pair: 14 dummies around 6 by 3 leaves on a 7.000 by 9.800 um grid, one transform (1 0 0 -1)}

# bias_res built and extracted

test res-built-passes {bias_res as built} -body {
    built "" centroid edges
} -result {exit 0: centroid: pass: bias_res: units A 6, B 6; {A B} at 46.635 12.870 um
exit 0: edges: pass: bias_res: 30 dummies around 14 by 3 leaves on a 7.000 by 9.800 um grid, one transform (1 0 0 1)}

test res-built-rp-unit-as-rn {one RP unit routed as RN, so RP has one segment too few} -body {
    built res_rp_unit_as_rn centroid
} -result {exit 1: centroid: FAIL: bias_res: A (RP) has 5 units, and the spec gives 6}

test res-built-rn-unit-as-rp {one RN unit routed as RP, so RP has one segment too many} -body {
    built res_rn_unit_as_rp centroid
} -result {exit 1: centroid: FAIL: bias_res: A (RP) has 7 units, and the spec gives 6}

test res-built-segment-longer {xhrpoly in the top cell makes one RP segment 3.955 um long} -body {
    built res_segment_longer centroid
} -result {exit 1: centroid: FAIL: bias_res: u_r1_c1 device 1 is sky130_fd_pr__res_high_po_5p73 W 5.730 L 3.955 um, and res_hipo declares sky130_fd_pr__res_high_po_5p73 W 5.730 L 3.950 um}

test res-built-leaf-shorter {the leaf redrawn 5 nm shorter than leaves.tcl declares} -body {
    built res_leaf_shorter centroid
} -match glob -result {exit 1: centroid: FAIL: bias_res: u_r*_c* device 1 is sky130_fd_pr__res_high_po_5p73 W 5.730 L 3.945 um, and res_hipo declares sky130_fd_pr__res_high_po_5p73 W 5.730 L 3.950 um}

test res-built-ends-exchanged {one RP unit routed with P on vbrf and M on gp} -body {
    built res_ends_exchanged centroid
} -result {exit 1: centroid: FAIL: bias_res: u_r1_c1 device 1 has P and M exchanged against A (RP): P on vbrf, M on gp}

test res-built-unit-moved {one RP unit moved right by one grid step} -body {
    built res_unit_moved edges centroid
} -result {exit 1: edges: FAIL: bias_res: u_r1_c1 is off the grid by 0.005 um in x and 0.000 um in y, at 7.505 9.800 um
exit 1: centroid: FAIL: bias_res: centroids differ: A at 46.6358 12.8700 um and B at 46.6350 12.8700 um}

test res-built-rn-unit-lifted {one RN unit lifted by one grid step} -body {
    built res_rn_unit_lifted edges centroid
} -result {exit 1: edges: FAIL: bias_res: u_r1_c2 is off the grid by 0.000 um in x and 0.005 um in y, at 14.500 9.805 um
exit 1: centroid: FAIL: bias_res: centroids differ: A at 46.6350 12.8700 um and B at 46.6350 12.8708 um}

# The netlist that make writes is what LVS holds the layout to, so its
# resistance per side is the one the input match sees.
test res-netlist-per-side {each side of the bias_res netlist is within 5 % of 50 ohm at tt, 27 C} -setup {
    set work [scratch_copy]
} -body {
    foreach tool {make magic ngspice} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }
    lassign [run_in $work make PDK_ROOT=$::pdk_root build/gds/bias_res.gds] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }
    set netlist [file join $work build netlist bias_res.spice]
    set channel [open $netlist]
    regexp -line {^\.subckt bias_res (.*)$} [read $channel] -> ports
    close $channel
    set nodes [lmap port $ports {expr {$port eq "VSS" ? 0 : $port}}]
    set deck [file join $work side.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* bias_res netlist, resistance of each side" \
        ".lib [file join $::pdk_root sky130A libs.tech ngspice sky130.lib.spice] tt" \
        ".include $netlist" \
        ".option temp=27" \
        "X1 [join $nodes] bias_res" \
        "VP gp 0 dc 10m" \
        "VN gn 0 dc -10m" \
        "VB vbrf 0 dc 0" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let r_p = v(gp) / -i(VP)" \
        "let r_n = v(gn) / -i(VN)" \
        "print r_p r_n" \
        ".endc" \
        ".end"] \n]
    close $channel
    lassign [run_in $work ngspice -b side.sp] status output
    if {$status ne "0" || ![regexp {r_p = (\S+)} $output -> r_p] || ![regexp {r_n = (\S+)} $output -> r_n]} {
        return "ngspice: exit $status\n$output"
    }
    set sides {}
    foreach value [list $r_p $r_n] {
        if {abs($value - 50.0) > 2.5} {
            return "a side is $value ohm"
        }
        lappend sides [format %.1f $value]
    }
    return $sides
} -cleanup {
    file delete -force $work
} -result {50.0 50.0}

# The budget of the input match allows at most 5 ohm of wiring a side. A
# side at the schematic's 50.02 ohm means that the wire resistance was not
# extracted, so it fails too.
test res-wiring-per-side {bias_res extracted with wire resistance stays within 55 ohm a side} -setup {
    set work [scratch_copy]
    file mkdir [file join $work doc review]
    file copy [file join $root doc review bias_res_wiring.sp] [file join $work doc review]
    file copy [case res bias_res_rc.toml] $work
} -body {
    foreach tool {make magic signoff ngspice} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }
    lassign [run_in $work make PDK_ROOT=$::pdk_root build/gds/bias_res.gds] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }
    lassign [run_in $work signoff run bias_res_rc.toml --only pex -j 2] status output
    if {$status ne "0" || ![regexp -line {^PASS\s+pex} $output]} {
        return "signoff: exit $status\n$output"
    }
    lassign [run_in $work ngspice -b doc/review/bias_res_wiring.sp] status output
    if {$status ne "0" || ![regexp {r_p = (\S+)} $output -> r_p] || ![regexp {r_n = (\S+)} $output -> r_n]} {
        return "ngspice: exit $status\n$output"
    }
    set sides {}
    foreach value [list $r_p $r_n] {
        if {!($value > 50.5 && $value <= 55.0)} {
            return "a side is $value ohm"
        }
        lappend sides [format %.1f $value]
    }
    return $sides
} -cleanup {
    file delete -force $work
} -result {52.0 52.1}

test res-signoff {bias_res passes signoff drc, lvs, pex and lef} -setup {
    set work [scratch_copy]
    file copy [case res bias_res.toml] $work
} -body {
    foreach tool {make magic signoff} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }
    lassign [run_in $work make PDK_ROOT=$::pdk_root build/gds/bias_res.gds] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }
    lassign [run_in $work signoff run bias_res.toml --only drc,lvs,pex,lef -j 2] status output
    set checks {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(\S+)} $line -> verdict name]} {
            lappend checks $name $verdict
        }
    }
    set checks [lsort -stride 2 $checks]
    if {$status ne "0" || $checks ne {drc PASS lef PASS lvs PASS pex PASS}} {
        return "signoff: exit $status\n$output"
    }
    return $checks
} -cleanup {
    file delete -force $work
} -result {drc PASS lef PASS lvs PASS pex PASS}

cleanupTests
