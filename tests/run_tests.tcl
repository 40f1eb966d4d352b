#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_tests.tcl    runs every tests/test_*.tcl and counts the results
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# result within a tolerance of the expected value
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
    } elseif {abs($value - $expected) > $tolerance} {
        report $name 0 "got $value, expected $expected within $tolerance"
    } else {
        report $name 1 {}
    }
}

proc equal {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
    } elseif {$value ne $expected} {
        report $name 0 "got '$value', expected '$expected'"
    } else {
        report $name 1 {}
    }
}

# the script must raise an error whose text matches the pattern
proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} value]} {
        report $name 0 "returned '$value' instead of failing"
    } elseif {![string match $pattern $value]} {
        report $name 0 "failed with '$value', which does not match '$pattern'"
    } else {
        report $name 1 {}
    }
}

set cases [file join $root tests cases]
foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    source $test
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
