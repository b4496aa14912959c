# Gain cross-check reader, crosscheck/gain.py
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crosscheck]

# Gives {STATUS FIRST-LINE} of one run of the reader
proc gain {op conv} {
    global root cases
    set status [catch {exec python3 [file join $root crosscheck gain.py] \
        [file join $cases $op] [file join $cases $conv] 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

# (2/pi) gm R_L of op.out is 9.813 dB
test gain-pass {the bench and the hand figure agree} -body {
    gain op.out conv.out
} -result {0 {gain cross-check: PASS: core_gain_db 9.72 dB, (2/pi) gm R_L 9.81 dB (gm 12.829 mS, R_L 378.9 ohm), difference -0.09 dB (limit 1.5 dB)}}

test gain-high-past {core gain 1.501 dB above the hand figure} -body {
    gain op.out conv_11.314.out
} -match glob -result {1 {gain cross-check: FAIL: core_gain_db 11.31 dB, * difference +1.50 dB (limit 1.5 dB)}}

test gain-high-inside {core gain 1.499 dB above the hand figure} -body {
    lindex [gain op.out conv_11.312.out] 0
} -result 0

test gain-low-past {core gain 1.501 dB below the hand figure} -body {
    lindex [gain op.out conv_8.312.out] 0
} -result 1

test gain-low-inside {core gain 1.499 dB below the hand figure} -body {
    lindex [gain op.out conv_8.314.out] 0
} -result 0

test gain-missing-figure {an op log without rout_ohm} -body {
    gain op_no_rout.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: */op_no_rout.out: no rout_ohm}}

test gain-garbled {a garbled gm_ms} -body {
    gain op_garbled.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: */op_garbled.out: gm_ms = 1.28.29165403e+01 is no number}}

test gain-twice {gm_ms printed twice} -body {
    gain op_twice.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: */op_twice.out: gm_ms is printed twice}}

test gain-negative {a negative gm} -body {
    gain op_negative.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: gm_ms -12.829165403 and rout_ohm 378.93016102 must be positive}}

# a gm well under 1 mS is small but still a transconductance
test gain-small-gm {a gm of 0.5 mS with a conv gain to match} -body {
    gain op_small_gm.out conv_small_gm.out
} -result {0 {gain cross-check: PASS: core_gain_db -18.40 dB, (2/pi) gm R_L -18.37 dB (gm 0.500 mS, R_L 378.9 ohm), difference -0.03 dB (limit 1.5 dB)}}

test gain-zero-gm {a gm of zero} -body {
    gain op_zero_gm.out conv.out
} -result {1 {gain cross-check: FAIL: gm_ms 0.0 and rout_ohm 378.93016102 must be positive}}

test gain-nan {a gm_ms of nan} -body {
    gain op_nan.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: */op_nan.out: gm_ms = nan is not finite}}

test gain-empty {an empty op log} -body {
    gain op_empty.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: */op_empty.out: no gm_ms, rout_ohm}}

test gain-absent {no op log at all} -body {
    gain op_absent.out conv.out
} -match glob -result {1 {gain cross-check: FAIL: */op_absent.out: No such file or directory}}

test gain-conv-missing {a conv log without core_gain_db} -body {
    gain op.out op.out
} -match glob -result {1 {gain cross-check: FAIL: */op.out: no core_gain_db}}

# Gives the exit code and output of the reader called with ARGS as they are
proc gain_call {args} {
    global root
    if {[catch {exec python3 [file join $root crosscheck gain.py] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

test gain-third-argument {a third argument is refused, not ignored} -body {
    gain_call [file join $cases op.out] [file join $cases conv.out] [file join $cases conv.out]
} -result {2 {usage: gain.py OP_LOG CONV_LOG}}

test gain-one-argument {the op log alone} -body {
    gain_call [file join $cases op.out]
} -result {2 {usage: gain.py OP_LOG CONV_LOG}}

cleanupTests
