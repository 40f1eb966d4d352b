# ----------------------------------------------------------------------------
# post_decision.tcl    figures of the comparator and DAC settling benches
# ----------------------------------------------------------------------------
# Sourced by post.tcl, whose read_log and print_figures these use.

# plate of bit 7 connected to VREFDAC (0.5 V) above this level
set plate_threshold 0.25

# smallest difference whose decision must be right
set decided_mv 0.4

# ----------------------------------------------------------------------------
# Comparator and bit latch
# ----------------------------------------------------------------------------
# A record per case: the difference TOP - VRST, the decision line and plate
# of bit 7 read after the case, the peak of ABOVE, and the times of the falling
# CLK edge, the latch clock, the latch set, the window close, ABOVE falling,
# the next trial line, the comparator's rising clock edge and the decision
# line's fall. A zero time marks an edge that did not occur.
proc post_comparator {text} {
    global plate_threshold decided_mv
    set records [measure::records $text decision \
        {diff_mv supply d7 plate above_max t_fall t_fire t_set t_close t_drop t_next t_clock t_line}]
    if {[llength $records] < 4} {
        error "[llength $records] decisions read, 4 or more needed"
    }

    set errors 0
    set margins {}
    set clearances {}
    set lines {}
    set fires {}
    foreach record $records {
        dict with record {}
        set half [expr {$supply / 2.0}]
        if {abs($d7 - $half) < 0.4 * $half} {
            error "case $index: decision line at $d7 V, neither high nor low"
        }
        set kept       [expr {$d7 > $half}]
        set plate_on   [expr {$plate > $plate_threshold}]
        set latch_set  [expr {$t_set > 0.0}]
        lappend fires [expr {($t_fire - $t_fall) * 1e9}]

        # CODE and the plate hold the same decision in every case
        if {$kept != $plate_on} {
            incr errors
            puts stderr "case $index: decision line [expr {$kept ? {high} : {low}}] but plate [expr {$plate_on ? {on} : {off}}]"
        }
        if {$latch_set == $kept} {
            incr errors
            puts stderr "case $index: latch [expr {$latch_set ? {set} : {clear}}] but decision line [expr {$kept ? {high} : {low}}]"
        }

        if {abs($diff_mv) >= $decided_mv} {
            set expect_kept [expr {$diff_mv < 0.0}]
            if {$kept != $expect_kept} {
                incr errors
                puts stderr "case $index: wrong decision at $diff_mv mV"
            }
            if {$diff_mv < 0.0 && $above_max > 0.3 * $supply} {
                incr errors
                puts stderr "case $index: ABOVE pulsed to $above_max V below VRST"
            }
        }

        if {$latch_set && $diff_mv > 0.0 && $diff_mv <= $decided_mv} {
            lappend margins [expr {($t_close - $t_set) * 1e9}]
        }
        if {$t_drop > 0.0} {
            lappend clearances [expr {($t_next - $t_drop) * 1e9}]
        }

        # decision line settled, from the comparator's clock edge that closes the window
        if {$latch_set} {
            lappend lines [expr {($t_line - $t_clock) * 1e9}]
        }
    }
    if {[llength $margins] == 0} {
        error "no latch was set at +$decided_mv mV, so no margin can be read"
    }
    if {[llength $clearances] == 0} {
        error "ABOVE never rose, so no clearance can be read"
    }
    print_figures [dict create \
        fire_ns      [smallest $fires] \
        margin_ns    [smallest $margins] \
        clearance_ns [smallest $clearances] \
        line_ns      [measure::largest $lines] \
        errors       $errors]
}

# ----------------------------------------------------------------------------
# DAC settling
# ----------------------------------------------------------------------------
# TOP 1 ns after each edge against its final value, in LSB of the bit 0 step
proc post_dac_settle {text} {
    set basis [single_record $text settle_basis {v_start v_lsb_before v_end}]
    set lsb [expr {[dict get $basis v_end] - [dict get $basis v_lsb_before]}]
    if {$lsb <= 0.0} {
        error "the bit 0 step on TOP is $lsb V, not positive"
    }
    set records [measure::records $text settle_edge {time v_soon v_final}]
    set names [measure::column $records index]
    foreach name {t_trial7 t_release t_trial6 t_trial0} {
        if {$name ni $names} {
            error "no settling record for $name"
        }
    }
    set errors {}
    foreach record $records {
        lappend errors [expr {abs([dict get $record v_soon] - [dict get $record v_final]) / $lsb}]
    }
    set msb [lindex $records [lsearch -exact $names t_trial7]]
    print_figures [dict create \
        msb_step_mv [expr {([dict get $msb v_final] - [dict get $basis v_start]) * 1e3}] \
        vlsb_mv     [expr {$lsb * 1e3}] \
        settle_lsb  [measure::largest $errors]]
}

proc smallest {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    measure::require_numbers value $values
    return [tcl::mathfunc::min {*}$values]
}
