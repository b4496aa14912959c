# Run table: seconds per run and the minutes guard of every bench
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases run_table]
set script [file join $root doc run_table.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_run_table_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run_table {args} {
    if {[catch {exec python3 $::script {*}$args 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error $output
    }
    return $output
}

# A signoff spec folder with one bench whose runs took the given seconds.
# signoff's run.sp and run.log are stood in for by their mtimes.
proc spec_folder {name bench seconds} {
    set spec [makeDirectory $name]
    set start 1700000000
    set index 0
    foreach spent $seconds {
        set run [file join $spec $bench run_[incr index]]
        file mkdir $run
        set channel [open [file join $run run.sp] w]
        puts $channel "* run\ntran 12.20703125p 200n 100n 10p\n.end"
        close $channel
        set channel [open [file join $run run.log] w]
        puts $channel "gain_db = 9.1"
        close $channel
        file mtime [file join $run run.sp] $start
        file mtime [file join $run run.log] [expr {$start + $spent}]
    }
    return $spec
}

proc summary {output bench} {
    foreach line [split $output \n] {
        if {[regexp "^\\| $bench \\| (\\d+) \\| (\\d+) \\| (\\d+) \\| (\\d+) \\|\$" $line -> count fastest slowest guard]} {
            return [list $count $fastest $slowest $guard]
        }
    }
    error "no summary row of $bench in: $output"
}

# per-run table

test run-table-slowest-last {the slower run listed second} -body {
    summary [run_table runs [spec_folder slow_last conv {100 130}]] conv
} -cleanup {
    removeDirectory slow_last
} -result {2 100 130 7}

test run-table-slowest-first {the slower run listed first} -body {
    summary [run_table runs [spec_folder slow_first conv {130 100}]] conv
} -cleanup {
    removeDirectory slow_first
} -result {2 100 130 7}

test run-table-missing-log {a run without its log} -setup {
    set spec [spec_folder missing_log conv {100}]
    file delete [file join $spec conv run_1 run.log]
} -body {
    run_table runs $spec
} -cleanup {
    removeDirectory missing_log
} -returnCodes error -match glob -result {run_table: */run_1 lacks run.sp or run.log}

test run-table-no-tran {a deck whose tran line is garbled} -setup {
    set spec [spec_folder no_tran conv {100}]
    set channel [open [file join $spec conv run_1 run.sp] w]
    puts $channel "* run\ntran 12.20703125p\n.end"
    close $channel
} -body {
    run_table runs $spec
} -cleanup {
    removeDirectory no_tran
} -returnCodes error -match glob -result {run_table: no tran line in */run_1/run.sp}

test run-table-sp {a deck of S-parameter sweeps and no transient} -setup {
    set spec [spec_folder sweeps sparam {3}]
    set channel [open [file join $spec sparam run_1 run.sp] w]
    puts $channel "* run\nsp lin 101 2.4e9 2.5e9\nac lin 201 1.5e9 3.5e9\n.end"
    close $channel
    file mtime [file join $spec sparam run_1 run.sp] 1700000000
} -body {
    lindex [split [run_table runs $spec] \n] 2
} -cleanup {
    removeDirectory sweeps
} -result {| sparam | run 1 | sp | - | 3 |}

# signoff writes values.csv and table.md beside the bench folders
test run-table-files-beside {a spec folder that also holds files} -setup {
    set spec [spec_folder files_beside conv {100}]
    foreach name {values.csv table.md} {
        set channel [open [file join $spec $name] w]
        puts $channel "row"
        close $channel
    }
} -body {
    summary [run_table runs $spec] conv
} -cleanup {
    removeDirectory files_beside
} -result {1 100 100 5}

test run-table-relative {a spec folder named from the working directory, as the docs do} -setup {
    spec_folder relative conv {100 130}
    set here [pwd]
    cd $scratch
} -body {
    summary [run_table runs relative] conv
} -cleanup {
    cd $here
    removeDirectory relative
} -result {2 100 130 7}

test run-table-tran-row {the stop time and largest step of a transient} -body {
    lindex [split [run_table runs [spec_folder tran_row conv {100}]] \n] 2
} -cleanup {
    removeDirectory tran_row
} -result {| conv | run 1 | 200n | 10p | 100 |}

test run-table-empty-spec {a spec folder without bench folders} -body {
    run_table runs [makeDirectory empty_spec]
} -cleanup {
    removeDirectory empty_spec
} -returnCodes error -match glob -result {run_table: no bench folders in */empty_spec}

test run-table-empty-bench {a bench folder without runs} -setup {
    set spec [makeDirectory empty_bench]
    file mkdir [file join $spec conv]
} -body {
    run_table runs $spec
} -cleanup {
    removeDirectory empty_bench
} -returnCodes error -result {run_table: conv has no runs}

test run-table-no-folder {a spec folder that is not there} -body {
    run_table runs [file join $scratch absent]
} -returnCodes error -match glob -result {run_table: no folder */absent}

# guards

test run-table-guard-at-limit {5 minutes against a slowest run of 100 s} -body {
    run_table guards [file join $cases five_minutes.toml] [file join $cases at_limit.md]
} -result {conv: minutes = 5, slowest run 100 s}

foreach order {last first} {
    test run-table-guard-past-limit-$order "5 minutes against 101 s, listed $order" -body {
        run_table guards [file join $cases five_minutes.toml] [file join $cases past_limit_$order.md]
    } -returnCodes error -result {run_table: conv has minutes = 5, below 3 x its slowest run of 101 s}
}

test run-table-guard-unrecorded {a bench with no row in the table} -body {
    run_table guards [file join $cases five_minutes.toml] [file join $cases other_bench.md]
} -returnCodes error -match glob -result {run_table: conv has no recorded run in */other_bench.md}

test run-table-guard-garbled-row {a row whose seconds hold a letter} -body {
    run_table guards [file join $cases five_minutes.toml] [file join $cases garbled.md]
} -returnCodes error -match glob -result {run_table: */garbled.md line 6 is no run row: | conv | ss | 200n | 10p | 1O0 |}

test run-table-guard-no-table {a run table without a per-run table} -body {
    run_table guards [file join $cases five_minutes.toml] [file join $cases no_table.md]
} -returnCodes error -match glob -result {run_table: */no_table.md holds no per-run table}

test run-table-guard-no-table-file {no run table} -body {
    run_table guards [file join $cases five_minutes.toml] [file join $cases absent.md]
} -returnCodes error -match glob -result {run_table: no run table */absent.md}

test run-table-guard-no-bench {a configuration without [[bench]]} -body {
    run_table guards [file join $cases no_bench.toml] [file join $cases at_limit.md]
} -returnCodes error -match glob -result {run_table: */no_bench.toml has no \[\[bench\]\]}

test run-table-guard-no-minutes {a bench without minutes} -body {
    run_table guards [file join $cases no_minutes.toml] [file join $cases at_limit.md]
} -returnCodes error -result {run_table: conv has no minutes}

test run-table-guard-garbled-config {a configuration that is no TOML} -body {
    run_table guards [file join $cases garbled.toml] [file join $cases at_limit.md]
} -returnCodes error -match glob -result {run_table: */garbled.toml: *}

test run-table-guard-missing-config {no configuration} -body {
    run_table guards [file join $cases absent.toml] [file join $cases at_limit.md]
} -returnCodes error -match glob -result {run_table: no configuration */absent.toml}

# figures of two runs

test run-table-figures-inside {0.0499 dB up and 0.499 % down} -body {
    lrange [split [run_table figures [file join $cases before.csv] [file join $cases after_inside.csv]] \n] 2 end
} -result {{| conversion_gain | tt | 9.0000 | 9.0499 | +0.0499 dB | 0.05 dB |} {| core_current | tt | 3.0000 | 2.9850 | -0.499 % | 0.5 % |}}

test run-table-figures-db-past {a gain 0.0501 dB down} -body {
    run_table figures [file join $cases before.csv] [file join $cases after_db_past.csv]
} -returnCodes error -match glob -result {*run_table: conversion_gain at tt moved by -0.0501 dB}

test run-table-figures-relative-past {a current 0.501 % up} -body {
    run_table figures [file join $cases before.csv] [file join $cases after_relative_past.csv]
} -returnCodes error -match glob -result {*run_table: core_current at tt moved by +0.501 %}

test run-table-figures-relative-down {a current 0.501 % down} -body {
    run_table figures [file join $cases before.csv] [file join $cases after_relative_down.csv]
} -returnCodes error -match glob -result {*run_table: core_current at tt moved by -0.501 %}

test run-table-figures-dbm-past {an IIP3 0.0501 dBm up} -body {
    run_table figures [file join $cases before_signs.csv] [file join $cases after_dbm_past.csv]
} -returnCodes error -match glob -result {*run_table: iip3 at ss moved by +0.0501 dBm}

# the change is taken relative to the size of the old value
test run-table-figures-negative {an offset from -2 to -2.00998 mV} -body {
    lindex [split [run_table figures [file join $cases before_signs.csv] [file join $cases after_negative_inside.csv]] \n] 3
} -result {| offset | tt | -2.0000 | -2.0100 | -0.499 % | 0.5 % |}

test run-table-figures-nan {a value of nan} -body {
    run_table figures [file join $cases before.csv] [file join $cases after_nan.csv]
} -returnCodes error -match glob -result {run_table: */after_nan.csv line 2: value 'nan' is no number}

test run-table-figures-header-only {a figures file with its header alone} -body {
    run_table figures [file join $cases before.csv] [file join $cases header_only.csv]
} -returnCodes error -match glob -result {run_table: */header_only.csv holds no figures}

test run-table-figures-no-unit {a figures file without its unit column} -body {
    run_table figures [file join $cases before.csv] [file join $cases no_unit.csv]
} -returnCodes error -match glob -result {run_table: */no_unit.csv has no row, where, value and unit columns}

test run-table-figures-four-columns {figure files with the four columns it reads and no other} -body {
    lindex [split [run_table figures [file join $cases four_columns.csv] [file join $cases four_columns.csv]] \n] 2
} -result {| conversion_gain | tt | 9.0000 | 9.0000 | +0.0000 dB | 0.05 dB |}

test run-table-figures-missing {a row that only one run holds} -body {
    run_table figures [file join $cases before.csv] [file join $cases after_missing.csv]
} -returnCodes error -result {run_table: not in both runs: core_current at tt}

test run-table-figures-garbled {a value with a letter in it} -body {
    run_table figures [file join $cases before.csv] [file join $cases after_garbled.csv]
} -returnCodes error -match glob -result {run_table: */after_garbled.csv line 3: value '3.0x' is no number}

test run-table-figures-absent {no second run} -body {
    run_table figures [file join $cases before.csv] [file join $cases absent.csv]
} -returnCodes error -match glob -result {run_table: no figures */absent.csv}

# calls

set usage {run_table: usage: run_table.py runs SPEC_FOLDER | guards CONFIG TABLE | figures BEFORE AFTER}

test run-table-unknown-one {an unknown subcommand with a spec folder} -setup {
    set spec [spec_folder unknown_one conv {100}]
} -body {
    run_table list $spec
} -cleanup {
    removeDirectory unknown_one
} -returnCodes error -result $usage

test run-table-unknown-two {an unknown subcommand with two figure files} -body {
    run_table figure [file join $cases before.csv] [file join $cases after_inside.csv]
} -returnCodes error -result $usage

test run-table-unknown-guard {guard for guards, on the project's own files} -body {
    run_table guard [file join $root signoff rxfe.toml] [file join $root doc run_table.md]
} -returnCodes error -result $usage

test run-table-runs-extra {runs with a second folder} -setup {
    set spec [spec_folder runs_extra conv {100}]
} -body {
    run_table runs $spec $spec
} -cleanup {
    removeDirectory runs_extra
} -returnCodes error -result $usage

test run-table-no-subcommand {no arguments at all} -body {
    run_table
} -returnCodes error -result $usage

# the project's own benches against the committed table

test run-table-guard-rxfe {every bench of signoff/rxfe.toml against doc/run_table.md} -body {
    set output [run_table guards [file join $root signoff rxfe.toml] [file join $root doc run_table.md]]
    llength [split $output \n]
} -result 5

cleanupTests
file delete -force $scratch
