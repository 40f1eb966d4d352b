#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tester.tcl    tester's trim procedure and the trimmed 16-gap sweep
# ----------------------------------------------------------------------------

set tools [file dirname [file normalize [info script]]]
source [file join $tools post.tcl]
source [file join $tools deck.tcl]

namespace eval tester {
    variable target_lsb_ps 5.0
    variable test_scale    16
    variable default_code  4
    variable pulse_count   5
    variable half_count    8

    # Two ngspice runs at a time keep the bench's longest chain (test mode,
    # then one half of the sweep) well inside signoff's limit for one run.
    variable jobs 2
}

proc tester::fail {message} {
    puts stderr "tester.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# test-mode t_LSB in ps from the gate pulses of benches/trim_test.sp
proc tester::test_lsb {text} {
    variable pulse_count
    set records [measure::records $text pulse {gap_ps code}]
    if {[llength $records] != $pulse_count} {
        error "[llength $records] gate pulses read, $pulse_count expected"
    }
    foreach record $records {
        dict with record {
            if {$gap_ps <= 0.0} {
                error "gate pulse $index is $gap_ps ps wide"
            }
            if {$code <= 0 || $code >= 255} {
                error "gate pulse $index reads $code, at the end of the range, so the fit would be clipped"
            }
        }
    }
    set slope [lindex [measure::fit_line [measure::column $records gap_ps] \
        [measure::column $records code]] 0]
    if {$slope <= 0.0} {
        error "the test-mode codes do not rise with the pulse width"
    }
    return [expr {1.0 / $slope}]
}

# conversions of the two halves of benches/trim_sweep.sp as one sweep,
# numbered 1 to 16 in the order of the whole sweep
proc tester::sweep_records {texts} {
    variable half_count
    if {[llength $texts] != 2} {
        error "[llength $texts] halves of the sweep, 2 expected"
    }
    set records {}
    foreach text $texts half {0 1} {
        set half_records [measure::records $text conversion {gap_ps code done_ns}]
        if {[llength $half_records] != $half_count} {
            error "half $half: [llength $half_records] conversions read, $half_count expected"
        }
        foreach record $half_records {
            dict set record index [expr {[llength $records] + 1}]
            lappend records $record
        }
    }
    set gaps [lsort -real [measure::column $records gap_ps]]
    for {set k 0} {$k < 16} {incr k} {
        set expected [expr {$k * 1000.0 / 15}]
        if {abs([lindex $gaps $k] - $expected) > 5.0} {
            error "the sweep's gaps are not k/15 ns: [lindex $gaps $k] ps where $expected ps belongs"
        }
    }
    return $records
}

# figures of the procedure and of the sweep at the code that it chose
proc tester::figures {currents test_lsb records} {
    variable target_lsb_ps
    variable test_scale
    variable default_code
    lassign [measure::trim_choice $test_lsb $test_scale $currents $default_code $target_lsb_ps] \
        code predicted
    set sweep [measure::transfer_figures $records 16]

    set figures [dict create]
    dict for {key current} $currents {
        dict set figures icp_ua_$key [expr {$current * 1e6}]
    }
    dict set figures lsb_test_ps       $test_lsb
    dict set figures trim_code         $code
    dict set figures lsb_predicted_ps  $predicted
    dict set figures lsb_trimmed_ps    [dict get $sweep lsb_ps]
    dict set figures trim_error_pct    [expr {([dict get $sweep lsb_ps] / $predicted - 1.0) * 100.0}]
    dict set figures inl_trimmed_lsb   [dict get $sweep inl_lsb]
    dict set figures zero_code_trimmed [dict get $sweep zero_code]
    dict set figures full_code_trimmed [dict get $sweep full_code]
    dict set figures min_step_trimmed  [dict get $sweep min_step]
    dict set figures done_trimmed_ns   [dict get $sweep done_ns]
    return $figures
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# deck text with the corner's header and netlist, whose blocks replace the
# deck's own includes of them, and with each pattern's line replaced
proc tester::deck_text {root source header netlist {changes {}}} {
    set text [deck::expand [deck::read_text [file join $root $source]] $root 1]
    foreach {pattern line} $changes {
        if {![regexp -line $pattern $text]} {
            error "$source has no line matching $pattern"
        }
        set text [regsub -line $pattern $text $line]
    }
    return [deck::with_netlist $text $header $netlist]
}

# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------
proc tester::main {} {
    global env
    variable jobs
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail "$name is not set; run this through signoff"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    foreach source {benches/trim_icp.sp benches/trim_test.sp benches/trim_sweep.sp} {
        if {![file readable $source]} {
            fail "no $source; run from the project root"
        }
    }

    # I_CP at each code and the test-mode pulses at the default code
    if {[catch {
        foreach name {trim_test trim_icp} {
            deck::write_text [file join $folder $name.sp] \
                [deck_text $root benches/$name.sp $header $netlist]
        }
        set seconds [deck::run_all $folder {trim_test trim_icp} $jobs]
        set currents [trim_currents [deck::checked_log $folder trim_icp]]
        set test_lsb [test_lsb [deck::checked_log $folder trim_test]]
        lassign [measure::trim_choice $test_lsb $tester::test_scale $currents \
            $tester::default_code $tester::target_lsb_ps] code
    } message]} {
        fail $message
    }

    # sweep at the chosen code, in two halves
    if {[catch {
        set names {}
        foreach half {0 1} {
            lappend names trim_sweep_$half
            deck::write_text [file join $folder trim_sweep_$half.sp] \
                [deck_text $root benches/trim_sweep.sp $header $netlist [list \
                    {^\.param sweep_half = 0$} ".param sweep_half = $half" \
                    {^\.param trim_code = 4$}  ".param trim_code = $code"]]
        }
        set seconds [dict merge $seconds [deck::run_all $folder $names $jobs]]
        set texts {}
        foreach name $names {
            lappend texts [deck::checked_log $folder $name]
        }
        set records [sweep_records $texts]
        set figures [figures $currents $test_lsb $records]
    } message]} {
        fail $message
    }

    # codes and run times, then the figures
    set table [list [format "%8s %6s %8s" gap_ps code done_ns]]
    foreach record [lsort -real -index 1 [lmap record $records {
            list [dict get $record index] [dict get $record gap_ps] [dict get $record code] \
                [dict get $record done_ns]}]] {
        lassign $record index gap code_read done
        lappend table [format "%8.1f %6d %8.2f" $gap $code_read $done]
    }
    deck::write_text [file join $folder trim_codes.txt] [join $table \n]\n
    puts "codes at TRIM [dict get $figures trim_code]"
    foreach line $table {
        puts "  $line"
    }
    dict for {name value} $seconds {
        puts [format "run %-12s %7.1f s" $name $value]
    }
    set summary {}
    dict for {name value} $figures {
        lappend summary [format "%-17s = %.6g" $name $value]
    }
    deck::write_text [file join $folder trim.txt] [join $summary \n]\n
    puts [join $summary \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tester::main
}
