# ----------------------------------------------------------------------------
# test_tester.tcl    figures of the trim procedure bench
# ----------------------------------------------------------------------------
source [file join $root tools tester.tcl]

proc tester_case {name} {
    global cases
    return [deck::read_text [file join $cases $name]]
}

# test-mode t_LSB
foreach case {80ps reversed} {
    near tester_test_lsb_$case {tester::test_lsb [tester_case tester_pulses_$case.log]} 80.0 1e-9
}
fails tester_test_short   {tester::test_lsb [tester_case tester_pulses_short.log]} {*4 gate pulses read, 5 expected*}
fails tester_test_clipped {tester::test_lsb [tester_case tester_pulses_clipped.log]} {*end of the range*}
fails tester_test_zero    {tester::test_lsb [tester_case tester_pulses_zero.log]} {*end of the range*}
fails tester_test_garbled {tester::test_lsb [tester_case tester_pulses_garbled.log]} {*garbled*}
fails tester_test_falling {tester::test_lsb [tester_case tester_pulses_falling.log]} {*do not rise*}

# sweep of two halves
set line [list [tester_case tester_half0_line.log] [tester_case tester_half1_line.log]]
set bump [list [tester_case tester_half0_line.log] [tester_case tester_half1_bump.log]]
set clipped [list [tester_case tester_half0_clipped.log] [tester_case tester_half1_line.log]]
equal tester_sweep_count   {llength [tester::sweep_records $line]} 16
equal tester_sweep_index   {dict get [lindex [tester::sweep_records $line] 8] index} 9
fails tester_sweep_one     {tester::sweep_records [lrange $line 0 0]} {*1 halves*}
fails tester_sweep_short   {tester::sweep_records [list [lindex $line 0] [tester_case tester_half1_short.log]]} \
    {*half 1: 7 conversions*}
fails tester_sweep_gaps    {tester::sweep_records [list [lindex $line 0] [tester_case tester_half1_repeated.log]]} \
    {*not k/15 ns*}
fails tester_sweep_missing {tester::sweep_records [list [lindex $line 0] {}]} {*half 1: 0 conversions*}

# I_CP 5.7% a code apart about 900 uA at 100
set currents [dict create]
foreach code {0 1 2 3 4 5 6 7} {
    dict set currents $code [expr {900e-6 * 1.057 ** (4 - $code)}]
}

# Test-mode t_LSB of 80.6 ps predicts 5.0375 ps at 100 and keeps it; 67.65
# ps predicts 4.228 ps there and chooses 111.
set figures [tester::figures $currents 80.6 [tester::sweep_records $line]]
equal tester_code_default  {dict get $figures trim_code} 4
near  tester_predicted     {dict get $figures lsb_predicted_ps} 5.0375 1e-9
# the cases give gaps to 0.1 fs, so the sweep's figures hold to about 1e-5
near  tester_lsb_trimmed   {dict get $figures lsb_trimmed_ps} [expr {1000.0 / 195}] 1e-4
near  tester_trim_error    {dict get $figures trim_error_pct} [expr {(1000.0 / 195 / 5.0375 - 1) * 100}] 1e-4
near  tester_inl_line      {dict get $figures inl_trimmed_lsb} 0.0 1e-4
equal tester_zero_code     {dict get $figures zero_code_trimmed} 3
equal tester_full_code     {dict get $figures full_code_trimmed} 198
equal tester_least_step    {dict get $figures min_step_trimmed} 13
near  tester_done          {dict get $figures done_trimmed_ns} 36.5 1e-9
near  tester_icp_code7     {dict get $figures icp_ua_7} [expr {900.0 / 1.057 ** 3}] 1e-9
equal tester_code_fast     {dict get [tester::figures $currents 67.65 [tester::sweep_records $line]] trim_code} 7
near  tester_predicted_fast \
    {dict get [tester::figures $currents 67.65 [tester::sweep_records $line]] lsb_predicted_ps} \
    [expr {67.65 / 16 * 1.057 ** 3}] 1e-9

# INL of a code 3 high at 8/15 ns and of a zero-gap code clipped from 3 to 0,
# each 3 times its share of the best-fit line's residual
near  tester_inl_bump    {dict get [tester::figures $currents 80.6 [tester::sweep_records $bump]] inl_trimmed_lsb} \
    [expr {3 * (1 - 1 / 16.0 - 0.25 / 340)}] 1e-4
near  tester_inl_clipped {dict get [tester::figures $currents 80.6 [tester::sweep_records $clipped]] inl_trimmed_lsb} \
    [expr {3 * (1 - 1 / 16.0 - 56.25 / 340)}] 1e-4
equal tester_zero_clipped {dict get [tester::figures $currents 80.6 [tester::sweep_records $clipped]] zero_code_trimmed} 0

# the halves in either order give the same figures
set swapped [tester::figures $currents 80.6 [tester::sweep_records [lreverse $bump]]]
near  tester_inl_swapped {dict get $swapped inl_trimmed_lsb} [expr {3 * (1 - 1 / 16.0 - 0.25 / 340)}] 1e-4
near  tester_lsb_swapped {dict get $swapped lsb_trimmed_ps} \
    [dict get [tester::figures $currents 80.6 [tester::sweep_records $bump]] lsb_trimmed_ps] 1e-12
