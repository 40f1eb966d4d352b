# ----------------------------------------------------------------------------
# test_deck.tcl    deck text of the command benches
# ----------------------------------------------------------------------------
source [file join $root tools deck.tcl]

set text "title\n.include \$ROOT/cells/cdac.spice\n.include \$ROOT/benches/fixture.spice\n.end"
equal deck_keeps_blocks  {regexp -line {^\.subckt cdac } [deck::expand $text $root]} 1
equal deck_drops_blocks  {regexp -line {^\.subckt cdac } [deck::expand $text $root 1]} 0
equal deck_inlines_other {regexp -line {^vvdd } [deck::expand $text $root 1]} 1
equal deck_header_second {lindex [split [deck::with_netlist "title\nx\n.end" H N] \n] 1} ".include H"
fails deck_missing_file  {deck::expand ".include \$ROOT/benches/nosuch.sp" $root} {*nosuch*}
