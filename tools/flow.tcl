#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl    stock OpenROAD flow of sar_ctrl and its figures
# ----------------------------------------------------------------------------
# usage: tclsh tools/flow.tcl [WORK_FOLDER]
# WORK_FOLDER defaults to $SIGNOFF_DIR/flow. Its logs, reports, results and
# objects are removed before the run, so no figure comes from an older run.

namespace eval flow {
    variable corners      {slow fast}
    variable dac_ports    {arm rsttop cmpen ofs trial[7] trial[6] trial[5] trial[4]
                           trial[3] trial[2] trial[1] trial[0]}
    variable report_name  sar_ctrl_corners.rpt
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::require_number {value where} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number in $where"
    }
}

# ----------------------------------------------------------------------------
# Corner report
# ----------------------------------------------------------------------------
# Returns a dict with keys {slack CORNER CHECK} and {port CORNER PORT}; each
# slack value is a number and each port value a list {max min}.
proc flow::parse_corners {text} {
    set table {}
    set section {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {$fields eq {corner check slack_ns endpoint}} {
            set section slack
            continue
        }
        if {$fields eq {corner port max_ns min_ns}} {
            set section port
            continue
        }
        if {$section eq {} || [llength $fields] != 4} {
            error "unparsed line $number of the corner report: '$line'"
        }
        lassign $fields corner name first second
        if {$section eq "slack"} {
            if {$name ni {setup hold}} {
                error "unknown check '$name' on line $number of the corner report"
            }
            require_number $first "line $number of the corner report"
            set key [list slack $corner $name]
            set value $first
            dict set table [list endpoint $corner $name] $second
        } else {
            require_number $first "line $number of the corner report"
            require_number $second "line $number of the corner report"
            set key [list port $corner $name]
            set value [list $first $second]
        }
        if {[dict exists $table $key]} {
            error "line $number repeats [join $key] in the corner report"
        }
        dict set table $key $value
    }
    return $table
}

proc flow::lookup {table key} {
    if {![dict exists $table $key]} {
        error "the corner report has no entry for [join $key]"
    }
    return [dict get $table $key]
}

# worst slack of both corners, per-corner slacks, and the slow corner's
# comparator clock latency and DAC line delays
proc flow::timing_figures {table} {
    variable corners
    variable dac_ports
    set figures {}
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            set slack [lookup $table [list slack $corner $check]]
            dict set figures ${check}_slack_${corner}_ns $slack
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
        dict set figures ${check}_slack_ns $worst
    }

    lassign [lookup $table {port slow clk_cmp}] latency_max latency_min
    dict set figures clk_cmp_latency_ns     $latency_max
    dict set figures clk_cmp_latency_min_ns $latency_min

    set largest {}
    set smallest {}
    foreach port $dac_ports {
        lassign [lookup $table [list port slow $port]] delay_max delay_min
        if {$largest eq {} || $delay_max > $largest} {
            set largest $delay_max
        }
        if {$smallest eq {} || $delay_min < $smallest} {
            set smallest $delay_min
        }
    }
    dict set figures output_delay_max_ns $largest
    dict set figures output_delay_min_ns $smallest
    return $figures
}

# ----------------------------------------------------------------------------
# Routing and cells
# ----------------------------------------------------------------------------
# violations after the last detailed-route iteration, which the DRC report
# must list one by one
proc flow::route_violations {route_log drc_report} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $route_log]
    if {[llength $counts] == 0} {
        error "the route log holds no violation count"
    }
    set logged [lindex $counts end]

    set listed 0
    set number 0
    foreach line [split $drc_report \n] {
        incr number
        if {[string trim $line] eq {} || [string match "#*" $line]} {
            continue
        }
        if {[regexp {^\s*violation type:} $line]} {
            incr listed
        } elseif {![regexp {^\s} $line]} {
            error "unparsed line $number of the DRC report: '$line'"
        }
    }
    if {$listed != $logged} {
        error "the route log counts $logged violations and the DRC report lists $listed"
    }
    return $logged
}

# standard cells of the final report, without fill and tap cells
proc flow::cell_count {report_log} {
    set lines [split $report_log \n]
    set start [lsearch -regexp $lines {^Cell type report:}]
    if {$start < 0} {
        error "the final report log has no cell type report"
    }
    set count 0
    set total {}
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s+(\S.*\S)\s+(\d+)\s+[\d.]+\s*$} $line -> kind cells]} {
            break
        }
        if {$kind eq "Total"} {
            set total $cells
            break
        }
        if {$kind ni {"Fill cell" "Tap cell"}} {
            incr count $cells
        }
    }
    if {$total eq {}} {
        error "the cell type report ends without its total"
    }
    return $count
}

# CPU seconds of every 'CPU time' line in the given texts
proc flow::cpu_seconds {logs} {
    set seconds 0.0
    set found 0
    foreach text $logs {
        foreach {match user system} [regexp -all -inline {CPU time: user ([\d.]+) sys ([\d.]+)} $text] {
            set seconds [expr {$seconds + $user + $system}]
            incr found
        }
    }
    if {!$found} {
        error "no CPU time was recorded"
    }
    return $seconds
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc flow::fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc flow::main {arguments} {
    global env
    variable corners
    variable report_name

    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh tools/flow.tcl \[WORK_FOLDER\]"
        exit 2
    }
    if {[llength $arguments] == 1} {
        set work [file normalize [lindex $arguments 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
    } else {
        fail "SIGNOFF_DIR is not set and no work folder was named"
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            fail "$name does not name a folder"
        }
    }
    set root [pwd]
    set config [file join $root flow config.mk]
    if {![file readable $config]} {
        fail "no flow/config.mk under [pwd]; run this from the project root"
    }
    set cores 2
    if {[info exists env(FLOW_CORES)]} {
        set cores $env(FLOW_CORES)
        if {![string is integer -strict $cores] || $cores < 1} {
            fail "FLOW_CORES is '$cores', not a count of cores"
        }
    }

    # fresh work folder
    file mkdir $work
    foreach folder {logs reports results objects} {
        file delete -force [file join $work $folder]
    }

    set log [file join $work flow.log]
    set times [file join $work flow.time]
    set start [clock milliseconds]
    set failed [catch {
        exec /usr/bin/time -f "CPU time: user %U sys %S" -o $times \
            make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
            WORK_HOME=$work NUM_CORES=$cores > $log 2>@1
    } message]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        fail "the stock flow failed after $wall s (see $log)"
    }

    set step_folder [file join sky130hd sar_ctrl base]
    set reports [file join $work reports $step_folder]
    set logs    [file join $work logs $step_folder]
    if {[catch {
        set table [parse_corners [read_text [file join $reports $report_name]]]
        set figures [timing_figures $table]
        set violations [route_violations [read_text [file join $logs 5_2_route.log]] \
                            [read_text [file join $reports 5_route_drc.rpt]]]
        set cells [cell_count [read_text [file join $logs 6_report.log]]]
        set cpu [cpu_seconds [list [read_text $times]]]
    } message]} {
        fail $message
    }

    foreach corner $corners {
        foreach check {setup hold} {
            puts "worst $check at $corner: [lookup $table [list endpoint $corner $check]]"
        }
    }
    puts [format "%-24s = %d" route_violations $violations]
    dict for {name value} $figures {
        puts [format "%-24s = %.4f" $name $value]
    }
    puts [format "%-24s = %d" cell_count $cells]
    puts [format "%-24s = %.1f" flow_wall_s $wall]
    puts [format "%-24s = %.1f" flow_cpu_s $cpu]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    flow::main $argv
}
