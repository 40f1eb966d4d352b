# ----------------------------------------------------------------------------
# test_ripple.tcl    phase logs of the ripple bench
# ----------------------------------------------------------------------------
source [file join $root tools ripple.tcl]

proc ripple_case {name} {
    global cases
    return [deck::read_text [file join $cases $name]]
}

set phase_a [ripple::phase_lines [ripple_case ripple_deck_a.log] a]
equal ripple_phase_count  {llength $phase_a} 11
equal ripple_phase_first  {lindex $phase_a 0} "ripple_a 2 code 100"
equal ripple_phase_tag_b  {lindex [ripple::phase_lines [ripple_case ripple_deck_b.log] b] end} "ripple_b 12 code 99"
fails ripple_phase_short   {ripple::phase_lines [ripple_case ripple_deck_short.log] b} {*10 conversions read, 11 expected*}
fails ripple_phase_garbled {ripple::phase_lines [ripple_case ripple_deck_garbled.log] b} {*garbled*}
fails ripple_phase_missing {ripple::phase_lines {} a} {*0 conversions read*}

# Mean shifts of -0.4 and -0.9 LSB give -0.9, with the phases in either
# order. run_post and figure come from test_post.tcl, which runs first.
set phase_b [ripple::phase_lines [ripple_case ripple_deck_b.log] b]
foreach {order lines} [list ab [concat $phase_a $phase_b] ba [concat $phase_b $phase_a]] {
    set channel [file tempfile path]
    puts $channel [join $lines \n]
    close $channel
    near ripple_shift_$order {figure [lindex [run_post ripple $path] 1] code_shift_lsb} -0.9 1e-9
    file delete $path
}
