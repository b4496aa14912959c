# Cells built with Magic in a scratch copy and judged by signoff
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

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

# Missing tools fail the test rather than skip it, because this is the only
# end-to-end proof of a cell without a ring.
test build-mirror-dummy-source {a mirror with its sources on the dummy net and no ring passes drc and lvs} -setup {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $root $part] $work
    }
    file copy [file join $root tests cases specs mirror_dummy_source.tcl] [file join $work specs]
    file mkdir [file join $work tests cases signoff]
    file copy [file join $root tests cases signoff mirror_dummy_source.toml] \
        [file join $work tests cases signoff]
} -body {
    foreach tool {make magic signoff} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }

    lassign [run_in $work make build/gds/mirror_dummy_source.gds] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }

    lassign [run_in $work signoff run tests/cases/signoff/mirror_dummy_source.toml \
        --only drc,lvs] status output
    set checks {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(\S+)} $line -> verdict check]} {
            lappend checks $check $verdict
        }
    }
    set checks [lsort -stride 2 $checks]
    if {$status ne "0" || $checks ne {drc PASS lvs PASS}} {
        return "signoff: exit $status\n$output"
    }
    list $checks [lindex [split [string trim $output] \n] end]
} -cleanup {
    file delete -force $work
} -match glob -result {{drc PASS lvs PASS} {SIGNOFF PARTIAL mirror_dummy_source (not signed off): 2 passed; not run: *}}

test build-mirror-dummy-source-checks {the same mirror passes the centroid and edge checks} -setup {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $root $part] $work
    }
    file copy [file join $root tests cases specs mirror_dummy_source.tcl] [file join $work specs]
} -body {
    set cell mirror_dummy_source
    lassign [run_in $work make build/check/$cell/extracted] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }
    set folder [file join build check $cell]
    set results {}
    foreach check {centroid edges} {
        lassign [run_in $work tclsh checks/$check.tcl specs/$cell.tcl \
            $folder/$cell.mag $folder/${cell}_flat.ext] status output
        lappend results "$status $output"
    }
    join $results \n
} -cleanup {
    file delete -force $work
} -result {0 centroid: pass: mirror_dummy_source: units A 16, B 16; {A B} at 8.525 12.100 um
0 edges: pass: mirror_dummy_source: 20 dummies around 6 by 6 leaves on a 2.700 by 4.500 um grid, one transform (1 0 0 1)}

# pfet_pair: two diode-connected PMOS loads in the n-well of the pfet leaf.
# The scratch copy holds the spec and, with a patch, a planted fault.
proc pfet_scratch {{patch ""}} {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $::root $part] $work
    }
    file copy [file join $::root tests cases specs pfet_pair.tcl] [file join $work specs]
    file mkdir [file join $work tests cases signoff]
    file copy [file join $::root tests cases signoff pfet_pair.toml] \
        [file join $work tests cases signoff]
    if {$patch ne ""} {
        exec patch -d $work -p1 -s -i [file join $::root tests cases checks built $patch.patch]
    }
    return $work
}

# Gives the output of each named check on pfet_pair, extracted in work
proc pfet_checks {work args} {
    set cell pfet_pair
    lassign [run_in $work make build/check/$cell/extracted] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }
    set folder [file join build check $cell]
    set results {}
    foreach check $args {
        lassign [run_in $work tclsh checks/$check.tcl specs/$cell.tcl \
            $folder/$cell.mag $folder/${cell}_flat.ext] status output
        regsub {\nchild process exited abnormally$} $output {} output
        lappend results "$status $output"
    }
    return [join $results \n]
}

test build-pfet-pair {the PMOS load pair passes drc and lvs} -setup {
    set work [pfet_scratch]
} -body {
    foreach tool {make magic signoff} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }

    lassign [run_in $work make build/gds/pfet_pair.gds] status output
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }

    lassign [run_in $work signoff run tests/cases/signoff/pfet_pair.toml \
        --only drc,lvs] status output
    set checks {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(\S+)} $line -> verdict check]} {
            lappend checks $check $verdict
        }
    }
    set checks [lsort -stride 2 $checks]
    if {$status ne "0" || $checks ne {drc PASS lvs PASS}} {
        return "signoff: exit $status\n$output"
    }
    list $checks [lindex [split [string trim $output] \n] end]
} -cleanup {
    file delete -force $work
} -match glob -result {{drc PASS lvs PASS} {SIGNOFF PARTIAL pfet_pair (not signed off): 2 passed; not run: *}}

# ML1 sits in columns 1, 4, 5 and 8 of the middle row and ML2 in columns 2,
# 3, 6 and 7, so both have a mean column of 4.5. The array starts 0.5 um in
# from the left rail, and the gates of a leaf start 1.06 and 1.49 um from
# its left edge and 0.85 um above its bottom. That gives
# x = 0.5 + 4.5 * 2.7 + (1.06 + 1.49) / 2 = 13.925 um and
# y = 4.5 + 0.85 = 5.35 um.
test build-pfet-pair-checks {the PMOS load pair passes the centroid and edge checks} -setup {
    set work [pfet_scratch]
} -body {
    pfet_checks $work centroid edges
} -cleanup {
    file delete -force $work
} -result {0 centroid: pass: pfet_pair: units A 8, B 8; {A B} at 13.925 5.350 um
0 edges: pass: pfet_pair: 22 dummies around 10 by 3 leaves on a 2.700 by 4.500 um grid, one transform (1 0 0 1)}

test build-pfet-pair-port-use {the LEF gives the n-well cell a power rail and the nfet_rf mirror a ground rail} -setup {
    set work [pfet_scratch]
    file copy [file join $root tests cases specs mirror_dummy_source.tcl] [file join $work specs]
} -body {
    set uses {}
    foreach cell {pfet_pair mirror_dummy_source} {
        lassign [run_in $work make build/gds/$cell.gds] status output
        if {$status ne "0"} {
            return "make: exit $status\n$output"
        }
        set channel [open [file join $work build lef $cell.lef]]
        set text [read $channel]
        close $channel
        set pins {}
        foreach {- pin use} [regexp -all -inline {PIN (\S+)\s+DIRECTION \S+ ;\s+USE (\S+) ;} $text] {
            lappend pins $pin $use
        }
        lappend uses $cell $pins
    }
    set uses
} -cleanup {
    file delete -force $work
} -result {pfet_pair {ifp SIGNAL VDD POWER ifn SIGNAL} mirror_dummy_source {ref SIGNAL VSS GROUND out SIGNAL}}

test build-pfet-drain-source-exchanged {an ML1 unit with drain and source exchanged fails the centroid check} -setup {
    set work [pfet_scratch pfet_drain_source_exchanged]
} -body {
    pfet_checks $work centroid edges
} -cleanup {
    file delete -force $work
} -match glob -result {1 centroid: FAIL: pfet_pair: u_r1_c1 device * has D and S exchanged against A (ML1): D on VDD, S on ifp
0 edges: pass: pfet_pair: *}

test build-pfet-dummy-drain-on-ifp {a top-row dummy with its drain on ifp fails both checks} -setup {
    set work [pfet_scratch pfet_dummy_drain_on_ifp]
} -body {
    pfet_checks $work edges centroid
} -cleanup {
    file delete -force $work
} -match glob -result {1 edges: FAIL: pfet_pair: u_r0_c3 at row 0, column 3 is on the edge and has a device on VDD ifp, not a dummy on VDD
1 centroid: FAIL: pfet_pair: u_r0_c3 device * has D ifp G VDD S VDD B VDD, which no spec device has}

# The long-channel leaves of the mirrors, two devices of each in an array
# with dummies on every side, so every leaf abuts copies of itself on all
# four sides. nfet_l1 sits in a p-tap ring.
test build-long-leaves {nfet_l1, pfet_l0p3 and pfet_l0p5 pass drc and lvs} -setup {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $root $part] $work
    }
    set cells {leaf_nfet_l1 leaf_pfet_l0p3 leaf_pfet_l0p5}
    foreach cell $cells {
        file copy [file join $root tests cases specs $cell.tcl] [file join $work specs]
    }
    file mkdir [file join $work tests cases signoff]
    file copy [file join $root tests cases signoff long_leaves.toml] \
        [file join $work tests cases signoff]
} -body {
    foreach tool {make magic signoff} {
        if {[auto_execok $tool] eq ""} {
            return "$tool is not installed"
        }
    }

    foreach cell $cells {
        lassign [run_in $work make build/gds/$cell.gds] status output
        if {$status ne "0"} {
            return "make $cell: exit $status\n$output"
        }
    }

    lassign [run_in $work signoff run tests/cases/signoff/long_leaves.toml \
        --only drc,lvs] status output
    set checks {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(\S+)\s+(\d+) of (\d+) items passed} $line -> verdict check passed items]} {
            lappend checks $check "$verdict $passed/$items"
        }
    }
    set checks [lsort -stride 2 $checks]
    if {$status ne "0" || $checks ne {drc {PASS 3/3} lvs {PASS 3/3}}} {
        return "signoff: exit $status\n$output"
    }
    list $checks [lindex [split [string trim $output] \n] end]
} -cleanup {
    file delete -force $work
} -match glob -result {{drc {PASS 3/3} lvs {PASS 3/3}} {SIGNOFF PARTIAL long_leaves (not signed off): 2 passed; not run: *}}

cleanupTests
