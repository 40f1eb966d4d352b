# ----------------------------------------------------------------------------
# test_model.tcl    linearity, logic summary and model parameter reader
# ----------------------------------------------------------------------------
source [file join $root tools linearity.tcl]
source [file join $root tools logic.tcl]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc sweep_figures {name} {
    lassign [linearity::read_points [read_case $name]] gaps codes
    return [linearity::figures $gaps $codes]
}

proc sweep_figure {name key} {
    return [dict get [sweep_figures $name] $key]
}

# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
near  model_ideal_lsb     {sweep_figure model_sweep_ideal.log lsb} 10.0 1e-9
near  model_ideal_dnl     {sweep_figure model_sweep_ideal.log dnl_max} 0.0 1e-9
near  model_ideal_inl     {sweep_figure model_sweep_ideal.log inl_max} 0.0 1e-9
equal model_ideal_first   {sweep_figure model_sweep_ideal.log first_code} 3
equal model_ideal_last    {sweep_figure model_sweep_ideal.log last_code} 42
equal model_ideal_missing {sweep_figure model_sweep_ideal.log missing} 0

# a wide code before a thin one, and a thin one before a wide one
near  model_wide_first_dnl {sweep_figure model_sweep_wide_first.log dnl_worst} [expr {25 / (389 / 38.0) - 1}] 1e-9
near  model_thin_first_dnl {sweep_figure model_sweep_thin_first.log dnl_worst} [expr {1 / (375 / 38.0) - 1}] 1e-9
near  model_wide_first_max {sweep_figure model_sweep_wide_first.log dnl_max} [expr {25 / (389 / 38.0) - 1}] 1e-9
near  model_thin_first_max {sweep_figure model_sweep_thin_first.log dnl_max} [expr {1 - 1 / (375 / 38.0)}] 1e-9

equal model_missing_count {sweep_figure model_sweep_missing.log missing} 1
near  model_missing_dnl   {sweep_figure model_sweep_missing.log dnl_worst} -1.0 1e-9

# transition of code 23 moved by 3 ps either way, at the centre of the fit
near  model_bow_up_inl   {sweep_figure model_sweep_bow_up.log inl_worst} [expr {0.3 * 38 / 39.0}] 1e-9
near  model_bow_down_inl {sweep_figure model_sweep_bow_down.log inl_worst} [expr {-0.3 * 38 / 39.0}] 1e-9
near  model_bow_fit_lsb  {sweep_figure model_sweep_bow_up.log fit_lsb} 10.0 1e-9

fails model_sweep_short      {sweep_figures model_sweep_short.log} {*points read*}
fails model_sweep_unfinished {sweep_figures model_sweep_unfinished.log} {*did not finish*}
fails model_sweep_garbled    {sweep_figures model_sweep_garbled.log} {*'x' is not a number*}
fails model_sweep_falling    {sweep_figures model_sweep_falling_gap.log} {*do not rise*}
fails model_sweep_flat       {sweep_figures model_sweep_flat.log} {*transitions*}
fails model_sweep_empty      {linearity::read_points {}} {*did not finish*}
fails model_sweep_code_range {linearity::figures {0 1 2 3 4} {0 1 2 3 300}} {*not a whole number*}

# ----------------------------------------------------------------------------
# Logic bench summary
# ----------------------------------------------------------------------------
proc logic_figure {name key} {
    return [dict get [logic::figures [read_case $name]] $key]
}

equal model_logic_failures  {logic_figure model_logic_pass.log failures} 0
equal model_logic_unknown   {logic_figure model_logic_pass.log unknown_outputs} 0
equal model_logic_missed    {logic_figure model_logic_misses.log failures} 2
equal model_logic_unknown_3 {logic_figure model_logic_misses.log unknown_outputs} 3
equal model_logic_listed    {llength [logic_figure model_logic_misses.log misses]} 2

fails model_logic_no_finish {logic::figures [read_case model_logic_no_finish.log]} {*did not reach*}
fails model_logic_twice     {logic::figures [read_case model_logic_twice.log]} {*twice*}
fails model_logic_garbled   {logic::figures [read_case model_logic_garbled.log]} {*not a count*}
fails model_logic_uncounted {logic::figures [read_case model_logic_uncounted.log]} {*misses listed*}
fails model_logic_no_reset  {logic::figures [read_case model_logic_no_reset.log]} {*no unknown_outputs*}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The typical test input must give the README's codes at 0 and 1 ns, and
# every bad parameter file must stop the model.
set model_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bristdc_test_model_[pid]]
file mkdir $model_folder
set model_binary [file join $model_folder linearity_tb.vvp]
set model_built [expr {![catch {exec iverilog -g2012 -o $model_binary -s linearity_tb \
    [file join $root rtl sar_ctrl.sv] [file join $root model bristdc_model.sv] \
    [file join $root benches linearity_tb.sv] 2>@1} model_message]}]
report model_compiles $model_built $model_message

proc model_codes {params} {
    global model_binary
    set text [exec vvp -n $model_binary +params=$params +points=2 +step_ps=1000 2>@1]
    return [lindex [linearity::read_points $text] 1]
}

equal model_tt_codes {model_codes [file join $cases model_params_tt.txt]} {3 203}
foreach bad {missing unknown garbled twice} pattern {{*no value for t_cmp*} {*unknown parameter*} {*expected 'name value'*} {*given twice*}} {
    fails model_params_$bad {model_codes [file join $cases model_params_$bad.txt]} $pattern
}
fails model_params_absent {model_codes [file join $cases model_params_nokit.txt]} {*cannot open*}

file delete -force $model_folder
