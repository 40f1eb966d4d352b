#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# testmode.tcl    test-mode ratio from two runs of the testmode deck
# ----------------------------------------------------------------------------
# A command bench of signoff: it runs in the project root with SIGNOFF_DIR,
# SIGNOFF_HEADER and SIGNOFF_NETLIST set, runs benches/testmode.sp once in
# each mode with the same header (so the same mismatch sample), and prints
# the gains and their ratio error. Any failed run or record ends it with an
# error.

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] deck.tcl]

proc fail {message} {
    puts stderr "testmode.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set root [pwd]
set template [deck::read_text [file join $root benches testmode.sp]]
foreach pattern {{^\.param test_mode = 0$} {^\.tran 50p 300n$}} {
    if {![regexp -line $pattern $template]} {
        fail "benches/testmode.sp has no line matching $pattern"
    }
}

# normal mode ends after its fourth conversion at 20 MHz
set mode_records {}
foreach mode {normal test} level {0 1} stop {220n 300n} {
    set lines [split [deck::expand $template $root] \n]
    set deck [join [concat \
        [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \
        [lrange $lines 1 end]] \n]
    set deck [regsub -line {^\.param test_mode = 0$} $deck ".param test_mode = $level"]
    set deck [regsub -line {^\.tran 50p 300n$} $deck ".tran 50p $stop"]
    set path [file join $env(SIGNOFF_DIR) testmode_$mode.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    # one thread a run, from a .spiceinit beside the deck
    set init [open [file join $env(SIGNOFF_DIR) .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set log [file join $env(SIGNOFF_DIR) testmode_$mode.log]
    cd $env(SIGNOFF_DIR)
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $root
    if {$failed} {
        fail "ngspice failed in $mode mode: $message (see $log)"
    }
    set text [deck::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {meas.*failed|error} $line]} {
            fail "$mode mode: [string trim $line] (see $log)"
        }
    }
    set records [measure::records $text conversion {gap_ps code}]
    if {[llength $records] != 4} {
        fail "$mode mode: [llength $records] conversions read, 4 expected"
    }
    foreach record $records {
        puts [format "%-6s gap %8.1f ps  code %3d" $mode [dict get $record gap_ps] [dict get $record code]]
        lappend mode_records [format "%s_mode %d gap_ps %s code %s" $mode [dict get $record index] \
            [dict get $record gap_ps] [dict get $record code]]
    }
}

# same figures as a deck bench with post.tcl
if {[catch {post_testmode [join $mode_records \n]} message]} {
    fail $message
}
