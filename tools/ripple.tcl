#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ripple.tcl    code shift under supply ripple at two phases
# ----------------------------------------------------------------------------

set tools [file dirname [file normalize [info script]]]
source [file join $tools post.tcl]
source [file join $tools deck.tcl]

namespace eval ripple {
    variable phases {a 0 b 1}
    variable reference_and_rippled 11

    # The two phases run at once, so that neither transient comes near
    # signoff's limit for one run.
    variable jobs 2
}

proc ripple::fail {message} {
    puts stderr "ripple.tcl: $message"
    exit 1
}

# the reference and rippled conversions of one phase's log, as records of
# the tag that post_ripple reads for that phase
proc ripple::phase_lines {text phase} {
    variable reference_and_rippled
    set records [measure::records $text ripple {code}]
    if {[llength $records] != $reference_and_rippled} {
        error "phase $phase: [llength $records] conversions read, $reference_and_rippled expected"
    }
    set lines {}
    foreach record $records {
        lappend lines "ripple_$phase [dict get $record index] code [dict get $record code]"
    }
    return $lines
}

proc ripple::main {} {
    global env
    variable phases
    variable jobs
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            fail "$name is not set; run this through signoff"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    if {![file readable benches/ripple.sp]} {
        fail "no benches/ripple.sp; run from the project root"
    }

    if {[catch {
        set text [deck::expand [deck::read_text benches/ripple.sp] $root 1]
        set pattern {^\.param ripple_phase  = 0$}
        if {![regexp -line $pattern $text]} {
            error "benches/ripple.sp has no line matching $pattern"
        }
        set names {}
        dict for {phase value} $phases {
            lappend names ripple_$phase
            deck::write_text [file join $folder ripple_$phase.sp] [deck::with_netlist \
                [regsub -line $pattern $text ".param ripple_phase  = $value"] \
                $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        }
        set seconds [deck::run_all $folder $names $jobs]

        set lines {}
        dict for {phase value} $phases {
            lappend lines {*}[phase_lines [deck::checked_log $folder ripple_$phase] $phase]
        }
    } message]} {
        fail $message
    }

    foreach line $lines {
        puts $line
    }
    dict for {name value} $seconds {
        puts [format "run %-10s %7.1f s" $name $value]
    }
    if {[catch {post_ripple [join $lines \n]} message]} {
        fail $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ripple::main
}
