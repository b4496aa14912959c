# Runs every tests/*.test in its own tclsh and sums the results. A failing
# test named in tests/misses.txt is a listed miss: it is printed and does
# not fail the run.
set here [file dirname [file normalize [info script]]]
set misses {}
set list [file join $here misses.txt]
if {[file exists $list]} {
    set channel [open $list]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set skipped 0
set failures {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+\d+} $line -> pass skip]} {
            incr passed $pass
            incr skipped $skip
            set counted 1
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failures $name
        }
    }
    if {!$counted} {
        puts $output
        puts "[file tail $file]: no tcltest summary (exit status $status)"
        lappend failures [file tail $file]
    } elseif {[regexp {Failed\s+[1-9]} $output]} {
        puts $output
    }
}

set gating {}
foreach name $failures {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend gating $name
    }
}
foreach name $misses {
    if {$name ni $failures} {
        puts "listed miss now passes: $name"
    }
}
puts "tcltest: $passed passed, [llength $gating] failed, $skipped skipped"
exit [expr {[llength $gating] > 0}]
