# ----------------------------------------------------------------------------
# post_cts.tcl    comparator clock tap and repair on the tree
# ----------------------------------------------------------------------------
set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Comparator clock from a leaf
# ----------------------------------------------------------------------------
# The tree builder takes only register pins as sinks, so CLK_CMP would stay on
# the root net and fire about half a nanosecond before the flip-flops. It gets
# its own copy of the leaf buffer nearest its pin, driven from that buffer's
# input net, so the comparator and the flip-flops see the same tree latency.
# A buffer hung on the leaf net itself would add a stage, about 0.25 ns.
set port [$block findBTerm clk_cmp]
set box  [$port getBBox]
set port_x [expr {([$box xMin] + [$box xMax]) / 2}]
set port_y [expr {([$box yMin] + [$box yMax]) / 2}]

set leaf_driver {}
set leaf_distance {}
foreach net [$block getNets] {
    if {![string match clknet_*leaf* [$net getName]]} {
        continue
    }
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            lassign [[$iterm getInst] getLocation] x y
            set distance [expr {abs($x - $port_x) + abs($y - $port_y)}]
            if {$leaf_driver eq {} || $distance < $leaf_distance} {
                set leaf_driver [$iterm getInst]
                set leaf_distance $distance
            }
        }
    }
}
if {$leaf_driver eq {}} {
    error "post_cts.tcl: no leaf buffer of the clock tree was found"
}
set branch_net [[$leaf_driver findITerm A] getNet]
if {$branch_net eq {} || $branch_net eq "NULL"} {
    error "post_cts.tcl: leaf buffer [$leaf_driver getName] has no input net"
}

set tap_net [odb::dbNet_create $block clk_cmp_tap]
$tap_net setSigType CLOCK
$port disconnect
$port connect $tap_net

set tap [odb::dbInst_create $block [$leaf_driver getMaster] clkbuf_clk_cmp]
[$tap findITerm A] connect $branch_net
[$tap findITerm X] connect $tap_net
$tap setLocation [expr {int($port_x)}] [expr {int($port_y)}]
$tap setPlacementStatus PLACED
puts "post_cts.tcl: clk_cmp driven by clkbuf_clk_cmp ([[$leaf_driver getMaster] getName]) from [$branch_net getName]"

# ----------------------------------------------------------------------------
# Repair with propagated clocks
# ----------------------------------------------------------------------------
# SDC_FILE is no longer set at this step, so the path comes in SAR_SDC_FILE.
set ::clock_tree_built 1
source $::env(SAR_SDC_FILE)
detailed_placement
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
