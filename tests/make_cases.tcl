# Synthetic clock waveforms and run logs for tests/run.tcl

set folder [file join [file dirname [file normalize [info script]]] cases]
set origin "# Written by tests/make_cases.tcl"
set vdd 1.2
set edge 2e-9

# Points along an edge, as fractions of the edge time. They are spaced
# unevenly so that the mid-supply crossing falls between two of them.
set along {0 0.3 0.8 1}

# Rows {time value} of a clock. Each period is {period duty high low}: the
# rising edge starts at the period's start and goes from the previous low
# to high, the falling edge starts duty * period later and goes to low.
proc clock_rows {first periods stop} {
    global edge along
    set rows [list [list 0.0 0.0]]
    set time $first
    set base 0.0
    foreach spec $periods {
        lassign $spec period duty high low
        foreach fraction $along {
            lappend rows [list [expr {$time + $fraction * $edge}] [expr {$base + $fraction * ($high - $base)}]]
        }
        set fall [expr {$time + $duty * $period}]
        foreach fraction $along {
            lappend rows [list [expr {$fall + $fraction * $edge}] [expr {$high + $fraction * ($low - $high)}]]
        }
        set time [expr {$time + $period}]
        set base $low
    }
    lappend rows [list $stop $base]
    return $rows
}

# Periods of one length and duty, full swing
proc even {count period duty} {
    global vdd
    return [lrepeat $count [list $period $duty $vdd 0.0]]
}

proc rows_text {rows} {
    set text ""
    foreach row $rows {
        foreach value $row {
            append text [format " %.8e " $value]
        }
        append text "\n"
    }
    return $text
}

# A wrdata header line, as ngspice spaces it
proc header_text {names} {
    return " [join $names {            }] \n"
}

proc write_case {name text} {
    global folder origin
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $origin
    puts -nonewline $channel $text
    close $channel
}

set column [header_text {time v(clk_out)}]
set first 37e-9

# Good clocks
set reference [clock_rows $first [even 13 100e-9 0.4] 1.35e-6]
write_case clock_100ns.txt $column[rows_text $reference]
write_case clock_50ns.txt $column[rows_text [clock_rows $first [even 15 50e-9 0.4] 0.8e-6]]
write_case clock_60pct.txt $column[rows_text [clock_rows $first [even 13 100e-9 0.6] 1.35e-6]]

# Unequal periods, in both orders
set short [list 90e-9 0.4 $vdd 0.0]
set long [list 110e-9 0.4 $vdd 0.0]
set periods [concat [even 2 100e-9 0.4] [list $short] [even 5 100e-9 0.4] [list $long] [even 4 100e-9 0.4]]
write_case periods_short_first.txt $column[rows_text [clock_rows $first $periods 1.45e-6]]
set periods [concat [even 2 100e-9 0.4] [list $long] [even 5 100e-9 0.4] [list $short] [even 4 100e-9 0.4]]
write_case periods_long_first.txt $column[rows_text [clock_rows $first $periods 1.45e-6]]

# One runt high and one shallow low among full periods
set periods [even 13 100e-9 0.4]
lset periods 4 2 [expr {0.8 * $vdd}]
lset periods 8 3 [expr {0.2 * $vdd}]
write_case runt.txt $column[rows_text [clock_rows $first $periods 1.35e-6]]

# Never below 10 % of vdd
write_case half_swing.txt $column[rows_text [clock_rows $first [lrepeat 13 [list 100e-9 0.4 $vdd 0.3]] 1.35e-6]]

# Clock in the middle of three columns
set rows {}
foreach row [clock_rows $first [even 8 100e-9 0.4] 0.85e-6] {
    lappend rows [list [lindex $row 0] $vdd [lindex $row 1] 0.0]
}
write_case two_columns.txt [header_text {time v(bias_ready) v(clk_out) v(pd)}][rows_text $rows]

# Broken files, each made from the 100 ns clock
set half [expr {[llength $reference] / 2}]
set before [rows_text [lrange $reference 0 [expr {$half - 1}]]]
set middle [rows_text [lrange $reference $half $half]]
set after [rows_text [lrange $reference [expr {$half + 1}] end]]

write_case truncated.txt $column$before[string range $middle 0 [expr {[string length $middle] / 2}]]
write_case garbled.txt $column$before[string map {e+00 e+0O} $middle]$after
write_case short_row.txt $column$before[rows_text [list [lindex $reference $half 0]]]$after

set rows $reference
lset rows $half 0 [lindex $reference [expr {$half - 2}] 0]
write_case non_increasing.txt $column[rows_text $rows]

set rows $reference
lset rows $half 0 [lindex $reference [expr {$half - 1}] 0]
write_case repeated_time.txt $column[rows_text $rows]

set rows [lmap row $reference {expr {[lindex $row 0] <= 1.0e-6 ? $row : [continue]}}]
write_case ends_early.txt $column[rows_text $rows]

write_case no_column.txt [header_text {time v(clk)}][rows_text $reference]
write_case header_only.txt $column
write_case empty.txt ""

# Settled clocks with BIAS_READY beside CLK_OUT. BIAS_READY rises for
# 100 ns after the release, falls, and rises for good at 440 ns, so its
# mid-supply crossing is at 441 ns and the window opens at 1041 ns. The
# clock runs at 110 ns and 50 % until its rise at 1137 ns, then at 100 ns
# and 40 %, so a window from the glitch, from the falling edge or from
# twice the settling time gives other figures.

# Value at time of a waveform given as rows {time value}, linear between
proc value_at {rows time} {
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {$time <= [lindex $row 0]} {
            lassign $previous time0 value0
            lassign $row time1 value1
            if {$time1 == $time0} {
                return $value1
            }
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set previous $row
    }
    return [lindex $previous 1]
}

# Rows {time clock ready} on the union of both waveforms' time points
proc joined_rows {clock ready} {
    set times [lsort -real -unique [concat [lmap row $clock {lindex $row 0}] [lmap row $ready {lindex $row 0}]]]
    return [lmap time $times {list $time [value_at $clock $time] [value_at $ready $time]}]
}

proc ready_rows {edges stop} {
    global edge vdd
    set rows [list [list 0.0 0.0]]
    set level 0.0
    foreach start $edges {
        set next [expr {$vdd - $level}]
        lappend rows [list $start $level] [list [expr {$start + $edge}] $next]
        set level $next
    }
    lappend rows [list $stop $level]
    return $rows
}

set settled_stop 2.2e-6
set settled_clock [clock_rows $first [concat [lrepeat 10 [list 110e-9 0.5 $vdd 0.0]] [even 11 100e-9 0.4]] \
    $settled_stop]
set ready_column [header_text {time v(clk_out) v(bias_ready)}]
set settled [joined_rows $settled_clock [ready_rows {120e-9 220e-9 440e-9} $settled_stop]]
write_case settled.txt $ready_column[rows_text $settled]

# BIAS_READY never rises, is high from the start, or falls again at the end
write_case ready_never.txt $ready_column[rows_text [joined_rows $settled_clock [ready_rows {} $settled_stop]]]
set rows [lmap row $settled {lset row 2 $vdd}]
write_case ready_always.txt $ready_column[rows_text $rows]
write_case ready_falls.txt $ready_column[rows_text [joined_rows $settled_clock \
    [ready_rows {120e-9 220e-9 440e-9 2.0e-6} $settled_stop]]]

# A garbled BIAS_READY value, and a file cut in the middle of a row
set rows $settled
set index [expr {[llength $rows] / 2}]
set garbled [string map {e+00 e+0O e-01 e-0l} [rows_text [list [lindex $rows $index]]]]
write_case ready_garbled.txt $ready_column[rows_text [lrange $rows 0 [expr {$index - 1}]]]$garbled[rows_text \
    [lrange $rows [expr {$index + 1}] end]]
set text [rows_text [lrange $rows 0 $index]]
write_case settled_truncated.txt $ready_column[string range $text 0 end-20]

# The same clock cut at 1.8 us: six periods in the window
set rows [lmap row $settled {expr {[lindex $row 0] <= 1.8e-6 ? $row : [continue]}}]
write_case settled_short.txt $ready_column[rows_text $rows]

# Run logs. The lines are ngspice-45's own wording.
set log {
Note: No compatibility mode selected!


Circuit: * osc at tt

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk_out                                      0

No. of Data Rows : 40211
Note: Simulation executed from .control section
}
write_case run.log [string trimleft $log]

set fallback "Note: Transient op started\nNote: Transient op finished successfully\n"
write_case transient_op/run.log $fallback[string trimleft $log]
write_case transient_op/clk.txt $ready_column[rows_text $settled]

set aborted "doAnalyses: TRAN:  Timestep too small; time = 1.24912e-06, timestep = 1.25e-22: trouble with node \"vdd\"\n"
write_case aborted/run.log [string trimleft $log]$aborted
write_case aborted/clk.txt $ready_column[rows_text $settled]
