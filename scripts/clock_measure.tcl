# Clock measurements on ngspice wrdata output (wr_singlescale, wr_vecnames)

namespace eval clock_measure {
    namespace export load measure measure_file check_operating_point

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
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

# Read one column of a wrdata file as {times values}. Leading lines that
# start with # are skipped, so a test case can say where it came from.
proc clock_measure::load {path column} {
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
    set found [lsearch -exact -nocase $names $column]
    if {$found < 0} {
        error "$path: no column '$column' in the header ([join $names {, }])"
    }

    # Rows
    set times {}
    set values {}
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
        lappend values [expr {double([lindex $fields $found])}]
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two rows of data"
    }
    return [list $times $values]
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

# ngspice falls back to a transient operating point when the DC one fails,
# and says so as "Transient op started". A whole-macro run that began that
# way may start from a metastable latch, so the log fails it.
proc clock_measure::check_operating_point {path} {
    set text [read_file $path log]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp -nocase {\mtransient\s+op(\M|erati(on|ng)\s+point)} $line]} {
            error "$path:$number: the operating point came from ngspice's transient fallback ([string trim $line])"
        }
    }
}
