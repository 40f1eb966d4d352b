#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim_model.tcl    tester's trim procedure on the model at one corner
# ----------------------------------------------------------------------------
# The procedure works on slopes alone, so the model takes from
# benches/trim_icp.sp at this corner only what sets them: the pump current at
# every TRIM code and in test mode, TOP's capacitance and the LSB on TOP. The
# PFD reset pulse, the pump's turn-on charge, the reset step and the
# comparator's offset move every code alike and are left at zero, and the
# EVT and comparator delays, which only time the conversion, are the
# transfer bench's at tt.

set tools [file dirname [file normalize [info script]]]
source [file join $tools transfer.tcl]
source [file join $tools post.tcl]

namespace eval trim_model {
    variable target_lsb_ps 5.0
    variable test_scale    16
    variable default_code  4
    variable offset_units  6
    variable t_evt_ps      358
    variable t_cmp_ps      841
}

# t_LSB in ps from the codes of the model bench's points against their gaps
proc trim_model::fitted_lsb {text expected} {
    if {![regexp -line "^points=$expected\$" $text]} {
        error "the model bench did not finish its $expected points"
    }
    set records [measure::records $text point {gap_ps code}]
    if {[llength $records] != $expected} {
        error "[llength $records] points read, $expected expected"
    }
    set codes [measure::column $records code]
    foreach code $codes {
        if {$code <= 0 || $code >= 255} {
            error "a code of $code is at the end of the range, so the fit would be clipped"
        }
    }
    set slope [lindex [measure::fit_line [measure::column $records gap_ps] $codes] 0]
    if {$slope <= 0.0} {
        error "the codes do not rise with the gap"
    }
    return [expr {1.0 / $slope}]
}

# deck with the corner's header and netlist after its title; the blocks come
# from the netlist, so the deck's own includes of them are dropped
proc trim_model::deck {source root header netlist} {
    return [deck::with_netlist [deck::expand [deck::read_text [file join $root $source]] $root 1] \
        $header $netlist]
}

# model parameters: the measured slopes, offsets at zero, delays at tt
proc trim_model::parameters {currents test_ratio c_u c_top} {
    variable offset_units
    variable t_evt_ps
    variable t_cmp_ps
    if {$c_u <= 0.0 || $c_top <= ($offset_units + 256) * $c_u} {
        error "a unit of $c_u fF does not fit in $c_top fF of TOP"
    }
    set values [dict create \
        t_rst 0 t_evt $t_evt_ps t_pump 0 q_short 0 tau_short 50 \
        test_ratio $test_ratio c_u $c_u c_par [expr {$c_top - ($offset_units + 256) * $c_u}] \
        k_offset $offset_units vrefdac $transfer::vrefdac vrst $transfer::vrst \
        v_inj 0 v_os 0 reset_memory 0 t_cmp $t_cmp_ps \
        t_bridge_rise $transfer::bridge_rise_ps t_bridge_fall $transfer::bridge_fall_ps \
        t_clock_leaf $transfer::clock_leaf_ps]
    dict for {code current} $currents {
        dict set values i_cp_trim$code [expr {$current * 1e6}]
    }
    return $values
}

proc trim_model::run_model {folder binary params arguments} {
    set log [file join $folder trim_model_[lindex $arguments 0].log]
    if {[catch {exec vvp -n $binary +params=$params {*}[lrange $arguments 1 end] > $log 2>@1} message]} {
        transfer::fail "vvp failed: $message (see $log)"
    }
    return [deck::read_text $log]
}

proc trim_model::main {} {
    global env
    variable target_lsb_ps
    variable test_scale
    variable default_code
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            transfer::fail "$name is not set; run this through signoff"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)

    # pump deck
    if {![file readable benches/trim_icp.sp]} {
        transfer::fail "no benches/trim_icp.sp; run from the project root"
    }
    deck::write_text [file join $folder trim_icp.sp] \
        [deck benches/trim_icp.sp $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    deck::write_text [file join $folder .spiceinit] "set num_threads=1\n"
    transfer::run_deck $folder trim_icp

    # parameters
    if {[catch {
        set text [transfer::checked_log $folder trim_icp]
        set currents [trim_currents $text]
        set c_top [expr {[top_capacitance $text] * 1e15}]
        set c_u [expr {[trim_lsb_volts $text] * $c_top / $transfer::vrefdac}]
        set values [parameters $currents [trim_test_ratio $text $currents] $c_u $c_top]
        set parameter_text [transfer::parameter_text $values $corner]
    } message]} {
        transfer::fail $message
    }
    set params [file join $folder params_trim_$corner.txt]
    deck::write_text $params \
        "# written by tools/trim_model.tcl: pump currents, test_ratio, c_u and c_par from\n# benches/trim_icp.sp; offsets zero and delays from the transfer bench at tt\n$parameter_text"

    # model
    set binary [file join $folder trim_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $binary -s trim_tb \
            rtl/sar_ctrl.sv model/bristdc_model.sv benches/trim_tb.sv 2>@1} message]} {
        transfer::fail "iverilog failed: $message"
    }

    # test mode, code choice, then normal conversions at the chosen code
    if {[catch {
        set test_lsb [fitted_lsb [run_model $folder $binary $params {test +mode=test}] 5]
        lassign [measure::trim_choice $test_lsb $test_scale $currents $default_code $target_lsb_ps] \
            code predicted
        set trimmed [fitted_lsb [run_model $folder $binary $params \
            [list normal +mode=normal +trim=$code]] 5]
    } message]} {
        transfer::fail $message
    }

    set figures [dict create]
    dict for {key current} $currents {
        dict set figures icp_ua_$key [expr {$current * 1e6}]
    }
    dict set figures test_ratio       [dict get $values test_ratio]
    dict set figures c_u_ff           $c_u
    dict set figures lsb_test_ps      $test_lsb
    dict set figures trim_code        $code
    dict set figures lsb_predicted_ps $predicted
    dict set figures lsb_trimmed_ps   $trimmed
    dict for {name value} $figures {
        puts [format "%-16s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim_model::main
}
