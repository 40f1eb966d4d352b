# ----------------------------------------------------------------------------
# test_post.tcl    post.tcl against logs in tests/cases
# ----------------------------------------------------------------------------
set post [file join $root tools post.tcl]

# run post.tcl and return {exit_code output}
proc run_post {bench log} {
    global post
    set code [catch {exec tclsh $post $bench $log 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq {}} {
            set status 1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name\\s+= (\\S+)" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

set result [run_post transfer [file join $cases transfer_5ps.log]]
equal post_transfer_exit   {lindex $result 0} 0
near  post_transfer_lsb    {figure [lindex $result 1] lsb_ps} 5.0 0.05
near  post_transfer_step   {figure [lindex $result 1] min_step} 13 1
near  post_transfer_done   {figure [lindex $result 1] done_ns} 36.4 1e-6

equal post_transfer_garbled {lindex [run_post transfer [file join $cases transfer_garbled.log]] 0} 1
equal post_transfer_meas    {lindex [run_post transfer [file join $cases transfer_failed_meas.log]] 0} 1
equal post_transfer_short   {lindex [run_post transfer [file join $cases transfer_short.log]] 0} 1
equal post_missing_log      {lindex [run_post transfer [file join $cases no_such.log]] 0} 1
equal post_unknown_bench    {lindex [run_post nosuchbench [file join $cases transfer_5ps.log]] 0} 2

set result [run_post ripple [file join $cases ripple_phases.log]]
equal post_ripple_exit  {lindex $result 0} 0
near  post_ripple_shift {figure [lindex $result 1] code_shift_lsb} -0.9 1e-9

set result [run_post testmode [file join $cases testmode_2pct.log]]
equal post_testmode_exit  {lindex $result 0} 0
near  post_testmode_ratio {figure [lindex $result 1] ratio_error_pct} 2.0 0.01

set result [run_post pump [file join $cases pump_5ps.log]]
equal post_pump_exit  {lindex $result 0} 0
near  post_pump_lsb   {figure [lindex $result 1] lsb_mv} 1.6 1e-9
near  post_pump_tlsb  {figure [lindex $result 1] tlsb_ps} 5.0 1e-6
near  post_pump_toff  {figure [lindex $result 1] toff_ps} 10.0 1e-6
near  post_pump_ratio {figure [lindex $result 1] ratio_error_pct} -1.0 1e-6
near  post_pump_drift {figure [lindex $result 1] drift_lsb} 0.15 1e-6
near  post_pump_drift_normal {figure [lindex [run_post pump [file join $cases pump_drift_normal.log]] 1] drift_lsb} -0.2 1e-6
equal post_pump_missing {lindex [run_post pump [file join $cases pump_missing.log]] 0} 1
equal post_pump_no_msb  {lindex [run_post pump [file join $cases pump_no_msb.log]] 0} 1

set result [run_post pfd [file join $cases pfd_slope1.log]]
equal post_pfd_exit  {lindex $result 0} 0
near  post_pfd_slope {figure [lindex $result 1] up_slope} 1.0 1e-9

set result [run_post noise [file join $cases noise_parts.log]]
equal post_noise_exit  {lindex $result 0} 0
near  post_noise_sum   {figure [lindex $result 1] time_noise_ps} [expr {sqrt(0.36 + 0.64 + 1.44)}] 1e-5
equal post_noise_twice {lindex [run_post noise [file join $cases noise_twice.log]] 0} 1

# the test-mode command refuses to run outside signoff
proc run_testmode_bare {} {
    global root
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set code [catch {exec tclsh [file join $root tools testmode.tcl] 2>@1} output]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return [list $code $output]
}
equal testmode_outside_signoff {lindex [run_testmode_bare] 0} 1
equal testmode_says_why {string match "*SIGNOFF_DIR is not set*" [lindex [run_testmode_bare] 1]} 1

# comparator offset of +3.0 mV on an LSB of 0.5 V x 9.25 fF / 2.88 pF
set result [run_post comp_offset [file join $cases comp_offset_3mv.log]]
equal post_offset_exit {lindex $result 0} 0
near  post_offset_mv   {figure [lindex $result 1] offset_mv} 3.0 0.01
near  post_offset_lsb  {figure [lindex $result 1] offset_lsb} [expr {3.0 * 2.88 / (0.5 * 9.25)}] 0.001

foreach case {inverted twice garbled no_lsb all_low} {
    equal post_offset_$case {lindex [run_post comp_offset [file join $cases comp_offset_$case.log]] 0} 1
}
