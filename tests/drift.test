# VLOB drift measurement: ideal waveforms through benches/drift.inc
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases drift]
set drift [file join $root benches drift.inc]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_drift_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

namespace eval drift {}

# The figure must be printed once as a plain number. ngspice exits 0 after
# a failed measure or let, so its error lines fail the log too.
proc drift::read_log {path} {
    if {![file exists $path]} {
        error "drift: no ngspice output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "drift: ngspice reported an error in $path: [string trim $line]"
        }
        if {[regexp {^vlob_drift_mv = (\S+)$} [string trimright $line] -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "drift: $path prints vlob_drift_mv [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "drift: $path: vlob_drift_mv is '$value'"
    }
    return $value
}

# Runs a deck of tests/cases/drift beside drift.inc, with a ramp of
# ramp_mv across the window and a tone of tone_mv on bin tone_bin
proc drift::run {name deck ramp_mv tone_mv tone_bin} {
    set folder [::tcltest::makeDirectory $name]
    file copy -force [file join $::cases $deck] $folder
    file copy -force $::drift [file join $folder drift.inc]
    set channel [open [file join $folder params.inc] w]
    puts $channel ".param ramp_mv = $ramp_mv\n.param tone_mv = $tone_mv\n.param tone_bin = $tone_bin"
    close $channel

    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b $deck >& run.out} message options]} {
            if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
                error "drift: ngspice is not on PATH"
            }
            error "drift: ngspice failed: $message"
        }
    } finally {
        cd $here
    }
    return [read_log [file join $folder run.out]]
}

proc drift::near {value expected limit} {
    if {abs($value - $expected) > $limit} {
        return "reads $value against $expected"
    }
    return ""
}

# ramps, both senses

test drift-falling {a ramp falling 0.3 mV across the window reads 0.15 mV} -body {
    drift::near [drift::run falling ideal.sp -0.3 0 1] 0.15 0.0005
} -result {}

test drift-rising {a ramp rising 0.3 mV across the window reads 0.15 mV} -body {
    drift::near [drift::run rising ideal.sp 0.3 0 1] 0.15 0.0005
} -result {}

test drift-falling-larger {a ramp falling 0.302 mV reads just above 0.15 mV} -body {
    expr {[drift::run falling_larger ideal.sp -0.302 0 1] > 0.15}
} -result 1

test drift-rising-smaller {a ramp rising 0.298 mV reads just below 0.15 mV} -body {
    expr {[drift::run rising_smaller ideal.sp 0.298 0 1] < 0.15}
} -result 1

# steady tones: an even bin has the same mean in both halves, and a sine on
# an odd bin k moves them apart by 4 / (pi k) of its amplitude

test drift-even-bin {a 5 mV tone on the 20 MHz bin leaves a 0.2 mV ramp at 0.1 mV} -body {
    drift::near [drift::run even_bin ideal.sp 0.2 5 2] 0.1 0.0005
} -result {}

test drift-odd-bin {a 1 mV sine on the 10 MHz bin reads 4 / pi mV with no ramp} -body {
    drift::near [drift::run odd_bin ideal.sp 0 1 1] [expr {4 / acos(-1)}] 0.002
} -result {}

# faults

test drift-no-vlob {a probe without a VLOB net} -body {
    drift::run no_vlob no_vlob.sp -0.3 0 1
} -returnCodes error -match glob -result {drift: ngspice reported an error in */run.out: Error: measure*no such vector*}

test drift-read-absent {no ngspice output at all} -body {
    drift::read_log [file join $cases absent.out]
} -returnCodes error -match glob -result {drift: no ngspice output */absent.out}

test drift-read-garbled {a figure that is not a number} -setup {
    set path [makeFile "vlob_drift_mv = 1.5e-01x\n" garbled.out]
} -body {
    drift::read_log $path
} -returnCodes error -match glob -result {drift: */garbled.out: vlob_drift_mv is '1.5e-01x'}

test drift-read-twice {a figure printed twice} -setup {
    set path [makeFile "vlob_drift_mv = 1.5e-01\nvlob_drift_mv = 1.5e-01\n" twice.out]
} -body {
    drift::read_log $path
} -returnCodes error -match glob -result {drift: */twice.out prints vlob_drift_mv 2 times}

test drift-ngspice-missing {no ngspice on PATH} -setup {
    set path $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    drift::run no_ngspice ideal.sp -0.3 0 1
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {drift: ngspice is not on PATH}

cleanupTests
file delete -force $scratch
