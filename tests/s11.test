# S11 cross-check, crosscheck/s11.py
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crosscheck s11]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set card [file join $pdk_root sky130A libs.tech combined continuous parameters_cap_nom.spice]

# Gives {STATUS FIRST-LINE} of one run on a run folder of the cases. Any
# other input can be swapped for a case file, as in -fixture fixture_r1p.inc.
proc s11 {run args} {
    lassign [s11_output $run {*}$args] status output
    return [list $status [lindex [split $output \n] 0]]
}

proc s11_output {run args} {
    global root cases card
    set inputs [dict merge [dict create -fixture fixture.inc -switch switch.md \
        -card $card -match-cap match_cap.spice] $args]
    set command [list python3 [file join $root crosscheck s11.py]]
    dict for {option name} $inputs {
        lappend command -$option [file join $cases $name]
    }
    set status [catch {exec {*}$command [file join $cases $run] 2>@1} output]
    return [list $status $output]
}

# judge() on POINTS frequencies from 1.5 to 3.5 GHz. Both curves are numpy
# expressions, where dip(at) is a straight line through Gamma = 0 at AT and
# moved(gamma, at, by) shifts the point nearest AT by BY.
set judge_script {
import importlib.util
import sys

import numpy as np

spec = importlib.util.spec_from_file_location("s11", sys.argv[1])
s11 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(s11)
frequency = np.linspace(1.5e9, 3.5e9, int(sys.argv[2]))

def dip(at):
    return 0.3 * (frequency - at) / 1e9 + 0j

def moved(gamma, at, by):
    gamma = gamma.copy()
    gamma[np.argmin(np.abs(frequency - at))] += by
    return gamma

try:
    passed, summary = s11.judge(frequency, eval(sys.argv[3]), eval(sys.argv[4]))
except s11.CrossCheckError as error:
    passed, summary = False, str(error)
print(("PASS: " if passed else "FAIL: ") + summary)
sys.exit(0 if passed else 1)
}

proc judge {points sp skrf} {
    global root judge_script
    set status [catch {exec python3 -c $judge_script [file join $root crosscheck s11.py] \
        $points $sp $skrf 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

# sparam at tt, signoff/rxfe.toml sparam --schematic --corner tt
test s11-pass {the tt run agrees with scikit-rf} -body {
    s11 tt
} -result {0 {s11 cross-check: PASS: worst |dGamma| 0.0051 at 2.330 GHz (limit 0.02), minimum 2.480 GHz (.sp) against 2.470 GHz (scikit-rf), -0.40 % (limit 2 %)}}

# the network the tt run was judged against, and the gap without MS
test s11-details {the second line of the tt run} -body {
    lindex [split [lindex [s11_output tt] 1] \n] 1
} -result {L1 3.900 nH, L2 1.500 nH, C 824.2 fF, MS off 2.1 fF series, 49.2 / 53.2 fF shunt; without MS the worst |dGamma| is 0.0634}

test s11-three-points {the tt run cut to 2.45, 2.48 and 2.50 GHz} -body {
    s11 three_points
} -result {0 {s11 cross-check: PASS: worst |dGamma| 0.0051 at 2.450 GHz (limit 0.02), minimum 2.480 GHz (.sp) against 2.480 GHz (scikit-rf), +0.00 % (limit 2 %)}}

test s11-short {the tt run cut to 2.40 to 2.56 GHz still agrees} -body {
    s11 short
} -result {0 {s11 cross-check: PASS: worst |dGamma| 0.0051 at 2.400 GHz (limit 0.02), minimum 2.480 GHz (.sp) against 2.470 GHz (scikit-rf), -0.40 % (limit 2 %)}}

# Complex reflection
test s11-gamma-past {one point 0.0201 off at 2 GHz, at right angles to Gamma} -body {
    judge 201 dip(2.45e9) moved(dip(2.45e9),2.0e9,0.0201j)
} -result {1 {FAIL: worst |dGamma| 0.0201 at 2.000 GHz (limit 0.02), minimum 2.450 GHz (.sp) against 2.450 GHz (scikit-rf), +0.00 % (limit 2 %)}}

test s11-gamma-inside {one point 0.0199 off at 2 GHz, at right angles to Gamma} -body {
    judge 201 dip(2.45e9) moved(dip(2.45e9),2.0e9,0.0199j)
} -result {0 {PASS: worst |dGamma| 0.0199 at 2.000 GHz (limit 0.02), minimum 2.450 GHz (.sp) against 2.450 GHz (scikit-rf), +0.00 % (limit 2 %)}}

# Minimum at a sweep end
test s11-sp-low-end {the .sp minimum at 1.5 GHz} -body {
    judge 201 dip(1.50e9) dip(1.51e9)
} -result {1 {FAIL: the .sp minimum lies at the sweep end, 1.500 GHz}}

test s11-sp-high-end {the .sp minimum at 3.5 GHz} -body {
    judge 201 dip(3.50e9) dip(3.49e9)
} -result {1 {FAIL: the .sp minimum lies at the sweep end, 3.500 GHz}}

test s11-skrf-low-end {the scikit-rf minimum at 1.5 GHz} -body {
    judge 201 dip(1.51e9) dip(1.50e9)
} -result {1 {FAIL: the scikit-rf minimum lies at the sweep end, 1.500 GHz}}

test s11-skrf-high-end {the scikit-rf minimum at 3.5 GHz} -body {
    judge 201 dip(3.49e9) dip(3.50e9)
} -result {1 {FAIL: the scikit-rf minimum lies at the sweep end, 3.500 GHz}}

test s11-cut-at-minimum {the tt run from 2.48 GHz up starts at the .sp minimum} -body {
    s11 from_2.48
} -result {1 {s11 cross-check: FAIL: the .sp minimum lies at the sweep end, 2.480 GHz}}

# Minima apart, 1 MHz steps. The curves differ by 0.3 per GHz of the shift,
# which keeps |dGamma| at 0.0126 or less.
test s11-minimum-above-past {the .sp minimum 2.1 % above scikit-rf} -body {
    judge 2001 dip(2.042e9) dip(2.000e9)
} -match glob -result {1 {FAIL: worst |dGamma| 0.0126 at * minimum 2.042 GHz (.sp) against 2.000 GHz (scikit-rf), -2.06 % (limit 2 %)}}

test s11-minimum-above-inside {the .sp minimum 1.9 % above scikit-rf} -body {
    judge 2001 dip(2.038e9) dip(2.000e9)
} -match glob -result {0 {PASS: worst |dGamma| 0.0114 at * minimum 2.038 GHz (.sp) against 2.000 GHz (scikit-rf), -1.86 % (limit 2 %)}}

test s11-minimum-below-past {the .sp minimum 2.1 % below scikit-rf} -body {
    judge 2001 dip(1.958e9) dip(2.000e9)
} -match glob -result {1 {FAIL: worst |dGamma| 0.0126 at * minimum 1.958 GHz (.sp) against 2.000 GHz (scikit-rf), +2.15 % (limit 2 %)}}

test s11-minimum-below-inside {the .sp minimum 1.9 % below scikit-rf} -body {
    judge 2001 dip(1.962e9) dip(2.000e9)
} -match glob -result {0 {PASS: worst |dGamma| 0.0114 at * minimum 1.962 GHz (.sp) against 2.000 GHz (scikit-rf), +1.94 % (limit 2 %)}}

# Run folder
test s11-no-sdd11 {a run without sdd11.txt} -body {
    s11 no_sdd11
} -match glob -result {1 {s11 cross-check: FAIL: */no_sdd11/sdd11.txt: No such file or directory}}

test s11-no-zgate {a run without zgate.txt} -body {
    s11 no_zgate
} -match glob -result {1 {s11 cross-check: FAIL: */no_zgate/zgate.txt: No such file or directory}}

test s11-garbled {a letter O for a zero in sdd11.txt} -body {
    s11 garbled
} -match glob -result {1 {s11 cross-check: FAIL: */garbled/sdd11.txt: line 7 is garbled}}

test s11-bad-byte {a byte that is no UTF-8 in sdd11.txt} -body {
    s11 bad_byte
} -match glob -result {1 {s11 cross-check: FAIL: */bad_byte/sdd11.txt: not a text file}}

test s11-nan {a nan in sdd11.txt} -body {
    s11 nan
} -match glob -result {1 {s11 cross-check: FAIL: */nan/sdd11.txt: line 8 is garbled}}

test s11-columns {a fourth column on one line of sdd11.txt} -body {
    s11 columns
} -match glob -result {1 {s11 cross-check: FAIL: */columns/sdd11.txt: line 8 is garbled}}

test s11-repeated {2.46 GHz twice in both files} -body {
    s11 repeated
} -match glob -result {1 {s11 cross-check: FAIL: */repeated/sdd11.txt: frequencies do not rise}}

test s11-header {zgate.txt with its columns named the other way round} -body {
    s11 header
} -match glob -result {1 {s11 cross-check: FAIL: */header/zgate.txt: header is not frequency zgate_re zgate_im}}

test s11-two-points {a run of two points} -body {
    s11 two_points
} -match glob -result {1 {s11 cross-check: FAIL: */two_points/sdd11.txt: 2 points, at least 3 needed}}

test s11-falling {zgate.txt with 2.47 and 2.48 GHz exchanged} -body {
    s11 falling
} -match glob -result {1 {s11 cross-check: FAIL: */falling/zgate.txt: frequencies do not rise}}

test s11-grids {zgate.txt in 20 MHz steps against 10 MHz} -body {
    s11 grids
} -result {1 {s11 cross-check: FAIL: sdd11.txt and zgate.txt have different frequencies}}

# Fixture
test s11-no-l2 {a fixture without .param l2} -body {
    s11 tt -fixture fixture_no_l2.inc
} -match glob -result {1 {s11 cross-check: FAIL: */fixture_no_l2.inc: no .param l2}}

test s11-fixture-garbled {a fixture with l1 = 3.9x} -body {
    s11 tt -fixture fixture_garbled.inc
} -match glob -result {1 {s11 cross-check: FAIL: */fixture_garbled.inc: l1: 3.9x is no number}}

test s11-r1p {a fixture with R1P for Q = 10} -body {
    s11 tt -fixture fixture_r1p.inc
} -match glob -result {1 {s11 cross-check: FAIL: */fixture_r1p.inc: R1P is not 2 pi f0 l1 / 8}}

test s11-r1n {a fixture with R1N for Q = 10} -body {
    s11 tt -fixture fixture_r1n.inc
} -match glob -result {1 {s11 cross-check: FAIL: */fixture_r1n.inc: R1N is not 2 pi f0 l1 / 8}}

foreach {case text} {l1_zero {l1 = 0} l2_negative {l2 = -1.5n} f0_zero {f0 = 0}} {
    test s11-$case "a fixture with $text" -body {
        s11 tt -fixture fixture_$case.inc
    } -match glob -result "1 {s11 cross-check: FAIL: */fixture_$case.inc: $text must be positive}"
}

test s11-meg {the tt run with f0 written as 2450meg} -body {
    s11 tt -fixture fixture_f0_meg.inc
} -result {0 {s11 cross-check: PASS: worst |dGamma| 0.0051 at 2.330 GHz (limit 0.02), minimum 2.480 GHz (.sp) against 2.470 GHz (scikit-rf), -0.40 % (limit 2 %)}}

# Band switch report
test s11-no-bold {a results table with no chosen width} -body {
    s11 tt -switch switch_no_bold.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_no_bold.md: 0 chosen widths, expected 1}}

test s11-two-bold {a results table with two chosen widths} -body {
    s11 tt -switch switch_two_bold.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_two_bold.md: 2 chosen widths, expected 1}}

test s11-no-table {a band switch report without its results table} -body {
    s11 tt -switch switch_no_table.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_no_table.md: no results table}}

test s11-no-columns {a results table whose off-state series column is renamed} -body {
    s11 tt -switch switch_no_columns.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_no_columns.md: no off-state Cp columns}}

test s11-switch-garbled {a letter l in the chosen row's series Cp} -body {
    s11 tt -switch switch_garbled.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_garbled.md: garbled row **108**}}

test s11-switch-zero {the chosen row with a series Cp of 0.0 fF} -body {
    s11 tt -switch switch_zero.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_zero.md: Cp of row **108** must be positive}}

test s11-switch-negative {the chosen row with a source shunt of -53.2 fF} -body {
    s11 tt -switch switch_negative.md
} -match glob -result {1 {s11 cross-check: FAIL: */switch_negative.md: Cp of row **108** must be positive}}

# The 48 um row has 0.9 fF in series. The tt run was made with the 108 um
# switch, so it fails on the reflection, not on the report.
test s11-switch-small-read {the 48 um row read as the chosen width} -body {
    exec python3 -c {
import importlib.util
import sys
spec = importlib.util.spec_from_file_location("s11", sys.argv[1])
s11 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(s11)
print(" ".join(f"{value * 1e15:.1f}" for value in s11.switch_off(sys.argv[2])))
} [file join $root crosscheck s11.py] [file join $cases switch_small.md]
} -result {0.9 21.9 23.6}

test s11-switch-small-run {the tt run against the 48 um switch} -body {
    s11 tt -switch switch_small.md
} -result {1 {s11 cross-check: FAIL: worst |dGamma| 0.0333 at 1.520 GHz (limit 0.02), minimum 2.480 GHz (.sp) against 2.460 GHz (scikit-rf), -0.81 % (limit 2 %)}}

# Capacitor card and match_cap
test s11-no-ca {a card without sw_cap_mim_ca} -body {
    s11 tt -card card_no_ca.spice
} -match glob -result {1 {s11 cross-check: FAIL: */card_no_ca.spice: no sw_cap_mim_ca}}

test s11-card-garbled {a card with a letter O in sw_cap_mim_ca} -body {
    s11 tt -card card_garbled.spice
} -match glob -result {1 {s11 cross-check: FAIL: */card_garbled.spice: garbled sw_cap_mim_ca}}

test s11-unit-garbled {a CP unit with w=10x} -body {
    s11 tt -match-cap match_cap_garbled.spice
} -match glob -result {1 {s11 cross-check: FAIL: */match_cap_garbled.spice: 10x is no number}}

test s11-no-cp {a match_cap netlist without XCP units} -body {
    s11 tt -match-cap match_cap_no_cp.spice
} -match glob -result {1 {s11 cross-check: FAIL: */match_cap_no_cp.spice: no CP units}}

# ngspice multiplies an X instance by m=, so four units at m=1 and one at
# m=4 are the same capacitor.
test s11-unit-multiplier {the four CP units as one unit at m=4 are refused} -body {
    s11 tt -match-cap match_cap_m4.spice
} -match glob -result {1 {s11 cross-check: FAIL: */match_cap_m4.spice: garbled unit: XCP_1 bp ap sky130_fd_pr__cap_mim_m3_1 m=4 w=10 l=10}}

cleanupTests
