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

cleanupTests
