# xschem symbol of a tiled cell: tclsh nitile/symbol.tcl NETLIST SYMBOL
namespace eval nitile::symbol {}

# The cell name and ports of the only .subckt in a netlist
proc nitile::symbol::subckt {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend found [lrange $words 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] .subckt lines, not one"
    }

    set ports {}
    foreach word [lrange [lindex $found 0] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            error "$path: port $word is not a plain SPICE name"
        }
        lappend ports $word
    }
    set cell [lindex $found 0 0]
    if {$cell eq "" || ![llength $ports]} {
        error "$path: the .subckt line has no cell name or no ports"
    }
    return [list $cell $ports]
}

# Pins in port order, the first half down the left side and the rest down
# the right, on the 20 unit pitch that xschem snaps to.
proc nitile::symbol::text {ports} {
    set rows [expr {([llength $ports] + 1) / 2}]
    set longest 0
    foreach port $ports {
        set longest [expr {max($longest, [string length $port])}]
    }
    set half [expr {10 * int(ceil((12 * $longest + 20) / 20.0))}]
    set pin [expr {$half + 20}]
    set bottom [expr {20 * $rows}]

    # Type primitive keeps xschem from looking for a CELL.sch and writing an
    # empty .subckt for it. The cell's own netlist comes from nitile.
    set lines [list \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" \
        "K {type=primitive" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=X1\"" \
        "}" \
        "V {}" "S {}" "E {}" \
        "L 4 -$half -20 $half -20 {}" \
        "L 4 -$half $bottom $half $bottom {}" \
        "L 4 -$half -20 -$half $bottom {}" \
        "L 4 $half -20 $half $bottom {}"]

    set index 0
    foreach port $ports {
        if {$index < $rows} {
            set y [expr {20 * $index}]
            lappend lines \
                "L 4 -$pin $y -$half $y {}" \
                "B 5 [expr {-$pin - 2.5}] [expr {$y - 2.5}] [expr {-$pin + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}" \
                "T {$port} [expr {-$half + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            set y [expr {20 * ($index - $rows)}]
            lappend lines \
                "L 4 $half $y $pin $y {}" \
                "B 5 [expr {$pin - 2.5}] [expr {$y - 2.5}] [expr {$pin + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}" \
                "T {$port} [expr {$half - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
        incr index
    }
    lappend lines \
        "T {@symname} -$half -45 0 0 0.3 0.3 {}" \
        "T {@name} -$half [expr {$bottom + 5}] 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

proc nitile::symbol::write {netlist symbol} {
    lassign [subckt $netlist] cell ports
    set name [file rootname [file tail $symbol]]
    if {$cell ne $name} {
        error "$netlist holds .subckt $cell, but the symbol is named $name"
    }
    file mkdir [file dirname $symbol]
    set scratch $symbol.[pid]
    set channel [open $scratch w]
    puts -nonewline $channel [text $ports]
    close $channel
    file rename -force $scratch $symbol
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh nitile/symbol.tcl NETLIST SYMBOL"
        exit 1
    }
    if {[catch {nitile::symbol::write {*}$argv} message]} {
        puts stderr "nitile: symbol: $message"
        exit 1
    }
}
