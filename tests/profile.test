# Bench profile: studies/profile/run.sh on small decks
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root studies profile run.sh]
set cases [file join $root tests cases profile]

proc profile {folder} {
    if {[catch {exec /bin/bash $::script [file join $::cases $folder] 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error $output
    }
    return $output
}

proc count {report key} {
    if {![regexp -line "^$key = (\\d+)" $report -> value]} {
        error "no $key in $report"
    }
    return $value
}

# 10 ns at a fixed 10 ps is 1001 points; ngspice adds a few at the start
test profile-tiny {counts of a 10 ns run at 10 ps} -body {
    set report [profile tiny]
    set points [count $report {Transient timepoints}]
    list [count $report {Circuit Equations}] [expr {$points >= 1001 && $points <= 1100}] \
        [regexp -line {^Transient load time = [0-9.eE+-]+$} $report] \
        [regexp -line {^Total elapsed time \(seconds\) = } $report]
} -result {3 1 1 1}

test profile-missing {a folder without run.sp} -body {
    profile none
} -returnCodes error -match glob -result {profile: no */none/run.sp}

test profile-no-tran {a deck without a transient} -body {
    profile no_tran
} -returnCodes error -match glob -result {profile: no tran line in *}

test profile-garbled {a deck that ngspice cannot run} -body {
    profile garbled
} -returnCodes error -match glob -result {*unknown subckt*}

test profile-ngspice-missing {no ngspice on PATH} -setup {
    set path $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    profile tiny
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {profile: ngspice is not on PATH}

cleanupTests
