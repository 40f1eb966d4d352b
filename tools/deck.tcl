# ----------------------------------------------------------------------------
# deck.tcl    deck text for the command benches
# ----------------------------------------------------------------------------
namespace eval deck {
    # blocks whose subcircuits come from signoff's netlist
    variable netlist_blocks {pfd cp_core cdac comparator}
}

proc deck::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# deck text with every ".include $ROOT/..." inlined and $ROOT replaced; with
# drop_blocks set, the includes of the blocks that the netlist supplies go
proc deck::expand {text root {drop_blocks 0}} {
    variable netlist_blocks
    set lines {}
    foreach line [split $text \n] {
        if {$drop_blocks && [regexp {^\.include\s+\$ROOT/cells/(\S+)\.spice} $line -> block]
                && $block in $netlist_blocks} {
            continue
        }
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> path]} {
            lappend lines [expand [read_text [file join $root $path]] $root $drop_blocks]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# the corner's header and netlist included after the title line
proc deck::with_netlist {text header netlist} {
    set lines [split $text \n]
    return [join [concat [list [lindex $lines 0] ".include $header" ".include $netlist"] \
        [lrange $lines 1 end]] \n]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# ngspice on NAME.sp for each name in the folder, at most jobs at once, each
# writing NAME.log; returns {name seconds ...} and raises an error that names
# every run that failed
proc deck::run_all {folder names jobs} {
    variable pending
    variable running
    variable failures
    variable seconds
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "'$jobs' is not a count of runs"
    }
    foreach name $names {
        if {![file readable [file join $folder $name.sp]]} {
            error "no deck $name.sp in $folder"
        }
    }
    write_text [file join $folder .spiceinit] "set num_threads=1\n"

    set here [pwd]
    cd $folder
    set pending $names
    set running 0
    set failures {}
    set seconds [dict create]
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $jobs} {
            set pending [lassign $pending name]
            set log [open $name.log w]
            set channel [open [list | ngspice -b $name.sp 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable \
                [list deck::run_output $name $channel $log [clock milliseconds]]
            incr running
        }
        vwait [namespace current]::running
    }
    cd $here
    if {[llength $failures]} {
        error "ngspice failed on [join $failures {, }] (see the logs in $folder)"
    }
    return $seconds
}

proc deck::run_output {name channel log started} {
    variable running
    variable failures
    variable seconds
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $name
    }
    close $log
    dict set seconds $name [expr {([clock milliseconds] - $started) / 1000.0}]
    incr running -1
}

# log text of a run, refused where ngspice reported an error or a failed
# measurement
proc deck::checked_log {folder name} {
    set path [file join $folder $name.log]
    if {![file readable $path]} {
        error "no log $name.log in $folder"
    }
    set text [read_text $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {meas.*failed|error} $line]} {
            error "$name: [string trim $line] (see $path)"
        }
    }
    return $text
}
