# Bench FFT window: ideal tones through benches/window.inc
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fft]
set window [file join $root benches window.inc]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_fft_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A one-sample shift of the window turns bin k by 360 k / 8192 degrees,
# 0.044 at bin 1 and 10.8 at bin 245. The ideal run reads both phases to
# the last digit that print gives (1e-3 degrees at worst), so a limit of
# 0.01 degrees still catches the shift on the IF bin.
namespace eval fft {
    variable limits {
        if_tone_db     {0 0.01}
        if_product_dbc {-40 0.1}
        if_phase_deg   {-60 0.01}
        rf_tone_db     {0 0.01}
        rf_product_dbc {-40 0.1}
        rf_phase_deg   {-135 0.01}
    }
}

# reading and judging

proc fft::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Gives "" for a figure within its limit, and otherwise says how far off it is
proc fft::compare {name value} {
    variable limits
    lassign [dict get $limits $name] expected limit
    set off [expr {abs($value - $expected)}]
    if {$off > $limit} {
        return [format "%s reads %.4f, %.4f from %g (limit %g)" $name $value $off $expected $limit]
    }
    return ""
}

# Every figure of ideal.sp must be printed once as a plain number. ngspice
# exits 0 after a failed let or print, so its error lines fail the log too.
proc fft::read_log {path} {
    variable limits
    if {![file exists $path]} {
        error "fft: no ngspice output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set found {}
    set errors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp -nocase {^\s*error\M} $line]} {
            lappend errors "line $number: [string trim $line]"
        } elseif {[regexp {^([a-z0-9_]+) = (.*)$} $line -> key value]} {
            dict lappend found $key [list [string trim $value] $number]
        }
    }
    if {[llength $errors]} {
        error "fft: ngspice reported errors in $path: [join $errors {; }]"
    }

    set values {}
    set problems {}
    foreach name [dict keys $limits] {
        if {![dict exists $found $name]} {
            lappend problems "$name is missing"
            continue
        }
        set entries [dict get $found $name]
        if {[llength $entries] > 1} {
            lappend problems "$name appears [llength $entries] times"
            continue
        }
        lassign [lindex $entries 0] value line
        if {![number $value]} {
            regsub -all {[^[:print:]]} $value ? value
            lappend problems "$name is '$value' (line $line)"
            continue
        }
        dict set values $name [expr {double($value)}]
    }
    if {[llength $problems]} {
        error "fft: $path: [join $problems {; }]"
    }
    return $values
}

proc fft::last_lines {path count} {
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] "; "]
}

# running ngspice

# Runs ideal.sp in folder next to a copy of the given window.inc
proc fft::run {folder window} {
    file copy -force [file join $::cases ideal.sp] $folder
    file copy -force $window [file join $folder window.inc]
    set log [file join $folder ideal.out]

    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b ideal.sp >& ideal.out} message options]
    } finally {
        cd $here
    }

    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "fft: ngspice exited with status [lindex $code 2]: [last_lines $log 3]"
        }
        if {[lrange $code 0 1] eq {POSIX ENOENT}} {
            error "fft: ngspice is not on PATH"
        }
        error "fft: ngspice failed: $message"
    }
    return [read_log $log]
}

# One run serves the tests of every figure. A run that fails fails each of
# them with its message.
if {[catch {fft::run [makeDirectory ideal] $window} figures]} {
    set run_error $figures
} else {
    set run_error ""
}

proc figure {name} {
    if {$::run_error ne ""} {
        error $::run_error
    }
    return [dict get $::figures $name]
}

# limits

foreach band {if rf} {
    test fft-compare-$band-tone-high "a $band tone 0.0101 dB above 1 V" -body {
        fft::compare ${band}_tone_db 0.0101
    } -result "${band}_tone_db reads 0.0101, 0.0101 from 0 (limit 0.01)"

    test fft-compare-$band-tone-low "a $band tone 0.0101 dB below 1 V" -body {
        fft::compare ${band}_tone_db -0.0101
    } -result "${band}_tone_db reads -0.0101, 0.0101 from 0 (limit 0.01)"

    test fft-compare-$band-tone-inside "$band tones 0.0099 dB either side of 1 V" -body {
        list [fft::compare ${band}_tone_db 0.0099] [fft::compare ${band}_tone_db -0.0099]
    } -result {{} {}}

    test fft-compare-$band-product-high "a $band product at -39.899 dBc" -body {
        fft::compare ${band}_product_dbc -39.899
    } -result "${band}_product_dbc reads -39.8990, 0.1010 from -40 (limit 0.1)"

    test fft-compare-$band-product-low "a $band product at -40.101 dBc" -body {
        fft::compare ${band}_product_dbc -40.101
    } -result "${band}_product_dbc reads -40.1010, 0.1010 from -40 (limit 0.1)"

    test fft-compare-$band-product-inside "$band products at -39.901 and -40.099 dBc" -body {
        list [fft::compare ${band}_product_dbc -39.901] [fft::compare ${band}_product_dbc -40.099]
    } -result {{} {}}
}

# ngspice output

test fft-read-absent {no ngspice output at all} -body {
    fft::read_log [file join $cases absent.out]
} -returnCodes error -match glob -result {fft: no ngspice output */absent.out}

test fft-read-missing-figure {a log without rf_phase_deg} -body {
    fft::read_log [file join $cases missing_figure.out]
} -returnCodes error -match glob -result {fft: */missing_figure.out: rf_phase_deg is missing}

test fft-read-garbled {a log with a control character inside rf_tone_db} -body {
    fft::read_log [file join $cases garbled.out]
} -returnCodes error -match glob -result {fft: */garbled.out: rf_tone_db is '-1.71?29e-02' (line 32)}

test fft-read-error {a log in which the spectrum of srf was never made} -body {
    fft::read_log [file join $cases error.out]
} -returnCodes error -match glob \
    -result {fft: ngspice reported errors in */error.out: line *: Error: RHS "db(mag(wsrf\[245\]))" invalid;*}

# ideal tones through benches/window.inc

foreach {test name title} {
    fft-if-tone     if_tone_db     "the 10 MHz tone reads 1 V"
    fft-if-product  if_product_dbc "the 20 MHz product reads -40 dBc"
    fft-if-phase    if_phase_deg   "the 10 MHz tone of phase 30 degrees reads -60 degrees"
    fft-rf-tone     rf_tone_db     "the 2.45 GHz tone reads 1 V"
    fft-rf-product  rf_product_dbc "the 2.46 GHz product reads -40 dBc"
    fft-rf-phase    rf_phase_deg   "the 2.45 GHz tone of phase -45 degrees reads -135 degrees"
} {
    test $test $title -body {
        fft::compare $name [figure $name]
    } -result {}
}

# faults

test fft-long-window {window.inc that keeps the closing point} -setup {
    set folder [makeDirectory long_window]
    file mkdir [file join $folder benches]
    file copy $window [file join $folder benches window.inc]
} -body {
    exec patch -d $folder -p1 -s -i [file join $cases long_window.patch]
    if {[catch {fft::run $folder [file join $folder benches window.inc]} figures]} {
        if {[string match "*no power of two*" $figures]} {
            return refused
        }
        return "failed for another reason: $figures"
    }
    foreach name [dict keys $fft::limits] {
        if {[fft::compare $name [dict get $figures $name]] ne ""} {
            return misread
        }
    }
    return "every figure within its limit"
} -cleanup {
    removeDirectory long_window
} -match regexp -result {^(refused|misread)$}

test fft-linear-window {window.inc that joins the points with straight lines} -setup {
    set folder [makeDirectory linear_window]
    file mkdir [file join $folder benches]
    file copy $window [file join $folder benches window.inc]
} -body {
    exec patch -d $folder -p1 -s -i [file join $cases linear_window.patch]
    if {[catch {fft::run $folder [file join $folder benches window.inc]} figures]} {
        return "failed: $figures"
    }
    return [fft::compare rf_tone_db [dict get $figures rf_tone_db]]
} -cleanup {
    removeDirectory linear_window
} -match glob -result {rf_tone_db reads -0.017*, 0.017* from 0 (limit 0.01)}

test fft-ngspice-missing {no ngspice on PATH} -setup {
    set path $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    fft::run [makeDirectory no_ngspice] $window
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {fft: ngspice is not on PATH}

cleanupTests
file delete -force $scratch
