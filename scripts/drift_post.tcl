# Frequency drift over the supply and temperature box, against the first run

source [file join [file dirname [file normalize [info script]]] clock_measure.tcl]

namespace eval drift_post {}

proc drift_post::fail {message} {
    puts stderr "drift_post: $message"
    exit 1
}

# Largest deviation from the reference, in %, keeping its sign
proc drift_post::worst_deviation {reference frequencies} {
    if {[llength $frequencies] == 0} {
        error "no frequency to compare with the reference"
    }
    set worst 0.0
    foreach frequency $frequencies {
        set deviation [expr {($frequency / $reference - 1.0) * 100.0}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

proc drift_post::main {arguments} {
    set points {}
    set window {}
    foreach {key value} $arguments {
        switch -- $key {
            -signal - -ready - -settle - -periods {dict set window $key $value}
            -point {lappend points $value}
            default {fail "unknown argument $key"}
        }
    }
    foreach key {-signal -ready -settle -periods} {
        if {![dict exists $window $key]} {
            fail "missing $key"
        }
    }
    if {[llength $points] < 2} {
        fail "needs a reference point and at least one more (-point NAME:FILE:VDD)"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    clock_measure::check_operating_point [file join $folder run.log]

    set frequencies {}
    foreach point $points {
        if {[llength [split $point :]] != 3} {
            fail "point '$point' is not NAME:FILE:VDD"
        }
        lassign [split $point :] name path vdd
        if {[catch {
            dict with window {
                clock_measure::measure_settled [file join $folder $path] ${-signal} ${-ready} \
                    $vdd ${-settle} ${-periods}
            }
        } result]} {
            error "point $name: $result"
        }
        set frequency [dict get $result freq_mhz]
        puts [format "freq_%s_mhz = %.6g" $name $frequency]
        lappend frequencies $frequency
    }
    set reference [lindex $frequencies 0]
    set worst [worst_deviation $reference [lrange $frequencies 1 end]]
    puts [format "deviation_pct = %.6g" [expr {abs($worst)}]]
    puts [format "deviation_signed_pct = %.6g" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift_post::main $argv} message]} {
        drift_post::fail $message
    }
}
