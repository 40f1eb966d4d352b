# ----------------------------------------------------------------------------
# measure.tcl    figures of the bristdc benches from their records
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
proc measure::require_numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name: '$value' is not finite"
        }
    }
}

proc measure::require_pairs {xs ys least} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < $least} {
        error "[llength $xs] points, $least or more needed"
    }
    require_numbers x $xs
    require_numbers y $ys
}

# ----------------------------------------------------------------------------
# Straight lines
# ----------------------------------------------------------------------------
# least-squares line, returned as {slope intercept}
proc measure::fit_line {xs ys} {
    require_pairs $xs $ys 2
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "every x value is the same, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# largest distance of a point from the best-fit line, signed
proc measure::worst_deviation {xs ys} {
    lassign [fit_line $xs $ys] slope intercept
    set deviations {}
    foreach x $xs y $ys {
        lappend deviations [expr {$y - ($slope * $x + $intercept)}]
    }
    return [worst_by_magnitude $deviations]
}

# least rise between neighbours once the points are put in order of x
proc measure::least_step {xs ys} {
    require_pairs $xs $ys 2
    set points {}
    foreach x $xs y $ys {
        lappend points [list $x $y]
    }
    set points [lsort -real -index 0 $points]
    set least {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        set step [expr {[lindex $points $index 1] - [lindex $points $index-1 1]}]
        if {$least eq {} || $step < $least} {
            set least $step
        }
    }
    return $least
}

# ----------------------------------------------------------------------------
# Worst cases and averages
# ----------------------------------------------------------------------------
# the value of largest magnitude; the first one wins a tie
proc measure::worst_by_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    require_numbers value $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    require_numbers value $values
    return [tcl::mathfunc::max {*}$values]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    require_numbers value $values
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# mean of the codes under a disturbance less the undisturbed code
proc measure::mean_shift {reference codes} {
    require_numbers reference [list $reference]
    return [expr {[mean $codes] - $reference}]
}

# independent noise parts added as powers
proc measure::root_sum_square {values} {
    if {[llength $values] == 0} {
        error "no values to add"
    }
    require_numbers value $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# error of a scaled gain against another, in percent
proc measure::ratio_error_pct {gain scaled_gain scale} {
    require_numbers gain [list $gain $scaled_gain $scale]
    if {$gain == 0.0} {
        error "the reference gain is zero"
    }
    return [expr {($scale * $scaled_gain / $gain - 1.0) * 100.0}]
}

# ----------------------------------------------------------------------------
# Look-ups
# ----------------------------------------------------------------------------
# y at the one point whose x equals the given value
proc measure::value_at {xs ys x} {
    require_pairs $xs $ys 1
    require_numbers at [list $x]
    set found {}
    foreach point_x $xs y $ys {
        if {$point_x == $x} {
            lappend found $y
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] points at x = $x, 1 expected"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
# trapezoidal integral over x, which must rise from point to point
proc measure::integrate {xs ys} {
    require_pairs $xs $ys 2
    set sum 0.0
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        if {$x1 <= $x0} {
            error "x falls or repeats at point $index ($x0 then $x1)"
        }
        set sum [expr {$sum + 0.5 * ([lindex $ys $index-1] + [lindex $ys $index]) * ($x1 - $x0)}]
    }
    return $sum
}

# rms of a noise density (per root hertz) averaged over a window of the
# given length, whose response is sinc^2 with a gain of 1 at DC
proc measure::windowed_rms {frequencies densities window} {
    require_numbers window [list $window]
    if {$window <= 0.0} {
        error "the window is $window s, not positive"
    }
    require_pairs $frequencies $densities 2
    set powers {}
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0.0} {
            error "frequency $frequency Hz is not positive"
        }
        set x [expr {acos(-1) * $frequency * $window}]
        lappend powers [expr {$density * $density * (sin($x) / $x) ** 2}]
    }
    return [expr {sqrt([integrate $frequencies $powers])}]
}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# the key whose value lies nearest the target; the lower key wins a tie, so
# the order of the dict does not matter
proc measure::nearest_key {values target} {
    if {[dict size $values] == 0} {
        error "no values to choose from"
    }
    require_numbers target [list $target]
    require_numbers value [dict values $values]
    set best {}
    foreach key [lsort -integer [dict keys $values]] {
        set distance [expr {abs([dict get $values $key] - $target)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $key
            set best_distance $distance
        }
    }
    return $best
}

# TRIM code whose predicted t_LSB lies nearest the target, from the t_LSB
# measured in test mode (scale times the normal one) and I_CP at each code;
# returned as {code predicted}
proc measure::trim_choice {test_lsb scale currents default target} {
    require_numbers "test LSB" [list $test_lsb $scale]
    if {$test_lsb <= 0.0 || $scale <= 0.0} {
        error "test-mode LSB $test_lsb and scale $scale must both be positive"
    }
    if {![dict exists $currents $default]} {
        error "no current at the default code $default"
    }
    require_numbers current [dict values $currents]
    set predictions [dict create]
    dict for {code current} $currents {
        if {$current <= 0.0} {
            error "the current at code $code is $current, not positive"
        }
        dict set predictions $code [expr {double($test_lsb) / $scale * [dict get $currents $default] / $current}]
    }
    set code [nearest_key $predictions $target]
    return [list $code [dict get $predictions $code]]
}

# ----------------------------------------------------------------------------
# Bench records
# ----------------------------------------------------------------------------
# Lines such as "conversion 3 gap_ps 66.7 code 25 done_ns 35.1" become dicts.
# A line with the tag that does not parse is an error, never skipped.
proc measure::records {text tag fields} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[lindex [split $line] 0] ne $tag} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 + 2 * [llength $fields]} {
            error "garbled $tag record: '$line'"
        }
        set record [dict create index [lindex $words 1]]
        foreach {name value} [lrange $words 2 end] expected $fields {
            if {$name ne $expected} {
                error "garbled $tag record: '$line' has '$name' where '$expected' belongs"
            }
            require_numbers "$tag $name" [list $value]
            dict set record $name $value
        }
        lappend result $record
    }
    return $result
}

proc measure::column {records field} {
    set values {}
    foreach record $records {
        lappend values [dict get $record $field]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------------
# codes against gaps: least step, LSB from the best-fit line, INL, DONE time
# and the codes at both ends of the sweep
proc measure::transfer_figures {records expected} {
    if {[llength $records] != $expected} {
        error "[llength $records] conversions read, $expected expected"
    }
    set gaps  [column $records gap_ps]
    set codes [column $records code]
    lassign [fit_line $gaps $codes] slope intercept
    if {$slope == 0.0} {
        error "the codes do not change with the gap"
    }
    return [dict create \
        min_step  [least_step $gaps $codes] \
        lsb_ps    [expr {1.0 / $slope}] \
        inl_lsb   [expr {abs([worst_deviation $gaps $codes])}] \
        done_ns   [largest [column $records done_ns]] \
        zero_code [end_value $gaps $codes first] \
        full_code [end_value $gaps $codes last]]
}

# y at the smallest (first) or largest (last) x
proc measure::end_value {xs ys end} {
    require_pairs $xs $ys 1
    set points {}
    foreach x $xs y $ys {
        lappend points [list $x $y]
    }
    switch -- $end {
        first   { return [lindex [lsort -real -index 0 $points] 0 1] }
        last    { return [lindex [lsort -real -index 0 $points] end 1] }
        default { error "end '$end' is neither first nor last" }
    }
}
