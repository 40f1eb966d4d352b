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
