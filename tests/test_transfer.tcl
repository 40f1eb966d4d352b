# ----------------------------------------------------------------------------
# test_transfer.tcl    model parameter fits and model agreement
# ----------------------------------------------------------------------------
source [file join $root tools transfer.tcl]

proc transfer_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc pump_value {name key {c_top 2890.625}} {
    return [dict get [transfer::read_pump [transfer_case $name] $c_top] $key]
}

proc comparator_value {name key} {
    return [dict get [transfer::read_comparator [transfer_case $name]] $key]
}

# ----------------------------------------------------------------------------
# Pump fit on exact charges
# ----------------------------------------------------------------------------
proc pump_charges {current offset_ns deficit tau_ns widths} {
    set charges {}
    foreach width $widths {
        lappend charges [expr {$current * ($width + $offset_ns) - $deficit * exp(-$width / $tau_ns)}]
    }
    return $charges
}

set pump_widths {0.117 0.1837 0.25 0.317 0.45 0.717 1.117}

proc pump_fit {current offset_ns deficit tau_ns key} {
    global pump_widths
    return [dict get [transfer::fit_pump $pump_widths \
        [pump_charges $current $offset_ns $deficit $tau_ns $pump_widths]] $key]
}

near transfer_fit_current   {pump_fit 900 -0.015 30 0.060 i_cp} 900 1e-6
near transfer_fit_offset    {pump_fit 900 -0.015 30 0.060 t_pump} -15 1e-6
near transfer_fit_deficit   {pump_fit 900 -0.015 30 0.060 q_short} 30 1e-6
near transfer_fit_tau       {pump_fit 900 -0.015 30 0.060 tau_short} 60 1e-9

# a surplus of charge at short widths, and no short-pulse term at all
near transfer_fit_surplus   {pump_fit 700 0.010 -20 0.150 q_short} -20 1e-6
near transfer_fit_surplus_t {pump_fit 700 0.010 -20 0.150 tau_short} 150 1e-9
near transfer_fit_straight  {pump_fit 800 0.020 0 0.100 q_short} 0 1e-6
near transfer_fit_straight_offset {pump_fit 800 0.020 0 0.100 t_pump} 20 1e-6

fails transfer_fit_few      {transfer::fit_pump {0.1 0.2 0.3 0.4} {1 2 3 4}} {*5 or more*}
fails transfer_fit_repeated {transfer::fit_pump {0.1 0.1 0.2 0.2 0.3} {1 1 2 2 3}} {*distinct widths*}
fails transfer_fit_falling  {transfer::fit_pump $pump_widths \
    [pump_charges -900 -0.015 0 0.060 $pump_widths]} {*does not grow*}
fails transfer_fit_garbled  {transfer::fit_pump {0.1 0.2 0.3 0.4 x} {1 2 3 4 5}} {*not a number*}

# ----------------------------------------------------------------------------
# Reset step
# ----------------------------------------------------------------------------
near transfer_reset_memory  {dict get [transfer::fit_reset {-0.1 -0.3 -0.2} {0.001 -0.001 0.0}] reset_memory} 0.01 1e-12
near transfer_reset_inject  {dict get [transfer::fit_reset {-0.1 -0.3 -0.2} {0.001 -0.001 0.0}] v_inj} 0.002 1e-12
near transfer_reset_negative {dict get [transfer::fit_reset {-0.1 -0.3 -0.2} {-0.004 0.0 -0.002}] reset_memory} -0.02 1e-12
fails transfer_reset_few    {transfer::fit_reset {-0.1 -0.2} {0.0 0.0}} {*3 or more*}

# ----------------------------------------------------------------------------
# Pump deck records
# ----------------------------------------------------------------------------
near transfer_pump_t_rst    {pump_value transfer_model_pump.log t_rst} 117 1e-9
near transfer_pump_t_evt    {pump_value transfer_model_pump.log t_evt} 400 1e-9
near transfer_pump_lsb      {pump_value transfer_model_pump.log lsb_v} 1.6e-3 1e-12
near transfer_pump_c_par    {pump_value transfer_model_pump.log c_par} 374.625 1e-4
near transfer_pump_current  {pump_value transfer_model_pump.log i_cp} 900 1e-3
near transfer_pump_offset   {pump_value transfer_model_pump.log t_pump} -15 1e-3
near transfer_pump_deficit  {pump_value transfer_model_pump.log q_short} 30 1e-3
near transfer_pump_tau      {pump_value transfer_model_pump.log tau_short} 60 1e-9
near transfer_pump_inject   {pump_value transfer_model_pump.log v_inj} 0.002 1e-9
near transfer_pump_memory   {pump_value transfer_model_pump.log reset_memory} 0.01 1e-7
near transfer_pump_offset_branch {pump_value transfer_model_pump.log ofs_units} 16.2 1e-6
equal transfer_pump_k_offset      {pump_value transfer_model_pump.log k_offset} 16
near transfer_pump_unit     {pump_value transfer_model_pump.log c_u} 9.25 1e-9

# the same steps on a TOP 3000 / 2890.625 times larger
near transfer_pump_large_unit    {pump_value transfer_model_pump.log c_u 3000} 9.6 1e-9
near transfer_pump_large_par     {pump_value transfer_model_pump.log c_par 3000} 388.8 1e-6
near transfer_pump_large_current {pump_value transfer_model_pump.log i_cp 3000} [expr {900 * 3000 / 2890.625}] 1e-3
near transfer_pump_large_offset  {pump_value transfer_model_pump.log t_pump 3000} -15 1e-3

fails transfer_pump_short    {transfer::read_pump [transfer_case transfer_model_pump_short.log] 2890.625} {*7 frame records*}
fails transfer_pump_no_steps {transfer::read_pump [transfer_case transfer_model_pump_no_steps.log] 2890.625} {*0 step records*}
fails transfer_pump_garbled  {transfer::read_pump [transfer_case transfer_model_pump_garbled.log] 2890.625} {*drop_v*not a number*}
fails transfer_pump_failed   {transfer::read_pump [transfer_case transfer_model_pump_failed.log] 2890.625} {*frame 3 has no UP pulse*}
fails transfer_pump_two_zero {transfer::read_pump [transfer_case transfer_model_pump_two_zero.log] 2890.625} {*2 frames at zero gap*}
fails transfer_pump_inverted {transfer::read_pump [transfer_case transfer_model_pump_inverted.log] 2890.625} {*not positive*}
fails transfer_pump_empty    {transfer::read_pump {} 2890.625} {*0 frame records*}
fails transfer_pump_no_top   {transfer::read_pump [transfer_case transfer_model_pump.log] 0} {*capacitance*}
fails transfer_pump_bad_top  {transfer::read_pump [transfer_case transfer_model_pump.log] nan} {*not finite*}

# ----------------------------------------------------------------------------
# Comparator deck records
# ----------------------------------------------------------------------------
near transfer_comp_offset   {comparator_value transfer_model_comp.log v_os} -0.85e-3 1e-12
near transfer_comp_delay    {comparator_value transfer_model_comp.log t_cmp} 320 1e-9
near transfer_comp_top      {comparator_value transfer_model_comp.log c_top} 2900 1e-9
fails transfer_comp_no_ramp    {transfer::read_comparator [transfer_case transfer_model_comp_no_ramp.log]} {*0 charge_ramp records*}
fails transfer_comp_short_ramp {transfer::read_comparator [transfer_case transfer_model_comp_short_ramp.log]} {*15625 or more*}
fails transfer_comp_early    {transfer::read_comparator [transfer_case transfer_model_comp_early.log]} {*no decision below*}
fails transfer_comp_reversed {transfer::read_comparator [transfer_case transfer_model_comp_reversed.log]} {*moved by*}
fails transfer_comp_missing  {transfer::read_comparator [transfer_case transfer_model_comp_no_record.log]} {*0 threshold records*}
fails transfer_comp_twice    {transfer::read_comparator [transfer_case transfer_model_comp_twice.log]} {*2 threshold records*}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
proc sample_parameters {} {
    return [transfer::parameters \
        [transfer::read_pump [transfer_case transfer_model_pump.log] 2890.625] \
        [transfer::read_comparator [transfer_case transfer_model_comp.log]]]
}

near  transfer_params_trim0 {dict get [sample_parameters] i_cp_trim0} [expr {900 * 1.057 ** 4}] 1e-3
near  transfer_params_trim4 {dict get [sample_parameters] i_cp_trim4} 900 1e-3
near  transfer_params_trim7 {dict get [sample_parameters] i_cp_trim7} [expr {900 / 1.057 ** 3}] 1e-3
near  transfer_params_v_os  {dict get [sample_parameters] v_os} -0.85e-3 1e-12
near  transfer_params_c_u   {dict get [sample_parameters] c_u} 9.25 1e-9
equal transfer_params_lines {llength [regexp -all -inline -line {^[a-z_0-9]+ +\S+$} \
    [transfer::parameter_text [sample_parameters] tt]]} 26
fails transfer_params_missing {transfer::parameter_text [dict remove [sample_parameters] v_inj] tt} {*no value for parameter v_inj*}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
proc sweep_records {name} {
    return [measure::records [transfer_case $name] conversion {gap_ps code done_ns}]
}

proc model_error {name} {
    return [lindex [transfer::compare [sweep_records transfer_model_circuit.log] [sweep_records $name]] 1]
}

equal transfer_error_same  {model_error transfer_model_circuit.log} 0
equal transfer_error_high  {model_error transfer_model_high.log} 2
equal transfer_error_low   {model_error transfer_model_low.log} 2
equal transfer_error_rows  {lindex [transfer::compare [sweep_records transfer_model_circuit.log] \
    [sweep_records transfer_model_high.log]] 0 4} {133.333 30 32}
fails transfer_error_swapped {model_error transfer_model_swapped.log} {*conversion 3: gap*}
fails transfer_error_short   {model_error transfer_model_short.log} {*15 model conversions*}
fails transfer_error_clipped {model_error transfer_model_clipped.log} {*not a whole number*}

# ngspice may print a code in exponent form
proc exponent_error {} {
    set circuit [sweep_records transfer_model_circuit.log]
    set model {}
    foreach record $circuit {
        dict set record code [format %e [dict get $record code]]
        lappend model $record
    }
    return [lindex [transfer::compare $circuit $model] 1]
}
equal transfer_error_exponent {exponent_error} 0
