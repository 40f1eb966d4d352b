# ----------------------------------------------------------------------------
# test_trim_model.tcl    fits of the model trim bench
# ----------------------------------------------------------------------------
source [file join $root tools trim_model.tcl]

# transfer_case comes from test_transfer.tcl, which runs first
foreach case {5ps reversed} {
    near  trim_model_fit_$case {trim_model::fitted_lsb [transfer_case trim_model_$case.log] 5} 5.0 1e-9
}
fails trim_model_count      {trim_model::fitted_lsb [transfer_case trim_model_5ps.log] 4} {*did not finish*}
fails trim_model_unfinished {trim_model::fitted_lsb [transfer_case trim_model_unfinished.log] 5} {*did not finish*}
fails trim_model_clipped    {trim_model::fitted_lsb [transfer_case trim_model_clipped.log] 5} {*end of the range*}
fails trim_model_garbled    {trim_model::fitted_lsb [transfer_case trim_model_garbled.log] 5} {*garbled*}

# parameters from the pump deck's measurements
set currents [dict create 0 1.1e-3 1 1.04e-3 2 0.98e-3 3 0.92e-3 4 0.87e-3 5 0.82e-3 6 0.78e-3 7 0.74e-3]
near  trim_model_c_par  {dict get [trim_model::parameters $currents 0.0625 9.25 2900.0] c_par} [expr {2900.0 - 262 * 9.25}] 1e-9
near  trim_model_icp7   {dict get [trim_model::parameters $currents 0.0625 9.25 2900.0] i_cp_trim7} 740.0 1e-9
equal trim_model_offset {dict get [trim_model::parameters $currents 0.0625 9.25 2900.0] v_os} 0
fails trim_model_unit   {trim_model::parameters $currents 0.0625 11.2 2900.0} {*does not fit*}
