#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post.tcl    figures from a bench log, after each run
# ----------------------------------------------------------------------------
# usage: tclsh tools/post.tcl BENCH [LOG]
# LOG defaults to $SIGNOFF_DIR/run.log. Any failed measurement, missing or
# garbled record ends the script with an error, so the run fails.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] post_decision.tcl]

proc read_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {meas.*failed|error:} $line]} {
            error "the bench log reports a failure: [string trim $line]"
        }
    }
    return $text
}

proc print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%-16s = %.6g" $name $value]
    }
}

# one record of a tag, checked for count
proc single_record {text tag fields} {
    set records [measure::records $text $tag $fields]
    if {[llength $records] != 1} {
        error "[llength $records] $tag records, 1 expected"
    }
    return [lindex $records 0]
}

proc density_records {text tag} {
    set records [measure::records $text $tag {frequency_hz density}]
    if {[llength $records] < 2} {
        error "[llength $records] $tag records, 2 or more needed"
    }
    return [list [measure::column $records frequency_hz] [measure::column $records density]]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
proc post_transfer {text} {
    set records [measure::records $text conversion {gap_ps code done_ns}]
    print_figures [measure::transfer_figures $records 16]
}

proc post_ripple {text} {
    set shifts {}
    foreach phase {a b} {
        set records [measure::records $text ripple_$phase {code}]
        if {[llength $records] != 11} {
            error "phase $phase: [llength $records] conversions read, 11 expected"
        }
        set codes [measure::column $records code]
        set shift [measure::mean_shift [lindex $codes 0] [lrange $codes 1 end]]
        puts [format "shift_%s_lsb     = %.4g" $phase $shift]
        lappend shifts $shift
    }
    print_figures [dict create code_shift_lsb [measure::worst_by_magnitude $shifts]]
}

proc post_testmode {text} {
    foreach mode {normal test} {
        set records [measure::records $text ${mode}_mode {gap_ps code}]
        if {[llength $records] < 4} {
            error "[llength $records] $mode conversions read, 4 or more needed"
        }
        lassign [measure::fit_line [measure::column $records gap_ps] \
            [measure::column $records code]] gain($mode)
    }
    print_figures [dict create \
        gain_normal     $gain(normal) \
        gain_test       $gain(test) \
        ratio_error_pct [measure::ratio_error_pct $gain(normal) $gain(test) 16]]
}

# UP width against gap, fitted over the gaps from 0 to 1.28 ns, and the
# event latch checked at every event
proc post_pfd {text} {
    set pulses [measure::records $text pulse {gap_ps up_ps}]
    set events [measure::records $text event {delay_ps hold_v clear_v quiet_v}]
    if {[llength $events] != [llength $pulses]} {
        error "[llength $pulses] pulse records against [llength $events] event records"
    }
    set supply [single_record $text supply {vdd_v current_a}]
    set vdd [dict get $supply vdd_v]
    if {$vdd <= 0.0} {
        error "the supply reads $vdd V"
    }

    set gaps {}
    set widths {}
    set negative_widths {}
    foreach record $pulses {
        dict with record {
            if {$up_ps <= 0.0} {
                error "no UP pulse was measured at a gap of $gap_ps ps"
            }
            if {$gap_ps >= 0} {
                lappend gaps $gap_ps
                lappend widths $up_ps
            } else {
                lappend negative_widths $up_ps
            }
        }
    }
    if {[llength $gaps] < 4} {
        error "[llength $gaps] pulses at gaps of 0 or more read, 4 or more needed"
    }
    if {[llength $negative_widths] == 0} {
        error "no pulse at a negative gap was read"
    }

    # a latch check fails on any event, and a failed meas fails it too
    set evt_hold 1
    set evt_clear 1
    set arm_quiet 1
    foreach record $events {
        dict with record {
            if {$delay_ps <= 0.0} {
                error "no EVT edge was measured at event $index"
            }
            if {$hold_v < 0.9 * $vdd} {
                set evt_hold 0
            }
            if {$clear_v > 0.1 * $vdd} {
                set evt_clear 0
            }
            if {$quiet_v > 0.5 * $vdd} {
                set arm_quiet 0
            }
        }
    }

    set edges [single_record $text up_edges {rise_ps fall_ps}]
    dict with edges {
        if {$rise_ps <= 0.0 || $fall_ps <= 0.0} {
            error "the UP edges read $rise_ps and $fall_ps ps"
        }
    }

    print_figures [dict create \
        t_rst_ps   [measure::value_at $gaps $widths 0] \
        up_neg_ps  [measure::largest $negative_widths] \
        evt_ps     [measure::largest [measure::column $events delay_ps]] \
        evt_clear  $evt_clear \
        evt_hold   $evt_hold \
        arm_quiet  $arm_quiet \
        up_rise_ps [dict get $edges rise_ps] \
        up_fall_ps [dict get $edges fall_ps] \
        power_uw   [expr {[dict get $supply current_a] * $vdd * 1e6}] \
        up_slope   [lindex [measure::fit_line $gaps $widths] 0]]
}

# Each part is turned into time through the slope I_CP / C_TOP on TOP, and
# the parts add as powers. The pump's charge is averaged over a 1 ns window.
proc post_noise {text} {
    set pump_window 1e-9

    set window [single_record $text window {clock_s x1_s x2_s}]
    dict with window {
        foreach time [list $clock_s $x1_s $x2_s] {
            if {$time <= 0.0} {
                error "a comparator edge time reads $time s, so a measurement failed"
            }
        }
        set t_int [expr {min($x1_s, $x2_s) - $clock_s}]
    }
    if {$t_int <= 0.0} {
        error "the comparator integrates for $t_int s, not a positive time"
    }

    set icp [expr {-[dict get [single_record $text pump_bias {vtop2_a}] vtop2_a]}]
    if {$icp <= 0.0} {
        error "the pump sources [expr {-$icp}] A into TOP instead of sinking it"
    }

    set impedance [single_record $text top_impedance {frequency_hz magnitude_ohm}]
    set product [expr {[dict get $impedance frequency_hz] * [dict get $impedance magnitude_ohm]}]
    if {$product <= 0.0} {
        error "the impedance of TOP reads [dict get $impedance magnitude_ohm] ohm\
            at [dict get $impedance frequency_hz] Hz"
    }
    set ctop [expr {1.0 / (2.0 * acos(-1) * $product)}]

    lassign [density_records $text pump_density] frequencies densities
    set pump_charge [expr {$pump_window * [measure::windowed_rms $frequencies $densities $pump_window]}]

    set reset_volts [dict get [single_record $text reset_noise {total_v}] total_v]
    if {$reset_volts <= 0.0} {
        error "the reset noise on TOP reads $reset_volts V"
    }

    lassign [density_records $text comparator_density] frequencies densities
    set comparator_volts [measure::windowed_rms $frequencies $densities $t_int]

    set parts [dict create \
        pump_ps       [expr {$pump_charge / $icp * 1e12}] \
        reset_ps      [expr {$reset_volts * $ctop / $icp * 1e12}] \
        comparator_ps [expr {$comparator_volts * $ctop / $icp * 1e12}]]
    print_figures [dict create \
        icp_ma        [expr {$icp * 1e3}] \
        ctop_pf       [expr {$ctop * 1e12}] \
        t_int_ps      [expr {$t_int * 1e12}] \
        comparator_mv [expr {$comparator_volts * 1e3}]]
    print_figures $parts
    print_figures [dict create time_noise_ps [measure::root_sum_square [dict values $parts]]]
}

# TOP drop against UP width in both modes, scaled by the MSB plate step,
# and the reset switch
proc post_pump {text} {
    if {[regexp -line {readings missing} $text line]} {
        error "the bench reports $line"
    }
    foreach mode {normal test} {
        set records [measure::records $text pulse_$mode {width_ps drop_mv}]
        if {[llength $records] < 4} {
            error "[llength $records] $mode pulses read, 4 or more needed"
        }
        lassign [measure::fit_line [measure::column $records width_ps] \
            [measure::column $records drop_mv]] slope($mode) intercept($mode)
        set drift [measure::records $text drift_$mode {drift_mv}]
        if {[llength $drift] != 1} {
            error "[llength $drift] $mode drift records, 1 expected"
        }
        lappend drifts [measure::column $drift drift_mv]
    }
    set msb [measure::records $text msb_normal {step_mv}]
    if {[llength $msb] != 1} {
        error "[llength $msb] MSB step records, 1 expected"
    }
    set lsb_mv [expr {[measure::column $msb step_mv] / 128.0}]
    if {$lsb_mv <= 0.0} {
        error "the MSB plate step is $lsb_mv mV a unit, not positive"
    }
    if {$slope(normal) <= 0.0} {
        error "TOP does not fall with the UP width in normal mode"
    }

    # reset switch from the TOP offset against the current pushed into it
    set points [measure::records $text reset_point {current_a offset_v}]
    if {[llength $points] < 2} {
        error "[llength $points] reset switch readings, 2 or more needed"
    }
    set reset_ohm [lindex [measure::fit_line [measure::column $points current_a] \
        [measure::column $points offset_v]] 0]
    if {$reset_ohm <= 0.0} {
        error "TOP moves against the current pushed into it ($reset_ohm ohm)"
    }
    print_figures [dict create \
        lsb_mv          $lsb_mv \
        tlsb_ps         [expr {$lsb_mv / $slope(normal)}] \
        toff_ps         [expr {$intercept(normal) / $slope(normal)}] \
        drift_lsb       [expr {[measure::worst_by_magnitude $drifts] / $lsb_mv}] \
        ratio_error_pct [measure::ratio_error_pct $slope(normal) $slope(test) 16] \
        reset_ohm       $reset_ohm]
}

# I_CP at each TRIM code from the TOP drop against UP width, on a TOP
# capacitance taken from a known charge at the default code
# capacitance of TOP from the known calibration charge
proc top_capacitance {text} {
    set calibration [single_record $text calibration {charge_c top_before_v top_after_v}]
    dict with calibration {
        set rise [expr {$top_after_v - $top_before_v}]
        if {$top_before_v < 0.0 || $rise <= 0.0} {
            error "the calibration charge moves TOP by $rise V"
        }
        return [expr {$charge_c / $rise}]
    }
}

# pump current from the TOP drop against UP width of two or more pulses
proc pulse_current {records capacitance what} {
    set widths {}
    set drops {}
    foreach record $records {
        set width  [dict get $record width_s]
        set before [dict get $record top_before_v]
        set after  [dict get $record top_after_v]
        if {$width <= 0.0 || $before < 0.0 || $after < 0.0} {
            error "a reading of pulse [dict get $record index] $what failed"
        }
        lappend widths $width
        lappend drops [expr {$before - $after}]
    }
    if {[llength $widths] < 2} {
        error "[llength $widths] pulses $what, 2 or more needed"
    }
    set slope [lindex [measure::fit_line $widths $drops] 0]
    if {$slope <= 0.0} {
        error "TOP does not fall with the UP width $what"
    }
    return [expr {$capacitance * $slope}]
}

proc trim_currents {text} {
    set charges [measure::records $text charge {code width_s top_before_v top_after_v}]
    foreach record $charges {
        if {[dict get $record code] ni {0 1 2 3 4 5 6 7}} {
            error "a record names TRIM code [dict get $record code], which does not exist"
        }
    }
    set capacitance [top_capacitance $text]

    set currents [dict create]
    foreach code {0 1 2 3 4 5 6 7} {
        set records {}
        foreach record $charges {
            if {[dict get $record code] == $code} {
                lappend records $record
            }
        }
        dict set currents $code [pulse_current $records $capacitance "at code $code"]
    }
    return $currents
}

# LSB on TOP in volts from the MSB trial's step of 128 units
proc trim_lsb_volts {text} {
    set step [single_record $text msb_step {top_before_v top_after_v}]
    set rise [expr {[dict get $step top_after_v] - [dict get $step top_before_v]}]
    if {[dict get $step top_before_v] < 0.0 || $rise <= 0.0} {
        error "the MSB trial moves TOP by $rise V"
    }
    return [expr {$rise / 128.0}]
}

# test-mode current over the normal one at the default code 100
proc trim_test_ratio {text currents} {
    set records [measure::records $text test_charge {width_s top_before_v top_after_v}]
    set test [pulse_current $records [top_capacitance $text] "in test mode"]
    return [expr {$test / [dict get $currents 4]}]
}

# the ratios are t_LSB at each code against t_LSB at the default code 100
proc post_trim_icp {text} {
    set currents [trim_currents $text]
    set figures [dict create]
    dict for {code current} $currents {
        dict set figures icp_ua_$code [expr {$current * 1e6}]
    }
    dict for {code current} $currents {
        dict set figures lsb_ratio_$code [expr {[dict get $currents 4] / $current}]
    }
    dict set figures test_ratio [trim_test_ratio $text $currents]
    dict set figures lsb_mv [expr {[trim_lsb_volts $text] * 1e3}]
    print_figures $figures
}

proc post_supply {text} {
    foreach supply {low high} {
        set records [measure::records $text supply_$supply {gap_ps code}]
        if {[llength $records] < 4} {
            error "[llength $records] conversions at the $supply supply, 4 or more needed"
        }
        lassign [measure::fit_line [measure::column $records gap_ps] \
            [measure::column $records code]] gain($supply)
    }
    print_figures [dict create \
        gain_change_pct [measure::ratio_error_pct $gain(low) $gain(high) 1]]
}

# TOP - VRST midway between the highest input read low and the lowest read high
proc post_comp_offset {text} {
    set basis [measure::records $text lsb_basis {vrefdac_v unit_ff top_pf}]
    if {[llength $basis] != 1} {
        error "[llength $basis] LSB records, 1 expected"
    }
    set basis [lindex $basis 0]
    set lsb_mv [expr {[dict get $basis vrefdac_v] * [dict get $basis unit_ff] \
        / [dict get $basis top_pf]}]
    if {$lsb_mv <= 0.0} {
        error "the LSB on TOP is $lsb_mv mV, not positive"
    }

    set decisions {}
    foreach record [measure::records $text decision {top_v vrst_v comp}] {
        set comp [dict get $record comp]
        if {$comp ne "0" && $comp ne "1"} {
            error "decision [dict get $record index] reads COMP as '$comp', not 0 or 1"
        }
        set difference [expr {([dict get $record top_v] - [dict get $record vrst_v]) * 1e3}]
        lappend decisions [list $difference $comp]
    }
    if {[llength $decisions] < 4} {
        error "[llength $decisions] decisions read, 4 or more needed"
    }

    # exactly one change from low to high once the decisions are put in order of input
    set decisions [lsort -real -index 0 $decisions]
    set changes 0
    for {set index 1} {$index < [llength $decisions]} {incr index} {
        lassign [lindex $decisions $index-1] below below_comp
        lassign [lindex $decisions $index] above above_comp
        if {$below_comp != $above_comp} {
            incr changes
            set offset_mv [expr {($below + $above) / 2.0}]
            set rising [expr {$above_comp == 1}]
        }
    }
    if {$changes == 0} {
        error "every decision reads [lindex $decisions 0 1], so the offset lies outside the ramp"
    }
    if {$changes > 1} {
        error "the decisions change $changes times across the ramp, once expected"
    }
    if {!$rising} {
        error "COMP falls as TOP rises past VRST"
    }
    print_figures [dict create \
        offset_mv  $offset_mv \
        offset_lsb [expr {$offset_mv / $lsb_mv}]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tools/post.tcl BENCH \[LOG\]"
        exit 2
    }
    set bench [lindex $argv 0]
    if {[llength $argv] == 2} {
        set log [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "post.tcl: SIGNOFF_DIR is not set and no log was named"
        exit 2
    }
    if {[info commands post_$bench] eq {}} {
        puts stderr "post.tcl: no figures are defined for bench '$bench'"
        exit 2
    }
    if {[catch {post_$bench [read_log $log]} message]} {
        puts stderr "post.tcl: $message"
        exit 1
    }
}
