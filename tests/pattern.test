# Tests of the pattern arithmetic and the tilers
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root nitile]
package require nitile

set leafdir [file join $root leaves]
set leaves [nitile::spec::read_leaves [file join $leafdir leaves.tcl]]

# sums
test pattern-sums-abba {column and row sums of ABBA over BAAB} -body {
    nitile::pattern::sums {{A B B A} {B A A B}}
} -result {A {6 2 4} B {6 2 4}}

test pattern-sums-quad {A B C D over D C B A} -body {
    nitile::pattern::sums {{A B C D} {D C B A}}
} -result {A {3 1 2} B {3 1 2} C {3 1 2} D {3 1 2}}

test pattern-sums-unequal {letters of unequal count} -body {
    nitile::pattern::sums {{A A B}}
} -result {A {1 0 2} B {2 0 1}}

# centred
test pattern-centred-abba-row {one ABBA row} -body {
    nitile::pattern::centred {{A B B A}} {A B}
} -result 1

test pattern-centred-abba {ABBA over BAAB} -body {
    nitile::pattern::centred {{A B B A} {B A A B}} {A B}
} -result 1

test pattern-centred-quad {A B C D over D C B A, all four} -body {
    nitile::pattern::centred {{A B C D} {D C B A}} {A B C D}
} -result 1

test pattern-centred-quad-shifted {A B C D over C D A B, all four} -body {
    nitile::pattern::centred {{A B C D} {C D A B}} {A B C D}
} -result 0

test pattern-centred-quad-shifted-pair {A B C D over C D A B, A and B} -body {
    nitile::pattern::centred {{A B C D} {C D A B}} {A B}
} -result 0

test pattern-centred-quad-shifted-diagonal {A B C D over C D A B, A and C} -body {
    list [nitile::pattern::centred {{A B C D} {C D A B}} {A C}] \
        [nitile::pattern::centred {{A B C D} {C D A B}} {B D}]
} -result {1 1}

test pattern-centred-moved-column {one A moved by a column} -body {
    nitile::pattern::centred {{A B A B} {B A A B}} {A B}
} -result 0

test pattern-centred-moved-row {one A moved down a row} -body {
    nitile::pattern::centred {{B B B A} {A A A B}} {A B}
} -result 0

test pattern-centred-single {a set of one letter} -body {
    nitile::pattern::centred {{A A B}} {B}
} -result 1

# Counts differ here, so the cross-multiplication must give the same answer
# whichever letter comes first.
test pattern-centred-unequal-differ {A A B in both orders} -body {
    list [nitile::pattern::centred {{A A B}} {A B}] \
        [nitile::pattern::centred {{A A B}} {B A}]
} -result {0 0}

test pattern-centred-unequal-same {A B A in both orders} -body {
    list [nitile::pattern::centred {{A B A}} {A B}] \
        [nitile::pattern::centred {{A B A}} {B A}]
} -result {1 1}

test pattern-centred-unequal-rows {B A B twice in both orders} -body {
    list [nitile::pattern::centred {{B A B} {B A B}} {A B}] \
        [nitile::pattern::centred {{B A B} {B A B}} {B A}]
} -result {1 1}

# letters
test pattern-letters-order {letters in the order they first appear} -body {
    nitile::pattern::letters {{C A} {B C}}
} -result {C A B}

# with_dummies
test pattern-dummies-one {one dummy on every side} -body {
    nitile::pattern::with_dummies {{A B B A} {B A A B}} {left 1 right 1 top 1 bottom 1 net VSS}
} -result {{- - - - - -} {- A B B A -} {- B A A B -} {- - - - - -}}

test pattern-dummies-uneven {sides of different counts} -body {
    nitile::pattern::with_dummies {{A B} {B A}} {left 2 right 1 top 0 bottom 2}
} -result {{- - A B -} {- - B A -} {- - - - -} {- - - - -}}

test pattern-dummies-size {rows and columns of a padded cross quad} -body {
    set grid [nitile::pattern::with_dummies {{A B C D} {D C B A}} {left 3 right 2 top 1 bottom 4}]
    list [llength $grid] [lsort -unique [lmap row $grid {llength $row}]] \
        [lindex $grid 1] [lindex $grid end]
} -result {7 9 {- - - A B C D - -} {- - - - - - - - -}}

# abba
test tilers-abba-4 {abba of 4 columns} -body {
    nitile::tilers::expand {abba columns 4} {A B}
} -result {{A B B A}}

test tilers-abba-8 {abba of 8 columns} -body {
    nitile::tilers::expand {abba columns 8} {A B}
} -result {{A B B A A B B A}}

test tilers-abba-sorted {letters are sorted first} -body {
    nitile::tilers::expand {abba columns 4} {B A}
} -result {{A B B A}}

test tilers-abba-2 {abba of 2 columns} -body {
    nitile::tilers::expand {abba columns 2} {A B}
} -returnCodes error -result {abba needs a multiple of 4 columns, not 2}

test tilers-abba-four-devices {abba of four devices} -body {
    nitile::tilers::expand {abba columns 4} {A B C D}
} -returnCodes error -result {abba takes two devices, not 4}

# cross_quad of two devices
test tilers-cross-pair-2 {cross_quad of two devices, 2 columns} -body {
    nitile::tilers::expand {cross_quad columns 2} {A B}
} -result {{A B} {B A}}

test tilers-cross-pair-4 {cross_quad of two devices, 4 columns} -body {
    nitile::tilers::expand {cross_quad columns 4} {A B}
} -result {{A B B A} {B A A B}}

test tilers-cross-pair-8 {cross_quad of two devices, 8 columns} -body {
    nitile::tilers::expand {cross_quad columns 8} {A B}
} -result {{A B B A A B B A} {B A A B B A A B}}

test tilers-cross-pair-6 {cross_quad of two devices, 6 columns} -body {
    nitile::tilers::expand {cross_quad columns 6} {A B}
} -returnCodes error -result {cross_quad of two devices needs 2 columns or a multiple of 4, not 6}

# cross_quad of four devices
test tilers-cross-quad-4 {cross_quad of four devices, 4 columns} -body {
    nitile::tilers::expand {cross_quad columns 4} {A B C D}
} -result {{A B C D} {D C B A}}

test tilers-cross-quad-8 {cross_quad of four devices, 8 columns} -body {
    nitile::tilers::expand {cross_quad columns 8} {A B C D}
} -result {{A B C D D C B A} {A B C D D C B A}}

test tilers-cross-quad-2 {cross_quad of four devices, 2 columns} -body {
    nitile::tilers::expand {cross_quad columns 2} {A B C D}
} -returnCodes error -result {cross_quad of four devices needs a multiple of 4 columns, not 2}

test tilers-cross-quad-three {cross_quad of three devices} -body {
    nitile::tilers::expand {cross_quad columns 4} {A B C}
} -returnCodes error -result {cross_quad takes two or four devices, not 3}

# every tiler output is common-centroid
test tilers-centred {each expansion centres all its letters} -body {
    set verdicts {}
    foreach {call letters} {
        {abba columns 4} {A B}
        {abba columns 8} {A B}
        {cross_quad columns 2} {A B}
        {cross_quad columns 4} {A B}
        {cross_quad columns 8} {A B}
        {cross_quad columns 4} {A B C D}
        {cross_quad columns 8} {A B C D}
        {cross_quad columns 12} {A B C D}
    } {
        lappend verdicts [nitile::pattern::centred [nitile::tilers::expand $call $letters] $letters]
    }
    set verdicts
} -result {1 1 1 1 1 1 1 1}

# call errors
test tilers-unknown {unknown tiler} -body {
    nitile::tilers::expand {interdigit columns 4} {A B}
} -returnCodes error -result {unknown tiler interdigit}

test tilers-odd-options {an option without a value} -body {
    nitile::tilers::expand {abba columns} {A B}
} -returnCodes error -result {options of abba must come in pairs}

test tilers-unknown-option {an option the tiler lacks} -body {
    nitile::tilers::expand {cross_quad columns 4 rows 2} {A B}
} -returnCodes error -result {unknown option rows}

test tilers-no-columns {no columns} -body {
    nitile::tilers::expand {abba} {A B}
} -returnCodes error -result {needs columns}

test tilers-columns-zero {columns 0} -body {
    nitile::tilers::expand {cross_quad columns 0} {A B}
} -returnCodes error -result {columns 0 is not a positive integer}

test tilers-columns-not-integer {columns 4.0} -body {
    nitile::tilers::expand {abba columns 4.0} {A B}
} -returnCodes error -result {columns 4.0 is not a positive integer}

test tilers-columns-word {columns four} -body {
    nitile::tilers::expand {cross_quad columns four} {A B C D}
} -returnCodes error -result {columns four is not a positive integer}

# matched sets in the checker
set quad [dict create \
    unit    nfet_rf \
    pattern {{A B C D} {C D A B}} \
    devices {A {name M3 D ifp G lop S drain_p B VSS}
             B {name M4 D ifn G lon S drain_p B VSS}
             C {name M5 D ifp G lon S drain_n B VSS}
             D {name M6 D ifn G lop S drain_n B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}]

test pattern-check-matched-all {by default all four letters must share a centroid} -body {
    nitile::spec::check $quad $leaves $leafdir
} -result {{matched {the centroids of {A B C D} differ in the pattern}}}

test pattern-check-matched-pairs {A with B and C with D differ} -body {
    nitile::spec::check [dict replace $quad matched {{A B} {C D}}] $leaves $leafdir
} -result {{matched {the centroids of {A B} differ in the pattern}} {matched {the centroids of {C D} differ in the pattern}}}

test pattern-check-matched-diagonals {A with C and B with D coincide} -body {
    nitile::spec::check [dict replace $quad matched {{A C} {B D}}] $leaves $leafdir
} -result {}

test pattern-check-matched-quad {the half-turn quad passes} -body {
    nitile::spec::check [dict replace $quad pattern {{A B C D} {D C B A}}] $leaves $leafdir
} -result {}

cleanupTests
