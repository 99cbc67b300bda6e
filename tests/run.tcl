# Tests of the clock measurement, osc_post, drift_post and the model scripts

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/clock_measure.tcl
source scripts/model_blocks.tcl
source scripts/model_run.tcl

set cases tests/cases
set vdd 1.2
set passed 0
set failed 0

proc report {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc near {actual expected tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance * abs($expected)}
}

# Each expected figure within a relative tolerance of 1e-4
proc expect_figures {name result expected} {
    set wrong {}
    foreach {key value} $expected {
        if {![dict exists $result $key]} {
            lappend wrong "$key missing"
        } elseif {![near [dict get $result $key] $value 1e-4]} {
            lappend wrong "$key = [dict get $result $key], expected $value"
        }
    }
    report $name [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

proc expect_error {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [regexp -nocase -- $pattern $message] "failed for another reason: $message"
    } else {
        report $name 0 "returned [string range $message 0 80] instead of failing"
    }
}

proc measure {file from to {signal v(clk_out)}} {
    global cases vdd
    return [clock_measure::measure_file [file join $cases $file] $signal $vdd $from $to]
}

# Known clocks
expect_figures clock_100ns [measure clock_100ns.txt 0.2e-6 1.2e-6] \
    {periods 9 freq_mhz 10.0 duty_pct 40.0 period_min_ns 100.0 period_max_ns 100.0}
expect_figures clock_50ns [measure clock_50ns.txt 0.2e-6 0.7e-6] \
    {periods 9 freq_mhz 20.0 duty_pct 40.0 period_min_ns 50.0 period_max_ns 50.0}
expect_figures clock_60pct [measure clock_60pct.txt 0.2e-6 1.2e-6] \
    {periods 9 freq_mhz 10.0 duty_pct 60.0 period_min_ns 100.0 period_max_ns 100.0}
expect_figures periods_short_first [measure periods_short_first.txt 0.2e-6 1.2e-6] \
    {periods 9 freq_mhz 10.0 duty_pct 40.0 period_min_ns 90.0 period_max_ns 110.0}
expect_figures periods_long_first [measure periods_long_first.txt 0.2e-6 1.2e-6] \
    {periods 9 freq_mhz 10.0 duty_pct 40.0 period_min_ns 90.0 period_max_ns 110.0}

# The runt high and the shallow low each drop one period. The shallow low
# also moves the next rising crossing by 0.25 ns.
expect_figures runt [measure runt.txt 0.2e-6 1.2e-6] \
    {periods 7 freq_mhz 9.992862 period_min_ns 100.0 period_max_ns 100.25}

expect_figures column_by_name [measure two_columns.txt 0.2e-6 0.8e-6] \
    {periods 5 freq_mhz 10.0 duty_pct 40.0}
expect_figures column_upper_case [measure two_columns.txt 0.2e-6 0.8e-6 V(CLK_OUT)] \
    {periods 5 freq_mhz 10.0}

# Edge times: first rising crossing at 238 ns, first falling at 278 ns
set result [measure clock_100ns.txt 0.2e-6 1.2e-6]
set rising [dict get $result rising]
set falling [dict get $result falling]
report edge_times [expr {[llength $rising] == 10 && [llength $falling] == 10 \
    && [near [lindex $rising 0] 238e-9 1e-6] && [near [lindex $falling 0] 278e-9 1e-6] \
    && [near [lindex $rising end] 1138e-9 1e-6] && [near [lindex $falling end] 1178e-9 1e-6]}] \
    "rising $rising, falling $falling"

# Inputs that must fail
expect_error missing_file {no such file} {measure missing.txt 0.2e-6 1.2e-6}
set channel [file tempfile zero_byte]
close $channel
expect_error zero_byte_file {empty} {clock_measure::measure_file $zero_byte v(clk_out) 1.2 0.2e-6 1.2e-6}
file delete $zero_byte
expect_error no_header {no header} {measure empty.txt 0.2e-6 1.2e-6}
expect_error header_only {fewer than two rows} {measure header_only.txt 0.2e-6 1.2e-6}
expect_error no_column {no column} {measure no_column.txt 0.2e-6 1.2e-6}
expect_error truncated {truncated} {measure truncated.txt 0.2e-6 0.4e-6}
expect_error garbled {not a number} {measure garbled.txt 0.2e-6 1.2e-6}
expect_error short_row {fields where the header has 2} {measure short_row.txt 0.2e-6 1.2e-6}
expect_error non_increasing {does not increase} {measure non_increasing.txt 0.2e-6 1.2e-6}
expect_error repeated_time {does not increase} {measure repeated_time.txt 0.2e-6 1.2e-6}
expect_error ends_early {after the last time point} {measure ends_early.txt 0.2e-6 1.2e-6}
expect_error starts_late {before the data} {measure clock_100ns.txt -0.1e-6 1.2e-6}
expect_error half_swing {full-swing} {measure half_swing.txt 0.2e-6 1.2e-6}
expect_error one_period {full-swing} {measure clock_100ns.txt 0.2e-6 0.35e-6}
expect_error flat_column {full-swing} {measure two_columns.txt 0.2e-6 0.8e-6 v(bias_ready)}
expect_error bad_window {not an interval} {measure clock_100ns.txt 1.2e-6 0.2e-6}
expect_error bad_vdd {not a positive number} {clock_measure::measure_file $cases/clock_100ns.txt v(clk_out) -1.2 0.2e-6 1.2e-6}

# Window from BIAS_READY: its last rise is at 441 ns, so the window opens at
# 1041 ns and holds ten 100 ns periods at 40 %. The 110 ns periods before it,
# the glitch at 121 ns and the fall at 221 ns must all stay out.
proc settled {file {settle 0.6e-6} {periods 8} {from ""} {to ""}} {
    global cases vdd
    return [clock_measure::measure_settled [file join $cases $file] v(clk_out) v(bias_ready) $vdd \
        $settle $periods $from $to]
}
expect_figures settled [settled settled.txt] \
    {periods 10 freq_mhz 10.0 duty_pct 40.0 period_min_ns 100.0 period_max_ns 100.0 ready 441e-9 from 1041e-9}
expect_figures settled_later_from [settled settled.txt 0.6e-6 8 1.2e-6] \
    {periods 9 freq_mhz 10.0 duty_pct 40.0 from 1.2e-6}
expect_figures settled_longer [settled settled.txt 0.7e-6] {periods 9 freq_mhz 10.0 from 1141e-9}
expect_error settled_short_settle {shorter than} {settled settled.txt 0.3e-6}
expect_error settled_early_from {would start} {settled settled.txt 0.6e-6 8 1.0e-6}
expect_error settled_few_periods {6 full-swing periods.*at least 8} {settled settled_short.txt}
expect_error settled_to {4 full-swing periods.*at least 8} {settled settled.txt 0.6e-6 8 "" 1.6e-6}
expect_error ready_never {does not rise} {settled ready_never.txt}
expect_error ready_always {high from the first} {settled ready_always.txt}
expect_error ready_falls {does not rise.*stay high} {settled ready_falls.txt}
expect_error ready_garbled {not a number} {settled ready_garbled.txt}
expect_error ready_truncated {truncated} {settled settled_truncated.txt}
expect_error ready_no_column {no column 'v\(bias_ready\)'} {settled clock_100ns.txt}

# osc_post as signoff runs it. Returns {exit_code stdout stderr}.
proc post {folder arguments {environment {}}} {
    global vdd
    set settings [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_VDD $vdd] $environment]
    set saved [dict create]
    dict for {key value} $settings {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    set errors [file tempfile errors_path]
    close $errors
    set code 0
    try {
        set output [exec [info nameofexecutable] scripts/osc_post.tcl {*}$arguments 2> $errors_path]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    } finally {
        dict for {key value} $settings {
            unset -nocomplain ::env($key)
        }
        dict for {key value} $saved {
            set ::env($key) $value
        }
    }
    set channel [open $errors_path r]
    set message [read $channel]
    close $channel
    file delete $errors_path
    return [list $code $output $message]
}

proc expect_post {name folder arguments expected} {
    lassign [post $folder $arguments] code output message
    if {$code != 0} {
        report $name 0 "exit code $code: [string trim $message]"
        return
    }
    set figures [dict create]
    set wrong {}
    foreach line [split [string trim $output] "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
            lappend wrong "line '$line' is not 'name = number'"
        } elseif {[dict exists $figures $key]} {
            lappend wrong "$key printed twice"
        } else {
            dict set figures $key $value
        }
    }
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $expected]]} {
        lappend wrong "printed [lsort [dict keys $figures]]"
    }
    foreach {key value} $expected {
        if {[dict exists $figures $key] && ![near [dict get $figures $key] $value 1e-4]} {
            lappend wrong "$key = [dict get $figures $key], expected $value"
        }
    }
    report $name [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

proc expect_post_failure {name pattern folder arguments {environment {}}} {
    lassign [post $folder $arguments $environment] code output message
    report $name [expr {$code != 0 && [regexp -nocase -- $pattern $message]}] \
        "exit code $code, output '[string trim $output]', message '[string trim $message]'"
}

set settle {-ready v(bias_ready) -settle 0.6e-6 -periods 8}
expect_post post_settled $cases [list -file settled.txt -signal v(clk_out) {*}$settle] \
    {periods 10 freq_mhz 10.0 duty_pct 40.0 period_min_ns 100.0 period_max_ns 100.0 \
     window_from_us 1.041 window_to_us 2.2}

foreach {file pattern} {
    settled_truncated.txt truncated ready_garbled.txt {not a number} ready_never.txt {does not rise}
    ready_always.txt {no rise} settled_short.txt {at least 8} clock_100ns.txt {no column}
    empty.txt {no header} missing.txt {no such file}
} {
    expect_post_failure post_[file rootname $file] $pattern $cases [list -file $file -signal v(clk_out) {*}$settle]
}
expect_post_failure post_early_from {would start} $cases [list -file settled.txt -signal v(clk_out) {*}$settle -from 0.9e-6]
expect_post_failure post_short_settle {shorter than} $cases \
    {-file settled.txt -signal v(clk_out) -ready v(bias_ready) -settle 0.5e-6 -periods 8}
expect_post_failure post_few_periods {at least 11} $cases \
    {-file settled.txt -signal v(clk_out) -ready v(bias_ready) -settle 0.6e-6 -periods 11}
expect_post_failure post_transient_op {transient fallback} $cases/transient_op \
    [list -file clk.txt -signal v(clk_out) {*}$settle]
expect_post_failure post_aborted {stopped early} $cases/aborted [list -file clk.txt -signal v(clk_out) {*}$settle]
set empty_folder [file join $cases transient_op missing]
expect_post_failure post_no_run_log {no such log} $empty_folder [list -file ../clk.txt -signal v(clk_out) {*}$settle]
expect_post_failure post_no_vdd {SIGNOFF_VDD} $cases [list -file settled.txt -signal v(clk_out) {*}$settle] \
    {SIGNOFF_VDD ""}
expect_post_failure post_no_ready {missing -ready} $cases {-file settled.txt -signal v(clk_out) -settle 0.6e-6 -periods 8}
expect_post_failure post_old_window {unknown argument -from|missing} $cases \
    {-file settled.txt -signal v(clk_out) -from 1.8e-6 -to 3.0e-6}
expect_post_failure post_bad_argument {unknown argument} $cases [list -file settled.txt -signal v(clk_out) -window 1 {*}$settle]

source [file join $root tests model.tcl]

# Drift: the largest deviation keeps its sign, whichever side and order it comes in
source [file join $root scripts drift_post.tcl]
report drift_worst_low_last [near [drift_post::worst_deviation 10.0 {10.1 9.7}] -3.0 1e-9]
report drift_worst_low_first [near [drift_post::worst_deviation 10.0 {9.7 10.1}] -3.0 1e-9]
report drift_worst_high_last [near [drift_post::worst_deviation 10.0 {9.9 10.35}] 3.5 1e-9]
report drift_worst_high_first [near [drift_post::worst_deviation 10.0 {10.35 9.9}] 3.5 1e-9]
expect_error drift_no_frequency {no frequency} {drift_post::worst_deviation 10.0 {}}

# Datasheet table from a small run folder and configuration
source [file join $root scripts datasheet_table.tcl]
set sheet $cases/datasheet
proc sheet_rows {{values run/spec/values.csv} {table run/spec/table.md}} {
    global sheet
    set config [datasheet_table::read_config $sheet/config.toml]
    return [datasheet_table::rows $config [datasheet_table::read_values $sheet/$values] \
        [datasheet_table::read_statuses $sheet/$table]]
}

proc expect_sheet_row {lines name expected} {
    foreach line $lines {
        if {[dict get $line name] eq $name} {
            set wrong {}
            foreach {key value} $expected {
                if {[dict get $line $key] ne $value} {
                    lappend wrong "$key '[dict get $line $key]', expected '$value'"
                }
            }
            report sheet_$name [expr {[llength $wrong] == 0}] [join $wrong {; }]
            return
        }
    }
    report sheet_$name 0 "no such row"
}

set lines [sheet_rows]
set order [lmap line $lines {dict get $line name}]
report sheet_order [expr {$order eq [list freq_typical model_agreement freq_drift sequencer_leakage \
    vi_phase_margin comparator_offset trim_code_margin]}] $order
expect_sheet_row $lines freq_typical {figure "10.45 MHz" where ff_hot source "extracted core" limit "9.5 to 10.5 MHz" status met}
expect_sheet_row $lines model_agreement {figure "" where "" source "" bench trim status "not measured"}
expect_sheet_row $lines freq_drift {figure "3.400 %" where ss_cold limit "at most 4 %" status met}
expect_sheet_row $lines sequencer_leakage {figure "" limit none status "not measured (stretch)"}
expect_sheet_row $lines vi_phase_margin {figure "64 deg" where ss_cold limit "at least 60 deg"}
expect_sheet_row $lines comparator_offset {figure "1.300 mV" where "tt, sigma of 30 samples" source schematic status missed}
expect_sheet_row $lines trim_code_margin {figure 28 where ss_cold limit "2 to 29" source model}

foreach {name row expected} {
    limit_band {min 9.5 max 10.5 unit MHz} {9.5 to 10.5 MHz}
    limit_exact {min 1 max 1} {exactly 1}
    limit_max {max 4.0 unit %} {at most 4 %}
    limit_min {min -1.5 unit mV} {at least -1.5 mV}
    limit_none {unit nW} none
} {
    set limit [datasheet_table::limit_text $row]
    report $name [expr {$limit eq $expected}] "'$limit'"
}
foreach {value expected} {9.93044 9.930 0.0052841 0.005284 -1.97403 -1.974 28.0 28 440.562 440.6 0.0 0} {
    set text [datasheet_table::number $value]
    report number_$value [expr {$text eq $expected}] "'$text', expected '$expected'"
}

# Worst of unequal values in both orders: past a maximum, under a minimum,
# and nearest to either limit or furthest past it
foreach {name row points expected} {
    worst_max_last {max 4.0} {{tt 3.1} {ss_cold 3.4}} ss_cold
    worst_max_first {max 4.0} {{ss_cold 3.4} {tt 3.1}} ss_cold
    worst_min_last {min 60} {{tt 66} {ss_cold 64}} ss_cold
    worst_min_first {min 60} {{ss_cold 64} {tt 66}} ss_cold
    worst_band_high_last {min 9.5 max 10.5} {{tt 9.6} {ff_hot 10.45}} ff_hot
    worst_band_high_first {min 9.5 max 10.5} {{ff_hot 10.45} {tt 9.6}} ff_hot
    worst_band_low_last {min 9.5 max 10.5} {{tt 10.4} {ss_cold 9.55}} ss_cold
    worst_band_low_first {min 9.5 max 10.5} {{ss_cold 9.55} {tt 10.4}} ss_cold
    worst_past_last {min -1 max 1} {{tt -1.59} {ss_cold -1.27} {ff_hot -1.97}} ff_hot
    worst_past_first {min -1 max 1} {{ff_hot -1.97} {ss_cold -1.27} {tt -1.59}} ff_hot
    worst_no_limit {} {{tt 300} {ff_hot 440}} ff_hot
} {
    set worst [datasheet_table::worst $row $points]
    report $name [expr {[lindex $worst 0] eq $expected}] "picked $worst"
}

set output [file tempfile output_path]
close $output
set open [file tempfile open_path]
close $open
datasheet_table::main [list -run $sheet/run -config $sheet/config.toml -pending $sheet/pending \
    -output $output_path -open $open_path -commit 1234abc]
set written [dict create]
foreach {name path} [list results $output_path open $open_path] {
    set channel [open $path r]
    dict set written $name [read $channel]
    close $channel
    set first [lindex [split [dict get $written $name] "\n"] 0]
    report sheet_first_line_$name \
        [string match "*Generated by scripts/datasheet_table.tcl from *datasheet/run of commit 1234abc*" $first] $first
}
set text [dict get $written open]
report sheet_open_items [expr {[string first "   * - Comparator offset, sigma\n     - 1.3 mV against 1.2 mV" $text] > 0
    && [string first "   * - Picked code, two from either end (crossing ss_hot)" $text] > 0
    && [string first "   * - Bench ``trim`` (crossing ff_cold)" $text] > 0
    && [string first "   * - ``model``" $text] > 0}] "open items table"

# Inputs that must fail
expect_error sheet_missing_values {no such file} {sheet_rows run/spec/missing.csv}
expect_error sheet_garbled_value {'3.4x' is not a number} {sheet_rows values_garbled.csv}
expect_error sheet_bad_header {header is} {sheet_rows values_bad_header.csv}
expect_error sheet_short_row {3 fields where the header has 5} {sheet_rows values_short_row.csv}
expect_error sheet_open_quote {unclosed quote} {sheet_rows values_open_quote.csv}
expect_error sheet_unknown_row {does not define} {sheet_rows values_unknown_row.csv}
expect_error sheet_missing_table {no such file} {sheet_rows run/spec/values.csv run/spec/missing.md}
expect_error sheet_table_missing_row {another configuration} {sheet_rows run/spec/values.csv table_missing_row.md}
expect_error sheet_table_disagrees {says 'missed} {sheet_rows run/spec/values.csv table_disagrees.md}
expect_error sheet_table_truncated {not a table row} {sheet_rows run/spec/values.csv table_truncated.md}
set channel [file tempfile zero_byte_sheet]
close $channel
expect_error sheet_empty_values {empty} {datasheet_table::read_values $zero_byte_sheet}
file delete $zero_byte_sheet
expect_error sheet_pending_unknown {names no row} {datasheet_table::open_items \
    [datasheet_table::read_config $sheet/config.toml] [datasheet_table::read_pending $sheet/pending_unknown_row]}
expect_error sheet_pending_no_reason {no reason} {datasheet_table::read_pending $sheet/pending_no_reason}
expect_error sheet_no_commit {missing -commit} {datasheet_table::main [list -run $sheet/run \
    -config $sheet/config.toml -pending $sheet/pending -output $output_path -open $open_path]}
expect_error sheet_missing_config {no such file} {datasheet_table::read_config $sheet/missing.toml}
file delete $output_path $open_path

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
