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
