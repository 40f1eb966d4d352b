#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# linearity.tcl    DNL and INL of the model over a fine gap sweep
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval linearity {}

# ----------------------------------------------------------------------------
# Sweep records
# ----------------------------------------------------------------------------
# "point I gap_ps G code C" lines in order, then "points=N"
proc linearity::read_points {text} {
    set gaps  {}
    set codes {}
    set total {}
    foreach line [split $text \n] {
        if {[regexp {^point\s} $line]} {
            if {![regexp {^point (\d+) gap_ps (\S+) code (\S+)$} $line -> index gap code]} {
                error "unreadable line '$line'"
            }
            if {$index != [llength $gaps]} {
                error "point $index out of order"
            }
            lappend gaps $gap
            lappend codes $code
        } elseif {[regexp {^points=(.*)$} $line -> value]} {
            if {$total ne {}} {
                error "two points= lines"
            }
            set total $value
        }
    }
    if {$total eq {}} {
        error "no points= line, so the sweep did not finish"
    }
    if {![string is integer -strict $total] || $total != [llength $gaps]} {
        error "[llength $gaps] points read, the sweep reports '$total'"
    }
    return [list $gaps $codes]
}

# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------
# Code k begins where the sweep first reaches k or more, taken halfway
# between that gap and the one before. The end codes are cut by the sweep,
# so only codes with a transition on both sides get a DNL. INL is each
# transition's distance from the least-squares line through all of them,
# in LSB of that line. A skipped code has zero width, so its DNL is -1.
proc linearity::figures {gaps codes} {
    measure::require_pairs $gaps $codes 4
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "code '$code' is not a whole number from 0 to 255"
        }
    }
    for {set index 1} {$index < [llength $gaps]} {incr index} {
        if {[lindex $gaps $index] <= [lindex $gaps $index-1]} {
            error "gaps do not rise at point $index"
        }
    }

    # transitions
    set first_code [lindex $codes 0]
    set last_code  [tcl::mathfunc::max {*}$codes]
    set levels      {}
    set transitions {}
    for {set level [expr {$first_code + 1}]} {$level <= $last_code} {incr level} {
        set index 0
        while {[lindex $codes $index] < $level} {
            incr index
        }
        lappend levels $level
        lappend transitions [expr {([lindex $gaps $index-1] + [lindex $gaps $index]) / 2.0}]
    }
    if {[llength $transitions] < 3} {
        error "[llength $transitions] code transitions in the sweep, 3 or more needed"
    }

    # widths of the inner codes
    set widths {}
    for {set index 1} {$index < [llength $transitions]} {incr index} {
        lappend widths [expr {[lindex $transitions $index] - [lindex $transitions $index-1]}]
    }
    set lsb [measure::mean $widths]
    if {$lsb <= 0.0} {
        error "the codes do not rise with the gap"
    }
    set dnl {}
    foreach width $widths {
        lappend dnl [expr {$width / $lsb - 1.0}]
    }

    lassign [measure::fit_line $levels $transitions] slope intercept
    set inl {}
    foreach level $levels transition $transitions {
        lappend inl [expr {($transition - ($slope * $level + $intercept)) / $slope}]
    }

    set missing 0
    foreach width $widths {
        if {$width == 0.0} {
            incr missing
        }
    }
    set dnl_worst [measure::worst_by_magnitude $dnl]
    set inl_worst [measure::worst_by_magnitude $inl]
    return [dict create \
        lsb         $lsb \
        fit_lsb     $slope \
        first_code  $first_code \
        last_code   $last_code \
        dnl         $dnl \
        inl         $inl \
        dnl_worst   $dnl_worst \
        inl_worst   $inl_worst \
        dnl_max     [expr {abs($dnl_worst)}] \
        inl_max     [expr {abs($inl_worst)}] \
        missing     $missing]
}

# ----------------------------------------------------------------------------
# Sweep run
# ----------------------------------------------------------------------------
proc linearity::fail {message} {
    puts stderr "linearity.tcl: $message"
    exit 1
}

proc linearity::main {arguments} {
    set usage "usage: tclsh tools/linearity.tcl \[--out DIR\] CORNER | --params FILE"
    set folder [file join build model]
    set params {}
    set name {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --out {
                if {[llength $arguments] == 0} {
                    fail $usage
                }
                set arguments [lassign $arguments folder]
            }
            --params {
                if {[llength $arguments] == 0 || $params ne {}} {
                    fail $usage
                }
                set arguments [lassign $arguments params]
                set name [file rootname [file tail $params]]
            }
            default {
                if {$params ne {} || [string match -* $argument]} {
                    fail $usage
                }
                set name $argument
                set params [file join build model params_$name.txt]
            }
        }
    }
    if {$params eq {}} {
        fail $usage
    }
    if {![file readable $params]} {
        fail "no parameter file $params"
    }
    set sources [list rtl/sar_ctrl.sv model/bristdc_model.sv benches/linearity_tb.sv]
    foreach source $sources {
        if {![file readable $source]} {
            fail "no $source; run from the project root"
        }
    }

    file mkdir $folder
    set binary [file join $folder linearity_tb.vvp]
    set log    [file join $folder linearity_$name.log]
    if {[catch {exec iverilog -g2012 -Wall -o $binary -s linearity_tb {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +params=$params +points=1024 +step_ps=1.25 > $log 2>@1} message]} {
        fail "vvp failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    if {[catch {
        lassign [read_points $text] gaps codes
        if {[llength $gaps] != 1024} {
            error "[llength $gaps] points, 1024 expected"
        }
        set figures [figures $gaps $codes]
    } message]} {
        fail "$message (see $log)"
    }

    # code table and figures beside the log
    set table [open [file join $folder linearity_$name.txt] w]
    puts $table "# gap_ps code, model with $params"
    foreach gap $gaps code $codes {
        puts $table [format "%9.4f %3d" $gap $code]
    }
    close $table
    set summary [open [file join $folder linearity_${name}_figures.txt] w]
    foreach key {lsb fit_lsb first_code last_code dnl_worst inl_worst missing} {
        puts $summary "$key [dict get $figures $key]"
    }
    puts $summary "dnl [dict get $figures dnl]"
    puts $summary "inl [dict get $figures inl]"
    close $summary

    puts "linearity of the model with $params, 1024 gaps from 0 to 1278.75 ps"
    puts [format "lsb_ps       = %.4f" [dict get $figures lsb]]
    puts [format "first_code   = %d" [dict get $figures first_code]]
    puts [format "last_code    = %d" [dict get $figures last_code]]
    puts [format "missing      = %d" [dict get $figures missing]]
    puts [format "dnl_max_lsb  = %.3f" [dict get $figures dnl_max]]
    puts [format "inl_max_lsb  = %.3f" [dict get $figures inl_max]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    linearity::main $argv
}
