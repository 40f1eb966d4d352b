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

# reset switch of 110 ohm, in either order of its readings
near  post_pump_reset          {figure [lindex $result 1] reset_ohm} 110.0 1e-6
near  post_pump_reset_reversed {figure [lindex [run_post pump [file join $cases pump_reset_reversed.log]] 1] reset_ohm} 110.0 1e-6
equal post_pump_reset_inverted {lindex [run_post pump [file join $cases pump_reset_inverted.log]] 0} 1
equal post_pump_no_reset       {lindex [run_post pump [file join $cases pump_no_reset.log]] 0} 1

# ----------------------------------------------------------------------------
# PFD
# ----------------------------------------------------------------------------
foreach case {slope1 reversed} {
    set result [run_post pfd [file join $cases pfd_$case.log]]
    equal post_pfd_${case}_exit  {lindex $result 0} 0
    near  post_pfd_${case}_slope {figure [lindex $result 1] up_slope} 1.0 1e-9
    near  post_pfd_${case}_reset {figure [lindex $result 1] t_rst_ps} 120.0 1e-9
    near  post_pfd_${case}_neg   {figure [lindex $result 1] up_neg_ps} 110.0 1e-9
    near  post_pfd_${case}_evt   {figure [lindex $result 1] evt_ps} 362.0 1e-9
}
near  post_pfd_rise  {figure [lindex $result 1] up_rise_ps} 60.0 1e-9
near  post_pfd_fall  {figure [lindex $result 1] up_fall_ps} 58.0 1e-9
near  post_pfd_power {figure [lindex $result 1] power_uw} 57.96 1e-6
equal post_pfd_hold  {figure [lindex $result 1] evt_hold} 1
equal post_pfd_clear {figure [lindex $result 1] evt_clear} 1
equal post_pfd_quiet {figure [lindex $result 1] arm_quiet} 1

# EVT sags to 1.5 V at one event and stays at 0.3 V after ARM at another
set result [run_post pfd [file join $cases pfd_latch.log]]
equal post_pfd_latch_hold  {figure [lindex $result 1] evt_hold} 0
equal post_pfd_latch_clear {figure [lindex $result 1] evt_clear} 0
equal post_pfd_latch_quiet {figure [lindex $result 1] arm_quiet} 1

foreach case {no_zero failed_width garbled} {
    equal post_pfd_$case {lindex [run_post pfd [file join $cases pfd_$case.log]] 0} 1
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# parts of 0.6, 0.8 and 1.2 ps; the comparator window is the earlier node, 40 ps
foreach case {parts swapped} {
    set result [run_post noise [file join $cases noise_$case.log]]
    equal post_noise_${case}_exit {lindex $result 0} 0
    near  post_noise_${case}_tint {figure [lindex $result 1] t_int_ps} 40.0 1e-6
    near  post_noise_${case}_comparator {figure [lindex $result 1] comparator_ps} 1.2 0.005
}
near  post_noise_icp   {figure [lindex $result 1] icp_ma} 0.9 1e-9
near  post_noise_ctop  {figure [lindex $result 1] ctop_pf} 3.0 1e-5
near  post_noise_pump  {figure [lindex $result 1] pump_ps} 0.6 0.003
near  post_noise_reset {figure [lindex $result 1] reset_ps} 0.8 1e-5
near  post_noise_sum   {figure [lindex $result 1] time_noise_ps} [expr {sqrt(0.36 + 0.64 + 1.44)}] 0.005

foreach case {twice no_reset sourcing failed_edge garbled} {
    equal post_noise_$case {lindex [run_post noise [file join $cases noise_$case.log]] 0} 1
}

# the command benches refuse to run outside signoff
proc run_bare {script} {
    global root
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set code [catch {exec tclsh [file join $root tools $script] 2>@1} output]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return [list $code $output]
}
foreach script {testmode trim} {
    set result [run_bare $script.tcl]
    equal ${script}_outside_signoff {lindex $result 0} 1
    equal ${script}_says_why {string match "*SIGNOFF_DIR is not set*" [lindex $result 1]} 1
}

# comparator offset of +3.0 mV on an LSB of 0.5 V x 9.25 fF / 2.88 pF
set result [run_post comp_offset [file join $cases comp_offset_3mv.log]]
equal post_offset_exit {lindex $result 0} 0
near  post_offset_mv   {figure [lindex $result 1] offset_mv} 3.0 0.01
near  post_offset_lsb  {figure [lindex $result 1] offset_lsb} [expr {3.0 * 2.88 / (0.5 * 9.25)}] 0.001

foreach case {inverted twice garbled no_lsb all_low} {
    equal post_offset_$case {lindex [run_post comp_offset [file join $cases comp_offset_$case.log]] 0} 1
}

# ----------------------------------------------------------------------------
# Trim currents
# ----------------------------------------------------------------------------
foreach case {known reversed} {
    set result [run_post trim_icp [file join $cases trim_icp_$case.log]]
    equal post_trim_icp_${case}_exit {lindex $result 0} 0
    near  post_trim_icp_${case}_0 {figure [lindex $result 1] icp_ua_0} 1100.0 0.05
    near  post_trim_icp_${case}_4 {figure [lindex $result 1] icp_ua_4} 870.0 0.05
    near  post_trim_icp_${case}_7 {figure [lindex $result 1] icp_ua_7} 740.0 0.05
}
near  post_trim_icp_ratio_0 {figure [lindex $result 1] lsb_ratio_0} [expr {0.87 / 1.1}] 1e-4
near  post_trim_icp_ratio_4 {figure [lindex $result 1] lsb_ratio_4} 1.0 1e-9
near  post_trim_icp_ratio_7 {figure [lindex $result 1] lsb_ratio_7} [expr {0.87 / 0.74}] 1e-4
near  post_trim_icp_test    {figure [lindex $result 1] test_ratio} [expr {1.02 / 16}] 1e-6
near  post_trim_icp_lsb     {figure [lindex $result 1] lsb_mv} 1.6 1e-9

foreach case {no_code5 no_calibration failed code9 inverted no_test no_msb} {
    equal post_trim_icp_$case {lindex [run_post trim_icp [file join $cases trim_icp_$case.log]] 0} 1
}
