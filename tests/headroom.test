# Headroom study reader, studies/headroom/check.py
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases headroom]
set script [file join $root studies headroom check.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_headroom_[pid]]
file mkdir $scratch

# A run folder as signoff leaves it, from the tt log (tt.out, since .log
# files are not committed) and the netlist cut to MPL
proc run_folder {name} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases tt.out] [file join $folder run.log]
    file copy [file join $cases cells.spice] [file join $folder cells.spice]
    return $folder
}

# Runs check.py on a copy of the tt run in tests/cases/headroom and gives
# {EXIT-CODE OUTPUT}. Each edit is FILE PATTERN REPLACEMENT for regsub -all,
# and an edit that matches nothing is an error of the test itself.
proc headroom {name args} {
    global script
    set folder [run_folder $name]
    foreach {file pattern replacement} $args {
        set path [file join $folder $file]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regsub -all $pattern $text $replacement text]} {
            error "edit of $file matches nothing: $pattern"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return [check $folder]
}

proc check {folder} {
    global script
    if {[catch {exec env SIGNOFF_DIR=$folder python3 $script 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# An edit of one show value: PARAMETER of DEVICE (a finger index or copy).
# ngspice prints each block as device, model, vds, vdsat and id lines.
proc show {device parameter value} {
    if {$device eq "copy"} {
        set name {m\.xmplsense\.msky130_f}
    } else {
        set name "m\\.xdut\\.xmpl\\\[$device\\\]\\.msky13"
    }
    set skip [lsearch {vds vdsat id} $parameter]
    return [list run.log "(device $name\n\[^\n\]*\n(?:\[^\n\]*\n){$skip}\\s+$parameter\\s+)\\S+" "\\1$value"]
}

test headroom-pass {the tt run as it stands} -body {
    headroom pass
} -result {0 {mpl_copy_error = 0.000e+00}}

# MPL against its copy. The show output has six digits, so vds 0.359303
# against 0.359307 is 1.113e-05 apart and against 0.359306 is 8.349e-06.

foreach finger {0 8} {
    test headroom-copy-past-$finger "vds of finger $finger 1.113e-05 off the copy" -body {
        headroom past_$finger {*}[show $finger vds 0.359307]
    } -result {1 {check.py: the MPL copy differs from MPL by 1.113e-05 at the operating point (limit 1e-05)}}

    test headroom-copy-inside-$finger "vds of finger $finger 8.349e-06 off the copy" -body {
        headroom inside_$finger {*}[show $finger vds 0.359306]
    } -result {0 {mpl_copy_error = 8.349e-06}}
}

test headroom-copy-vdsat {vdsat of finger 4 1.370e-05 off the copy} -body {
    headroom vdsat {*}[show 4 vdsat 0.291897]
} -result {1 {check.py: the MPL copy differs from MPL by 1.370e-05 at the operating point (limit 1e-05)}}

test headroom-copy-id {id of finger 4 1.154e-05 off the copy} -body {
    headroom id {*}[show 4 id 1.73281e-06]
} -result {1 {check.py: the MPL copy differs from MPL by 1.154e-05 at the operating point (limit 1e-05)}}

test headroom-copy-itself {the copy's vds moved, so every finger is off} -body {
    headroom copy {*}[show copy vds 0.359307]
} -result {1 {check.py: the MPL copy differs from MPL by 1.113e-05 at the operating point (limit 1e-05)}}

# the worst finger, whichever comes first
test headroom-worst-last {finger 0 inside, finger 8 past} -body {
    headroom worst_last {*}[show 0 vds 0.359306] {*}[show 8 vds 0.359307]
} -result {1 {check.py: the MPL copy differs from MPL by 1.113e-05 at the operating point (limit 1e-05)}}

test headroom-worst-first {finger 0 past, finger 8 inside} -body {
    headroom worst_first {*}[show 0 vds 0.359307] {*}[show 8 vds 0.359306]
} -result {1 {check.py: the MPL copy differs from MPL by 1.113e-05 at the operating point (limit 1e-05)}}

test headroom-greater-last {id of finger 0 5.771e-06 off, vds of finger 8 8.349e-06 off} -body {
    headroom greater_last {*}[show 0 id 1.73280e-06] {*}[show 8 vds 0.359306]
} -result {0 {mpl_copy_error = 8.349e-06}}

test headroom-greater-first {vds of finger 0 8.349e-06 off, id of finger 8 5.771e-06 off} -body {
    headroom greater_first {*}[show 0 vds 0.359306] {*}[show 8 id 1.73280e-06]
} -result {0 {mpl_copy_error = 8.349e-06}}

test headroom-show-garbled {a letter O in a finger's vds} -body {
    headroom show_garbled {*}[show 4 vds 0.3593O3]
} -match glob -result {1 {check.py: */run.log: m.xdut.xmpl\[4\].msky13 vds = 0.3593O3 is no number}}

test headroom-show-missing {a finger without its id line} -body {
    headroom show_missing run.log {(device m\.xdut\.xmpl\[4\][^\n]*\n(?:[^\n]*\n){3})\s+id\s+\S+\n} {\1}
} -match glob -result {1 {check.py: */run.log: MPL id missing from the show output}}

test headroom-show-no-value {a finger's vds line without its value} -body {
    headroom show_no_value {*}[show 4 vds {}]
} -match glob -result {1 {check.py: */run.log: MPL vds missing from the show output}}

test headroom-copy-zero {the copy's id read as zero} -body {
    headroom copy_zero {*}[show copy id 0]
} -match glob -result {1 {check.py: */run.log: the MPL copy's id is zero}}

# finger and copy counts in the show output

test headroom-fingers-8 {finger 8 shown under another name} -body {
    headroom fingers_8 run.log {device m\.xdut\.xmpl\[8\]} {device m.xdut.xmbr[8]}
} -match glob -result {1 {check.py: */run.log: expected 9 MPL fingers and one copy in the show output, found 8 and 1}}

test headroom-fingers-10 {a tenth finger shown} -body {
    headroom fingers_10 run.log {(     device m\.xdut\.xmpl\[8\]\.msky13\n)((?:[^\n]*\n){4})} \
        "     device m.xdut.xmpl\[9\].msky13\n\\2\\1\\2"
} -match glob -result {1 {check.py: */run.log: expected 9 MPL fingers and one copy in the show output, found 10 and 1}}

test headroom-copies-0 {no copy shown} -body {
    headroom copies_0 run.log {device m\.xmplsense} {device m.xother}
} -match glob -result {1 {check.py: */run.log: expected 9 MPL fingers and one copy in the show output, found 9 and 0}}

test headroom-copies-2 {two copies shown} -body {
    headroom copies_2 run.log {(     device m\.xmplsense\.\S+\n)((?:[^\n]*\n){4})} \
        "     device m.xmplsense2.msky130_f\n\\2\\1\\2"
} -match glob -result {1 {check.py: */run.log: expected 9 MPL fingers and one copy in the show output, found 9 and 2}}

# MPL as drawn in the netlist

test headroom-drawn-8 {a netlist with eight MPL fingers} -body {
    headroom drawn_8 cells.spice {XMPL\[8\][^\n]*\n} {}
} -match glob -result {1 {check.py: */cells.spice: MPL has 8 fingers, headroom.sp reads 9}}

test headroom-drawn-10 {a netlist with ten MPL fingers} -body {
    headroom drawn_10 cells.spice {XMPL\[8\]([^\n]*\n)} {XMPL[9]\1XMPL[8]\1}
} -match glob -result {1 {check.py: */cells.spice: MPL has 10 fingers, headroom.sp reads 9}}

test headroom-no-netlist {a run folder without cells.spice} -setup {
    run_folder no_netlist
    file delete [file join $scratch no_netlist cells.spice]
} -body {
    check [file join $scratch no_netlist]
} -match glob -result {1 {check.py: */cells.spice: No such file or directory}}

# figures of the log

set figures {
    quad_vds_op quad_m3_series_ohm_op gm_vds_op gm_vdsat_op
    mpl_vds_op mpl_vdsat_op mpl_margin_op_mv mpl_current_op_ua
    quad_below_vdsat quad_below_vdsat_30 quad_charge_below_vdsat
    quad_conducting quad_vds_min quad_reversed
    quad_m3_series_ohm_lo gm_below_vdsat gm_vds_min
    mpl_margin_lo_mv mpl_margin_lo_min_mv mpl_current_lo_ua
    vlob_op ifcm_op vlob_lo ifcm_lo
}
foreach device {3 4 5 6} {
    foreach name {vds_op vdsat_op conducting below_vdsat below_vdsat_30 charge_below_vdsat vds_min} {
        lappend figures quad_m${device}_$name
    }
}

foreach name $figures {
    test headroom-missing-$name "a log without $name" -body {
        headroom missing run.log "\n$name = \[^\n\]*" {}
    } -match glob -result "1 {check.py: */run.log: no finite $name}"
}

test headroom-extra-missing {a log without quad_m3_id_op, which no row reads} -body {
    headroom extra_missing run.log {\nquad_m3_id_op = [^\n]*} {}
} -result {0 {mpl_copy_error = 0.000e+00}}

foreach value {nan -nan inf -inf} {
    test headroom-value-$value "mpl_margin_lo_mv = $value" -body {
        headroom value run.log {mpl_margin_lo_mv = \S+} "mpl_margin_lo_mv = $value"
    } -match glob -result {1 {check.py: */run.log: no finite mpl_margin_lo_mv}}
}

test headroom-garbled {a letter O in vlob_op} -body {
    headroom garbled run.log {vlob_op = \S+} {vlob_op = 1.4388379963e+0O}
} -match glob -result {1 {check.py: */run.log: vlob_op = 1.4388379963e+0O is no number}}

test headroom-twice {vlob_op printed twice} -body {
    headroom twice run.log {(vlob_op = \S+\n)} "\\1vlob_op = 1.2e+00\n"
} -match glob -result {1 {check.py: */run.log: vlob_op is printed twice}}

# ngspice trouble that it runs on after

foreach {case line} {
    checkvalid {Warning from checkvalid: vector mpl_margin_lo_mv is not available}
    variable {Error: unrecognized variable vlob}
    error {Error: measure  vlob_lo  :  no such vector}
    device {Error: no such device m.xdut.xmpl}
} {
    test headroom-trouble-$case $line -body {
        headroom trouble_$case run.log {(No. of Data Rows : 10161\n)} "\\1$line\n"
    } -match glob -result "1 {check.py: */run.log: $line}"
}

test headroom-trouble-alone {each phrase alone, without Error in the line} -body {
    set codes {}
    foreach phrase {{Warning from checkvalid} {unrecognized variable} {no such device}} {
        lappend codes [lindex [headroom trouble_alone run.log {(No. of Data Rows : 10161\n)} "\\1note: $phrase\n"] 0]
    }
    set codes
} -result {1 1 1}

# the log and the folder

test headroom-no-log {a run folder without run.log} -setup {
    run_folder no_log
    file delete [file join $scratch no_log run.log]
} -body {
    check [file join $scratch no_log]
} -match glob -result {1 {check.py: */run.log: No such file or directory}}

test headroom-empty-log {an empty run.log} -body {
    headroom empty run.log {.+} {}
} -match glob -result {1 {check.py: */run.log: no finite quad_vds_op}}

test headroom-bad-byte {a byte that is no UTF-8 in run.log} -setup {
    run_folder bad_byte
    set channel [open [file join $scratch bad_byte run.log] a]
    fconfigure $channel -translation binary
    puts -nonewline $channel "vlob_op = 1.4\xff\n"
    close $channel
} -body {
    check [file join $scratch bad_byte]
} -match glob -result {1 {check.py: */run.log: not a text file}}

test headroom-no-folder {SIGNOFF_DIR not set} -body {
    set status [catch {exec env -u SIGNOFF_DIR python3 $script 2>@1} output options]
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {1 {check.py: SIGNOFF_DIR is not set}}

cleanupTests
file delete -force $scratch
