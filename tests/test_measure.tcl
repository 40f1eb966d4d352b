# ----------------------------------------------------------------------------
# test_measure.tcl    known answers for the figure procedures
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------
near fit_slope     {lindex [measure::fit_line {0 1 2 3} {2 5 8 11}] 0} 3.0 1e-12
near fit_intercept {lindex [measure::fit_line {0 1 2 3} {2 5 8 11}] 1} 2.0 1e-12
near fit_negative  {lindex [measure::fit_line {0 1 2 3} {11 8 5 2}] 0} -3.0 1e-12
fails fit_one_point   {measure::fit_line {1} {2}} {*2 or more needed*}
fails fit_lengths     {measure::fit_line {1 2 3} {2 4}} {*3 x values against 2 y values*}
fails fit_same_x      {measure::fit_line {1 1 1} {2 3 4}} {*no line can be fitted*}
fails fit_text        {measure::fit_line {1 2 x} {2 3 4}} {*'x' is not a number*}
fails fit_nan         {measure::fit_line {1 2 3} {2 nan 4}} {*}

# one point 0.75 above a line through the others; the fit moves the rest
near deviation_sign {measure::worst_deviation {0 1 2 3 4} {0 1 2.75 3 4}} 0.6 1e-9
near deviation_low  {measure::worst_deviation {0 1 2 3 4} {0 1 1.25 3 4}} -0.6 1e-9

# ----------------------------------------------------------------------------
# Steps and worst cases
# ----------------------------------------------------------------------------
equal step_rising     {measure::least_step {0 1 2 3} {10 12 13 17}} 1
equal step_falling    {measure::least_step {0 1 2 3} {10 12 11 17}} -1
equal step_unordered  {measure::least_step {3 0 2 1} {17 10 13 12}} 1
equal worst_first     {measure::worst_by_magnitude {0.5 -0.8}} -0.8
equal worst_second    {measure::worst_by_magnitude {-0.8 0.5}} -0.8
equal worst_positive  {measure::worst_by_magnitude {0.2 0.3}} 0.3
equal worst_reversed  {measure::worst_by_magnitude {0.3 0.2}} 0.3
equal largest_first   {measure::largest {36.2 35.1}} 36.2
equal largest_second  {measure::largest {35.1 36.2}} 36.2
fails worst_empty     {measure::worst_by_magnitude {}} {*no values*}
near mean_shift_up    {measure::mean_shift 100 {101 101 102}} [expr {4.0 / 3}] 1e-12
near mean_shift_down  {measure::mean_shift 100 {99 100 98}} -1.0 1e-12
fails mean_shift_none {measure::mean_shift 100 {}} {*no values*}

# ----------------------------------------------------------------------------
# Gain ratio
# ----------------------------------------------------------------------------
# test-mode gain is 1/16 of normal gain, 2% high
near ratio_high  {measure::ratio_error_pct 0.2 [expr {0.2 * 1.02 / 16}] 16} 2.0 1e-9
near ratio_low   {measure::ratio_error_pct 0.2 [expr {0.2 * 0.97 / 16}] 16} -3.0 1e-9
near ratio_swap  {measure::ratio_error_pct [expr {0.2 * 1.02 / 16}] 0.2 [expr {1.0 / 16}]} -1.96078 1e-4
fails ratio_zero {measure::ratio_error_pct 0 0.01 16} {*reference gain is zero*}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
set good "noise\nconversion 1 gap_ps 0 code 7 done_ns 35.5\nconversion 2 gap_ps 1000 code 207 done_ns 36\n"
equal records_count  {llength [measure::records $good conversion {gap_ps code done_ns}]} 2
equal records_value  {dict get [lindex [measure::records $good conversion {gap_ps code done_ns}] 1] code} 207
fails records_field  {measure::records "conversion 1 gap 0 code 7 done_ns 35" conversion {gap_ps code done_ns}} {*garbled*}
fails records_short  {measure::records "conversion 1 gap_ps 0 code 7" conversion {gap_ps code done_ns}} {*garbled*}
fails records_number {measure::records "conversion 1 gap_ps 0 code seven done_ns 35" conversion {gap_ps code done_ns}} {*not a number*}

# ----------------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------------
# 16 gaps k/15 ns in the interleaved order, codes of an ideal 5 ps converter with 7 codes of offset
proc ideal_records {lsb_ps offset {spoil {}}} {
    set records {}
    set index 0
    foreach k {0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8} {
        set gap [expr {$k * 1000.0 / 15}]
        set code [expr {int(floor($gap / $lsb_ps + $offset + 0.5))}]
        if {[dict exists $spoil $k]} {
            set code [expr {$code + [dict get $spoil $k]}]
        }
        lappend records [dict create index [incr index] gap_ps $gap code $code done_ns [expr {35.0 + $k * 0.01}]]
    }
    return $records
}

near transfer_lsb      {dict get [measure::transfer_figures [ideal_records 5.0 7] 16] lsb_ps} 5.0 0.01
near transfer_lsb_wide {dict get [measure::transfer_figures [ideal_records 6.2 7] 16] lsb_ps} 6.2 0.02
near transfer_step     {dict get [measure::transfer_figures [ideal_records 5.0 7] 16] min_step} 13 0.5
near transfer_inl      {dict get [measure::transfer_figures [ideal_records 5.0 7] 16] inl_lsb} 0.0 0.5
near transfer_done     {dict get [measure::transfer_figures [ideal_records 5.0 7] 16] done_ns} 35.15 1e-9

# a code 40 low at 7/15 ns: the INL shows it and the step after it is large, the one before negative
near transfer_outlier  {dict get [measure::transfer_figures [ideal_records 5.0 7 {7 -40}] 16] inl_lsb} 38.0 3.0
equal transfer_dip     {expr {[dict get [measure::transfer_figures [ideal_records 5.0 7 {7 -40}] 16] min_step] < 0}} 1
fails transfer_count   {measure::transfer_figures [lrange [ideal_records 5.0 7] 0 14] 16} {*15 conversions read, 16 expected*}
fails transfer_flat    {measure::transfer_figures [ideal_records 1e9 7] 16} {*do not change*}

# end codes: offset 7 at 0 ps and 7 + 200 at 1 ns, whatever the order of the records
equal transfer_zero_code {dict get [measure::transfer_figures [ideal_records 5.0 7] 16] zero_code} 7
equal transfer_full_code {dict get [measure::transfer_figures [ideal_records 5.0 7] 16] full_code} 207
equal transfer_full_reversed {dict get [measure::transfer_figures [lreverse [ideal_records 5.0 7]] 16] full_code} 207
equal end_first_unsorted {measure::end_value {3 1 2} {30 10 20} first} 10
equal end_last_unsorted  {measure::end_value {2 3 1} {20 30 10} last} 30
fails end_bad_end        {measure::end_value {1 2} {10 20} middle} {*neither first nor last*}
fails end_no_points      {measure::end_value {} {} first} {*0 points*}

# ----------------------------------------------------------------------------
# Noise sum
# ----------------------------------------------------------------------------
near rss_345    {measure::root_sum_square {3 4 12}} 13.0 1e-12
near rss_sign   {measure::root_sum_square {-3 4}} 5.0 1e-12
fails rss_empty {measure::root_sum_square {}} {*no values*}

# ----------------------------------------------------------------------------
# Look-ups
# ----------------------------------------------------------------------------
equal value_at_found    {measure::value_at {-500 0 250} {110 120 370} 0} 120
equal value_at_unsorted {measure::value_at {250 0 -500} {370 120 110} 0} 120
fails value_at_none     {measure::value_at {-500 10 250} {110 130 370} 0} {*0 points at x = 0*}
fails value_at_twice    {measure::value_at {0 0 250} {120 121 370} 0} {*2 points at x = 0*}

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
near  integrate_line    {measure::integrate {0 1 2} {0 1 2}} 2.0 1e-12
near  integrate_uneven  {measure::integrate {0 1 3} {1 1 3}} 5.0 1e-12
fails integrate_falling {measure::integrate {0 2 1} {1 1 1}} {*falls or repeats at point 2*}
fails integrate_short   {measure::integrate {1} {1}} {*2 or more needed*}

# a flat density through a window T gives S sqrt(1 / 2T); 1 kHz to 100 GHz, 40 a decade
set frequencies {}
for {set k 0} {$k <= 320} {incr k} {
    lappend frequencies [expr {1e3 * 10 ** ($k / 40.0)}]
}
set flat [lrepeat 321 2e-11]
near  windowed_1ns    {measure::windowed_rms $frequencies $flat 1e-9} [expr {2e-11 * sqrt(0.5e9)}] [expr {0.003 * 2e-11 * sqrt(0.5e9)}]
near  windowed_2ns    {measure::windowed_rms $frequencies $flat 2e-9} [expr {2e-11 * sqrt(0.25e9)}] [expr {0.003 * 2e-11 * sqrt(0.25e9)}]
fails windowed_zero   {measure::windowed_rms $frequencies $flat 0} {*not positive*}
fails windowed_dc     {measure::windowed_rms {0 1e3} {1 1} 1e-9} {*frequency 0 Hz*}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
equal nearest_middle   {measure::nearest_key {0 4.4 1 4.7 2 4.9 3 5.2} 5.0} 2
equal nearest_reversed {measure::nearest_key {3 5.2 2 4.9 1 4.7 0 4.4} 5.0} 2
equal nearest_tie      {measure::nearest_key {5 5.1 4 4.9} 5.0} 4
equal nearest_tie_back {measure::nearest_key {4 4.9 5 5.1} 5.0} 4
fails nearest_empty    {measure::nearest_key {} 5.0} {*no values*}

# 88 ps in test mode is 5.5 ps at the default code; code 2 carries 1.12 of its
# current, so 4.91 ps, and code 3 gives 5.19 ps
set currents {0 1.25 1 1.18 2 1.12 3 1.06 4 1.0 5 0.95 6 0.9 7 0.85}
equal trim_code       {lindex [measure::trim_choice 88 16 $currents 4 5.0] 0} 2
near  trim_predicted  {lindex [measure::trim_choice 88 16 $currents 4 5.0] 1} [expr {5.5 / 1.12}] 1e-9
set reversed {}
foreach {code current} [lreverse $currents] {
    lappend reversed $current $code
}
equal trim_reversed   {lindex [measure::trim_choice 88 16 $reversed 4 5.0] 0} 2
equal trim_no_change  {lindex [measure::trim_choice 80 16 $currents 4 5.0] 0} 4
equal trim_slow       {lindex [measure::trim_choice 70 16 $currents 4 5.0] 0} 6
fails trim_no_default {measure::trim_choice 88 16 {0 1.25 1 1.18} 4 5.0} {*default code 4*}
fails trim_negative   {measure::trim_choice 88 16 {3 -1.06 4 1.0} 4 5.0} {*not positive*}
fails trim_zero_lsb   {measure::trim_choice 0 16 $currents 4 5.0} {*must both be positive*}
