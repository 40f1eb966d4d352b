# ----------------------------------------------------------------------------
# cp_core.tcl    Magic layout of the charge-pump core
# ----------------------------------------------------------------------------

# ============================================================================
# Device sizes
# ============================================================================

# Sizes follow the cp_core schematic. A device drawn as several equal
# instances in parallel gives the width of one instance and their count.
# A resistor (type r) has its body in the gate column, and that body must be
# VSS because the resistor is drawn without a ring, on the substrate.

# name     type  w      l       count  drain    gate     source
set device_table {
    XDIO     n    3.004  1.5     1      IREF     IREF     VSS
    XLEG1    n    1.218  11.296  1      leg1     IREF     VSS
    XLSW1    n    0.42   0.15    1      IREF     THERM1   leg1
    XLEG2    n    1.218  10.777  1      leg2     IREF     VSS
    XLSW2    n    0.42   0.15    1      IREF     THERM2   leg2
    XLEG3    n    1.218  10.277  1      leg3     IREF     VSS
    XLSW3    n    0.42   0.15    1      IREF     THERM3   leg3
    XLEG4    n    1.218  9.801   1      leg4     IREF     VSS
    XLSW4    n    0.42   0.15    1      IREF     THERM4   leg4
    XLEG5    n    1.218  9.335   1      leg5     IREF     VSS
    XLSW5    n    0.42   0.15    1      IREF     THERM5   leg5
    XLEG6    n    1.218  8.903   1      leg6     IREF     VSS
    XLSW6    n    0.42   0.15    1      IREF     THERM6   leg6
    XLEG7    n    1.218  8.490   1      leg7     IREF     VSS
    XLSW7    n    0.42   0.15    1      IREF     THERM7   leg7

    XBM      n    3.74   1.5     1      PB       IREF     VSS
    XBP      p    4      1       1      PB       PB       VDD
    XBQ      p    1      1       1      NC       PB       VDD
    XBC      n    0.44   0.3     1      NC       NC       NX
    XRX      r    0.35   16.6    1      NX       VSS      VSS
    XRY      r    0.35   5.0     1      VREFDAC  VSS      NX

    XITBP    p    0.42   0.15    1      test_b   TEST     VDD
    XITBN    n    0.42   0.15    1      test_b   TEST     VSS
    XITPP    p    0.42   0.15    1      test_p   test_b   VDD
    XITPN    n    0.42   0.15    1      test_p   test_b   VSS
    XNTN     n    1      0.15    1      NCT      test_b   NC
    XNTP     p    1      0.15    1      NCT      test_p   NC
    XNTG     n    0.42   0.15    1      NCT      test_p   VSS
    XNDN     n    1      0.15    1      NCD      test_p   NC
    XNDP     p    1      0.15    1      NCD      test_b   NC
    XNDG     n    0.42   0.15    1      NCD      test_b   VSS

    XRIP     p    6      0.15    1      rst_b    RSTTOP   VDD
    XRIN     n    3      0.15    1      rst_b    RSTTOP   VSS
    XRSP     p    10     0.15    8      TOP      rst_b    VRST
    XRSN     n    4      0.15    1      TOP      RSTTOP   VRST

    XDNG     n    50     2       36     VSS      IREF     VSS
    XDNC     n    50     2       6      VSS      NC       VSS
    XDNT     n    50     2       6      VSS      NCT      VSS
    XDND     n    50     2       6      VSS      NCD      VSS
}

# Every unit repeats these rows, @ standing for its number.

# role   type  w      l      drain     gate   source
set unit_table {
    SRC    n    10     1.5    drain@    IREF   VSS
    SW     n    3      0.15   drain@    UP     cas@
    CT     n    5      0.3    TOP       NCT    cas@
    CD     n    5      0.3    VDD       NCD    cas@
    HD     p    1      0.15   cas@      UP     VRST
}

# unit 1 is always on TOP, its dump cascode held off
set unit1_gates {CT NC CD VSS}

# dummy source devices, every terminal on VSS
set dummy_size {n 10 1.5}

# Source devices by unit number, top row first. Unit 1 sits at a centre
# position and every other unit has its partner mirrored through the centre.
set centroid {
     2   4   6   8
    10   1  12  14
    15  13  16  11
     9   7   5   3
}

# ============================================================================
# Floorplan
# ============================================================================

# Rows from the bottom up. Items are device names, or "tapn" and "tapp" for
# well and substrate ties, or "@X" to move on to x = X um. The array rows are
# built further down from the centroid table.

set diode_row {tapp XDIO XLEG1 XLSW1 tapp XLEG2 XLSW2 tapp XLEG3 XLSW3 tapp XLEG4 XLSW4 tapp XLEG5 XLSW5 tapp XLEG6 XLSW6 tapp XLEG7 XLSW7 tapp}
set res_row   {tapp XRY XRX tapp}
set nmos_row  {tapp XBM XBC XITBN XITPN XNTN XNTG tapp XNDN XNDG XRIN XRSN tapp}
set pmos_row  {tapn XBP XBQ XITBP XITPP XNTP XNDP tapn XRIP XRSP*4 tapn XRSP*4 tapn}
set decap_low {tapp XDNG*9 tapp XDNG*9 tapp XDNG*9 tapp}
set decap_top {tapp XDNG*9 tapp XDNC tapp XDNT tapp XDND tapp}

# track, channel and bus pitches (um)
set track_pitch 0.6
set track_width 0.32
set device_gap  0.5
set ring_gap    1.6
set region_gap  2.0
set bus_pitch   1.4
set bus_width   0.8

# Nets placed nearest the devices, in this order, wherever they appear. VSS
# beside TOP keeps every switching line off the track next to it.
set track_priority {TOP VSS}

# TOP runs on metal4 over the array. Its metal2 stays local to each terminal,
# which reaches the metal4 strip through one via stack 0.6 um outward along
# the track, so every unit sees the same path to TOP and no TOP metal2 passes
# over a cascode source.
set bus_layer(TOP) metal4

# buses nearest the rows, the others follow by name
set bus_first {TOP VSS VDD}

set ports {IREF THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 TEST UP RSTTOP TOP VRST VREFDAC VDD VSS}

# ============================================================================
# Geometry helpers
# ============================================================================

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ============================================================================
# Device list
# ============================================================================

proc add_device {name type w l drain gate source} {
    global device
    set device($name) [list $type $w $l $drain $gate $source]
}

foreach {name type w l count drain gate source} $device_table {
    if {$type eq "r" && $gate ne "VSS"} {
        error "$name: a resistor body other than VSS needs a ring"
    }
    if {$count == 1} {
        add_device $name $type $w $l $drain $gate $source
    } else {
        for {set i 1} {$i <= $count} {incr i} {
            add_device ${name}_$i $type $w $l $drain $gate $source
        }
    }
}

for {set unit 1} {$unit <= 16} {incr unit} {
    set number [format %02d $unit]
    foreach {role type w l drain gate source} $unit_table {
        if {$unit == 1 && [dict exists $unit1_gates $role]} {
            set gate [dict get $unit1_gates $role]
        }
        add_device X$role$number $type $w $l \
            [string map [list @ $unit] $drain] $gate [string map [list @ $unit] $source]
    }
}

# expands "XDNG*27" into the next 27 unused instances of XDNG
proc expand_row {items} {
    global device used
    set result {}
    foreach item $items {
        if {[regexp {^(\w+)\*(\d+)$} $item -> base count]} {
            set taken 0
            for {set i 1} {$taken < $count} {incr i} {
                if {![info exists device(${base}_$i)]} {
                    error "$base has fewer than $count instances left"
                }
                if {![info exists used(${base}_$i)]} {
                    lappend result ${base}_$i
                    set used(${base}_$i) 1
                    incr taken
                }
            }
        } elseif {![info exists device($item)] && [info exists device(${item}_1)]} {
            for {set i 1} {[info exists device(${item}_$i)]} {incr i} {
                if {![info exists used(${item}_$i)]} {
                    lappend result ${item}_$i
                    set used(${item}_$i) 1
                }
            }
        } else {
            lappend result $item
            set used($item) 1
        }
    }
    return $result
}

# ============================================================================
# Device outlines
# ============================================================================

# Outlines follow the kit's generator for one finger with its gate contact
# on top only: the drain and source strips sit l/2 + 0.145 um off the gate
# centre, and the gate contact 0.16 um (n) or 0.205 um (p) above the channel.

proc outline {name} {
    global device
    if {$name eq "tapp" || $name eq "tapn"} {
        set width [expr {$name eq "tapn" ? 0.9 : 0.5}]
        return [dict create width $width top 0.7 bottom 0.7]
    }
    lassign $device($name) type w l
    # resistor on its side, heads and implant with 0.4 um to spare
    if {$type eq "r"} {
        return [dict create width [expr {$l + 5.4}] top 0.85 bottom 0.85]
    }
    if {$type eq "n"} {
        return [dict create width [expr {$l + 0.58}] top [expr {$w / 2.0 + 0.44}] \
            bottom [expr {$w / 2.0 + 0.13}]]
    }
    return [dict create width [expr {$l + 0.94}] top [expr {$w / 2.0 + 0.5}] \
        bottom [expr {$w / 2.0 + 0.5}]]
}

proc row_place {items} {
    global device_gap
    set x 0.0
    set placed {}
    foreach item $items {
        if {[string index $item 0] eq "@"} {
            set x [string range $item 1 end]
            continue
        }
        set width [dict get [outline $item] width]
        lappend placed $item [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $device_gap}]
    }
    return $placed
}

proc row_end {items} {
    set placed [row_place $items]
    set last [lindex $placed end-1]
    return [expr {[lindex $placed end] + [dict get [outline $last] width] / 2.0}]
}

# terminals of a placed device: net, x, and which channel (below or above)
proc terminals {name x} {
    global device mirrored
    switch $name {
        tapp { return [list [list VSS $x below]] }
        tapn { return [list [list VDD $x below]] }
    }
    lassign $device($name) type w l drain gate source
    if {$type eq "r"} {
        set offset [expr {$l / 2.0 + 1.04}]
        return [list [list $drain [expr {$x - $offset}] below] \
            [list $source [expr {$x + $offset}] below]]
    }
    set offset [expr {$l / 2.0 + 0.145}]
    if {[info exists mirrored($name)] && $mirrored($name)} {
        set offset [expr {-$offset}]
    }
    return [list [list $drain [expr {$x - $offset}] below] \
        [list $source [expr {$x + $offset}] below] [list $gate $x above]]
}

# ============================================================================
# Array rows
# ============================================================================

# Each active row carries the four units of its source devices, those of
# the two left columns on the left and the others mirrored on the right.

# The two units of a side are mirror images about their shared well, so
# both have the same short cascode-source node. The cascode-source terminals
# of a unit face each other in pairs, and its TOP terminal sits at the outer
# end next to the substrate tie, away from every other cascode source.
proc unit_side {units side} {
    global mirrored
    lassign [lmap unit $units {format %02d $unit}] first second
    foreach {role flip_first flip_second} {CT 0 1  CD 1 0  SW 0 1  HD 0 1} {
        set mirrored(X$role$first)  $flip_first
        set mirrored(X$role$second) $flip_second
    }
    set row [list XCT$first XCD$first XSW$first XHD$first tapn \
        XHD$second XSW$second XCD$second XCT$second]
    if {$side eq "left"} {
        return [concat tapp $row]
    }
    return [concat $row tapp]
}

set unit_rows {}
foreach {a b c d} $centroid {
    lappend unit_rows [list $a $b $c $d]
}

set left_width [row_end [unit_side {1 2} left]]
set array_x0   [expr {$left_width + 2 * $ring_gap}]
set column_pitch [expr {[dict get [outline XSRC01] width] + $device_gap}]
set array_x1   [expr {$array_x0 + 6 * $column_pitch - $device_gap}]

set dummy_count 0
proc dummy {} {
    global dummy_count dummy_size
    incr dummy_count
    set name XDUM[format %02d $dummy_count]
    add_device $name {*}$dummy_size VSS VSS VSS
    return $name
}

proc array_row {units} {
    global array_x0 array_x1 ring_gap
    set row {}
    if {[llength $units] > 0} {
        lassign $units a b c d
        set row [unit_side [list $a $b] left]
    }
    lappend row @$array_x0 [dummy]
    if {[llength $units] > 0} {
        foreach unit $units {
            lappend row XSRC[format %02d $unit]
        }
    } else {
        for {set i 0} {$i < 4} {incr i} {
            lappend row [dummy]
        }
    }
    lappend row [dummy]
    if {[llength $units] > 0} {
        lappend row @[expr {$array_x1 + 2 * $ring_gap}] {*}[unit_side [list $c $d] right]
    }
    return $row
}

set array_rows [list [array_row {}]]
foreach units [lreverse $unit_rows] {
    lappend array_rows [array_row $units]
}
lappend array_rows [array_row {}]

# ============================================================================
# Rows and regions
# ============================================================================

# regions from the bottom, each a list of rows
set rows {}
set regions {}
proc add_region {name row_list} {
    global rows regions
    set first [llength $rows]
    foreach row $row_list {
        lappend rows [expand_row $row]
    }
    lappend regions $name $first [expr {[llength $rows] - 1}]
}

add_region diode  [list $diode_row]
add_region array  $array_rows
add_region bias   [list $res_row $nmos_row $pmos_row]
add_region decap  [list $decap_low $decap_top]

set placements {}
foreach row $rows {
    lappend placements [row_place $row]
}

# ============================================================================
# Nets and tracks
# ============================================================================

# A net gets a bus when it is a port or reaches more than one channel.

set channel_count [expr {2 * [llength $rows]}]
for {set c 0} {$c < $channel_count} {incr c} {
    set channel_terms($c) {}
}
set r 0
foreach placed $placements {
    foreach {name x} $placed {
        foreach term [terminals $name $x] {
            lassign $term net tx side
            set c [expr {2 * $r + ($side eq "above" ? 1 : 0)}]
            lappend channel_terms($c) $net $tx
            dict lappend net_channels $net $c
            set stack_step($c,$tx) [expr {$tx < $x ? -0.6 : 0.6}]
        }
    }
    incr r
}

# The buses stand right of the array rows, which keeps the long parallel
# runs of UP, the gate lines and the cascode bias short. Wider rows run on
# under the buses.
set width 0.0
foreach {region first last} $regions {
    if {$region ne "array"} continue
    foreach row [lrange $rows $first $last] {
        set width [expr {max($width, [row_end $row])}]
    }
}

set bus_nets {}
foreach net [dict keys $net_channels] {
    if {[lsearch $ports $net] >= 0 || [llength [lsort -unique [dict get $net_channels $net]]] > 1} {
        lappend bus_nets $net
    }
}
set bus_nets [concat [lmap net $bus_first {expr {[lsearch $bus_nets $net] >= 0 ? $net : [continue]}}] \
    [lsort [lmap net $bus_nets {expr {[lsearch $bus_first $net] >= 0 ? [continue] : $net}}]]]

set bus_x0 [expr {$width + 2 * $ring_gap + 1.0}]
set i 0
foreach net $bus_nets {
    set bus_x($net) [expr {$bus_x0 + $i * $bus_pitch}]
    if {![info exists bus_layer($net)]} {
        set bus_layer($net) metal3
    }
    incr i
}

# Tracks by the left-edge rule: priority nets first, one track each, then
# every other net on the lowest free track.
for {set c 0} {$c < $channel_count} {incr c} {
    set span [dict create]
    foreach {net x} $channel_terms($c) {
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    foreach net [dict keys $span] {
        if {[info exists bus_x($net)] && $bus_layer($net) ne "metal4"} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $bus_x($net))}] [expr {max($high, $bus_x($net))}]]
        }
    }
    set order {}
    foreach net $track_priority {
        if {[dict exists $span $net]} {
            lappend order $net
        }
    }
    set rest {}
    foreach net [dict keys $span] {
        if {[lsearch $track_priority $net] < 0} {
            lappend rest [list [lindex [dict get $span $net] 0] $net]
        }
    }
    set rest [lmap pair [lsort -real -index 0 $rest] {lindex $pair 1}]
    set ends {}
    set assignment [dict create]
    foreach net $order {
        dict set assignment $net [llength $ends]
        lappend ends 1e9
    }
    set fixed [llength $ends]
    foreach net $rest {
        lassign [dict get $span $net] low high
        set track -1
        for {set t $fixed} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $low} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set assignment $net $track
    }
    set channel_span($c) $span
    set channel_track($c) $assignment
    set channel_size($c) [llength $ends]
}

# ============================================================================
# Vertical positions
# ============================================================================

# Each row is its channel below, its devices, then its channel above.

set y 0.0
foreach {region first last} $regions {
    for {set r $first} {$r <= $last} {incr r} {
        set top 0.0
        set bottom 0.0
        foreach {name x} [lindex $placements $r] {
            set top    [expr {max($top, [dict get [outline $name] top])}]
            set bottom [expr {max($bottom, [dict get [outline $name] bottom])}]
        }
        set below [expr {2 * $r}]
        set above [expr {2 * $r + 1}]
        set channel_y($below) [expr {$y + 0.3 + ($channel_size($below) - 1) * $track_pitch}]
        set y [expr {$y + $channel_size($below) * $track_pitch + 0.6}]
        set row_y($r) [expr {$y + $bottom}]
        set y [expr {$row_y($r) + $top + 0.6}]
        set channel_y($above) [expr {$y + 0.3}]
        set y [expr {$y + $channel_size($above) * $track_pitch + 0.3}]
    }
    set region_y1($region) $y
    set y [expr {$y + $region_gap}]

    # room for the guard ring
    if {$region in {diode array}} {
        set y [expr {$y + $ring_gap}]
    }
}

proc track_y {channel net} {
    global channel_y channel_track track_pitch
    set track [dict get $channel_track($channel) $net]
    if {$channel % 2 == 0} {
        return [expr {$channel_y($channel) - $track * $track_pitch}]
    }
    return [expr {$channel_y($channel) + $track * $track_pitch}]
}

# ============================================================================
# Draw
# ============================================================================

drc off
snap internal
load cp_core

# Resistors are turned on their side, their contact heads 2.08 um long.
proc place_resistor {name x y} {
    global device
    lassign $device($name) type w l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l nx 1 m 1 \
        guard 0 full_metal 1
    select cell $name
    rotate 90
    lassign [box values] x0 y0 x1 y1
    move to [expr {[internal $x] - ($x1 - $x0) / 2}] [expr {[internal $y] - ($y1 - $y0) / 2}]
    select clear
}

proc place_device {name x y} {
    global device
    lassign $device($name) type w l
    if {$type eq "r"} {
        place_resistor $name $x $y
        return
    }
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        full_metal 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set top [dict get [outline $name] top]
    move to [expr {[internal $x] - ($x1 - $x0) / 2}] [expr {[internal [expr {$y + $top}]] - ($y1 - $y0)}]
    select clear
}

# A tie runs the height of the tallest device of its row, to keep every
# diffusion within the kit's latch-up distance of a substrate tie.
proc place_tap {kind x y half} {
    set diff [expr {$kind eq "tapn" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "tapn" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff    [expr {$x - 0.25}] [expr {$y - $half}] [expr {$x + 0.25}] [expr {$y + $half}]
    rect $contact [expr {$x - 0.085}] [expr {$y - $half + 0.1}] [expr {$x + 0.085}] [expr {$y + $half - 0.1}]
    rect locali   [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect viali    [expr {$x - 0.085}] [expr {$y - $half + 0.2}] [expr {$x + 0.085}] [expr {$y + $half - 0.2}]
    rect metal1   [expr {$x - 0.115}] [expr {$y - $half}] [expr {$x + 0.115}] [expr {$y + $half}]
}

# devices, wells and stubs
set r 0
foreach placed $placements {
    set y $row_y($r)
    set well_start ""
    set well_top 0.0
    set well_bottom 0.0
    set tap_half 0.5
    foreach {name x} $placed {
        if {[info exists device($name)]} {
            set tap_half [expr {max($tap_half, [lindex $device($name) 1] / 2.0)}]
        }
    }
    foreach {name x} [concat $placed {end 0}] {
        set is_p [expr {$name eq "tapn" || ($name ne "end" && $name ne "tapp" && [lindex $device($name) 0] eq "p")}]
        if {$is_p} {
            set shape [outline $name]
            if {$well_start eq ""} {
                set well_start [expr {$x - [dict get $shape width] / 2.0}]
            }
            set well_end [expr {$x + [dict get $shape width] / 2.0}]
            if {$name eq "tapn"} {
                set shape [dict create top [expr {$tap_half + 0.2}] bottom [expr {$tap_half + 0.2}]]
            }
            set well_top [expr {max($well_top, [dict get $shape top])}]
            set well_bottom [expr {max($well_bottom, [dict get $shape bottom])}]
        } elseif {$well_start ne ""} {
            rect nwell $well_start [expr {$y - $well_bottom}] $well_end [expr {$y + $well_top}]
            set well_start ""
            set well_top 0.0
            set well_bottom 0.0
        }
        if {$name eq "end"} {
            break
        }
        if {$name eq "tapp" || $name eq "tapn"} {
            place_tap $name $x $y $tap_half
            set term_y(below) [expr {$y - $tap_half + 0.1}]
        } else {
            place_device $name $x $y
            lassign $device($name) type w l
            set term_y(below) [expr {$y - $w / 2.0 + 0.1}]
            if {$type eq "r"} {
                set term_y(below) $y
            }
            set term_y(above) [expr {$y + $w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
        }
        foreach term [terminals $name $x] {
            lassign $term net tx side
            set c [expr {2 * $r + ($side eq "above" ? 1 : 0)}]
            set ty [track_y $c $net]
            if {$side eq "below"} {
                rect metal1 [expr {$tx - 0.115}] [expr {$ty - 0.16}] [expr {$tx + 0.115}] $term_y(below)
            } else {
                rect metal1 [expr {$tx - 0.115}] $term_y(above) [expr {$tx + 0.115}] [expr {$ty + 0.16}]
            }
            via1 $tx $ty
        }
    }
    incr r
}

# tracks and their buses
for {set c 0} {$c < $channel_count} {incr c} {
    dict for {net range} $channel_span($c) {
        lassign $range low high
        set ty [track_y $c $net]
        set half [expr {$track_width / 2.0}]
        if {[info exists bus_x($net)] && $bus_layer($net) eq "metal4"} {
            set stack_x {}
            foreach {term_net x} $channel_terms($c) {
                if {$term_net eq $net} {
                    set vx [expr {$x + $stack_step($c,$x)}]
                    rect metal2 [expr {min($x, $vx) - 0.2}] [expr {$ty - $half}] \
                        [expr {max($x, $vx) + 0.2}] [expr {$ty + $half}]
                    via2 $vx $ty
                    via3 $vx $ty
                    lappend stack_x $vx
                }
            }
            rect metal4 [expr {min([tcl::mathfunc::min {*}$stack_x], $bus_x($net)) - 0.3}] [expr {$ty - 0.3}] \
                [expr {max([tcl::mathfunc::max {*}$stack_x], $bus_x($net)) + 0.3}] [expr {$ty + 0.3}]
            lappend bus_span($net) $ty
            continue
        }
        rect metal2 [expr {$low - 0.13}] [expr {$ty - $half}] [expr {$high + 0.2}] [expr {$ty + $half}]
        if {[info exists bus_x($net)]} {
            via2 $bus_x($net) $ty
            lappend bus_span($net) $ty
        }
    }
}

foreach net $bus_nets {
    set low  [expr {[tcl::mathfunc::min {*}$bus_span($net)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$bus_span($net)] + 0.4}]
    set half [expr {$bus_width / 2.0}]
    rect $bus_layer($net) [expr {$bus_x($net) - $half}] $low [expr {$bus_x($net) + $half}] $high
    if {[lsearch $ports $net] >= 0} {
        box values [internal [expr {$bus_x($net) - $half}]] [internal [expr {$high - 1.0}]] \
            [internal [expr {$bus_x($net) + $half}]] [internal $high]
        label $net center $bus_layer($net)
        port make
    }
}

# ============================================================================
# Guard ring
# ============================================================================

# Substrate ring round the source array, tied to VSS where the VSS tracks
# of the array rows cross its right side.

foreach {region first last} $regions {
    if {$region ne "array"} continue
    set x0 [expr {$array_x0 - $ring_gap}]
    set x1 [expr {$array_x1 + $ring_gap}]
    set y0 [expr {$region_y1(diode) + $region_gap / 2.0 + $ring_gap / 2.0}]
    set y1 [expr {$region_y1(array) + $region_gap / 2.0 + $ring_gap / 2.0}]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect psubdiff     [expr {$a0 - 0.3}] [expr {$b0 - 0.3}] [expr {$a1 + 0.3}] [expr {$b1 + 0.3}]
        rect psubdiffcont [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
        rect locali       [expr {$a0 - 0.2}] [expr {$b0 - 0.2}] [expr {$a1 + 0.2}] [expr {$b1 + 0.2}]
        rect viali        [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
        rect metal1       [expr {$a0 - 0.2}] [expr {$b0 - 0.2}] [expr {$a1 + 0.2}] [expr {$b1 + 0.2}]
    }
    for {set r $first} {$r <= $last} {incr r} {
        foreach c [list [expr {2 * $r}] [expr {2 * $r + 1}]] {
            if {[dict exists $channel_track($c) VSS]} {
                via1 $x1 [track_y $c VSS]
            }
        }
    }
}

# ============================================================================
# Output
# ============================================================================

select top cell
lassign [box values] x0 y0 x1 y1
puts "cp_core: [format %.2f [expr {($x1 - $x0) / 200.0}]] x [format %.2f [expr {($y1 - $y0) / 200.0}]] um"
file mkdir build/layout
gds write build/layout/cp_core.gds
quit -noprompt
