# ----------------------------------------------------------------------------
# test_flow.tcl    report parsing of tools/flow.tcl
# ----------------------------------------------------------------------------
source [file join $root tools flow.tcl]

proc flow_case {name} {
    global cases
    return [flow::read_text [file join $cases $name]]
}

proc timing_case {name figure} {
    return [dict get [flow::timing_figures [flow::parse_corners [flow_case $name]]] $figure]
}

# worst slack over both corners, in both orders
near flow_setup_worst          {timing_case flow_corners.rpt setup_slack_ns} -0.25 1e-9
near flow_hold_worst           {timing_case flow_corners.rpt hold_slack_ns} 0.08 1e-9
near flow_setup_worst_swapped  {timing_case flow_corners_swapped.rpt setup_slack_ns} -0.25 1e-9
near flow_hold_worst_swapped   {timing_case flow_corners_swapped.rpt hold_slack_ns} 0.08 1e-9
near flow_setup_slow           {timing_case flow_corners.rpt setup_slack_slow_ns} -0.25 1e-9
near flow_setup_slow_swapped   {timing_case flow_corners_swapped.rpt setup_slack_slow_ns} 0.40 1e-9

# slow corner port delays only, largest and smallest in either order
near flow_clk_cmp_latency      {timing_case flow_corners.rpt clk_cmp_latency_ns} 0.80 1e-9
near flow_output_max           {timing_case flow_corners.rpt output_delay_max_ns} 1.90 1e-9
near flow_output_min           {timing_case flow_corners.rpt output_delay_min_ns} 1.20 1e-9
near flow_output_max_swapped   {timing_case flow_corners_swapped.rpt output_delay_max_ns} 1.90 1e-9
near flow_output_min_swapped   {timing_case flow_corners_swapped.rpt output_delay_min_ns} 1.20 1e-9

# bad corner reports
fails flow_corners_garbled     {timing_case flow_corners_garbled.rpt setup_slack_ns} {*not a number*}
fails flow_corners_no_hold     {timing_case flow_corners_no_hold.rpt hold_slack_ns} {*no entry for slack fast hold*}
fails flow_corners_no_port     {timing_case flow_corners_no_port.rpt output_delay_max_ns} {*no entry for port slow trial?4?*}
fails flow_corners_missing     {timing_case flow_no_such.rpt setup_slack_ns} {no report at*}
fails flow_corners_stray_line  {flow::parse_corners "corner check slack_ns endpoint\nslow setup -0.1"} {unparsed line 2*}
fails flow_corners_repeated    {flow::parse_corners "corner check slack_ns endpoint\nslow setup 0.1 a\nslow setup 0.2 b"} {*repeats*}

# routing and cells
equal flow_route_violations    {flow::route_violations [flow_case flow_route.log] [flow_case flow_route_drc.rpt]} 2
fails flow_route_disagree      {flow::route_violations [flow_case flow_route.log] [flow_case flow_route_one.rpt]} {*counts 2 violations*lists 1*}
fails flow_route_unfinished    {flow::route_violations [flow_case flow_route_unfinished.log] {}} {*no violation count*}
fails flow_route_garbled_drc   {flow::route_violations [flow_case flow_route.log] "violation type: Short\nbbox at 1 2"} {unparsed line 2*}
equal flow_cell_count          {flow::cell_count [flow_case flow_report.log]} 112
fails flow_cell_count_no_total {flow::cell_count [flow_case flow_report_no_total.log]} {*without its total*}
near  flow_cpu_seconds         {flow::cpu_seconds [list [flow_case flow_report.log] "CPU time: user 1.00 sys 0.50"]} 4.25 1e-9
fails flow_cpu_seconds_none    {flow::cpu_seconds [list [flow_case flow_route.log]]} {no CPU time*}
