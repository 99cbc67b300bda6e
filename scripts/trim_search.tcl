# Trim code nearest 10 MHz on the whole macro, at one corner

source [file join [file dirname [file normalize [info script]]] clock_measure.tcl]

namespace eval trim_search {
    variable target_mhz 10.0
    variable last_code 31
    variable nominal_code 16

    # Stimulus and window, the same as the osc bench
    variable stimulus [dict create \
        release 100e-9 \
        edge 200e-12 \
        step 0.2e-9 \
        save_from 1.7e-6 \
        stop 3.0e-6 \
        from 1.8e-6 \
        to 3.0e-6]

    # The whole-macro decks' fixture, relative to the project root
    variable fixture benches/fixture.sp
}

proc trim_search::fail {message} {
    puts stderr "trim_search: $message"
    exit 1
}

proc trim_search::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Include lines shared by every deck. The kit inverters come from
# SIGNOFF_NETLIST when the bench lists them, and from the kit otherwise.
proc trim_search::includes {root} {
    variable fixture

    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
    }
    set lines [list ".include \"$header\"" ".include \"$netlist\""]

    set channel [open $netlist r]
    set cells [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+sg13g2_inv_1\s} $cells]} {
        set library [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        if {![file isfile $library]} {
            error "$library: no such file (the kit's sg13g2_inv_1)"
        }
        lappend lines ".include \"$library\""
    }

    set path [file join $root $fixture]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    lappend lines ".include \"$path\""
    return [join $lines "\n"]
}

# Whole-macro deck at one code, on the fixture of the osc bench
proc trim_search::deck {includes code data} {
    variable stimulus
    dict with stimulus {}
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown corner"}]

    return [string map [list \
        @corner@ $corner @code@ $code @includes@ $includes @data@ $data \
        @release@ $release @released@ [expr {$release + $edge}] \
        @step@ $step @stop@ $stop @save_from@ $save_from] {* wake_osc trim search, code @code@, @corner@
.param code=@code@

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

* PD high through the operating point, then released
vpd pd_n 0 pwl(0 0 @release@ 0 @released@ {vdd})

@includes@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out)
tran @step@ @stop@ @save_from@
wrdata @data@ v(clk_out)
.endc

.end
}]
}

# Run one code in SIGNOFF_DIR and return its frequency in MHz
proc trim_search::simulate {root includes code} {
    variable stimulus

    set folder [file normalize [environment SIGNOFF_DIR]]
    set vdd [environment SIGNOFF_VDD]
    set name [format "trim_code%02d" $code]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set data $name.txt

    set channel [open $deck w]
    puts -nonewline $channel [deck $includes $code $data]
    close $channel
    file delete [file join $folder $data]

    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck >& $log
    } trap CHILDSTATUS {- options} {
        error "ngspice exited with [lindex [dict get $options -errorcode] 2] at code $code, see $log"
    } finally {
        cd $here
    }

    # ngspice often exits 0 after an error, so the log is read too
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice failed at code $code: [string trim $line] (see $log)"
        }
    }
    clock_measure::check_operating_point $log

    set result [clock_measure::measure_file [file join $folder $data] v(clk_out) $vdd \
        [dict get $stimulus from] [dict get $stimulus to]]
    set frequency [dict get $result freq_mhz]
    puts stderr [format "trim: code %d gives %.4f MHz over %d periods" $code $frequency [dict get $result periods]]
    return $frequency
}

# Binary search for the first code at or above the target, then the nearer
# of it and the code below. Frequency must rise with code. The measure
# command is called with a code and returns MHz; each code runs once.
proc trim_search::search {measure target last} {
    set known [dict create]
    set frequency [list apply {{measure known code} {
        upvar 1 $known table
        if {![dict exists $table $code]} {
            dict set table $code [{*}$measure $code]
        }
        return [dict get $table $code]
    }} $measure known]

    set below -1
    set above [expr {$last + 1}]
    while {$above - $below > 1} {
        set code [expr {($below + $above + 1) / 2}]
        if {[{*}$frequency $code] >= $target} {
            set above $code
        } else {
            set below $code
        }
    }

    if {$below < 0} {
        set code $above
    } elseif {$above > $last} {
        set code $below
    } elseif {abs([{*}$frequency $above] - $target) <= abs($target - [{*}$frequency $below])} {
        set code $above
    } else {
        set code $below
    }
    set picked [{*}$frequency $code]

    # Neighbour towards the target, or the inner one at either end
    set neighbour [expr {$picked < $target ? $code + 1 : $code - 1}]
    set note ""
    if {$neighbour < 0 || $neighbour > $last} {
        set neighbour [expr {2 * $code - $neighbour}]
        set note "code $code is at the end of the range, so the step is taken to code $neighbour"
    }
    set other [{*}$frequency $neighbour]
    if {($other - $picked) * ($neighbour - $code) <= 0} {
        error [format "frequency does not rise with code (code %d: %.4f MHz, code %d: %.4f MHz)" \
            $code $picked $neighbour $other]
    }

    return [dict create code $code freq_mhz $picked \
        step_pct [expr {100.0 * abs($other - $picked) / $picked}] \
        neighbour $neighbour frequencies $known note $note]
}

proc trim_search::main {} {
    variable target_mhz
    variable last_code
    variable nominal_code

    set root [pwd]
    set includes [includes $root]
    set measure [list trim_search::simulate $root $includes]
    set result [search $measure $target_mhz $last_code]

    if {[dict get $result note] ne ""} {
        puts stderr "trim: [dict get $result note]"
    }
    set frequencies [dict get $result frequencies]
    if {![dict exists $frequencies $nominal_code]} {
        dict set frequencies $nominal_code [{*}$measure $nominal_code]
    }
    puts "code = [dict get $result code]"
    puts [format "freq_mhz = %.5f" [dict get $result freq_mhz]]
    puts [format "step_pct = %.4f" [dict get $result step_pct]]
    puts [format "freq_code16_mhz = %.5f" [dict get $frequencies $nominal_code]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim_search::main} message]} {
        trim_search::fail $message
    }
}
