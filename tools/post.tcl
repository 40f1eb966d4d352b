#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post.tcl    figures from a bench log, after each run
# ----------------------------------------------------------------------------
# usage: tclsh tools/post.tcl BENCH [LOG]
# LOG defaults to $SIGNOFF_DIR/run.log. Any failed measurement, missing or
# garbled record ends the script with an error, so the run fails.

source [file join [file dirname [info script]] measure.tcl]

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

# UP width against gap, fitted over the gaps from 0 to 1.28 ns
proc post_pfd {text} {
    set gaps {}
    set widths {}
    foreach record [measure::records $text pulse {gap_ps up_ps}] {
        if {[dict get $record gap_ps] >= 0} {
            lappend gaps [dict get $record gap_ps]
            lappend widths [dict get $record up_ps]
        }
    }
    if {[llength $gaps] < 4} {
        error "[llength $gaps] pulses at gaps of 0 or more read, 4 or more needed"
    }
    print_figures [dict create up_slope [lindex [measure::fit_line $gaps $widths] 0]]
}

# time noise parts printed by the deck, added as powers
proc post_noise {text} {
    set parts {}
    foreach name {pump_ps reset_ps comparator_ps} {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "[expr {[llength $values] / 2}] values of $name in the log, 1 expected"
        }
        lappend parts [lindex $values 1]
    }
    print_figures [dict create time_noise_ps [measure::root_sum_square $parts]]
}

# TOP drop against UP width in both modes, scaled by the MSB plate step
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
    print_figures [dict create \
        lsb_mv          $lsb_mv \
        tlsb_ps         [expr {$lsb_mv / $slope(normal)}] \
        toff_ps         [expr {$intercept(normal) / $slope(normal)}] \
        drift_lsb       [expr {[measure::worst_by_magnitude $drifts] / $lsb_mv}] \
        ratio_error_pct [measure::ratio_error_pct $slope(normal) $slope(test) 16]]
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
