# ----------------------------------------------------------------------------
# test_post_decision.tcl    comparator and DAC settling figures
# ----------------------------------------------------------------------------
# run_post and figure come from test_post.tcl, which runs first.

# least margin and clearance, in either order of the cases
foreach case {decision_known decision_reversed} {
    set result [run_post comparator [file join $cases $case.log]]
    equal $case.exit      {lindex $result 0} 0
    near  $case.margin    {figure [lindex $result 1] margin_ns} 0.6 1e-9
    near  $case.clearance {figure [lindex $result 1] clearance_ns} 0.45 1e-9
    near  $case.fire      {figure [lindex $result 1] fire_ns} 0.5 1e-9
    near  $case.line      {figure [lindex $result 1] line_ns} -0.3 1e-9
    equal $case.errors    {figure [lindex $result 1] errors} 0
}

# a lost decision, a plate against its line and an ABOVE pulse below VRST
set result [run_post comparator [file join $cases decision_errors.log]]
equal decision_errors.exit   {lindex $result 0} 0
equal decision_errors.count  {figure [lindex $result 1] errors} 3
near  decision_errors.margin {figure [lindex $result 1] margin_ns} 0.9 1e-9

# ABOVE falling after the next trial line gives a negative clearance
near  decision_late_drop {figure [lindex [run_post comparator [file join $cases decision_late_drop.log]] 1] clearance_ns} -0.1 1e-9

equal decision_no_margin  {lindex [run_post comparator [file join $cases decision_no_margin.log]] 0} 1
equal decision_undecided  {lindex [run_post comparator [file join $cases decision_undecided.log]] 0} 1
equal decision_garbled    {lindex [run_post comparator [file join $cases decision_garbled.log]] 0} 1
equal decision_missing    {lindex [run_post comparator [file join $cases no_such.log]] 0} 1

# largest settling error in LSB of the bit 0 step, in either order
foreach case {settle_known settle_reversed} {
    set result [run_post dac_settle [file join $cases $case.log]]
    equal $case.exit   {lindex $result 0} 0
    near  $case.settle {figure [lindex $result 1] settle_lsb} 0.2 1e-6
    near  $case.lsb    {figure [lindex $result 1] vlsb_mv} 1.5 1e-6
    near  $case.msb    {figure [lindex $result 1] msb_step_mv} 193 1e-6
}
equal settle_no_release {lindex [run_post dac_settle [file join $cases settle_no_release.log]] 0} 1
equal settle_flat       {lindex [run_post dac_settle [file join $cases settle_flat.log]] 0} 1
