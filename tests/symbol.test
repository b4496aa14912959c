# xschem symbols of the tiled cells and the rxfe schematic netlist
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sym]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

set rxfe_ports {VDD VSS RFP RFN AP AN BP BN GP GN LOP LON IFP IFN VLOAD VBRF IBIAS
    BAND D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE cards with their + continuations joined, comments dropped
proc cards {path} {
    set cards {}
    foreach line [split [read_file $path] \n] {
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![string match {\**} $line]} {
            lappend cards $line
        }
    }
    return $cards
}

proc words {card} {
    return [regexp -all -inline {\S+} $card]
}

# The ports of the only .subckt in a netlist
proc subckt_ports {path} {
    set found {}
    foreach card [cards $path] {
        if {[string equal -nocase [lindex [words $card] 0] .subckt]} {
            lappend found [lrange [words $card] 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] .subckt lines"
    }
    return [lindex $found 0]
}

# Gives {STATUS OUTPUT}. A command that cannot be started has the status
# "none", so a missing tool fails the test that needs it.
proc run {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind - status
    if {$kind ne "CHILDSTATUS"} {
        set status none
    }
    return [list $status $output]
}

# Netlists one_gm_pair.sch with the symbols in BUILD/sym and compares the
# ports of its XGM line with the .subckt line of build/netlist/gm_pair.spice.
# Gives "ok" or "fail: REASON".
proc gm_pair_symbol {build} {
    set expected [subckt_ports [file join $::root build netlist gm_pair.spice]]
    set work [exec mktemp -d]
    try {
        file mkdir [file join $work home .xschem]
        lassign [run env HOME=[file join $work home] PDK_ROOT=$::pdk_root NITILE_BUILD=$build \
            xschem -n -s -q -x -r --rcfile [file join $::root rxfe xschemrc] \
            --tcl {set undo_type memory} -o $work -N one.spice \
            [file join $::cases one_gm_pair.sch]] status output
        if {$status ne "0" || ![file exists [file join $work one.spice]]} {
            return "fail: xschem exit $status: $output"
        }
        set lines {}
        foreach card [cards [file join $work one.spice]] {
            if {[lindex [words $card] 0] eq "XGM"} {
                lappend lines [words $card]
            }
        }
    } finally {
        file delete -force $work
    }

    if {[llength $lines] != 1} {
        return "fail: [llength $lines] XGM lines in the netlist"
    }
    set line [lindex $lines 0]
    if {[lindex $line end] ne "gm_pair"} {
        return "fail: XGM instantiates [lindex $line end], not gm_pair"
    }
    set ports [lrange $line 1 end-1]
    if {$ports ne $expected} {
        return "fail: XGM ports {$ports} differ from the .subckt ports {$expected}"
    }
    return ok
}

# A scratch build folder whose sym/gm_pair.sym holds TEXT, or none for ""
proc scratch_build {text} {
    set build [exec mktemp -d]
    file mkdir [file join $build sym]
    if {$text ne ""} {
        set channel [open [file join $build sym gm_pair.sym] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $build
}

test symbol-gm-pair {the built gm_pair symbol gives the ports in .subckt order} -body {
    gm_pair_symbol [file join $root build]
} -result ok

test symbol-missing {no gm_pair.sym fails} -setup {
    set build [scratch_build ""]
} -body {
    gm_pair_symbol $build
} -cleanup {
    file delete -force $build
} -match glob -result {fail: xschem exit *Symbol not found: gm_pair.sym*}

test symbol-garbled {a gm_pair.sym cut short inside its K block fails} -setup {
    set text [read_file [file join $root build sym gm_pair.sym]]
    set build [scratch_build [string range $text 0 [string first template= $text]]]
} -body {
    gm_pair_symbol $build
} -cleanup {
    file delete -force $build
} -match glob -result {fail: xschem exit *malformed*}

test symbol-swapped {a hand-written gm_pair.sym with gate_p before drain_p fails} -setup {
    set build [scratch_build [read_file [file join $cases gm_pair_swapped.sym]]]
} -body {
    gm_pair_symbol $build
} -cleanup {
    file delete -force $build
} -result {fail: XGM ports {gate_p drain_p VSS drain_n gate_n} differ from the .subckt ports {drain_p gate_p VSS drain_n gate_n}}

# every cell of CELLS in the Makefile
test symbol-every-cell {each built symbol has its pins in .subckt order} -body {
    if {![regexp -line {^CELLS\s*:=\s*(\S.*)$} [read_file [file join $root Makefile]] -> cells]} {
        return "no CELLS in the Makefile"
    }
    set wrong {}
    foreach cell $cells {
        set pins {}
        foreach line [split [read_file [file join $root build sym $cell.sym]] \n] {
            if {[regexp {^B 5 .*\{name=(\S+)} $line -> pin]} {
                lappend pins $pin
            }
        }
        set ports [subckt_ports [file join $root build netlist $cell.spice]]
        if {$pins ne $ports} {
            lappend wrong "$cell: pins {$pins}, ports {$ports}"
        }
    }
    return $wrong
} -result {}

# The rule is run in a scratch copy with an empty HOME, as CI runs it. The
# netlist must hold the rxfe subcircuit alone, with one line per finger.
test schematic-rxfe {make writes rxfe.spice from rxfe.sch with an empty HOME} -setup {
    set work [exec mktemp -d]
    foreach part {Makefile nitile leaves specs rxfe} {
        file copy [file join $root $part] $work
    }
    set home [exec mktemp -d]
} -body {
    set here [pwd]
    cd $work
    lassign [run env HOME=$home make PDK_ROOT=$pdk_root build/netlist/rxfe.spice] status output
    cd $here
    if {$status ne "0"} {
        return "make: exit $status\n$output"
    }

    set problems {}
    set terminals {}
    set cells {}
    set subckts 0
    foreach card [cards [file join $work build netlist rxfe.spice]] {
        set words [words $card]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            incr subckts
            if {[lrange $words 1 end] ne [list rxfe {*}$rxfe_ports]} {
                lappend problems "subckt line: $card"
            }
        } elseif {$head eq ".ends"} {
            continue
        } elseif {![string match x* $head]} {
            lappend problems "not an instance: $card"
        } else {
            # quoted expressions such as ad='...' hold spaces
            regsub -all {\S+='[^']*'} $card {} plain
            set nets {}
            foreach word [lrange [words $plain] 1 end] {
                if {[regexp {^(nf|mult|m|MF)=(.*)$} $word -> key value] && $value ne "1"} {
                    lappend problems "[lindex $words 0] has $key=$value"
                }
                if {[string first = $word] < 0} {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            if {![string match sky130_fd_pr__* $model]} {
                dict incr cells $model
            }
            foreach net [lrange $nets 0 end-1] {
                dict incr terminals $net
            }
        }
    }
    if {$subckts != 1} {
        lappend problems "$subckts .subckt lines"
    }

    # a net on one terminal only is a mistyped label
    dict for {net count} $terminals {
        if {$count < 2 && $net ni $rxfe_ports} {
            lappend problems "net $net has one terminal"
        }
    }
    list [lsort [dict keys $cells]] $problems
} -cleanup {
    file delete -force $work $home
} -result {{band_switch bias_mirror bias_res bleeders fal_load gm_pair lo_quad match_cap} {}}

cleanupTests
