# Band switch study: ngspice reader, cross-checks, optimum and a short sweep
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases study]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nitile_study_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root studies band_switch study.tcl]
lappend auto_path [file join $root nitile]
package require nitile

proc log {name} {
    return [study::read_log [file join $::cases $name]]
}

# A width whose figures agree everywhere, with keys replaced by args.
proc row {width args} {
    set ron [expr {637.0 / $width}]
    set row [dict create width $width ron_dc $ron ron_ac $ron ronw 637.0 \
        loss_on_sp 1.0 loss_on_rf 1.0 loss_off_sp 1.8 loss_off_rf 1.8 \
        ratio 1.0 ratio_raw 2.0 vth 0.73 u0 0.05 u0_binned 0.026]
    foreach state {on off} {
        foreach part {cs cd cx} {
            dict set row ${part}_$state [expr {$width * 1e-15}]
            dict set row op_${part}_$state [expr {$width * 1e-15}]
        }
    }
    return [dict merge $row $args]
}

proc misses {check rows} {
    return [llength [lindex [study::$check $rows] 1]]
}

# ngspice output

test study-log-reads {a complete log of the 12 um run gives every figure} -body {
    set values [log good.out]
    list [llength [dict keys $values]] [dict get $values on_vth] [dict get $values model_toxe]
} -result [list [llength [study::measured_names]] 0.73053706384 4.148e-9]

test study-log-figures {figures of the 12 um run} -body {
    set row [study::figures 12 [log good.out]]
    list [format %.2f [dict get $row ron_dc]] [format %.2f [dict get $row ron_ac]] \
        [format %.1f [expr {[dict get $row cd_on] * 1e15}]] \
        [format %.2f [expr {[dict get $row cs_off] * 1e15}]] \
        [format %.3f [dict get $row loss_on_sp]]
} -result {53.10 52.99 13.2 0.23 3.292}

test study-log-missing-file {no ngspice output at all} -body {
    log absent.out
} -returnCodes error -match glob -result {study: no ngspice output */absent.out}

test study-log-missing-line {a log without the on-state VTH line} -body {
    log missing_line.out
} -returnCodes error -match glob -result {*: on_vth is missing}

test study-log-nan {a log with NaN for the off-state S21} -body {
    log nan.out
} -returnCodes error -match glob -result {*: off_s21_re is 'nan' (line 111)}

test study-log-garbled {a log cut short with control characters in two values} -body {
    log garbled.out
} -returnCodes error -match glob \
    -result {*off_vth is missing*on_y11_im is '8.88354??385e-05' (line 63)*on_y12_re appears 2 times*}

test study-log-error {a log in which ngspice reports an error} -body {
    log error.out
} -returnCodes error -match glob -result {*ngspice reported errors in *line 22: Error: no such parameter capbs.}

test study-scikit-rf-missing {no scikit-rf output} -body {
    study::read_losses [file join $cases absent.tsv] {12}
} -returnCodes error -match glob -result {study: no scikit-rf output *}

# optimum

test study-least-second {two widths, the second with less loss} -body {
    study::least_loss {24 0.9 36 0.7}
} -result 36

test study-least-first {two widths, the first with less loss} -body {
    study::least_loss {24 0.7 36 0.9}
} -result 24

test study-choose-interior {least loss inside the sweep} -body {
    study::choose_width {12 2.0 24 0.8 36 1.1}
} -result 24

test study-choose-first {least loss at the narrowest width} -body {
    study::choose_width {12 0.6 24 0.8 36 1.1}
} -returnCodes error -result {the least on-state loss, 0.600 dB at 12 um, lies at the sweep end (12 to 36 um), so no width is chosen}

test study-choose-last {least loss at the widest width} -body {
    study::choose_width {12 2.0 24 0.8 36 0.7}
} -returnCodes error -result {the least on-state loss, 0.700 dB at 36 um, lies at the sweep end (12 to 36 um), so no width is chosen}

test study-evaluate-end {a sweep-end optimum chooses nothing and fails the run} -body {
    set evaluation [study::evaluate [list [row 12 loss_on_sp 0.5] [row 24 loss_on_sp 0.8 loss_on_rf 0.8] \
        [row 36 loss_on_sp 0.9 loss_on_rf 0.9]]]
    list [dict get $evaluation chosen] [dict get $evaluation pass] [string match *sweep\ end* [dict get $evaluation note]]
} -result {{} 0 1}

test study-evaluate-passes {an interior optimum and agreeing figures pass} -body {
    set evaluation [study::evaluate [list [row 12 loss_on_sp 2.0 loss_on_rf 2.0] [row 24 loss_on_sp 0.8 loss_on_rf 0.8] \
        [row 36]]]
    list [dict get $evaluation chosen] [dict get $evaluation pass]
} -result {24 1}

test study-report-misses {the report marks a loss miss and says that no width is chosen} -body {
    set rows [list [row 12 loss_on_sp 0.5 loss_on_rf 0.5] [row 24 loss_on_sp 0.8 loss_on_rf 1.1] [row 36]]
    set run [dict create commit abc1234 tree "clean tree" date "2000-01-01 00:00 UTC" \
        command "tclsh studies/band_switch/size.tcl" seconds 1 plot ""]
    set text [study::report $rows [study::evaluate $rows] $run]
    list [regexp {\| loss, \.sp against scikit-rf \| [^|]+ \| 0\.300 dB \| \*\*MISS\*\* \|} $text] \
        [regexp {\n- \*\*MISS\*\* loss on at 24 um: } $text] \
        [regexp {\*\*No width is chosen\.\*\* The least on-state loss, 0\.500 dB at 12 um, lies at the sweep end} $text]
} -result {1 1 1}

# limits

test study-ron-outside {Ron at 10 MHz 10.1 % above the DC slope} -body {
    lindex [study::check_ron [list [row 12] [row 24 ron_ac [expr {637.0 / 24 * 1.101}]]]] 1
} -result {{Ron at 24 um: DC slope 26.54 ohm and Re Z at 10 MHz 29.22 ohm are 10.1 % apart (limit 10.0 %)}}

test study-ron-inside {Ron at 10 MHz 9.9 % below the DC slope} -body {
    misses check_ron [list [row 12] [row 24 ron_ac [expr {637.0 / 24 * 0.901}]]]
} -result 0

test study-ronw-outside {one Ron x W 10.1 % above the median} -body {
    misses check_ronw [list [row 12] [row 24] [row 36 ronw [expr {637.0 * 1.101}]]]
} -result 1

test study-ronw-inside {one Ron x W 9.9 % below the median} -body {
    misses check_ronw [list [row 12] [row 24] [row 36 ronw [expr {637.0 * 0.901}]]]
} -result 0

test study-cp-outside {off-state drain shunt 20.1 % above the op capacitances} -body {
    lindex [study::check_cp [list [row 24 cd_off [expr {24e-15 * 1.201}]]]] 1
} -result {{Cp off drain shunt at 24 um: AC admittance 28.82 fF and op capacitances 24 fF are 20.1 % apart (limit 20.0 %)}}

test study-cp-outside-low {on-state series 20.1 % below the op capacitances} -body {
    misses check_cp [list [row 24 cs_on [expr {24e-15 * 0.799}]]]
} -result 1

test study-cp-inside {every Cp 19.9 % off} -body {
    misses check_cp [list [row 24 cs_on [expr {24e-15 * 1.199}] cd_on [expr {24e-15 * 0.801}] \
        cx_on [expr {24e-15 * 1.199}] cs_off [expr {24e-15 * 0.801}] cd_off [expr {24e-15 * 1.199}] \
        cx_off [expr {24e-15 * 0.801}]]]
} -result 0

test study-loss-outside {scikit-rf 0.201 dB above .sp in the off state} -body {
    lindex [study::check_loss [list [row 24 loss_off_rf 2.001]]] 1
} -result {{loss off at 24 um: .sp 1.800 dB and scikit-rf 2.001 dB are 0.201 dB apart (limit 0.2 dB)}}

test study-loss-inside {scikit-rf 0.199 dB below .sp in the on state} -body {
    misses check_loss [list [row 24 loss_on_rf 0.801]]
} -result 0

test study-widths {widths must be positive multiples of 12 um} -body {
    list [study::parse_widths {396 12 96}] [catch {study::parse_widths {12 20}} message] $message
} -result {{12 96 396} 1 {study: width 20 um is not a positive multiple of 12 um (MS is built of nfet_rf leaves of two 3 um fingers in A B B A)}}

# short sweep with ngspice and scikit-rf, which fails when either is missing

test study-short-run {12, 96 and 396 um end to end, both losses agree} -setup {
    set folder [makeDirectory study_run]
} -body {
    set script [file join $root studies band_switch size.tcl]
    if {[catch {exec [info nameofexecutable] $script -widths {12 96 396} -jobs 2 \
            -build [file join $folder build] -report [file join $folder report.md] 2>@1} output]} {
        return "size.tcl failed: $output"
    }
    set channel [open [file join $folder build results.tsv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set keys [split [lindex $lines 0] \t]
    set widths {}
    set agree 1
    foreach line [lrange $lines 1 end] {
        set row [dict create {*}[concat {*}[lmap key $keys value [split $line \t] {list $key $value}]]]
        lappend widths [dict get $row width]
        foreach state {on off} {
            set sp [dict get $row loss_${state}_sp]
            set rf [dict get $row loss_${state}_rf]
            if {!([string is double -strict $sp] && [string is double -strict $rf]
                  && $sp > 0 && $rf > 0 && abs($sp - $rf) <= 0.2)} {
                set agree 0
            }
        }
    }
    set channel [open [file join $folder report.md]]
    set first [gets $channel]
    close $channel
    list $widths $agree [string match "Generated by studies/band_switch/size.tcl from commit *" $first] \
        [regexp {chosen width 96 um} $output]
} -cleanup {
    removeDirectory study_run
} -result {{12 96 396} 1 1 1}

# the cell takes the committed report's width: columns / 2 leaves of two
# 3 um fingers for each switch
test study-cell-width {band_switch is built at the width the report chose} -body {
    set channel [open [file join $root studies band_switch report.md]]
    set report [read $channel]
    close $channel
    if {![regexp {least on-state loss is [0-9.]+ dB at \*\*W = ([0-9]+) um\*\*} $report -> chosen]} {
        return "report.md names no chosen width"
    }
    set spec [nitile::spec::evaluate [file join $root specs band_switch.tcl]]
    lassign [dict get $spec tiler] tiler option columns
    if {$tiler ne "abba" || $option ne "columns"} {
        return "band_switch is tiled by [dict get $spec tiler], not {abba columns N}"
    }
    set width [expr {$columns / 2 * 2 * 3}]
    if {$width != $chosen} {
        return "report.md chose $chosen um, band_switch has $width um"
    }
    return "same width"
} -result {same width}

cleanupTests
file delete -force $scratch
