# CLK_OUT figures of a whole-macro run, read from its wrdata file

source [file join [file dirname [file normalize [info script]]] clock_measure.tcl]

proc fail {message} {
    puts stderr "osc_post: $message"
    exit 1
}

proc main {arguments} {
    set required {-file -signal -ready -settle -periods}
    set optional {-from -to}
    set options [dict create -from "" -to ""]
    if {[llength $arguments] % 2} {
        fail "arguments come in pairs: -file F -signal S -ready S -settle T -periods N \[-from T\] \[-to T\]"
    }
    foreach {key value} $arguments {
        if {$key ni [concat $required $optional]} {
            fail "unknown argument $key"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            fail "missing $key"
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    clock_measure::check_operating_point [file join $folder run.log]
    dict with options {
        set result [clock_measure::measure_settled [file join $folder ${-file}] ${-signal} ${-ready} \
            $::env(SIGNOFF_VDD) ${-settle} ${-periods} ${-from} ${-to}]
    }

    puts "periods = [dict get $result periods]"
    foreach name {freq_mhz duty_pct period_min_ns period_max_ns} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
    puts [format "window_from_us = %.6g" [expr {1e6 * [dict get $result from]}]]
    puts [format "window_to_us = %.6g" [expr {1e6 * [dict get $result to]}]]
}

if {[catch {main $argv} message]} {
    fail $message
}
