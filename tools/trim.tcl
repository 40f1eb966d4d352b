#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl    tester's trim procedure on the transistors
# ----------------------------------------------------------------------------
# All three simulations include the same header, so they share the corner
# and the mismatch sample.

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] deck.tcl]

set target_lsb_ps 5.0
set test_scale    16
set default_code  4

proc fail {message} {
    puts stderr "trim.tcl: $message"
    exit 1
}

# one ngspice run in SIGNOFF_DIR; returns its log
proc simulate {name deck} {
    global env root
    set lines [split $deck \n]
    set deck [join [concat \
        [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \
        [lrange $lines 1 end]] \n]
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    deck::write_text $path $deck\n
    deck::write_text [file join $env(SIGNOFF_DIR) .spiceinit] "set num_threads=1\n"

    cd $env(SIGNOFF_DIR)
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $root
    if {$failed} {
        fail "ngspice failed in $name: $message (see $log)"
    }
    set text [deck::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {meas.*failed|error} $line]} {
            fail "$name: [string trim $line] (see $log)"
        }
    }
    return $text
}

# trim deck with its settings for one run
proc trim_deck {test_step trim_code stop} {
    global root
    set deck [deck::expand [deck::read_text [file join $root benches trim.sp]] $root 1]
    foreach {pattern line} [list \
            {^\.param test_step = 1$} ".param test_step = $test_step" \
            {^\.param trim_code = 4$} ".param trim_code = $trim_code" \
            {^\.tran 50p 1520n$}      ".tran 50p $stop"] {
        if {![regexp -line $pattern $deck]} {
            fail "benches/trim.sp has no line matching $pattern"
        }
        set deck [regsub -line $pattern $deck $line]
    }
    return $deck
}

# t_LSB in ps from the fit of code against gap over five conversions
proc fitted_lsb {name text} {
    set records [measure::records $text conversion {gap_s done_s code}]
    if {[llength $records] != 5} {
        fail "$name: [llength $records] conversions read, 5 expected"
    }
    set gaps {}
    foreach record $records {
        if {[dict get $record gap_s] <= 0.0 || [dict get $record done_s] <= 0.0} {
            fail "$name: conversion [dict get $record index] has no gap or no DONE"
        }
        lappend gaps [expr {[dict get $record gap_s] * 1e12}]
        puts [format "%-7s gap %8.1f ps  code %3d  DONE %5.2f ns" $name [lindex $gaps end] \
            [dict get $record code] [expr {[dict get $record done_s] * 1e9}]]
    }
    set slope [lindex [measure::fit_line $gaps [measure::column $records code]] 0]
    if {$slope <= 0.0} {
        fail "$name: the codes do not rise with the gap"
    }
    return [expr {1.0 / $slope}]
}

# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set root [pwd]

# I_CP at each code
set text [simulate trim_icp [deck::expand [deck::read_text [file join $root benches trim_icp.sp]] $root 1]]
if {[catch {trim_currents $text} currents]} {
    fail "trim_icp: $currents"
}

# test mode at the default code
set test_lsb [fitted_lsb test [simulate trim_test [trim_deck 1 $default_code 1520n]]]
if {[catch {measure::trim_choice $test_lsb $test_scale $currents $default_code $target_lsb_ps} choice]} {
    fail $choice
}
lassign $choice code predicted

# normal mode at the chosen code
set trimmed [fitted_lsb normal [simulate trim_normal [trim_deck 0 $code 1255n]]]

set figures [dict create]
dict for {key current} $currents {
    dict set figures icp_ua_$key [expr {$current * 1e6}]
}
dict set figures lsb_test_ps      $test_lsb
dict set figures trim_code        $code
dict set figures lsb_predicted_ps $predicted
dict set figures lsb_trimmed_ps   $trimmed
dict set figures trim_error_pct   [expr {($trimmed / $predicted - 1.0) * 100.0}]
print_figures $figures

set summary {}
dict for {name value} $figures {
    lappend summary [format "%-16s = %.6g" $name $value]
}
deck::write_text [file join $env(SIGNOFF_DIR) trim.txt] [join $summary \n]\n
