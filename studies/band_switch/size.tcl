# Sweeps the band switch width, run from the project root by make study-switch
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here study.tcl]

proc usage {message} {
    puts stderr "size.tcl: $message"
    puts stderr "usage: tclsh studies/band_switch/size.tcl ?-widths {12 24 ...}? ?-jobs N?\
        ?-build DIR? ?-report FILE?"
    exit 2
}

# options
set widths $study::sweep
set jobs [expr {[info exists env(JOBS)] && $env(JOBS) ne "" ? $env(JOBS) : ""}]
set build [file join $root build study band_switch]
set report [file join $here report.md]
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {![llength $arguments]} {
        usage "$option needs a value"
    }
    set arguments [lassign $arguments value]
    switch -- $option {
        -widths { set widths $value }
        -jobs { set jobs $value }
        -build { set build [file normalize $value] }
        -report { set report [file normalize $value] }
        default { usage "unknown option $option" }
    }
}
if {[catch {study::parse_widths $widths} widths]} {
    usage $widths
}
if {$jobs eq ""} {
    if {[catch {exec nproc} jobs]} {
        set jobs 1
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "-jobs must be a positive integer, not '$jobs'"
}
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
if {![file exists $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice]} {
    puts stderr "size.tcl: no sky130A ngspice models under $pdk"
    exit 1
}
foreach tool {ngspice python3} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "size.tcl: $tool is not on PATH"
        exit 1
    }
}

# commit and tree state, taken before the run writes anything
set started [clock milliseconds]
set commit unknown
set tree "tree state unknown"
if {![catch {exec git -C $root rev-parse --short HEAD} hash]} {
    set commit $hash
    if {![catch {exec git -C $root status --porcelain} status]} {
        set tree [expr {$status eq "" ? "clean tree" : "tree with uncommitted changes"}]
    }
}
set words [list tclsh [string map [list $root/ ""] [file normalize [info script]]]]
foreach word $argv {
    lappend words [expr {[regexp {\s} $word] ? "\"$word\"" : $word}]
}
set command [join $words]

# decks
file mkdir $build
foreach width $widths {
    set folder [file join $build $width]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel [study::deck $width $pdk]
    close $channel
}

# ngspice, up to $jobs at once
proc finish {width channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    close $log
    set ::exit_status($width) $status
    incr ::running -1
}

set queue $widths
set running 0
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $jobs} {
        set queue [lassign $queue width]
        set folder [file join $build $width]
        set log [open [file join $folder ngspice.log] w]
        cd $folder
        set channel [open |[list ngspice -b deck.cir 2>@1] r]
        cd $root
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $width $channel $log]
        incr running
        puts "size.tcl: ngspice for $width um started"
    }
    vwait running
}

# figures
set rows {}
set failed {}
foreach width $widths {
    if {$exit_status($width) != 0} {
        lappend failed "$width um: ngspice exited with $exit_status($width)"
        continue
    }
    if {[catch {study::figures $width [study::read_log [file join $build $width ngspice.log]]} row]} {
        lappend failed "$width um: $row"
        continue
    }
    lappend rows $row
}
if {[llength $failed]} {
    puts stderr "size.tcl: FAIL: no result for [join $failed "\n  "]"
    exit 1
}

# loss by scikit-rf
set pi [file join $build pi.tsv]
set losses [file join $build loss.tsv]
set plot [file join $build loss.png]
file delete $losses $plot
study::write_pi $pi $rows
if {[catch {study::scikit_rf [file join $here loss.py] $pi $losses $plot} message]} {
    puts stderr "size.tcl: FAIL: $message"
    exit 1
}
if {[catch {study::read_losses $losses $widths} losses]} {
    puts stderr "size.tcl: FAIL: $losses"
    exit 1
}
set complete {}
foreach row $rows {
    lassign [dict get $losses [dict get $row width]] on off
    lappend complete [dict merge $row [dict create loss_on_rf $on loss_off_rf $off]]
}
set rows $complete

# judge and report
set evaluation [study::evaluate $rows]
set plot_note [expr {[file exists $plot] ? "The loss plot is [string map [list $root/ ""] $plot]."
    : "No loss plot was drawn, because matplotlib is not installed."}]
set seconds [expr {([clock milliseconds] - $started + 500) / 1000}]
set run [dict create commit $commit tree $tree command $command seconds $seconds \
    date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"] plot $plot_note]
file mkdir [file dirname $report]
set channel [open $report.new w]
puts -nonewline $channel [study::report $rows $evaluation $run]
close $channel
file rename -force $report.new $report

set results [open [file join $build results.tsv] w]
set keys {width ron_dc ron_ac ronw cs_on cd_on cx_on cs_off cd_off cx_off ratio
    loss_on_sp loss_on_rf loss_off_sp loss_off_rf}
puts $results [join $keys \t]
foreach row $rows {
    set fields {}
    foreach key $keys {
        lappend fields [dict get $row $key]
    }
    puts $results [join $fields \t]
}
close $results

foreach check [dict get $evaluation checks] {
    set misses [dict get $check misses]
    puts "size.tcl: [expr {[llength $misses] ? "MISS" : "pass"}]: [dict get $check name],\
        worst [dict get $check worst]"
    foreach miss $misses {
        puts "  $miss"
    }
}
if {[dict get $evaluation chosen] ne ""} {
    puts "size.tcl: chosen width [dict get $evaluation chosen] um"
} else {
    puts "size.tcl: [dict get $evaluation note]"
}
puts "size.tcl: report in [string map [list $root/ ""] $report], run took $seconds s"
if {![dict get $evaluation pass]} {
    puts stderr "size.tcl: FAIL"
    exit 1
}
