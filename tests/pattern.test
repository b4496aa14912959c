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

# mirror
test tilers-mirror-two-rows {fal_load's counts in two rows} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B 8 C 8}} {A B C}
} -result {{B C A B C B C B C} {C B C B C B A C B}}

test tilers-mirror-one-row {the same counts in one row} -body {
    nitile::tilers::expand {mirror rows 1 counts {A 2 B 8 C 8}} {A B C}
} -result {{B C A B C B C B C C B C B C B A C B}}

test tilers-mirror-odd-middle {one odd count takes the middle of one row} -body {
    nitile::tilers::expand {mirror rows 1 counts {A 1 B 4 C 4}} {A B C}
} -result {{B C B C A C B C B}}

test tilers-mirror-ratio {leaf counts follow the counts option} -body {
    set pattern [nitile::tilers::expand {mirror rows 2 counts {A 4 B 10 C 12 D 2}} {A B C D}]
    set found {}
    foreach letter {A B C D} {
        lappend found $letter [llength [lsearch -all [concat {*}$pattern] $letter]]
    }
    set found
} -result {A 4 B 10 C 12 D 2}

test tilers-mirror-odd-two-rows {one count past even in two rows} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B 9 C 8}} {A B C}
} -returnCodes error -result {counts B 9 cannot share the centre of two rows, which needs every count even}

test tilers-mirror-first-bias {the first schematic's bias mirror in leaves} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B 5 C 6 D 1}} {A B C D}
} -returnCodes error -result {counts B 5, D 1 cannot share the centre of two rows, which needs every count even}

test tilers-mirror-two-odd-one-row {two odd counts in one row} -body {
    nitile::tilers::expand {mirror rows 1 counts {A 1 B 4 C 3}} {A B C}
} -returnCodes error -result {counts A 1, C 3 cannot all lie symmetric about the middle of one row, which holds one odd count}

test tilers-mirror-two-odd-one-row-reversed {the same with the odd counts on the other letters} -body {
    nitile::tilers::expand {mirror rows 1 counts {A 3 B 4 C 1}} {A B C}
} -returnCodes error -result {counts A 3, C 1 cannot all lie symmetric about the middle of one row, which holds one odd count}

test tilers-mirror-three-rows {rows past two} -body {
    nitile::tilers::expand {mirror rows 3 counts {A 2 B 2}} {A B}
} -returnCodes error -result {rows 3 is not 1 or 2}

test tilers-mirror-rows-zero {rows 0} -body {
    nitile::tilers::expand {mirror rows 0 counts {A 2 B 2}} {A B}
} -returnCodes error -result {rows 0 is not 1 or 2}

test tilers-mirror-no-rows {rows missing} -body {
    nitile::tilers::expand {mirror counts {A 2 B 2}} {A B}
} -returnCodes error -result {needs rows}

test tilers-mirror-no-counts {counts missing} -body {
    nitile::tilers::expand {mirror rows 2} {A B}
} -returnCodes error -result {needs counts}

test tilers-mirror-unknown-option {an option the tiler lacks} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B 2} columns 4} {A B}
} -returnCodes error -result {unknown option columns}

test tilers-mirror-count-missing {a device without a count} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2}} {A B}
} -returnCodes error -result {counts has no count for B}

test tilers-mirror-count-stray {a count for a letter that is no device} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B 2 E 2}} {A B}
} -returnCodes error -result {counts names E, which is no device}

test tilers-mirror-count-twice {a letter counted twice} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B 2 A 4}} {A B}
} -returnCodes error -result {counts names a letter twice}

test tilers-mirror-count-odd-list {counts without pairs} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 2 B}} {A B}
} -returnCodes error -result {counts must be letter and count pairs}

test tilers-mirror-count-garbled {counts that is no list} -body {
    nitile::tilers::expand {mirror rows 2 counts "A \{2 B 2"} {A B}
} -returnCodes error -result {counts must be letter and count pairs}

test tilers-mirror-count-zero {a count of zero} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 0 B 2}} {A B}
} -returnCodes error -result {count 0 of A is not a positive integer}

test tilers-mirror-count-word {a count that is a word} -body {
    nitile::tilers::expand {mirror rows 2 counts {A two B 2}} {A B}
} -returnCodes error -result {count two of A is not a positive integer}

test tilers-mirror-one-device {a reference without outputs} -body {
    nitile::tilers::expand {mirror rows 2 counts {A 4}} {A}
} -returnCodes error -result {mirror needs a reference and at least one output, not 1 device}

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
        {mirror rows 2 counts {A 2 B 8 C 8}} {A B C}
        {mirror rows 2 counts {A 2 B 10 C 10 D 6}} {A B C D}
        {mirror rows 2 counts {A 4 B 10 C 12 D 2}} {A B C D}
        {mirror rows 1 counts {A 1 B 4 C 4}} {A B C}
    } {
        lappend verdicts [nitile::pattern::centred [nitile::tilers::expand $call $letters] $letters]
    }
    set verdicts
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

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
