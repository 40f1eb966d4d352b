#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# synth.tcl    sar_ctrl as kit cells for transistor-level decks
# ----------------------------------------------------------------------------
# usage: tclsh tools/synth.tcl [OUT_FOLDER [ROUTED_NETLIST]]
# Writes sar_ctrl_cells.spice, .v and .json to OUT_FOLDER (default build/rtl),
# run from the project root. With ROUTED_NETLIST (the flow's 6_final.v) the
# placed cells, clock tree and repair buffers are netlisted instead of a
# fresh synthesis.

package require json

namespace eval synth {
    variable cell_library sky130_fd_sc_hd
    variable liberty      sky130_fd_sc_hd__tt_025C_1v80.lib
    variable clock_leaf   sky130_fd_sc_hd__clkbuf_4
    variable dont_use     {*lpflow* *probe*}

    # port order of the sar_ctrl subcircuit
    variable port_order {
        CLK RST_N EVT D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0
        CLK_CMP ARM RSTTOP CMPEN OFS
        TRIAL7 TRIAL6 TRIAL5 TRIAL4 TRIAL3 TRIAL2 TRIAL1 TRIAL0
        THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
        CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE
    }

    # RTL port to subcircuit port stem
    variable port_stems {
        clk CLK  rst_n RST_N  evt EVT  decision D  trim TRIM  clk_cmp CLK_CMP
        arm ARM  rsttop RSTTOP  cmpen CMPEN  ofs OFS  trial TRIAL  therm THERM
        code CODE  done DONE
    }

    # kit cell supply pins
    variable supplies {VPWR VDD  VPB VDD  VGND VSS  VNB VSS}
}

proc synth::fail {message} {
    puts stderr "synth.tcl: $message"
    exit 1
}

proc synth::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Kit cell pin order
# ----------------------------------------------------------------------------
proc synth::subckt_pins {spice_text} {
    set pins {}
    set text [regsub -all {\n\+} $spice_text " "]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set words {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] < 0} {
                    lappend words $word
                }
            }
            dict set pins $name $words
        }
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Yosys JSON to SPICE
# ----------------------------------------------------------------------------
# subcircuit port name of each port bit, keyed by the Yosys bit number
proc synth::port_nets {module} {
    variable port_stems
    set nets {}
    dict for {port description} [dict get $module ports] {
        if {![dict exists $port_stems $port]} {
            error "unknown port $port"
        }
        set bits [dict get $description bits]
        set offset 0
        if {[dict exists $module netnames $port offset]} {
            set offset [dict get $module netnames $port offset]
        }
        set stem [dict get $port_stems $port]
        set index 0
    set open 0
        foreach bit $bits {
            set name [expr {[llength $bits] == 1 && $offset == 0 ? $stem : "$stem[expr {$index + $offset}]"}]
            if {![string is integer -strict $bit]} {
                error "port bit $name is tied to '$bit'"
            }
            if {[dict exists $nets $bit]} {
                error "port bits [dict get $nets $bit] and $name share one net"
            }
            dict set nets $bit $name
            incr index
        }
    }
    return $nets
}

proc synth::net_name {nets bit} {
    switch -- $bit {
        0 - "0" { return VSS }
        1 - "1" { return VDD }
    }
    if {![string is integer -strict $bit]} {
        error "a cell pin is tied to '$bit'"
    }
    if {[dict exists $nets $bit]} {
        return [dict get $nets $bit]
    }
    return n$bit
}

# pin directions of the kit cells, from the blackboxes in the Yosys JSON
proc synth::pin_directions {design} {
    set directions {}
    dict for {name module} [dict get $design modules] {
        if {[dict exists $module ports]} {
            dict for {pin description} [dict get $module ports] {
                dict set directions $name $pin [dict get $description direction]
            }
        }
    }
    return $directions
}

proc synth::spice_netlist {module pins directions header} {
    variable port_order
    variable supplies

    set nets [port_nets $module]
    set names [lsort [dict values $nets]]
    if {$names ne [lsort $port_order]} {
        error "the synthesised ports are $names, not the sar_ctrl ports"
    }

    set lines $header
    lappend lines "" ".subckt sar_ctrl_cells [join $port_order { }] VDD VSS"
    set index 0
    set open 0
    dict for {instance cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $pins $type]} {
            error "cell $type of $instance is not in the kit SPICE"
        }
        set connections [dict get $cell connections]
        set nodes {}
        foreach pin [dict get $pins $type] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin]} {
                set bits [dict get $connections $pin]
                if {[llength $bits] != 1} {
                    error "pin $pin of $instance has [llength $bits] bits"
                }
                lappend nodes [net_name $nets [lindex $bits 0]]
            } elseif {[dict exists $directions $type $pin] && [dict get $directions $type $pin] eq "output"} {
                lappend nodes open[incr open]
            } else {
                error "pin $pin of $instance ($type) is not connected"
            }
        }
        dict for {pin bits} $connections {
            if {$pin ni [dict get $pins $type]} {
                error "pin $pin of $instance is not a pin of $type in the kit SPICE"
            }
        }
        lappend lines "x[incr index] [join $nodes { }] $type"
    }
    lappend lines ".ends sar_ctrl_cells"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc synth::main {arguments} {
    global env
    variable cell_library
    variable liberty
    variable clock_leaf
    variable dont_use

    if {[llength $arguments] > 2} {
        puts stderr "usage: tclsh tools/synth.tcl \[OUT_FOLDER \[ROUTED_NETLIST\]\]"
        exit 2
    }
    set out [expr {[llength $arguments] >= 1 ? [lindex $arguments 0] : "build/rtl"}]
    set routed [lindex $arguments 1]
    set source [expr {$routed eq {} ? "rtl/sar_ctrl.sv" : $routed}]
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.ref $cell_library]
    set liberty_path [file join $kit lib $liberty]
    set spice_path [file join $kit spice $cell_library.spice]
    foreach path [list $source $liberty_path $spice_path] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    file mkdir $out
    set json_path [file join $out sar_ctrl_cells.json]
    set verilog_path [file join $out sar_ctrl_cells.v]
    set log_path [file join $out sar_ctrl_cells.yosys.log]
    set spice_out [file join $out sar_ctrl_cells.spice]
    file delete -force $json_path $spice_out

    set avoid {}
    foreach pattern $dont_use {
        lappend avoid -dont_use $pattern
    }
    # Port-to-port assigns (CLK_CMP, and THERM4 from TRIM2) get a clock
    # buffer, as the routed design drives CLK_CMP from a leaf of its tree.
    if {$routed eq {}} {
        set front [list \
            "read_liberty -lib $liberty_path" \
            "read_slang --top sar_ctrl $source" \
            "hierarchy -check -top sar_ctrl" \
            "synth -top sar_ctrl -flatten" \
            "dfflibmap -liberty $liberty_path $avoid" \
            "abc -liberty $liberty_path $avoid" \
            "setundef -zero"]
    } else {
        set front [list \
            "read_liberty -lib $liberty_path" \
            "read_verilog $source" \
            "hierarchy -check -top sar_ctrl"]
    }
    set script [join [concat $front [list \
        "opt_clean -purge" \
        "insbuf -buf $clock_leaf A X" \
        "opt_clean -purge" \
        "check -assert" \
        "stat -liberty $liberty_path" \
        "write_json $json_path" \
        "write_verilog -noattr $verilog_path"]] "; "]
    if {[catch {exec yosys -q -l $log_path -p $script} message]} {
        fail "yosys failed: $message (see $log_path)"
    }

    if {[catch {
        set design [json::json2dict [read_text $json_path]]
        if {![dict exists $design modules sar_ctrl]} {
            error "no module sar_ctrl in $json_path"
        }
        set module [dict get $design modules sar_ctrl]
        set header [list \
            "* sar_ctrl_cells.spice    sar_ctrl on $cell_library cells" \
            "* Generated by tools/synth.tcl from $source with Yosys on $liberty." \
            "* Do not edit. The kit cells come from the deck's simulator set-up."]
        set netlist [spice_netlist $module [subckt_pins [read_text $spice_path]] [pin_directions $design] $header]
    } message]} {
        fail $message
    }
    set channel [open $spice_out w]
    puts $channel $netlist
    close $channel

    set count [dict size [dict get $module cells]]
    puts "synth.tcl: $count cells in $spice_out"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    synth::main $argv
}
