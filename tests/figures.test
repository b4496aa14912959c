package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_figures_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A hand calculation of the gm_pair centroid. Magic reports each gate by its
# lower left corner: x at 1.06 and 1.49 um inside the leaf and y at the
# diffusion edge, 0.85 um. Leaves are 2.70 by 4.50 um inside a 0.60 um ring,
# M1 and M2 sit in grid columns 1 to 12 (mean 6.5) and grid rows 1 and 2 of
# four, whose lower edges are 9.6 and 5.1 um.
set hand_x [expr {0.60 + 2.70 * 6.5 + (1.06 + 1.49) / 2}]
set hand_y [expr {(9.6 + 5.1) / 2 + 0.85}]

test figures-1.1 {the centroid check reports the hand-calculated gm_pair centroid} -setup {
    set copy [makeDirectory figures_copy]
    foreach part {Makefile nitile leaves specs checks} {
        file copy [file join $root $part] $copy
    }
} -body {
    set output [exec make -C $copy check-gm_pair 2>@1]
    regexp {\{A B\} at ([0-9.]+) ([0-9.]+) um} $output -> x y
    list [format %.3f $x] [format %.3f $y]
} -cleanup {
    removeDirectory figures_copy
} -result [list [format %.3f $hand_x] [format %.3f $hand_y]]

test figures-1.2 {the hand calculation itself} -body {
    list [format %.3f $hand_x] [format %.3f $hand_y]
} -result {19.425 8.200}

# The band switch's Ron at 108 um by the square law, with u0 binned by hand
# at the drawn L = 0.15 um and W = 3 um from the tt card ngspice selects
# (u0 0.0516079, lu0 -3.7039e-9, wu0 -4.53733e-8, pu0 7.24587e-15, toxe
# 4.148e-9, epsrox 3.9) and VTH = 0.731 V from the report. The drawn sizes
# leave out the model's length and width offsets, so we allow 10 %.
proc square_law_ron {width} {
    set l 0.15e-6
    set w 3e-6
    set u0 [expr {0.0516079 - 3.7039e-9 / $l - 4.53733e-8 / $w + 7.24587e-15 / ($l * $w)}]
    set cox [expr {3.9 * 8.8541878128e-12 / 4.148e-9}]
    return [expr {$l / ($u0 * $cox * $width * 1e-6 * (1.8 - 0.731))}]
}

proc report_ron {width} {
    set channel [open [file join $::root studies band_switch report.md]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim [string map {** ""} $cell]}]
        if {[lindex $cells 0] eq $width} {
            return [lindex $cells 1]
        }
    }
    error "report.md has no row for $width um"
}

test figures-2.1 {the study's Ron at 108 um agrees with the square law by hand within 10 %} -body {
    set hand [square_law_ron 108]
    set simulated [report_ron 108]
    set ratio [expr {$simulated / $hand}]
    list [format %.2f $hand] [expr {$ratio > 0.9 && $ratio < 1.1}]
} -result {5.60 1}

# bias_res by hand from the 5p73 card: one end of 68.05 ohm plus 56.46 ohm
# per um of the 4.11 um netlist length, six segments in parallel. The
# netlist simulation in tests/res.test must give 50 ohm within 5 %.
test figures-2.2 {bias_res, 50 ohm a side by hand} -body {
    format %.2f [expr {(68.05 + 56.46 * 4.11) / 6}]
} -result {50.02}

# One match_cap unit by hand from the kit's cap_mim_m3_1 figures (2 fF per
# um2 and 0.19 fF per um of perimeter) against ngspice on the model
test figures-2.3 {a 10 x 10 um MIM unit, 207.6 fF by hand, simulated within 2 %} -setup {
    set deck [makeFile {* one cap_mim_m3_1 unit at 5.5 GHz
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
XC top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VS top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 5.5e9 5.5e9
let c_ff = -imag(i(vs)) / (2 * pi * 5.5e9) * 1e15
print c_ff
.endc
.end
} mim_unit.sp]
} -body {
    if {[auto_execok ngspice] eq ""} {
        return "ngspice is not installed"
    }
    set hand [expr {2.0 * 10 * 10 + 0.19 * 4 * 10}]
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp {c_ff\s*=\s*([-0-9.eE+]+)} $output -> simulated]} {
        return "no c_ff in the ngspice output"
    }
    list [format %.1f $hand] [expr {abs($simulated / $hand - 1) < 0.02}]
} -cleanup {
    removeFile mim_unit.sp
} -result {207.6 1}

cleanupTests
file delete -force $scratch
