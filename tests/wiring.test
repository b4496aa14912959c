# Wiring capacitance of a net, studies/wiring/net_cap.py
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wiring]
set script [file join $root studies wiring net_cap.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_wiring_[pid]]
file mkdir $scratch

# Gives {EXIT-CODE OUTPUT} of net_cap.py on a case with the given arguments
proc net_cap {args} {
    global script
    set failed [catch {exec python3 $script {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind - status
    if {$kind ne "CHILDSTATUS"} {
        set status none
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc case {name} {
    return [file join $::cases $name.spice]
}

# cell.spice by hand: dp has 17.85 + 2.2 + 8.18 + 0.06 + 1.0 = 29.29 fF,
# with two capacitors to vbl in either order of nodes
test wiring-sum {the sum on dp, neighbours largest first} -body {
    net_cap [case cell] dp
} -result {0 {dp 29.29 fF
  to VDD 17.85 fF
  to vbl 9.18 fF
  to dn 2.20 fF
  to untied_substrate 0.06 fF}}

test wiring-other-net {dn, with a value in pF} -body {
    net_cap [case cell] dn
} -result {0 {dn 19.92 fF
  to VDD 17.72 fF
  to dp 2.20 fF}}

test wiring-no-net {a net with no capacitor} -body {
    net_cap [case cell] ifp
} -match glob -result {1 {net_cap.py: *cell.spice: no wiring capacitor on ifp}}

test wiring-unit {a unit ngspice would not read as intended} -body {
    net_cap [case unit] dp
} -match glob -result {1 {net_cap.py: *unit.spice:6: unreadable value 8.18q}}

test wiring-negative {a negative capacitor} -body {
    net_cap [case negative] dp
} -match glob -result {1 {net_cap.py: *negative.spice:6: unreadable value -8.18e-15}}

test wiring-zero {a capacitor of zero} -body {
    net_cap [case zero] dp
} -match glob -result {1 {net_cap.py: *zero.spice:6: value 0 is not a positive capacitance}}

test wiring-nan {a value of nan} -body {
    net_cap [case nan] dp
} -match glob -result {1 {net_cap.py: *nan.spice:6: unreadable value nan}}

test wiring-short-line {a capacitor without its value} -body {
    net_cap [case short] dp
} -match glob -result {1 {net_cap.py: *short.spice:6: a capacitor needs two nodes and a value: Cw2 vbl dp}}

test wiring-same-node {a capacitor with both ends on one net} -body {
    net_cap [case same] dp
} -match glob -result {1 {net_cap.py: *same.spice:6: both ends on dp}}

test wiring-missing {a netlist that is not there} -body {
    net_cap [file join $scratch nosuch.spice] dp
} -match glob -result {1 {net_cap.py: cannot read *nosuch.spice*}}

test wiring-not-utf8 {a byte that is no UTF-8} -setup {
    set path [file join $scratch binary.spice]
    set channel [open $path wb]
    puts -nonewline $channel "Cw0 dp VDD 1f\n\xff\xfe\n"
    close $channel
} -body {
    net_cap $path dp
} -match glob -result {1 {net_cap.py: cannot read *binary.spice*}}

test wiring-usage {one argument} -body {
    net_cap [case cell]
} -result {1 {net_cap.py: usage: net_cap.py NETLIST NET}}

# The second path: ngspice drives dp with 1 V at 1 MHz through the same
# capacitor cards, every other node held at 0 V, and the current gives the
# capacitance. The script's figure must agree within 0.1 %.
test wiring-ngspice {ngspice reads the same capacitance on dp as the script} -body {
    if {[auto_execok ngspice] eq ""} {
        return "ngspice is not installed"
    }
    set channel [open [case cell]]
    set lines [split [read $channel] \n]
    close $channel
    set cards {}
    set nodes {}
    foreach line $lines {
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+\S+$} $line -> first second]} {
            lappend cards $line
            lappend nodes $first $second
        }
    }
    set deck [list "* dp against the other nodes" {*}$cards "vdrive dp 0 dc 0 ac 1"]
    set index 0
    foreach node [lsort -unique $nodes] {
        if {$node ne "dp"} {
            lappend deck "vhold$index $node 0 dc 0"
            incr index
        }
    }
    lappend deck ".control" "ac lin 1 1meg 1meg" \
        "let cap = abs(i(vdrive)) / (2 * pi * 1e6)" "print cap" ".endc" ".end"
    set path [file join $::scratch dp.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    if {![regexp {cap\s*=\s*([-+0-9.eE]+)} $output -> simulated]} {
        return "no cap in the ngspice output:\n$output"
    }
    lassign [net_cap [case cell] dp] status text
    if {$status ne "0" || ![regexp {^dp (\S+) fF} $text -> summed]} {
        return "net_cap.py: exit $status\n$text"
    }
    set error [expr {abs($simulated * 1e15 - $summed) / $summed}]
    expr {$error < 1e-3 ? "agree" : "ngspice [expr {$simulated * 1e15}] fF, script $summed fF"}
} -result {agree}

file delete -force $scratch
cleanupTests
