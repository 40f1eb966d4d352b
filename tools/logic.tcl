#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic.tcl    logic bench of sar_ctrl inside the model, in Icarus
# ----------------------------------------------------------------------------
# A command bench of signoff with no corners. It works in SIGNOFF_DIR, or in
# build/logic when run by hand, and takes its model parameters from
# model/logic_params.txt unless a file is named.

namespace eval logic {}

# ----------------------------------------------------------------------------
# Bench summary
# ----------------------------------------------------------------------------
# Each figure must appear exactly once as name=N with N a whole number, and
# the bench must have reached its $finish.
proc logic::figures {text} {
    set figures [dict create]
    set misses {}
    foreach line [split $text \n] {
        if {[regexp {^miss } $line]} {
            lappend misses $line
        }
        if {[regexp {^(conversions|failures|unknown_outputs)=(.*)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name printed twice"
            }
            if {![string is integer -strict $value] || $value < 0} {
                error "$name is '$value', not a count"
            }
            dict set figures $name $value
        }
    }
    foreach name {conversions failures unknown_outputs} {
        if {![dict exists $figures $name]} {
            error "no $name line, so the bench did not finish"
        }
    }
    if {![regexp -line {\$finish called} $text]} {
        error "the bench did not reach \$finish"
    }
    if {[llength $misses] != [dict get $figures failures]} {
        error "[llength $misses] misses listed against failures=[dict get $figures failures]"
    }
    if {[dict get $figures conversions] == 0} {
        error "the bench checked no conversion"
    }
    dict set figures misses $misses
    return $figures
}

# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------
proc logic::fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

proc logic::main {arguments} {
    switch -- [llength $arguments] {
        0       { set params model/logic_params.txt }
        1       { set params [lindex $arguments 0] }
        default { fail "usage: tclsh tools/logic.tcl \[PARAMETER_FILE\]" }
    }
    set sources [list rtl/sar_ctrl.sv model/bristdc_model.sv benches/logic_tb.sv]
    foreach path [concat $sources [list $params]] {
        if {![file readable $path]} {
            fail "no $path; run from the project root"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join build logic]
    }
    file mkdir $folder
    set binary [file join $folder logic_tb.vvp]
    set log    [file join $folder logic_tb.log]

    if {[catch {exec iverilog -g2012 -Wall -o $binary -s logic_tb {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +params=$params > $log 2>@1} message]} {
        fail "vvp failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {figures $text} figures]} {
        fail "$figures (see $log)"
    }

    foreach miss [dict get $figures misses] {
        puts $miss
    }
    puts "logic bench with $params"
    foreach name {conversions failures unknown_outputs} {
        puts [format "%-16s = %d" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main $argv
}
