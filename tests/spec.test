# Tests of the placement spec checker
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root nitile]
package require nitile

set leafdir [file join $root leaves]
set leaves [nitile::spec::read_leaves [file join $leafdir leaves.tcl]]
set cases [file join $root tests cases specs]

# Scratch files are made in a temporary folder, because tcltest would
# otherwise make them in the current folder, usually the repository root.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_spec_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [nitile::spec::evaluate [file join $::cases $name.tcl]]
}

proc errors_of {name {leaves ""}} {
    if {$leaves eq ""} {
        set leaves $::leaves
    }
    return [nitile::spec::check [case $name] $leaves $::leafdir]
}

proc keys_of {name {leaves ""}} {
    return [lmap pair [errors_of $name $leaves] {lindex $pair 0}]
}

proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] in {. ..}} {
            continue
        }
        lappend found $path
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        }
    }
    return $found
}

# real specs
test spec-pass-gm_pair {gm_pair passes} -body {
    nitile::spec::check [nitile::spec::evaluate [file join $root specs gm_pair.tcl]] $leaves $leafdir
} -result {}

test spec-pass-lo_quad {lo_quad passes} -body {
    nitile::spec::check [nitile::spec::evaluate [file join $root specs lo_quad.tcl]] $leaves $leafdir
} -result {}

# keys
test spec-key-unknown {an unknown key is named} -body {
    errors_of unknown_key
} -result {{columns {unknown key}}}

test spec-key-missing-unit {missing unit} -body {
    errors_of missing_unit
} -result {{unit {missing key}}}

# Without devices every letter of the pattern is also reported as having
# no device, so we expect those two pattern errors as well.
test spec-key-missing-devices {missing devices} -body {
    keys_of missing_devices
} -result {devices pattern pattern}

test spec-key-missing-devices-message {missing devices names its key first} -body {
    lindex [errors_of missing_devices] 0
} -result {devices {missing key}}

test spec-key-missing-dummies {missing dummies} -body {
    errors_of missing_dummies
} -result {{dummies {missing key}}}

test spec-key-missing-ring {missing ring} -body {
    errors_of missing_ring
} -result {{ring {missing key}}}

test spec-key-missing-pattern {neither pattern nor tiler} -body {
    errors_of missing_pattern
} -result {{pattern {missing key (or tiler)}}}

test spec-key-pattern-and-tiler {pattern and tiler together} -body {
    keys_of pattern_and_tiler
} -result {pattern}

# unit
test spec-unit-unknown {a leaf that leaves.tcl does not declare} -body {
    errors_of unknown_leaf
} -result {{unit {unknown leaf pfet_rf}}}

test spec-unit-tap-leaf {a tap tile cannot be the unit} -body {
    keys_of unit_tap_leaf
} -result {unit}

test spec-unit-file-missing {a declared leaf without its .mag} -setup {
    set declared [dict replace $leaves nfet_lvt [dict get $leaves nfet_rf]]
} -body {
    errors_of leaf_file_missing $declared
} -result {{unit {leaf file nfet_lvt.mag is missing}}}

# letters
test spec-letter-without-device {a pattern letter with no device} -body {
    errors_of letter_without_device
} -result {{pattern {letter C has no device}}}

test spec-device-without-letter {a device missing from the pattern} -body {
    errors_of device_without_letter
} -result {{devices {device C has no letter in the pattern}}}

# pattern shape
test spec-pattern-rows-unequal {rows of unequal length} -body {
    keys_of rows_unequal
} -result {pattern}

test spec-pattern-lower-case {a lower-case entry} -body {
    lsort -unique [keys_of pattern_entry_lower_case]
} -result {pattern}

test spec-pattern-two-letters {an entry of two letters} -body {
    errors_of pattern_entry_two_letters
} -result {{pattern {row 1 holds AB, not an upper-case letter}}}

# matched
test spec-matched-centroids-differ {A A B B is not common-centroid} -body {
    keys_of matched_centroids_differ
} -result {matched}

test spec-matched-letter-unknown {a matched letter outside the pattern} -body {
    keys_of matched_letter_unknown
} -result {matched}

test spec-matched-empty-set {an empty matched set is an error, not a crash} -body {
    keys_of matched_empty_set
} -result {matched}

test spec-matched-garbled {matched that is no list} -body {
    errors_of matched_garbled
} -result {{matched {not a list of sets}}}

test spec-matched-set-garbled {a matched set that is no list} -body {
    errors_of matched_set_garbled
} -result {{matched {a set is not a list of letters}}}

# dummies
test spec-dummies-zero {a count of 0 is refused} -body {
    errors_of dummy_count_zero
} -result {{dummies {left count 0 is below one}}}

test spec-dummies-one {a count of 1 passes} -body {
    errors_of dummy_count_one
} -result {}

test spec-dummies-not-integer {a count of 1.5 is refused} -body {
    keys_of dummy_count_not_integer
} -result {dummies}

test spec-dummies-not-integer-message {the message does not call 1.5 below one} -body {
    set message [lindex [errors_of dummy_count_not_integer] 0 1]
    list [string match *1.5* $message] [string match {*below one*} $message]
} -result {1 0}

# ring
test spec-ring-kind-unknown {only ptap rings are drawn} -body {
    errors_of ring_kind_unknown
} -result {{ring {unknown ring kind ntap}}}

# SPICE names
test spec-name-device-net {a device net that is not a SPICE name} -body {
    errors_of device_net_not_spice
} -result {{devices {A net drain+ is not a SPICE name}}}

test spec-name-dummy-net {a dummy net that is not a SPICE name} -body {
    keys_of dummy_net_not_spice
} -result {dummies}

test spec-name-ring-net {a ring net that is not a SPICE name} -body {
    keys_of ring_net_not_spice
} -result {ring}

# terminals and names
test spec-terminal-unknown {a field that nfet_rf has no terminal for} -body {
    errors_of terminal_unknown
} -result {{devices {B has W, which nfet_rf has no terminal for}}}

test spec-terminal-missing {a device without a net on S} -body {
    errors_of terminal_missing
} -result {{devices {B has no net on S}}}

test spec-name-repeated {two devices named M1} -body {
    errors_of device_name_repeated
} -result {{devices {B repeats the name M1}}}

# tilers
test spec-tiler-unknown {unknown tiler} -body {
    errors_of tiler_unknown
} -result {{tiler {unknown tiler interdigit}}}

test spec-tiler-bad-options {a tiler option that cross_quad lacks} -body {
    errors_of tiler_bad_options
} -result {{tiler {unknown option rows}}}

test spec-tiler-mirror-odd {bias_mirror at the first schematic's fingers, five and one leaves} -body {
    set spec [nitile::spec::evaluate [file join $root specs bias_mirror.tcl]]
    dict set spec tiler {mirror rows 2 counts {A 2 B 5 C 6 D 1}}
    nitile::spec::check $spec $leaves $leafdir
} -result {{tiler {counts B 5, D 1 cannot share the centre of two rows, which needs every count even}}}

# body and tracks
test spec-body-differs {B on tail while dummies and ring are on VSS} -body {
    keys_of body_net_differs
} -result {devices}

test spec-body-differs-message {the body error lists both nets} -body {
    lindex [errors_of body_net_differs] 0 1
} -match glob -result {*not {VSS tail}}

test spec-tracks-over {13 nets on a row of nfet_rf} -body {
    errors_of row_tracks_over
} -result {{pattern {row 0 needs 13 tracks and nfet_rf has 7}} {pattern {row 1 needs 13 tracks and nfet_rf has 7}}}

test spec-tracks-at-limit {7 nets on a row of nfet_rf pass} -body {
    errors_of row_tracks_at_limit
} -result {}

# several errors
test spec-two-errors {an unknown key and a dummy count of 0} -body {
    errors_of two_errors
} -result {{fingers {unknown key}} {dummies {bottom count 0 is below one}}}

# repeated keys
# A Tcl dict keeps only the last value of a repeated key, so these specs
# pass any check that reads them only as dicts.
test spec-repeat-key {tiler given twice at the top level} -body {
    errors_of key_repeated
} -result {{tiler {repeated key}}}

test spec-repeat-device-terminal {S given twice in device A} -body {
    errors_of device_terminal_repeated
} -result {{devices {A has S more than once}}}

test spec-repeat-device-terminal-nested {S given twice in a nested dict create} -body {
    errors_of device_terminal_repeated_nested
} -result {{devices {A has S more than once}}}

test spec-repeat-letter {letter A given twice in devices} -body {
    errors_of device_letter_repeated
} -result {{devices {repeated letter A}}}

test spec-repeat-ring {net given twice in the ring} -body {
    errors_of ring_field_repeated
} -result {{ring {repeated field net}}}

test spec-repeat-dummies {left given twice in the dummies} -body {
    errors_of dummy_field_repeated
} -result {{dummies {repeated field left}}}

test spec-repeat-tiler-option {columns given twice to the tiler} -body {
    errors_of tiler_option_repeated
} -result {{tiler {repeated option columns}}}

test spec-repeat-among-errors {repeats are reported with the other errors} -body {
    errors_of repeats_among_errors
} -result {{ring {repeated key}} {devices {A has S more than once}} {dummies {bottom count 0 is below one}}}

test spec-repeat-message {the printed error names the terminal} -body {
    nitile::spec::format_errors [errors_of device_terminal_repeated]
} -result {spec error: devices: A has S more than once}

test spec-odd-dict-create {dict create with an odd count is still refused} -body {
    case odd_dict_create
} -returnCodes error -match glob -result {*odd_dict_create.tcl does not evaluate: wrong # args*}

# leaf table
test spec-leaves-leaf-repeated {nfet_rf declared twice} -body {
    nitile::spec::read_leaves [file join $cases leaves_leaf_repeated.tcl]
} -returnCodes error -match glob -result {*leaves_leaf_repeated.tcl: repeated leaf nfet_rf}

test spec-leaves-field-repeated {w given twice in nfet_rf} -body {
    nitile::spec::read_leaves [file join $cases leaves_field_repeated.tcl]
} -returnCodes error -match glob -result {*leaves_field_repeated.tcl: nfet_rf has w more than once}

test spec-leaves-stripe-repeated {D given twice in the stripes of nfet_rf} -body {
    nitile::spec::read_leaves [file join $cases leaves_stripe_repeated.tcl]
} -returnCodes error -match glob -result {*leaves_stripe_repeated.tcl: nfet_rf has stripes for D more than once}

test spec-leaves-real {the committed leaf table has no repeats} -body {
    dict get [nitile::spec::read_leaves [file join $leafdir leaves.tcl]] nfet_rf kind
} -result {mos}

# n-well leaves
set pfet_cases [file join $root tests cases pfet]

test spec-leaves-well-n {the committed pfet sits in an n-well and nfet_rf in none} -body {
    list [dict get $leaves pfet well] [nitile::spec::in_nwell [dict get $leaves pfet]] \
        [nitile::spec::in_nwell [dict get $leaves nfet_rf]]
} -result {n 1 0}

test spec-leaves-strap-outside {strap columns one grid step past the right edge and not a number} -body {
    nitile::spec::read_leaves [file join $root tests cases mim leaves_strap_outside.tcl]
} -returnCodes error -match glob -result {*leaves_strap_outside.tcl: cap_mim_unit has strap column 13.085, which is no number within its width, cap_mim_unit has strap column edge, which is no number within its width}

test spec-leaves-well-unknown {a well other than n is refused} -body {
    nitile::spec::read_leaves [file join $pfet_cases leaves_well_unknown.tcl]
} -returnCodes error -match glob -result {*leaves_well_unknown.tcl: pfet has well p, and only n is known}

test spec-pfet-ring-none {pfet_pair without a ring passes} -body {
    errors_of pfet_pair
} -result {}

test spec-pfet-ptap-ring {the same spec with a p-tap ring is refused on its ring key} -body {
    nitile::spec::check [nitile::spec::evaluate [file join $pfet_cases pfet_pair_ptap_ring.tcl]] \
        $leaves $leafdir
} -result {{ring {pfet sits in an n-well, and a p-tap ring cannot be drawn around it}}}

test spec-pfet-ptap-ring-among-errors {the well error comes with the ring's other errors} -body {
    set spec [nitile::spec::evaluate [file join $pfet_cases pfet_pair_ptap_ring.tcl]]
    dict set spec ring {kind ptap net VDD+}
    nitile::spec::check $spec $leaves $leafdir
} -result {{ring {the ring needs a net that is a SPICE name}} {ring {pfet sits in an n-well, and a p-tap ring cannot be drawn around it}}}

test spec-nfet-ptap-ring {nfet_rf keeps its p-tap ring} -body {
    set spec [case mirror_dummy_source]
    dict set spec ring {kind ptap net VSS}
    nitile::spec::check $spec $leaves $leafdir
} -result {}

# files that are not specs
test spec-file-garbled {unbalanced braces} -body {
    case garbled_braces
} -returnCodes error -match glob -result {*garbled_braces.tcl does not evaluate: *}

test spec-file-odd-list {a value that is an odd-length list} -body {
    case odd_list
} -returnCodes error -match glob -result {*odd_list.tcl is not a dict}

test spec-file-missing {a spec file that does not exist} -body {
    case no_such_spec
} -returnCodes error -match glob -result {cannot read *no_such_spec.tcl}

test spec-check-not-dict {check on a value that is not a dict} -body {
    nitile::spec::check {unit nfet_rf devices} $leaves $leafdir
} -result {{spec {not a dict}}}

# build refuses a failing spec
# Magic runs on the spec with the sky130A magicrc. There is no constraint on
# these tests, so a machine without Magic fails them rather than skipping.
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc build_refusal {spec build stderr_path} {
    set rc [file join $::pdk_root sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $::root
    catch {
        exec env NITILE_SPEC=[file join $::cases $spec.tcl] NITILE_BUILD=$build \
            magic -dnull -noconsole -rcfile $rc nitile/build.tcl \
            < /dev/null > /dev/null 2> $stderr_path
    } output options
    cd $here
    set status [dict get $options -errorcode]
    set refused [list [lindex $status 0] [expr {[lindex $status 2] ne "" && [lindex $status 2] != 0}]]
    set channel [open $stderr_path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list $refused [lsearch -all -inline -glob $lines {spec error:*}] [files_under $build]]
}

test spec-build-writes-nothing {a failing spec stops the build before any view} -setup {
    set build [makeDirectory build]
    set stderr_path [makeFile {} magic.stderr]
} -body {
    build_refusal two_errors $build $stderr_path
} -cleanup {
    removeDirectory build
} -result {{CHILDSTATUS 1} {{spec error: fingers: unknown key} {spec error: dummies: bottom count 0 is below one}} {}}

test spec-build-repeat-writes-nothing {a repeated key stops the build before any view} -setup {
    set build [makeDirectory build]
    set stderr_path [makeFile {} magic.stderr]
} -body {
    build_refusal key_repeated $build $stderr_path
} -cleanup {
    removeDirectory build
} -result {{CHILDSTATUS 1} {{spec error: tiler: repeated key}} {}}

# straps and buses
test spec-pass-rf-cells {match_cap, bias_res and band_switch pass with their straps} -body {
    lmap cell {match_cap bias_res band_switch} {
        nitile::spec::check [nitile::spec::evaluate [file join $root specs $cell.tcl]] $leaves $leafdir
    }
} -result {{} {} {}}

# A spec of specs/ with its own straps key taken out and PAIRS added as
# written, so that a repeat stays visible to the checker.
# A built cell's spec with other straps. The rf key and ring straps go with
# the strap router only, so they are dropped too.
proc spec_plus {cell args} {
    set spec [dict remove [nitile::spec::evaluate [file join $::root specs $cell.tcl]] straps rf]
    if {[dict exists $spec ring straps]} {
        dict unset spec ring straps
    }
    return [concat $spec $args]
}

proc strap_errors {cell args} {
    nitile::spec::check [spec_plus $cell {*}$args] $::leaves $::leafdir
}

test spec-straps-one {a count of one passes} -body {
    strap_errors bias_res straps {count 1}
} -result {}

test spec-straps-zero {a count of zero is refused} -body {
    strap_errors bias_res straps {count 0}
} -result {{straps {count 0 is not a positive integer}}}

test spec-straps-negative {a negative count is refused} -body {
    strap_errors bias_res straps {count -2}
} -result {{straps {count -2 is not a positive integer}}}

test spec-straps-fraction {a count that is no integer is refused} -body {
    strap_errors bias_res straps {count 2.5}
} -result {{straps {count 2.5 is not a positive integer}}}

test spec-straps-word {a count that is a word is refused} -body {
    strap_errors bias_res straps {count six}
} -result {{straps {count six is not a positive integer}}}

test spec-straps-unknown-option {an unknown option is named, with the count still judged} -body {
    strap_errors bias_res straps {count 0 width 3}
} -result {{straps {unknown option width}} {straps {count 0 is not a positive integer}}}

test spec-straps-no-count {straps without a count} -body {
    strap_errors bias_res straps {}
} -result {{straps {no count}}}

test spec-straps-garbled {an odd list of options} -body {
    strap_errors bias_res straps {count}
} -result {{straps {not a dict of options}}}

test spec-straps-option-repeated {count given twice} -body {
    strap_errors bias_res straps {count 2 count 3}
} -result {{straps {repeated option count}}}

test spec-straps-key-repeated {the straps key given twice} -body {
    strap_errors bias_res straps {count 2} straps {count 3}
} -result {{straps {repeated key}}}

# The nine inner edges of the ten match_cap columns are the only strap
# sites, and match_cap has four strap nets.
test spec-straps-mim-at-limit {two straps for each of the four match_cap nets fit on nine edges} -body {
    strap_errors match_cap straps {count 2}
} -result {}

test spec-straps-mim-over {three do not} -body {
    strap_errors match_cap straps {count 3}
} -result {{straps {count 3 needs 12 straps for 4 nets, and a row of 10 13.08 um leaves has room for 9}}}

# 38 columns of 2.7 um hold 54 straps of 1.6 um at a 1.9 um pitch, and
# band_switch has five strap nets. The 36 columns of the switch study are
# set here, so that a new width in specs/band_switch.tcl does not move it.
proc switch_errors {count} {
    set spec [dict remove [nitile::spec::evaluate [file join $::root specs band_switch.tcl]] straps]
    dict set spec tiler {abba columns 36}
    dict set spec straps [list count $count]
    nitile::spec::check $spec $::leaves $::leafdir
}

test spec-straps-free-at-limit {nine straps for each of five nets fit on band_switch at 36 columns} -body {
    switch_errors 9
} -result {}

test spec-straps-free-placed {ten fit the sites, but the router finds no place for the last} -body {
    switch_errors 10
} -result {{straps {count 10: no place for met3 strap 10 of rfn}}}

test spec-straps-free-over {eleven are past the sites} -body {
    switch_errors 11
} -result {{straps {count 11 needs 55 straps for 5 nets, and a row of 38 2.70 um leaves has room for 54}}}

# gm_pair has six ports, and VSS, its ring and dummy net, gets no strap.
test spec-straps-nets {the ring net gets no straps} -body {
    list [strap_errors gm_pair straps {count 4}] [strap_errors gm_pair straps {count 5}] \
        [strap_errors gm_pair straps {count 6}]
} -result {{} {{straps {count 5: no place for met3 strap 5 of drain_n}}} {{straps {count 6 needs 24 straps for 4 nets, and a row of 14 2.70 um leaves has room for 20}}}}

test spec-straps-with-other-errors {straps errors come with the spec's other errors} -body {
    nitile::spec::check [concat [spec_plus bias_res straps {count 0}] {columns 8}] $leaves $leafdir
} -result {{columns {unknown key}} {straps {count 0 is not a positive integer}}}

test spec-straps-bad-pattern {a pattern that fails leaves the room unjudged} -body {
    set spec [dict remove [spec_plus bias_res straps {count 30}] tiler]
    dict set spec pattern {{A B} {A}}
    nitile::spec::check $spec $leaves $leafdir
} -result {{pattern {row 1 has 1 letters and row 0 has 2}}}

test spec-straps-message {the printed error names the key} -body {
    nitile::spec::format_errors [strap_errors match_cap straps {count 3}]
} -result {spec error: straps: count 3 needs 12 straps for 4 nets, and a row of 10 13.08 um leaves has room for 9}

cleanupTests
file delete -force $scratch
