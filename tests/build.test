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

cleanupTests
