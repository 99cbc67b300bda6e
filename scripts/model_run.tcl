# The oscillator model in Icarus on one parameter file, and what it prints

namespace eval model_run {
    variable sources {model/osc_parameters.sv model/wake_osc_model.sv model/model_bench.sv}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc model_run::check_number {value what} {
    variable number
    if {![regexp $number $value]} {
        error "model: $what '$value' is not a number"
    }
}

# Compile and run the model bench; returns a dict with table (code to
# {freq duty}), pick {code freq}, sweep (temperature to {freq deviation}),
# deviation, and population {samples mean sigma_over_mean duty_low duty_high}
# when samples were asked for
proc model_run::run {root folder parameters trim_temp {samples 0} {seed 1}} {
    variable sources

    set binary [file join $folder model_bench.vvp]
    set log [file join $folder model_bench.log]
    set command [list iverilog -g2012 -s model_bench -o $binary \
        "-Pmodel_bench.PATH=\"[file normalize $parameters]\"" \
        -Pmodel_bench.TRIM_TEMP_C=$trim_temp -Pmodel_bench.SAMPLES=$samples -Pmodel_bench.SEED=$seed]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} text]} {
        error "model: vvp failed: $text"
    }
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    return [parse $text $samples]
}

proc model_run::parse {text samples} {
    set result [dict create table {} sweep {}]
    set done 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "#*" [lindex $words 0]]} {
            continue
        }
        switch -- [lindex $words 0] {
            table {
                lassign $words - code freq duty
                check_number $freq "frequency at code $code"
                dict set result table $code [list $freq $duty]
            }
            pick {
                lassign $words - code freq
                check_number $freq "frequency at the picked code"
                dict set result pick [list $code $freq]
            }
            temperature {
                lassign $words - temp freq deviation
                check_number $freq "frequency at $temp C"
                dict set result sweep $temp [list $freq $deviation]
            }
            temperature_deviation {
                check_number [lindex $words 1] "temperature deviation"
                dict set result deviation [lindex $words 1]
            }
            population {
                foreach value [lrange $words 1 end] {
                    check_number $value "population figure"
                }
                dict set result population [lrange $words 1 end]
            }
            done {
                set done 1
            }
            default {
                error "model: unexpected line '$line'"
            }
        }
    }
    if {!$done} {
        error "model: the run did not finish"
    }
    if {[dict size [dict get $result table]] != 32} {
        error "model: [dict size [dict get $result table]] codes in the trim table, not 32"
    }
    foreach key {pick deviation} {
        if {![dict exists $result $key]} {
            error "model: no $key line"
        }
    }
    if {$samples > 0 && ![dict exists $result population]} {
        error "model: no population line"
    }
    return $result
}

# Step from the picked code to its neighbour across the target, or to its
# only neighbour at either end, in percent of the picked frequency
proc model_run::step_pct {table code target} {
    set freq [lindex [dict get $table $code] 0]
    set neighbour [expr {$freq < $target ? $code + 1 : $code - 1}]
    if {$neighbour < 0 || $neighbour > 31} {
        set neighbour [expr {2 * $code - $neighbour}]
    }
    set other [lindex [dict get $table $neighbour] 0]
    return [expr {100.0 * abs($other - $freq) / $freq}]
}
