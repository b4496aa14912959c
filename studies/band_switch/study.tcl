# Band switch sizing: decks, ngspice output reader, cross-checks, report
namespace eval study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable sweep {12 24 36 48 60 84 108 144 192 252 324 396}

    # nfet_rf finger and the gate drive
    variable model sky130_fd_pr__nfet_01v8
    variable finger_w 3
    variable finger_l 0.15
    variable vgate_on 1.8

    # match network
    variable f_on 5.5e9
    variable f_off 2.45e9
    variable l2 1e-9
    variable l1 [expr {((5.5 / 2.45) ** 2 - 1) * $l2}]
    variable c_match [expr {1 / ((2 * acos(-1) * $f_on) ** 2 * $l2)}]
    variable r1 [expr {2 * acos(-1) * $f_off * $l1 / 8}]
    variable z0 50

    # measurement points
    variable f_ron 10e6
    variable f_cp 1e9
    variable dc_sweep {-4m 4m 2m}
    variable dc_count 5

    # cross-check limits
    variable ron_limit 0.10
    variable ronw_limit 0.10
    variable cp_limit 0.20
    variable loss_limit 0.2

    variable model_keys {u0 lu0 wu0 pu0 toxe epsrox}
    variable op_keys {vth leff weff cdd cds csd css cgdo cgso capbd capbs}
}

# sweep widths

proc study::parse_widths {text} {
    set widths {}
    foreach width $text {
        if {![string is integer -strict $width] || $width <= 0 || $width % 12} {
            error "study: width $width um is not a positive multiple of 12 um\
                (MS is built of nfet_rf leaves of two 3 um fingers in A B B A)"
        }
        if {$width in $widths} {
            error "study: width $width um is given twice"
        }
        lappend widths $width
    }
    if {![llength $widths]} {
        error "study: no widths given"
    }
    return [lsort -integer $widths]
}

# deck

# The finger's junctions, as the netlist writer gives them to band_switch
proc study::junctions {} {
    variable root
    if {[info commands ::nitile::spec::read_leaves] eq ""} {
        lappend ::auto_path [file join $root nitile]
        package require nitile
    }
    set leaf [dict get [nitile::spec::read_leaves [file join $root leaves leaves.tcl]] nfet_rf]
    lassign [dict get $leaf junctions D] drain_area drain_perimeter
    lassign [dict get $leaf junctions S] source_area source_perimeter
    return "AD=$drain_area AS=$source_area PD=$drain_perimeter PS=$source_perimeter"
}

proc study::fingers {prefix drain gate source count} {
    variable model
    variable finger_w
    variable finger_l
    variable finger_junctions
    if {![info exists finger_junctions]} {
        set finger_junctions [junctions]
    }
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "x$prefix$i $drain $gate $source 0 $model W=$finger_w L=$finger_l $finger_junctions"
    }
    return $lines
}

# Names of every figure the deck prints
proc study::measured_names {} {
    variable model_keys
    variable op_keys
    variable dc_count
    set names {}
    foreach key $model_keys {
        lappend names model_$key
    }
    foreach state {on off} {
        foreach key $op_keys {
            lappend names ${state}_$key
        }
    }
    for {set i 0} {$i < $dc_count} {incr i} {
        lappend names on_dc_v$i on_dc_i$i
    }
    lappend names on_z_re on_z_im
    foreach state {on off} {
        foreach y {y11 y12 y21 y22} {
            lappend names ${state}_${y}_re ${state}_${y}_im
        }
        lappend names ${state}_s21_re ${state}_s21_im
    }
    return $names
}

proc study::deck {width pdk} {
    variable vgate_on
    variable l1
    variable r1
    variable z0
    variable f_on
    variable f_off
    variable f_ron
    variable f_cp
    variable dc_sweep
    variable dc_count
    variable op_keys
    variable model_keys
    set count [expr {$width / 3}]
    set device m.xy1.msky130_fd_pr__nfet_01v8

    set lines [list "* band switch MS, W = $width um as $count fingers of nfet_rf"]
    lappend lines ".lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt" .temp\ 27 ""
    lappend lines "vband band 0 dc $vgate_on" ""

    lappend lines "* MS alone, driven at the drain"
    lappend lines "vyd yd 0 dc 0 ac 1" "vys ys 0 dc 0"
    lappend lines {*}[fingers y yd band ys $count] ""
    lappend lines "* MS alone, driven at the source"
    lappend lines "vzd zd 0 dc 0" "vzs zs 0 dc 0 ac 1"
    lappend lines {*}[fingers z zd band zs $count] ""

    lappend lines "* L1 with its Q = 8 loss, shorted by MS, between 50 ohm ports at RF and A"
    lappend lines "vp1 rf 0 dc 0 ac 1 portnum 1 z0 $z0" "vp2 a 0 dc 0 ac 1 portnum 2 z0 $z0"
    lappend lines [format "l1 rf l1r %.6g" $l1] [format "r1 l1r a %.6g" $r1]
    lappend lines {*}[fingers s rf band a $count] ""

    lappend lines .control "set num_threads=1" "set numdgt=10"
    foreach state {on off} {
        if {$state eq "off"} {
            lappend lines "alter vband dc=0"
        }
        lappend lines op
        set names {}
        foreach key $op_keys {
            lappend lines "let ${state}_$key = @$device\[$key\]"
            lappend names ${state}_$key
        }
        lappend lines "print $names"
        if {$state eq "on"} {
            lappend lines "echo begin model" "showmod $device : $model_keys" "echo end model"

            lappend lines "dc vyd $dc_sweep"
            set names {}
            for {set i 0} {$i < $dc_count} {incr i} {
                lappend lines "let on_dc_v$i = v(yd)\[$i\]" "let on_dc_i$i = -i(vyd)\[$i\]"
                lappend names on_dc_v$i on_dc_i$i
            }
            lappend lines "print $names"

            lappend lines "ac lin 1 $f_ron $f_ron" "let z = 1 / (-i(vyd))"
            lappend lines "let on_z_re = real(z)" "let on_z_im = imag(z)" "print on_z_re on_z_im"
        }

        lappend lines "ac lin 1 $f_cp $f_cp"
        set names {}
        foreach {y source} {y11 vyd y21 vys y12 vzd y22 vzs} {
            lappend lines "let ${state}_${y}_re = real(-i($source))" \
                "let ${state}_${y}_im = imag(-i($source))"
            lappend names ${state}_${y}_re ${state}_${y}_im
        }
        lappend lines "print $names"

        set frequency [expr {$state eq "on" ? $f_on : $f_off}]
        lappend lines "sp lin 1 $frequency $frequency"
        lappend lines "let ${state}_s21_re = real(s_2_1)" "let ${state}_s21_im = imag(s_2_1)"
        lappend lines "print ${state}_s21_re ${state}_s21_im"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ngspice output

proc study::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Reads the figures of measured_names from one ngspice log. Anything
# missing, repeated, not a finite number or an ngspice error fails.
proc study::read_log {path} {
    if {![file exists $path]} {
        error "study: no ngspice output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set found {}
    set errors {}
    set block ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp -nocase {^\s*error\M} $line]} {
            lappend errors "line $number: [string trim $line]"
            continue
        }
        if {$line eq "begin model"} {
            set block model
            continue
        }
        if {$line eq "end model"} {
            set block ""
            continue
        }
        if {$block eq "model"} {
            if {[regexp {^\s*([a-z0-9]+)\s+(\S+)$} $line -> key value]} {
                dict lappend found model_$key [list $value $number]
            }
        } elseif {[regexp {^([a-z0-9_]+) = (.*)$} $line -> key value]} {
            dict lappend found $key [list [string trim $value] $number]
        }
    }
    if {[llength $errors]} {
        error "study: ngspice reported errors in $path: [join $errors {; }]"
    }

    set values {}
    set problems {}
    foreach name [measured_names] {
        if {![dict exists $found $name]} {
            lappend problems "$name is missing"
            continue
        }
        set entries [dict get $found $name]
        if {[llength $entries] > 1} {
            lappend problems "$name appears [llength $entries] times"
            continue
        }
        lassign [lindex $entries 0] value line
        if {![number $value]} {
            regsub -all {[^[:print:]]} $value ? value
            lappend problems "$name is '$value' (line $line)"
            continue
        }
        dict set values $name [expr {double($value)}]
    }
    if {[llength $problems]} {
        error "study: $path: [join $problems {, }]"
    }
    return $values
}

# figures of one width

proc study::slope {xs ys} {
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}

proc study::loss_db {re im} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} {
        error "study: S21 is zero"
    }
    return [expr {-20 * log10($magnitude)}]
}

proc study::figures {width values} {
    variable f_cp
    variable finger_l
    variable vgate_on
    variable dc_count
    set count [expr {$width / 3}]
    set v $values
    set omega [expr {2 * acos(-1) * $f_cp}]
    set row [dict create width $width fingers $count]

    # Ron
    set xs {}
    set ys {}
    for {set i 0} {$i < $dc_count} {incr i} {
        lappend xs [dict get $v on_dc_v$i]
        lappend ys [dict get $v on_dc_i$i]
    }
    set conductance [slope $xs $ys]
    if {$conductance <= 0} {
        error "study: $width um: the on-state I-V slope is $conductance S"
    }
    dict set row ron_dc [expr {1 / $conductance}]
    dict set row ron_ac [dict get $v on_z_re]
    dict set row ronw [expr {$width / $conductance}]

    # Cp from the pi of the Y matrix, and from the op capacitances of xy1
    foreach state {on off} {
        foreach part {re im} {
            foreach y {y11 y12 y21 y22} {
                set $y [dict get $v ${state}_${y}_$part]
            }
            set series($part) [expr {-$y12}]
            set drain($part) [expr {$y11 + $y12}]
            set source($part) [expr {$y22 + $y21}]
        }
        dict set row cs_$state [expr {$series(im) / $omega}]
        dict set row cd_$state [expr {$drain(im) / $omega}]
        dict set row cx_$state [expr {$source(im) / $omega}]
        foreach key {cdd cds csd css cgdo cgso capbd capbs} {
            set $key [dict get $v ${state}_$key]
        }
        dict set row op_cs_$state [expr {-$cds * $count}]
        dict set row op_cd_$state [expr {($cdd + $cgdo + $capbd + $cds) * $count}]
        dict set row op_cx_$state [expr {($css + $cgso + $capbs + $csd) * $count}]
    }

    # square law, with u0 binned for this finger as BSIM4 does
    set leff [dict get $v on_leff]
    set weff [dict get $v on_weff]
    set u0 [dict get $v model_u0]
    set u0_binned [expr {$u0 + [dict get $v model_lu0] / $leff + [dict get $v model_wu0] / $weff
                         + [dict get $v model_pu0] / ($leff * $weff)}]
    set cox [expr {[dict get $v model_epsrox] * 8.8541878128e-12 / [dict get $v model_toxe]}]
    set overdrive [expr {$vgate_on - [dict get $v on_vth]}]
    set w_m [expr {$width * 1e-6}]
    set l_m [expr {$finger_l * 1e-6}]
    dict set row vth [dict get $v on_vth]
    dict set row u0 $u0
    dict set row u0_binned $u0_binned
    dict set row ron_square [expr {$l_m / ($u0_binned * $cox * $w_m * $overdrive)}]
    dict set row ratio [expr {[dict get $row ron_dc] / [dict get $row ron_square]}]
    dict set row ratio_raw [expr {[dict get $row ron_dc] * $u0 * $cox * $w_m * $overdrive / $l_m}]

    # loss by .sp
    dict set row loss_on_sp [loss_db [dict get $v on_s21_re] [dict get $v on_s21_im]]
    dict set row loss_off_sp [loss_db [dict get $v off_s21_re] [dict get $v off_s21_im]]
    return $row
}

# scikit-rf

proc study::write_pi {path rows} {
    set channel [open $path w]
    puts $channel "width\tron\tcs_on\tcd_on\tcx_on\tcs_off\tcd_off\tcx_off\tloss_on_sp\tloss_off_sp"
    foreach row $rows {
        set fields {}
        foreach key {width ron_dc cs_on cd_on cx_on cs_off cd_off cx_off loss_on_sp loss_off_sp} {
            lappend fields [dict get $row $key]
        }
        puts $channel [join $fields \t]
    }
    close $channel
}

proc study::read_losses {path widths} {
    if {![file exists $path]} {
        error "study: no scikit-rf output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "width\tloss_on\tloss_off"} {
        error "study: $path: the header is '[lindex $lines 0]'"
    }
    set losses {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            error "study: $path: cannot read '$line'"
        }
        foreach field $fields {
            if {![number $field]} {
                error "study: $path: '$field' is not a number in '$line'"
            }
        }
        lassign $fields width on off
        dict set losses [expr {int($width)}] [list [expr {double($on)}] [expr {double($off)}]]
    }
    foreach width $widths {
        if {![dict exists $losses $width]} {
            error "study: $path has no loss for $width um"
        }
    }
    return $losses
}

proc study::scikit_rf {script pi output plot} {
    variable l1
    variable r1
    variable f_on
    variable f_off
    variable z0
    if {[catch {exec python3 $script --l1 $l1 --r1 $r1 --f-on $f_on --f-off $f_off --z0 $z0 \
            --plot $plot $pi $output 2>@1} message]} {
        error "study: the scikit-rf loss (python3 $script) failed: $message"
    }
    return $message
}

# cross-checks

proc study::apart {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc study::percent {fraction} {
    return [format %.1f [expr {100 * $fraction}]]
}

# Each check gives the worst figure and one message per miss.
proc study::check_ron {rows} {
    variable ron_limit
    set worst 0
    set misses {}
    foreach row $rows {
        set dc [dict get $row ron_dc]
        set ac [dict get $row ron_ac]
        set apart [apart $ac $dc]
        set worst [expr {max($worst, $apart)}]
        if {$apart > $ron_limit} {
            lappend misses [format "Ron at %d um: DC slope %.4g ohm and Re Z at 10 MHz %.4g ohm\
                are %s %% apart (limit %s %%)" [dict get $row width] $dc $ac \
                [percent $apart] [percent $ron_limit]]
        }
    }
    return [list "[percent $worst] %" $misses]
}

proc study::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    set middle [expr {$n / 2}]
    if {$n % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc study::check_ronw {rows} {
    variable ronw_limit
    set values {}
    foreach row $rows {
        lappend values [dict get $row ronw]
    }
    set median [median $values]
    set worst 0
    set misses {}
    foreach row $rows {
        set apart [apart [dict get $row ronw] $median]
        set worst [expr {max($worst, $apart)}]
        if {$apart > $ronw_limit} {
            lappend misses [format "Ron x W at %d um: %.4g ohm um is %s %% from the median\
                %.4g ohm um (limit %s %%)" [dict get $row width] [dict get $row ronw] \
                [percent $apart] $median [percent $ronw_limit]]
        }
    }
    return [list "[percent $worst] %" $misses]
}

proc study::check_cp {rows} {
    variable cp_limit
    set worst 0
    set misses {}
    foreach row $rows {
        foreach state {on off} {
            foreach {part name} {cs series cd "drain shunt" cx "source shunt"} {
                set ac [dict get $row ${part}_$state]
                set op [dict get $row op_${part}_$state]
                set apart [apart $ac $op]
                set worst [expr {max($worst, $apart)}]
                if {$apart > $cp_limit} {
                    lappend misses [format "Cp %s %s at %d um: AC admittance %.4g fF and op\
                        capacitances %.4g fF are %s %% apart (limit %s %%)" $state $name \
                        [dict get $row width] [expr {$ac * 1e15}] [expr {$op * 1e15}] \
                        [percent $apart] [percent $cp_limit]]
                }
            }
        }
    }
    return [list "[percent $worst] %" $misses]
}

proc study::check_loss {rows} {
    variable loss_limit
    set worst 0
    set misses {}
    foreach row $rows {
        foreach state {on off} {
            set sp [dict get $row loss_${state}_sp]
            set rf [dict get $row loss_${state}_rf]
            set apart [expr {abs($sp - $rf)}]
            set worst [expr {max($worst, $apart)}]
            if {$apart > $loss_limit} {
                lappend misses [format "loss %s at %d um: .sp %.3f dB and scikit-rf %.3f dB\
                    are %.3f dB apart (limit %g dB)" $state [dict get $row width] $sp $rf \
                    $apart $loss_limit]
            }
        }
    }
    return [list "[format %.3f $worst] dB" $misses]
}

# optimum

# Width of least loss from a dict of width and loss, the first of equal ones.
proc study::least_loss {losses} {
    set best ""
    dict for {width loss} $losses {
        if {$best eq "" || $loss < $least} {
            set best $width
            set least $loss
        }
    }
    return $best
}

# The width of least loss, or an error when it lies at either end of the
# sweep, because the true optimum may then lie outside it.
proc study::choose_width {losses} {
    set widths [lsort -integer [dict keys $losses]]
    set best [least_loss $losses]
    if {$best == [lindex $widths 0] || $best == [lindex $widths end]} {
        error [format "the least on-state loss, %.3f dB at %d um, lies at the sweep end\
            (%d to %d um), so no width is chosen" [dict get $losses $best] $best \
            [lindex $widths 0] [lindex $widths end]]
    }
    return $best
}

proc study::evaluate {rows} {
    variable ron_limit
    variable ronw_limit
    variable cp_limit
    variable loss_limit
    set checks {}
    foreach {name rule command} [list \
        "Ron, DC slope against Re Z at 10 MHz" "within [percent $ron_limit] % at every width" check_ron \
        "Ron x W" "every width within [percent $ronw_limit] % of the median" check_ronw \
        "Cp, AC admittance against op capacitances" \
            "within [percent $cp_limit] %, both states, series and both shunts" check_cp \
        "loss, .sp against scikit-rf" "within $loss_limit dB, both states" check_loss] {
        lassign [$command $rows] worst misses
        lappend checks [dict create name $name rule $rule worst $worst misses $misses]
    }

    set losses {}
    foreach row $rows {
        dict set losses [dict get $row width] [dict get $row loss_on_sp]
    }
    set chosen ""
    set note ""
    if {[catch {choose_width $losses} chosen]} {
        set note $chosen
        set chosen ""
    }

    set pass [expr {$chosen ne ""}]
    foreach check $checks {
        if {[llength [dict get $check misses]]} {
            set pass 0
        }
    }
    return [dict create checks $checks chosen $chosen note $note pass $pass]
}

# report

proc study::fixed {value digits} {
    return [format %.${digits}f $value]
}

proc study::report {rows evaluation run} {
    variable l1
    variable l2
    variable r1
    variable c_match
    variable f_cp
    variable f_off
    variable z0
    set chosen [dict get $evaluation chosen]

    # L1 alone between the ports, for the off-state figure
    set reactance [expr {2 * acos(-1) * $f_off * $l1}]
    set l1_alone [expr {20 * log10(hypot(2 * $z0 + $r1, $reactance) / (2 * $z0))}]

    lappend lines "Generated by studies/band_switch/size.tcl from commit [dict get $run commit]\
        ([dict get $run tree]) on [dict get $run date] with `[dict get $run command]`\
        in [dict get $run seconds] s."
    lappend lines "" "# Band switch sizing" ""
    lappend lines "The switch MS shorts L1 in each RF input of the match. With BAND high it is\
        on and C with L2 serves the 5 GHz band, and with BAND low it is off and L1, C and L2\
        are in series for the 2.4 GHz band. L2 with C resonates at 5.5 GHz and L1 + L2 with C\
        at 2.45 GHz, so L1 = ((5.5 / 2.45)^2 - 1) L2. We take L2 = [fixed [expr {$l2 * 1e9}] 2] nH,\
        which gives C = [fixed [expr {$c_match * 1e12}] 3] pF and L1 = [fixed [expr {$l1 * 1e9}] 3] nH.\
        L1 carries [fixed $r1 2] ohm in series, which is Q = 8 at 2.45 GHz. We judge a width by\
        the insertion loss -20 log10 |S21| of L1 in parallel with MS between $z0 ohm ports at RF\
        and A, with MS on at 5.5 GHz and off at 2.45 GHz."
    lappend lines ""
    lappend lines "MS is W / 3 fingers of sky130_fd_pr__nfet_01v8 (W = 3 um, L = 0.15 um) in\
        parallel, as the nfet_rf leaves build it. An ideal source drives the gate to 1.8 V or\
        0 V, and drain, source and body sit at 0 V (tt, 27 C). Ron is the DC slope over +-4 mV\
        and, as a check, Re Z of the drain at 10 MHz. Cp comes from the Y matrix of MS alone at\
        [fixed [expr {$f_cp / 1e9}] 0] GHz, split into a pi of series -Y12 and shunts Y11 + Y12\
        (drain) and Y22 + Y21 (source). Each shunt is the row sum of its port, which is what\
        the port sees to ground when both ends move together, as they nearly do with MS on.\
        It is checked against the BSIM4 op capacitances of one finger times the finger count.\
        For the scikit-rf loss MS is replaced by this pi, with the DC Ron across the series Cp\
        in the on state."
    lappend lines "" "## Results" ""
    lappend lines "| W (um) | Ron DC (ohm) | Ron AC (ohm) | Ron x W (ohm um) | Cp on series (fF) |\
        Cp on shunt D / S (fF) | Cp off series (fF) | Cp off shunt D / S (fF) | Ron / square law |\
        loss on .sp / skrf (dB) | loss off .sp / skrf (dB) |"
    lappend lines "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
    set ratios {}
    set products {}
    foreach row $rows {
        set femto {}
        foreach key {cs_on cd_on cx_on cs_off cd_off cx_off} {
            dict set femto $key [fixed [expr {[dict get $row $key] * 1e15}] 1]
        }
        set width [dict get $row width]
        if {$width == $chosen} {
            set width **$width**
        }
        lappend lines "| $width | [format %#.3g [dict get $row ron_dc]] |\
            [format %#.3g [dict get $row ron_ac]] | [fixed [dict get $row ronw] 0] |\
            [dict get $femto cs_on] | [dict get $femto cd_on] / [dict get $femto cx_on] |\
            [dict get $femto cs_off] | [dict get $femto cd_off] / [dict get $femto cx_off] |\
            [fixed [dict get $row ratio] 2] |\
            [fixed [dict get $row loss_on_sp] 3] / [fixed [dict get $row loss_on_rf] 3] |\
            [fixed [dict get $row loss_off_sp] 3] / [fixed [dict get $row loss_off_rf] 3] |"
        lappend ratios [dict get $row ratio]
        lappend products [dict get $row ronw]
    }
    lappend lines ""

    if {$chosen ne ""} {
        foreach row $rows {
            if {[dict get $row width] == $chosen} {
                set best $row
            }
        }
        lappend lines "The least on-state loss is [fixed [dict get $best loss_on_sp] 3] dB at\
            **W = $chosen um** ([expr {$chosen / 3}] fingers, Ron = [format %#.3g [dict get $best ron_dc]] ohm),\
            and the off-state loss there is [fixed [dict get $best loss_off_sp] 3] dB. The\
            band_switch cell is sized from this width. Below it Ron sets the loss, and above it\
            the shunt Cp does."
    } else {
        lappend lines "**No width is chosen.** [string toupper [string index [dict get $evaluation note] 0]][string range [dict get $evaluation note] 1 end]."
    }
    lappend lines ""
    lappend lines "The off-state figure is mostly the mismatch of L1 itself between the two ports\
        (L1 alone gives [fixed $l1_alone 3] dB at 2.45 GHz). C and L2 tune it out in the match,\
        so the figure compares widths and is not the loss of the finished match."
    lappend lines ""

    set first [lindex $rows 0]
    lappend lines "Ron x W is [fixed [tcl::mathfunc::min {*}$products] 1] to\
        [fixed [tcl::mathfunc::max {*}$products] 1] ohm um. The simulated Ron is\
        [fixed [tcl::mathfunc::min {*}$ratios] 3] to [fixed [tcl::mathfunc::max {*}$ratios] 3]\
        times the square law L / (mu Cox W (VGS - VTH)), with W and L as drawn,\
        VTH = [fixed [dict get $first vth] 3] V from the operating point and Cox from toxe.\
        For mu we take u0 of the model card that ngspice selects, binned for one finger\
        as BSIM4 does (u0 + lu0 / Leff + wu0 / Weff + pu0 / (Leff Weff) =\
        [format %.4g [dict get $first u0_binned]] m2/Vs). The ratio is a finding and not a pass\
        criterion. The unbinned u0 of that card ([format %.4g [dict get $first u0]] m2/Vs) would\
        give [fixed [dict get $first ratio_raw] 2]. Unbinned u0 jumps from card to card,\
        while the binned value runs on across the bin edges, so only the binned value describes\
        the device."
    lappend lines ""
    lappend lines "Each finger carries the drain and source areas and perimeters of the nfet_rf\
        leaf from leaves/leaves.tcl, as band_switch's reference netlist does, so Cp holds\
        the junctions. The extracted layout adds the wiring on top."

    lappend lines "" "## Cross-checks" ""
    lappend lines "| check | rule | worst | result |" "|---|---|---:|---|"
    foreach check [dict get $evaluation checks] {
        set result [expr {[llength [dict get $check misses]] ? "**MISS**" : "pass"}]
        lappend lines "| [dict get $check name] | [dict get $check rule] | [dict get $check worst] | $result |"
    }
    set misses {}
    foreach check [dict get $evaluation checks] {
        lappend misses {*}[dict get $check misses]
    }
    if {[llength $misses]} {
        lappend lines "" "Misses:" ""
        foreach miss $misses {
            lappend lines "- **MISS** $miss."
        }
    }
    lappend lines ""
    lappend lines "BSIM4 is not symmetric about VDS = 0. With drain and source at the same\
        potential Y11 differs from Y22 and Y12 from Y21, and the matrix changes when VDS\
        changes sign. The Y fixtures sit at exactly 0 V, while the .sp network keeps a residue\
        of 1e-17 V or less across MS, whose sign varies with the width. This explains most of\
        the on-state gap between .sp and scikit-rf at the widest switches, and the scatter of\
        the off-state .sp figures from width to width."
    lappend lines ""
    lappend lines "Every width runs in its own ngspice session in build/study/band_switch/WIDTH/.\
        [dict get $run plot]"
    return [join $lines \n]\n
}
