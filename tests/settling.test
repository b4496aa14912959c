# Settling study: check.py on hand-written twotone logs, and run.sh's deck copies
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases settling]
set script [file join $root studies settling check.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_settling_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set runs {m25_100 m25_300 m20_100 m20_300}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Exit status and output of a command, stderr included
proc status_of {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "settling: [lindex $args 0] did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc check {args} {
    return [status_of python3 $::script {*}$args]
}

# The four passing logs, copied with changes given as run figure value
proc logs {args} {
    set folder [makeDirectory logs[incr ::folders]]
    set paths {}
    foreach run $::runs {
        set text [slurp [file join $::cases $run.out]]
        foreach {changed figure value} $args {
            if {$changed eq $run && [regsub -line "^$figure = .*\$" $text "$figure = $value" text] != 1} {
                error "settling: no single $figure in $run.out"
            }
        }
        set path [file join $folder $run.out]
        spill $path $text
        lappend paths $path
    }
    return $paths
}

# The four passing logs with one replaced by a case file
proc with_case {run name} {
    set paths [lmap each $::runs {file join $::cases $each.out}]
    return [lreplace $paths [lsearch $::runs $run] [lsearch $::runs $run] [file join $::cases $name]]
}

proc line_of {output pattern} {
    return [lsearch -inline [split $output \n] $pattern]
}

# One check.py run judges many cases, each a corner of its own named by its
# label and holding the passing logs with its changes. Gives each label's
# misses and worst lines, with the label taken off.
proc batch {cases} {
    set arguments {}
    foreach {label changes} $cases {
        lappend arguments --corner $label {*}[logs {*}$changes]
    }
    lassign [check {*}$arguments] status output
    if {$status ni {0 1}} {
        error "settling: check.py exited with status $status: $output"
    }
    set lines [split $output \n]
    set results {}
    foreach {label changes} $cases {
        set misses [lmap line [lsearch -all -inline $lines "MISS $label: *"] {
            string range $line [string length "MISS $label: "] end
        }]
        set worst [lmap line [lsearch -all -inline $lines "$label *: *"] {
            string range $line [string length "$label "] end
        }]
        dict set results $label [list $misses $worst]
    }
    return $results
}

set limits {}
foreach {level run figure short} {
    -25 m25_300 iip3_low  6.880
    -25 m25_300 iip3_high 6.690
    -20 m20_300 iip3_low  6.900
    -20 m20_300 iip3_high 6.710
} {
    foreach {case step} {past-above 0.101 past-below -0.101 inside-above 0.099 inside-below -0.099} {
        lappend limits $run-$figure-$case [list $run $figure [format %.3f [expr {$short + $step}]]]
    }
}
lappend limits at-limit {m25_300 iip3_low 6.980 m20_300 iip3_high 6.610}
foreach {figure low} {im3_low_db -92.16 im3_high_db -91.76} {
    foreach slope {2.89 2.9 2.91 3.09 3.1 3.11} {
        lappend limits $figure-$slope [list m20_100 $figure [format %.2f [expr {$low + 5 * $slope}]]]
    }
}
lappend limits worst-low {m25_300 iip3_low 6.960 m20_300 iip3_high 6.760} \
    worst-high {m25_300 iip3_low 6.930 m20_300 iip3_high 6.790} \
    farthest-low {m20_100 im3_low_db -76.86 m20_100 im3_high_db -76.91} \
    farthest-high {m20_100 im3_low_db -77.31 m20_100 im3_high_db -76.46}

# A batch that fails fails each test of it with its message
if {[catch {batch $limits} judged]} {
    set batch_error $judged
} else {
    set batch_error ""
}

proc judged {label} {
    if {$::batch_error ne ""} {
        error $::batch_error
    }
    return [dict get $::judged $label]
}

proc misses {label} {
    return [lindex [judged $label] 0]
}

# passing logs

test settling-pass {the passing logs at tt and ss} -body {
    set paths [logs]
    lassign [check --corner tt {*}$paths --corner ss {*}$paths] status output
    list $status [line_of $output {| -25.00 | low *}] [line_of $output {| -20.00 | high *}] \
        [line_of $output {| high (im3_high_db) *}] [lindex [split $output \n] end]
} -result {0 {| -25.00 | low (bins 3 and 2) | 6.880 | 6.910 | -0.030 | pass |}\
{| -20.00 | high (bins 4 and 5) | 6.710 | 6.716 | -0.006 | pass |}\
{| high (im3_high_db) | -91.760 | -76.780 | 5.000 | 2.996 | 1.004 | pass |}\
{settling: all 12 figures pass}}

# settling limit

foreach {level run figure short} {
    -25 m25_300 iip3_low  6.880
    -25 m25_300 iip3_high 6.690
    -20 m20_300 iip3_low  6.900
    -20 m20_300 iip3_high 6.710
} {
    foreach {case step} {past-above 0.101 past-below -0.101} {
        set long [format %.3f [expr {$short + $step}]]
        test settling-$run-$figure-$case "$figure at $level dBm $step dB off after 300 ns" -body {
            misses $run-$figure-$case
        } -result [list "$figure at $level dBm reads $short dBm after 100 ns and $long dBm after\
            300 ns of settling, 0.101 dB apart (limit 0.1 dB)"]
    }
    foreach {case step} {inside-above 0.099 inside-below -0.099} {
        test settling-$run-$figure-$case "$figure at $level dBm $step dB off after 300 ns" -body {
            misses $run-$figure-$case
        } -result {}
    }
}

test settling-at-limit {IIP3 exactly 0.1 dB apart in both bins} -body {
    misses at-limit
} -result {}

# slope limit

foreach figure {im3_low_db im3_high_db} {
    foreach {slope verdict} {2.89 past 2.9 inside 2.91 inside 3.09 inside 3.1 inside 3.11 past} {
        set expected {}
        if {$verdict eq "past"} {
            set expected [list [format "%s rises %.3f dB per dB from -25 to -20 dBm (limit 2.9 to 3.1)" \
                $figure $slope]]
        }
        test settling-slope-$figure-$slope "$figure rising $slope dB per dB" -body {
            misses $figure-$slope
        } -result $expected
    }
}

# worst values

test settling-worst-low {the low bin farther apart than the high bin} -body {
    lindex [judged worst-low] 1 0
} -result {worst settling difference: 0.080 dB, iip3_low at -25 dBm}

test settling-worst-high {the high bin farther apart than the low bin} -body {
    lindex [judged worst-high] 1 0
} -result {worst settling difference: 0.080 dB, iip3_high at -20 dBm}

test settling-farthest-low {the low IM3 slope farther from 3 than the high one} -body {
    lindex [judged farthest-low] 1 1
} -result {slope farthest from 3: 3.060 dB/dB, im3_low_db}

test settling-farthest-high {the high IM3 slope farther from 3 than the low one} -body {
    lindex [judged farthest-high] 1 1
} -result {slope farthest from 3: 3.060 dB/dB, im3_high_db}

# logs that can't be judged, all in one run that must write no report

set report [file join [makeDirectory report_none] report.md]
set faults [check --report $report --command "bash studies/settling/run.sh" \
    --corner absent {*}[with_case m25_100 absent.out] \
    --corner missing {*}[with_case m20_100 missing_figure.out] \
    --corner garbled {*}[with_case m25_300 garbled.out] \
    --corner nan {*}[with_case m25_100 nan.out] \
    --corner twice {*}[with_case m20_300 twice.out] \
    --corner error {*}[with_case m20_100 error.out] \
    --corner checkvalid {*}[with_case m25_100 checkvalid.out] \
    --corner order {*}[lmap run {m20_100 m20_300 m25_100 m25_300} {file join $cases $run.out}]]

proc fault {pattern} {
    lassign $::faults status output
    return [list $status [lsearch -all -inline [split $output \n] $pattern]]
}

test settling-fault-report {no report from logs that can't be judged} -body {
    list [lindex $faults 0] [file exists $report] [llength [split [lindex $faults 1] \n]]
} -result {1 0 16}

test settling-absent {no log for -25 dBm after 100 ns} -body {
    fault {* no log *}
} -match glob -result {1 {{settling: no log */absent.out}}}

test settling-missing-figure {a log without im3_high_db} -body {
    fault {*missing_figure.out*}
} -match glob -result {1 {{settling: */missing_figure.out: im3_high_db is missing}}}

test settling-garbled {a log with a control character inside iip3_high} -body {
    fault {*garbled.out*}
} -match glob -result {1 {{settling: */garbled.out: iip3_high is '6.72?00000000e+00' (line 32)}}}

test settling-nan {a log with nan for im3_low_db} -body {
    fault {*nan.out*}
} -match glob -result {1 {{settling: */nan.out: im3_low_db is 'nan' (line 36)}}}

test settling-twice {a log whose bin levels are printed twice} -body {
    fault {*twice.out*}
} -match glob -result {1 {{settling: */twice.out: fund_low_db appears 2 times (lines 34, 38)}\
    * {settling: */twice.out: im3_high_db appears 2 times (lines 37, 41)}}}

test settling-error {a log in which ngspice reports errors} -body {
    fault {*error.out*}
} -match glob -result {1 {{settling: */error.out: line 25: Error: no such vector xdut.vlob}\
    * {settling: */error.out: line 27: Error(parse.c--checkvalid): vlob_second: no such vector.}}}

test settling-checkvalid {a log with a checkvalid warning} -body {
    fault {*checkvalid.out*}
} -match glob -result {1 {{settling: */checkvalid.out: line 30: Warning from checkvalid: vector vsp1 is not available*}}}

test settling-order {the -20 dBm logs given first} -body {
    fault {*ptone is*}
} -match glob -result {1 {{settling: */m20_100.out: ptone is -20.000 dBm, not -25 dBm; give the logs in the order*}\
    {settling: */m20_300.out: ptone is -20.000 dBm, not -25 dBm;*}\
    {settling: */m25_100.out: ptone is -25.000 dBm, not -20 dBm;*}\
    {settling: */m25_300.out: ptone is -25.000 dBm, not -20 dBm;*}}}

test settling-no-corner {no --corner at all} -body {
    lindex [check] 0
} -result 2

test settling-same-corner {tt given twice} -body {
    set paths [logs]
    check --corner tt {*}$paths --corner tt {*}$paths
} -match glob -result {2 {*a corner is given twice: tt tt}}

# report

test settling-report {a miss at ss only, and its report} -body {
    set report [file join [makeDirectory report] report.md]
    lassign [check --report $report --command "bash studies/settling/run.sh" \
        --corner tt {*}[logs] --corner ss {*}[logs m20_100 im3_low_db -77.71]] status output
    set text [slurp $report]
    list $status [lsearch -all -inline [split $output \n] {MISS *}] [lindex [split $output \n] end] \
        [string match "Generated by studies/settling/check.py from commit * on * UTC with `bash studies/settling/run.sh`.\n*" $text] \
        [regexp {\n## tt\n.*\n## ss\n.*\n## Misses\n\n- ss: im3_low_db rises 2\.890 dB per dB[^\n]*\n$} $text] \
        [llength [regexp -all -inline -line {^\| .* \| (?:pass|\*\*MISS\*\*) \|$} $text]]
} -result {1 {{MISS ss: im3_low_db rises 2.890 dB per dB from -25 to -20 dBm (limit 2.9 to 3.1)}}\
{settling: 1 of 12 figures miss} 1 1 12}

test settling-report-passes {the report of a run within every limit} -body {
    set report [file join [makeDirectory report_pass] report.md]
    check --report $report --command "bash studies/settling/run.sh" --corner tt {*}[logs]
    string match "*\n## Misses\n\nEvery figure is within its limit.\n" [slurp $report]
} -result 1

test settling-report-command {a report needs the command that made the runs} -body {
    check --report [file join [makeDirectory report_bare] report.md] --corner tt {*}[logs]
} -match glob -result {2 {*--report and --command go together}}

# run.sh up to signoff, in a copy of the tree whose signoff refuses to run

proc tree {name} {
    set tree [makeDirectory $name]
    foreach path {studies/settling/run.sh signoff/rxfe_cells.toml benches/twotone.sp} {
        file mkdir [file join $tree [file dirname $path]]
        file copy [file join $::root $path] [file join $tree $path]
    }
    file mkdir [file join $tree build extracted] [file join $tree build netlist] [file join $tree bin]
    foreach cell {gm_pair lo_quad band_switch match_cap bias_res fal_load bleeders bias_mirror} {
        spill [file join $tree build extracted $cell.spice] ""
    }
    spill [file join $tree build netlist rxfe.spice] ""
    spill [file join $tree bin signoff] "#!/bin/sh\necho \"signoff was called: \$*\"\nexit 1\n"
    file attributes [file join $tree bin signoff] -permissions 0755
    return $tree
}

proc run_sh {tree} {
    set path $::env(PATH)
    set ::env(PATH) [file join $tree bin]:$path
    try {
        return [status_of bash [file join $tree studies settling run.sh]]
    } finally {
        set ::env(PATH) $path
    }
}

# Edits a file of the tree with string map
proc edit {tree path map} {
    set file [file join $tree $path]
    set text [slurp $file]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "settling: $path does not change"
    }
    spill $file $edited
}

test settling-run-no-extraction {run.sh without the extracted lo_quad} -setup {
    set tree [tree no_extraction]
    file delete [file join $tree build extracted lo_quad.spice]
} -body {
    run_sh $tree
} -result {1 {settling: no build/extracted/lo_quad.spice (make, then signoff extract signoff/rxfe.toml)}}

test settling-run-no-netlist {run.sh without the front end netlist} -setup {
    set tree [tree no_netlist]
    file delete [file join $tree build netlist rxfe.spice]
} -body {
    run_sh $tree
} -result {1 {settling: no build/netlist/rxfe.spice (make, then signoff extract signoff/rxfe.toml)}}

test settling-run-tran {a bench with 150 ns of settling} -setup {
    set tree [tree tran]
    edit $tree benches/twotone.sp {"tran 12.20703125p 200n 100n 10p" "tran 12.20703125p 250n 150n 10p"}
} -body {
    run_sh $tree
} -result {1 {settling: build/settling/twotone_m25_settle100.sp has no single line 'tran 12.20703125p 200n 100n 10p'}}

set includes [regexp -all -line {^\.include .*\.inc$} [slurp [file join $root benches twotone.sp]]]

test settling-run-ptone {a bench at -18 dBm a tone} -setup {
    set tree [tree ptone]
    edit $tree benches/twotone.sp {".param ptone = -20" ".param ptone = -18"}
} -body {
    run_sh $tree
} -result [list 1 "settling: build/settling/twotone_m25_settle100.sp changes $includes lines of benches/twotone.sp,\
    not [expr {$includes + 1}]"]

test settling-run-end {a bench that does not close with .end} -setup {
    set tree [tree end]
    edit $tree benches/twotone.sp {"\n.end\n" "\n.end\n.param spare = 0\n"}
} -body {
    run_sh $tree
} -result {1 {settling: benches/twotone.sp does not close with .end}}

set block [list .control {let fund_low_db = db(mag(wsif[3]))} {let fund_high_db = db(mag(wsif[4]))} \
    {let im3_low_db = db(mag(wsif[2]))} {let im3_high_db = db(mag(wsif[5]))} \
    {print fund_low_db fund_high_db im3_low_db im3_high_db} .endc {} .end {}]

# Lines of a deck copy that differ from the bench up to its .end, the
# includes left out, and what the copy holds from there on
proc copy_changes {bench copy} {
    set end [lsearch -exact $bench .end]
    set changed {}
    foreach old [lrange $bench 0 $end-1] new [lrange $copy 0 $end-1] {
        if {$old ne $new && ![string match {.include ../../benches/*.inc} $new]} {
            lappend changed $new
        }
    }
    return [list $changed [lrange $copy $end end]]
}

test settling-run-decks {the deck copies and the configuration, up to signoff} -setup {
    set tree [tree decks]
} -body {
    lassign [run_sh $tree] status output
    set folder [file join $tree build settling]
    set bench [split [slurp [file join $tree benches twotone.sp]] \n]
    set changes {}
    foreach name {twotone_m25_settle100 twotone_m25_settle300 twotone_m20_settle100 twotone_m20_settle300} {
        lappend changes $name {*}[copy_changes $bench [split [slurp [file join $folder $name.sp]] \n]]
    }
    set config [slurp [file join $folder rxfe_settling.toml]]
    list $status [string match {signoff was called: validate build/settling/rxfe_settling.toml*} $output] \
        {*}$changes [regexp -all {\n\[\[bench\]\]\nname = "(twotone_m\d\d_settle\d00)"\ndeck = "build/settling/\1\.sp"\ncell = "rxfe"\nminutes = 30\n} $config] \
        [string match {*schematic = "build/extracted/{cell}.spice"*} $config]
} -result [list 1 1 \
    twotone_m25_settle100 {{.param ptone = -25}} $block \
    twotone_m25_settle300 {{.param ptone = -25} {tran 12.20703125p 400n 300n 10p}} $block \
    twotone_m20_settle100 {} $block \
    twotone_m20_settle300 {{tran 12.20703125p 400n 300n 10p}} $block \
    4 1]

cleanupTests
file delete -force $scratch
