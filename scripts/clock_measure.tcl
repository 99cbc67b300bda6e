# Clock measurements on ngspice wrdata output (wr_singlescale, wr_vecnames)

namespace eval clock_measure {
    namespace export load load_columns measure measure_file ready_time measure_settled \
        check_operating_point

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # The V-to-I loop settles with a time constant of about 110 ns, and at
    # ss, 1.08 V, 105 C the resistor top is still 4.8 % low 235 ns after
    # BIAS_READY. No window may open sooner than this after BIAS_READY.
    variable settle_floor 0.6e-6
}

proc clock_measure::read_file {path kind} {
    if {![file isfile $path]} {
        error "$path: no such $kind"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Read one column of a wrdata file as {times values}
proc clock_measure::load {path column} {
    lassign [load_columns $path [list $column]] times columns
    return [list $times [lindex $columns 0]]
}

# Read columns of a wrdata file as {times {values ...}}, one value list for
# each column asked for. Leading lines that start with # are skipped, so a
# test case can say where it came from.
proc clock_measure::load_columns {path wanted} {
    variable number

    set text [read_file $path file]
    if {[string trim $text] eq ""} {
        error "$path: the file is empty"
    }

    # A run cut short leaves its last row without a newline
    if {[string index $text end] ne "\n"} {
        error "$path: the last row has no line end, so the file is truncated"
    }

    set lines [split [string range $text 0 end-1] "\n"]
    set index 0
    while {$index < [llength $lines] && [string match "#*" [string trimleft [lindex $lines $index]]]} {
        incr index
    }
    if {$index == [llength $lines]} {
        error "$path: no header line"
    }

    # Header and column
    set names [regexp -all -inline {\S+} [lindex $lines $index]]
    set width [llength $names]
    if {[lindex $names 0] ne "time"} {
        error "$path: the first column is '[lindex $names 0]', not time (wr_singlescale and wr_vecnames must be set)"
    }
    set found {}
    foreach column $wanted {
        set position [lsearch -exact -nocase $names $column]
        if {$position < 0} {
            error "$path: no column '$column' in the header ([join $names {, }])"
        }
        lappend found $position
    }

    # Rows
    set times {}
    set columns [lrepeat [llength $found] {}]
    set previous {}
    foreach line [lrange $lines [expr {$index + 1}] end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            error "$path:[expr {$index + 1}]: empty row"
        }
        if {[llength $fields] != $width} {
            error "$path:[expr {$index + 1}]: [llength $fields] fields where the header has $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path:[expr {$index + 1}]: '$field' is not a number"
            }
        }
        set time [expr {double([lindex $fields 0])}]
        if {$previous ne "" && $time <= $previous} {
            error "$path:[expr {$index + 1}]: time $time does not increase (previous $previous)"
        }
        set previous $time
        lappend times $time
        set column 0
        foreach position $found {
            lset columns $column end+1 [expr {double([lindex $fields $position])}]
            incr column
        }
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two rows of data"
    }
    return [list $times $columns]
}

# Crossings at vdd/2, full-swing periods between rising edges, and their
# figures. The result is a dict: periods, freq_mhz, duty_pct,
# period_min_ns, period_max_ns, rising, falling (edge times in s).
proc clock_measure::measure {times values vdd from to} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "vdd '$vdd' is not a positive number"
    }
    if {![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
        error "window \[$from, $to\] is not an interval"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "times and values differ in length or hold fewer than two points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first} {
        error "window starts at $from, before the data ($first)"
    }
    if {$to > $last} {
        error "window ends at $to, after the last time point ($last), so the run is truncated"
    }

    # Edges at mid-supply
    set middle [expr {0.5 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set rising {}
    set falling {}
    set edges {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {($value0 < $middle) != ($value1 < $middle)} {
            set time [expr {$time0 + ($middle - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
            if {$time >= $from && $time <= $to} {
                if {$value1 >= $middle} {
                    lappend rising $time
                    lappend edges [list $time rise]
                } else {
                    lappend falling $time
                    lappend edges [list $time fall]
                }
            }
        }
        set time0 $time1
        set value0 $value1
    }

    # Full-swing periods: rising edge, one falling edge, rising edge, and
    # the signal below 10 % and above 90 % of vdd in between
    set periods {}
    set duties {}
    set sample 0
    set count [llength $times]
    for {set edge 0} {$edge + 2 < [llength $edges]} {incr edge} {
        lassign [lindex $edges $edge] start kind
        if {$kind ne "rise"} {
            continue
        }
        lassign [lindex $edges [expr {$edge + 1}]] fall kind1
        lassign [lindex $edges [expr {$edge + 2}]] stop kind2
        if {$kind1 ne "fall" || $kind2 ne "rise"} {
            continue
        }
        while {$sample < $count && [lindex $times $sample] < $start} {
            incr sample
        }
        set minimum Inf
        set maximum -Inf
        for {set index $sample} {$index < $count && [lindex $times $index] <= $stop} {incr index} {
            set value [lindex $values $index]
            if {$value < $minimum} {set minimum $value}
            if {$value > $maximum} {set maximum $value}
        }
        if {$minimum >= $low || $maximum <= $high} {
            continue
        }
        set period [expr {$stop - $start}]
        lappend periods $period
        lappend duties [expr {($fall - $start) / $period}]
    }
    if {[llength $periods] < 2} {
        error "[llength $periods] full-swing period(s) in \[$from, $to\], at least two needed"
    }

    set total 0.0
    foreach period $periods {
        set total [expr {$total + $period}]
    }
    set duty 0.0
    foreach value $duties {
        set duty [expr {$duty + $value}]
    }
    set sorted [lsort -real $periods]
    return [dict create \
        periods [llength $periods] \
        freq_mhz [expr {1e-6 * [llength $periods] / $total}] \
        duty_pct [expr {100.0 * $duty / [llength $duties]}] \
        period_min_ns [expr {1e9 * [lindex $sorted 0]}] \
        period_max_ns [expr {1e9 * [lindex $sorted end]}] \
        rising $rising \
        falling $falling]
}

proc clock_measure::measure_file {path column vdd from to} {
    lassign [load $path $column] times values
    return [measure $times $values $vdd $from $to]
}

# Time of BIAS_READY's last rise through vdd/2. It must stay high from there
# to the end of the data, so a glitch after the release is not taken for it.
proc clock_measure::ready_time {times values vdd} {
    set middle [expr {0.5 * $vdd}]
    set ready {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$value0 < $middle && $value1 >= $middle} {
            set ready [expr {$time0 + ($middle - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
        } elseif {$value0 >= $middle && $value1 < $middle} {
            set ready {}
        }
        set time0 $time1
        set value0 $value1
    }
    if {$ready eq ""} {
        if {[lindex $values end] >= $middle} {
            error "BIAS_READY is high from the first time point, so it has no rise"
        }
        error "BIAS_READY does not rise through [format %.4g $middle] V and stay high"
    }
    return $ready
}

# Figures of a window that opens settle seconds after BIAS_READY and ends at
# the last time point, or at from and to when given. The result is that of
# measure, with ready and from (s) added.
proc clock_measure::measure_settled {path column ready_column vdd settle minimum_periods {from ""} {to ""}} {
    variable settle_floor

    if {![string is double -strict $settle] || $settle < $settle_floor} {
        error "settling time '$settle' after BIAS_READY is shorter than $settle_floor s"
    }
    if {![string is integer -strict $minimum_periods] || $minimum_periods < 2} {
        error "minimum period count '$minimum_periods' is not an integer of 2 or more"
    }
    lassign [load_columns $path [list $column $ready_column]] times columns
    lassign $columns values readys
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "vdd '$vdd' is not a positive number"
    }
    set ready [ready_time $times $readys $vdd]

    set earliest [expr {$ready + $settle}]
    if {$from eq ""} {
        set from $earliest
    } elseif {![string is double -strict $from] || $from < $earliest} {
        error [format "window would start at %s, before BIAS_READY (%.4g s) + %.4g s" $from $ready $settle]
    }
    if {$to eq ""} {
        set to [lindex $times end]
    }
    set result [measure $times $values $vdd $from $to]
    if {[dict get $result periods] < $minimum_periods} {
        error [format "%d full-swing periods in \[%.4g, %.4g\], at least %d needed" \
            [dict get $result periods] $from $to $minimum_periods]
    }
    dict set result ready $ready
    dict set result from $from
    dict set result to $to
    return $result
}

# ngspice falls back to a transient operating point when the DC one fails,
# and says so as "Transient op started". A whole-macro run that began that
# way may start from a metastable latch, so the log fails it. A run that
# stopped early fails too, because its data ends wherever it stopped.
proc clock_measure::check_operating_point {path} {
    set text [read_file $path log]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp -nocase {\mtransient\s+op(\M|erati(on|ng)\s+point)} $line]} {
            error "$path:$number: the operating point came from ngspice's transient fallback ([string trim $line])"
        }
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
            error "$path:$number: the transient stopped early ([string trim $line])"
        }
    }
}
