# CLK_OUT figures of a whole-macro run, read from its wrdata file

source [file join [file dirname [file normalize [info script]]] clock_measure.tcl]

proc fail {message} {
    puts stderr "osc_post: $message"
    exit 1
}

proc main {arguments} {
    set options [dict create]
    if {[llength $arguments] % 2} {
        fail "arguments come in pairs: -file F -signal S -from T -to T"
    }
    foreach {key value} $arguments {
        if {$key ni {-file -signal -from -to}} {
            fail "unknown argument $key"
        }
        dict set options $key $value
    }
    foreach key {-file -signal -from -to} {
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
    set result [clock_measure::measure_file [file join $folder [dict get $options -file]] \
        [dict get $options -signal] $::env(SIGNOFF_VDD) [dict get $options -from] [dict get $options -to]]

    puts "periods = [dict get $result periods]"
    foreach name {freq_mhz duty_pct period_min_ns period_max_ns} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[catch {main $argv} message]} {
    fail $message
}
