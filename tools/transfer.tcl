#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# transfer.tcl    16-gap sweep and model agreement at one corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval transfer {
    # design values that no block deck measures; the logic's delays are those
    # of its d_cosim view, from the routed design at the slow corner
    variable vrefdac        0.5
    variable vrst           1.2
    variable trim_step      1.057
    variable test_ratio     0.0625
    variable bridge_rise_ps 1510
    variable bridge_fall_ps 1510
    variable clock_leaf_ps  560

    variable parameter_order {
        t_rst t_evt t_pump q_short tau_short
        i_cp_trim0 i_cp_trim1 i_cp_trim2 i_cp_trim3
        i_cp_trim4 i_cp_trim5 i_cp_trim6 i_cp_trim7
        test_ratio c_u c_par k_offset vrefdac vrst
        v_inj v_os reset_memory t_cmp t_bridge_rise t_bridge_fall t_clock_leaf
    }
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
# determinant of a 3 x 3 matrix given as three rows
proc transfer::determinant {rows} {
    lassign $rows r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# least squares of y = a x + b + d exp(-x / tau) at a fixed tau, as
# {a b d squared_error}, or {} where the three columns are nearly dependent
proc transfer::fit_with_decay {xs ys tau} {
    set columns {}
    foreach x $xs {
        lappend columns [list $x 1.0 [expr {exp(-$x / $tau)}]]
    }
    set normal {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set right {0.0 0.0 0.0}
    foreach column $columns y $ys {
        for {set row 0} {$row < 3} {incr row} {
            for {set col 0} {$col < 3} {incr col} {
                lset normal $row $col [expr {[lindex $normal $row $col] \
                    + [lindex $column $row] * [lindex $column $col]}]
            }
            lset right $row [expr {[lindex $right $row] + [lindex $column $row] * $y}]
        }
    }
    set scale 1.0
    for {set row 0} {$row < 3} {incr row} {
        set scale [expr {$scale * [lindex $normal $row $row]}]
    }
    set full [determinant $normal]
    if {$scale <= 0.0 || abs($full) < 1e-12 * $scale} {
        return {}
    }

    # Cramer's rule
    set solution {}
    for {set col 0} {$col < 3} {incr col} {
        set swapped $normal
        for {set row 0} {$row < 3} {incr row} {
            lset swapped $row $col [lindex $right $row]
        }
        lappend solution [expr {[determinant $swapped] / $full}]
    }
    lassign $solution a b d
    set error 0.0
    foreach x $xs y $ys {
        set error [expr {$error + ($y - $a * $x - $b - $d * exp(-$x / $tau)) ** 2}]
    }
    return [list $a $b $d $error]
}

# Pump charge (fC) against UP width (ns) as q = I (w + t_pump) - q_short
# exp(-w / tau_short). The decay is searched in 1 ps steps from 10 to 400 ps,
# beyond which it can no longer be told from the straight line over 1 ns.
proc transfer::fit_pump {widths charges} {
    measure::require_pairs $widths $charges 5
    if {[llength [lsort -unique -real $widths]] < 5} {
        error "[llength [lsort -unique -real $widths]] distinct widths, 5 or more needed"
    }
    set best {}
    for {set tau_ps 10} {$tau_ps <= 400} {incr tau_ps} {
        set fit [fit_with_decay $widths $charges [expr {$tau_ps * 1e-3}]]
        if {$fit eq {}} {
            continue
        }
        if {$best eq {} || [lindex $fit 3] < [lindex $best 3]} {
            set best [concat $fit $tau_ps]
        }
    }
    if {$best eq {}} {
        error "no pump fit: the widths do not separate the three terms"
    }
    lassign $best current offset decay squared_error tau_ps
    if {$current <= 0.0} {
        error "the pump charge does not grow with the UP width ($current uA)"
    }
    return [dict create \
        i_cp      $current \
        t_pump    [expr {$offset / $current * 1e3}] \
        q_short   [expr {-$decay}] \
        tau_short $tau_ps \
        rms_fc    [expr {sqrt($squared_error / [llength $widths])}]]
}

# TOP after RSTTOP opens against TOP before it closed, both from VRST
proc transfer::fit_reset {deviations opens} {
    measure::require_pairs $deviations $opens 3
    lassign [measure::fit_line $deviations $opens] slope intercept
    return [dict create v_inj $intercept reset_memory $slope]
}

# ----------------------------------------------------------------------------
# Block deck records
# ----------------------------------------------------------------------------
# frames 0 (warm-up) to 7 of benches/model_pump.sp and its step record,
# with TOP's capacitance (fF) from the comparator deck
proc transfer::read_pump {text c_top} {
    variable vrefdac

    set frames [measure::records $text frame {gap_ps up_ps evt_ps drop_v open_v close_v margin_ps}]
    if {[llength $frames] != 8} {
        error "pump deck: [llength $frames] frame records, 8 expected"
    }
    foreach record $frames expected {0 1 2 3 4 5 6 7} {
        dict with record {
            if {$index != $expected} {
                error "pump deck: frame $index where frame $expected belongs"
            }
            if {$up_ps <= 0.0 || $evt_ps <= 0.0} {
                error "pump deck: frame $index has no UP pulse or EVT edge (UP $up_ps ps, EVT $evt_ps ps)"
            }
            if {$margin_ps <= 0.0} {
                error "pump deck: frame $index reads TOP after RSTTOP closes"
            }
        }
    }
    set steps [measure::records $text steps {ofs_ps msb_ps ofs_v msb_v}]
    if {[llength $steps] != 1} {
        error "pump deck: [llength $steps] step records, 1 expected"
    }
    set steps [lindex $steps 0]
    if {[dict get $steps ofs_ps] <= 0.0 || [dict get $steps msb_ps] <= 0.0} {
        error "pump deck: OFS or TRIAL7 never rose"
    }
    set msb_v [dict get $steps msb_v]
    if {$msb_v <= 0.0} {
        error "pump deck: the MSB step is $msb_v V, not positive"
    }
    set lsb_v [expr {$msb_v / 128.0}]

    # PFD from the fitted frames
    set fitted [lrange $frames 1 end]
    set zero {}
    foreach record $fitted {
        if {abs([dict get $record gap_ps]) < 5.0} {
            lappend zero [dict get $record up_ps]
        }
    }
    if {[llength $zero] != 1} {
        error "pump deck: [llength $zero] frames at zero gap, 1 expected"
    }
    set t_rst [lindex $zero 0]
    set t_evt [measure::mean [measure::column $fitted evt_ps]]

    # unit that gives the measured LSB step on TOP
    measure::require_numbers "TOP capacitance" [list $c_top]
    if {$c_top <= 0.0} {
        error "TOP capacitance of $c_top fF"
    }
    # the offset branch in whole units, from its step against the MSB's
    set offset_units [expr {round([dict get $steps ofs_v] / $lsb_v)}]
    if {$offset_units < 1} {
        error "pump deck: the offset branch step is [dict get $steps ofs_v] V, less than a unit"
    }
    set c_u   [expr {$lsb_v * $c_top / $vrefdac}]
    set c_par [expr {$c_top - ($offset_units + 256) * $c_u}]

    set widths {}
    set charges {}
    foreach record $fitted {
        lappend widths [expr {([dict get $record gap_ps] + $t_rst) * 1e-3}]
        lappend charges [expr {[dict get $record drop_v] * $c_top}]
    }
    set pump [fit_pump $widths $charges]

    # each opening against the closing before it
    set deviations {}
    set opens {}
    foreach before [lrange $frames 0 end-1] after $fitted {
        lappend deviations [dict get $before close_v]
        lappend opens [dict get $after open_v]
    }
    set reset [fit_reset $deviations $opens]

    return [dict merge $pump $reset [dict create \
        t_rst     $t_rst \
        t_evt     $t_evt \
        lsb_v     $lsb_v \
        c_top     $c_top \
        c_u       $c_u \
        c_par     $c_par \
        k_offset  $offset_units \
        ofs_units [expr {[dict get $steps ofs_v] / $lsb_v}]]]
}

# threshold, delay and TOP capacitance from benches/model_comp.sp
proc transfer::read_comparator {text} {
    set records [measure::records $text threshold {above_ps cmp_ps below_uv above_uv}]
    if {[llength $records] != 1} {
        error "comparator deck: [llength $records] threshold records, 1 expected"
    }
    set ramps [measure::records $text charge_ramp {span_ps rise_uv current_na}]
    if {[llength $ramps] != 1} {
        error "comparator deck: [llength $ramps] charge_ramp records, 1 expected"
    }
    set record [lindex $records 0]
    dict with record {
        if {$above_ps < 16000.0} {
            error "comparator deck: ABOVE rose at $above_ps ps, at the first decision, so no decision below was seen"
        }
        if {$cmp_ps <= 0.0 || $cmp_ps >= 3125.0} {
            error "comparator deck: decision $cmp_ps ps after CLK falls, not within a period"
        }
        set step [expr {$above_uv - $below_uv}]
        if {$step <= 0.0 || $step > 2000.0} {
            error "comparator deck: TOP - VRST moved by $step uV over the deciding period"
        }
    }
    set ramp [lindex $ramps 0]
    dict with ramp {
        if {$span_ps < 5 * 3125.0} {
            error "comparator deck: the ramp ran $span_ps ps before the threshold, 15625 or more needed"
        }
        if {$rise_uv <= 0.0 || $current_na <= 0.0} {
            error "comparator deck: TOP rose by $rise_uv uV under $current_na nA"
        }
    }
    return [dict create \
        v_os  [expr {([dict get $record above_uv] + [dict get $record below_uv]) * 0.5e-6}] \
        t_cmp [dict get $record cmp_ps] \
        c_top [expr {[dict get $ramp current_na] * [dict get $ramp span_ps] / [dict get $ramp rise_uv]}]]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
proc transfer::parameters {pump comparator} {
    variable vrefdac
    variable vrst
    variable trim_step
    variable test_ratio
    variable bridge_rise_ps
    variable bridge_fall_ps
    variable clock_leaf_ps

    set current [dict get $pump i_cp]
    set values [dict create \
        t_rst     [dict get $pump t_rst] \
        t_evt     [dict get $pump t_evt] \
        t_pump    [dict get $pump t_pump] \
        q_short   [dict get $pump q_short] \
        tau_short [dict get $pump tau_short]]
    for {set code 0} {$code < 8} {incr code} {
        dict set values i_cp_trim$code [expr {$current * $trim_step ** (4 - $code)}]
    }
    return [dict merge $values [dict create \
        test_ratio    $test_ratio \
        c_u           [dict get $pump c_u] \
        c_par         [dict get $pump c_par] \
        k_offset      [dict get $pump k_offset] \
        vrefdac       $vrefdac \
        vrst          $vrst \
        v_inj         [dict get $pump v_inj] \
        v_os          [dict get $comparator v_os] \
        reset_memory  [dict get $pump reset_memory] \
        t_cmp         [dict get $comparator t_cmp] \
        t_bridge_rise $bridge_rise_ps \
        t_bridge_fall $bridge_fall_ps \
        t_clock_leaf  $clock_leaf_ps]]
}

proc transfer::parameter_text {values corner} {
    variable parameter_order
    set lines [list \
        "# generated by tools/transfer.tcl at corner $corner from benches/model_pump.sp" \
        "# and benches/model_comp.sp. i_cp_trim codes other than 4 are the measured" \
        "# I_CP scaled by 1.057 a step, test_ratio is the design 1/16, TOP's capacitance" \
        "# comes from a current ramp and c_u from it and the MSB step, k_offset from the" \
        "# OFS step, and t_bridge and t_clock_leaf are the delays of the logic's d_cosim view." \
        ""]
    foreach name $parameter_order {
        if {![dict exists $values $name]} {
            error "no value for parameter $name"
        }
        lappend lines [format "%-14s %.8g" $name [dict get $values $name]]
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
# codes of the two sweeps, matched conversion by conversion, as
# {rows worst} with one {gap transistor model} row a conversion
proc transfer::compare {transistor model} {
    if {[llength $transistor] != 16 || [llength $model] != 16} {
        error "[llength $transistor] transistor and [llength $model] model conversions, 16 of each expected"
    }
    set rows {}
    set worst 0
    foreach circuit $transistor behaviour $model {
        set index [dict get $circuit index]
        if {[dict get $behaviour index] != $index} {
            error "model conversion [dict get $behaviour index] against transistor conversion $index"
        }
        set gap [dict get $circuit gap_ps]
        if {abs($gap - [dict get $behaviour gap_ps]) > 5.0} {
            error "conversion $index: gap $gap ps in the deck, [dict get $behaviour gap_ps] ps in the model"
        }
        set codes {}
        foreach code [list [dict get $circuit code] [dict get $behaviour code]] {
            if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 255} {
                error "conversion $index: code '$code' is not a whole number from 0 to 255"
            }
            lappend codes [expr {int(round($code))}]
        }
        lassign $codes circuit_code model_code
        lappend rows [list $gap $circuit_code $model_code]
        set difference [expr {abs($model_code - $circuit_code)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return [list $rows $worst]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc transfer::fail {message} {
    puts stderr "transfer.tcl: $message"
    exit 1
}

proc transfer::deck {source root header netlist} {
    return [deck::with_netlist [deck::expand [deck::read_text [file join $root $source]] $root] \
        $header $netlist]
}

# one ngspice run in the run folder, timed in seconds
proc transfer::run_deck {folder name} {
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set started [clock milliseconds]
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on $name: $message (see $log)"
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc transfer::checked_log {folder name} {
    set path [file join $folder $name.log]
    set text [deck::read_text $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {meas.*failed|error} $line]} {
            fail "$name: [string trim $line] (see $path)"
        }
    }
    return $text
}

proc transfer::main {} {
    global env
    variable parameter_order
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail "$name is not set; run this through signoff"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    foreach source {benches/transfer.sp benches/model_pump.sp benches/model_comp.sp
                    benches/model_transfer_tb.sv model/bristdc_model.sv rtl/sar_ctrl.sv} {
        if {![file readable $source]} {
            fail "no $source; run from the project root"
        }
    }

    # decks
    foreach {name source} {transfer benches/transfer.sp model_pump benches/model_pump.sp
                           model_comp benches/model_comp.sp} {
        deck::write_text [file join $folder $name.sp] \
            [deck $source $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    }
    deck::write_text [file join $folder .spiceinit] "set num_threads=1\n"

    # block decks first, because they fail soonest
    set started [clock milliseconds]
    set times {}
    foreach name {model_pump model_comp transfer} {
        lappend times $name [run_deck $folder $name]
    }

    # parameters
    if {[catch {
        set comparator [read_comparator [checked_log $folder model_comp]]
        set pump [read_pump [checked_log $folder model_pump] [dict get $comparator c_top]]
        set values [parameters $pump $comparator]
        set text [parameter_text $values $corner]
    } message]} {
        fail $message
    }
    set params [file join $folder params_$corner.txt]
    deck::write_text $params $text
    file mkdir [file join build model]
    file copy -force $params [file join build model params_$corner.txt]

    # model at the same gaps
    set binary [file join $folder model_transfer_tb.vvp]
    set model_log [file join $folder model_transfer.log]
    if {[catch {exec iverilog -g2012 -Wall -o $binary -s model_transfer_tb \
            rtl/sar_ctrl.sv model/bristdc_model.sv benches/model_transfer_tb.sv 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +params=$params > $model_log 2>@1} message]} {
        fail "vvp failed: $message (see $model_log)"
    }
    set model_text [deck::read_text $model_log]
    if {![regexp -line {^conversions=16$} $model_text]} {
        fail "the model sweep did not finish (see $model_log)"
    }

    if {[catch {
        set circuit [measure::records [checked_log $folder transfer] conversion {gap_ps code done_ns}]
        set figures [measure::transfer_figures $circuit 16]
        set model [measure::records $model_text conversion {gap_ps code done_ns}]
        lassign [compare $circuit $model] rows worst
        set model_done [measure::largest [measure::column $model done_ns]]
    } message]} {
        fail $message
    }

    # table of codes
    set table [list [format "%8s %10s %6s" gap_ps transistor model]]
    foreach row $rows {
        lassign $row gap circuit_code model_code
        lappend table [format "%8.1f %10d %6d" $gap $circuit_code $model_code]
    }
    deck::write_text [file join $folder transfer_codes.txt] [join $table \n]\n
    puts "codes at $corner"
    foreach line $table {
        puts "  $line"
    }
    foreach {name seconds} $times {
        puts [format "run %-10s %7.1f s" $name $seconds]
    }
    puts [format "bench total %7.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "pump fit rms %.3g fC, TOP %.1f fF, LSB %.4g mV, offset branch %.3f units" \
        [dict get $pump rms_fc] [dict get $pump c_top] [expr {[dict get $pump lsb_v] * 1e3}] \
        [dict get $pump ofs_units]]

    dict for {name value} $figures {
        puts [format "%-20s = %.6g" $name $value]
    }
    puts [format "%-20s = %d" model_error_lsb $worst]
    puts [format "%-20s = %.6g" model_done_ns $model_done]
    foreach name $parameter_order {
        puts [format "%-20s = %.6g" param_$name [dict get $values $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    transfer::main
}
