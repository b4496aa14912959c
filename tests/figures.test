package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_figures_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A hand calculation of the gm_pair centroid. Magic reports each gate by its
# lower left corner: x at 1.06 and 1.49 um inside the leaf and y at the
# diffusion edge, 0.85 um. Leaves are 2.70 by 4.50 um inside a 0.60 um ring,
# M1 and M2 sit in grid columns 1 to 8 (mean 4.5) and grid rows 1 and 2 of
# four, whose lower edges are 9.6 and 5.1 um.
set hand_x [expr {0.60 + 2.70 * 4.5 + (1.06 + 1.49) / 2}]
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
} -result {14.025 8.200}

cleanupTests
file delete -force $scratch
