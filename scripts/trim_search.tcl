# Trim code nearest 10 MHz on the whole macro, at one corner

source [file join [file dirname [file normalize [info script]]] clock_measure.tcl]

namespace eval trim_search {
    variable target_mhz 10.0
    variable last_code 31
    variable nominal_code 16

    # Stimulus and window rule, the same as the osc bench
    variable stimulus [dict create \
        release 100e-9 \
        edge 200e-12 \
        step 0.2e-9 \
        ceiling 4e-6 \
        settle 0.6e-6 \
        periods 8]

    # Each code adds R_u, 1.45 % of R16, to the ramp time, so the period
    # changes by this share of the code-16 period times the ramp's share of
    # that period. It serves the first guess only.
    variable unit_share 0.0145

    # The comparator delays grow with R as well, so the period moves faster
    # than the ramp share alone gives: by 0 % at tt, 2 % at ss_cold and 8 %
    # at ff_hot in this search's own runs. The first guess takes 8 %, which
    # puts the second code next to the pick at all three corners for any
    # value from 2 to 15 %.
    variable delay_factor 1.08

    # A target just beyond the two adjacent codes run is taken as nearest
    # to the outer one when it lies within this share of their step.
    variable beyond_share 0.4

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

# Whole-macro deck at one code, on the fixture of the osc bench, with its
# stops at BIAS_READY, at the window and about ten periods on
proc trim_search::deck {includes code data} {
    variable stimulus
    dict with stimulus {}
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown corner"}]

    return [string map [list \
        @corner@ $corner @code@ $code @includes@ $includes @data@ $data \
        @release@ $release @released@ [expr {$release + $edge}] \
        @step@ $step @ceiling@ $ceiling @settle@ $settle @last_ready@ [expr {$ceiling - 0.1e-6}]] {* wake_osc trim search, code @code@, @corner@
.param code=@code@

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

* PD high through the operating point, then released
vpd pd_n 0 pwl(0 0 @release@ 0 @released@ {vdd})

@includes@

.csparam vdd_level={vdd}
.csparam vref_level={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(bias_ready) v(xdut.ramp1)
let half = vdd_level / 2
stop when v(bias_ready) > $&half
tran @step@ @ceiling@ 0 @step@
let t_ready = time[length(time) - 1]
if t_ready < @last_ready@
  let t_window = t_ready + @settle@
  delete all
  stop when time > $&t_window
  resume

  let t_estimate = t_window - 0.4u
  let two_periods = 250n
  meas tran two_periods trig v(clk_out) val=$&half td=$&t_estimate rise=1 targ v(clk_out) val=$&half td=$&t_estimate rise=3
  let t_end = t_window + 5.25 * two_periods
  delete all
  stop when time > $&t_end
  resume

  * Ramp time from 0 V to VREF, from its slope between 10 and 90 %. The
  * window can open in the middle of a ramp, so the 90 % crossing is taken
  * after the 10 % one.
  let ramp_low = vref_level * 0.1
  let ramp_high = vref_level * 0.9
  meas tran t_low when v(xdut.ramp1)=$&ramp_low rise=1 td=$&t_window
  meas tran t_high when v(xdut.ramp1)=$&ramp_high rise=1 td=$&t_low
  let ramp_ns = (t_high - t_low) / 0.8 * 1e9
  echo ramp_ns = $&ramp_ns
end
wrdata @data@ v(clk_out) v(bias_ready)
.endc

.end
}]
}

# Run one code in SIGNOFF_DIR and return its frequency in MHz and the
# ramp's share of the period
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

    set result [clock_measure::measure_settled [file join $folder $data] v(clk_out) v(bias_ready) \
        $vdd [dict get $stimulus settle] [dict get $stimulus periods]]
    set frequency [dict get $result freq_mhz]
    if {![regexp -line {^ramp_ns = (\S+)$} $text -> ramp_ns] || ![string is double -strict $ramp_ns]} {
        error "no ramp time in $log at code $code"
    }
    set share [expr {2e-9 * $ramp_ns * $frequency * 1e6}]
    puts stderr [format "trim: code %d gives %.4f MHz over %d periods, ramp share %.3f" \
        $code $frequency [dict get $result periods] $share]
    return [list $frequency $share]
}

# Code nearest the target in at most three runs. Frequency must rise with
# code. The measure command is called with a code and returns MHz, and may
# add the ramp's share of the period (1 when it does not).
#
# The nominal code runs first. Its period and ramp share give the first
# guess and the second code, and the line through the two periods (a period
# is close to linear in code) gives the third, the neighbour of the second
# towards the target. The pick then comes from the runs alone (see decide).
proc trim_search::search {measure target last {nominal 16}} {
    variable unit_share
    variable delay_factor

    set known [dict create]
    lassign [{*}$measure $nominal] first share
    if {$share eq ""} {
        set share 1.0
    }
    if {![string is double -strict $share] || $share <= 0.5 || $share > 1.05} {
        error "ramp share '$share' of the period at code $nominal is not between 0.5 and 1.05"
    }
    dict set known $nominal $first

    # First guess
    set guess [expr {$nominal - ($first / $target - 1.0) / ($unit_share * $share * $delay_factor)}]
    set second [clamp [expr {round($guess)}] $last]
    if {$second == $nominal} {
        set second [expr {$first < $target ? $nominal + 1 : $nominal - 1}]
        set second [clamp $second $last]
    }
    dict set known $second [lindex [{*}$measure $second] 0]
    check_rising $known
    set result [decide $known $target $last]
    if {[dict size $result] > 0} {
        return $result
    }

    # Second guess, on the line through both periods
    set period_first [expr {1.0 / $first}]
    set period_second [expr {1.0 / [dict get $known $second]}]
    set slope [expr {($period_second - $period_first) / ($second - $nominal)}]
    set estimate [expr {$nominal + (1.0 / $target - $period_first) / $slope}]
    set third [expr {$estimate > $second ? $second + 1 : $second - 1}]
    if {$third < 0 || $third > $last || [dict exists $known $third]} {
        set third [expr {2 * $second - $third}]
    }
    dict set known $third [lindex [{*}$measure $third] 0]
    check_rising $known
    set result [decide $known $target $last]
    if {[dict size $result] > 0} {
        return $result
    }

    set codes [lsort -integer [dict keys $known]]
    set runs [join [lmap code $codes {format "code %d: %.4f MHz" $code [dict get $known $code]}] ", "]
    error [format "%.4g MHz lies outside the codes run (%s), and no two adjacent codes show the nearest" \
        $target $runs]
}

proc trim_search::clamp {code last} {
    return [expr {max(0, min($last, $code))}]
}

proc trim_search::check_rising {known} {
    set codes [lsort -integer [dict keys $known]]
    foreach lower [lrange $codes 0 end-1] upper [lrange $codes 1 end] {
        if {[dict get $known $upper] <= [dict get $known $lower]} {
            error [format "frequency does not rise with code (code %d: %.4f MHz, code %d: %.4f MHz)" \
                $lower [dict get $known $lower] $upper [dict get $known $upper]]
        }
    }
}

# The pick from two adjacent codes that were run, or an empty dict. Because
# frequency rises with code, the nearer of two codes on either side of the
# target is the nearest of all. Beyond code 0 or the last code, the end code
# is nearest. Just beyond a pair, within beyond_share of its step, the outer
# code is nearest, since neighbouring steps differ by a few percent.
proc trim_search::decide {known target last} {
    variable beyond_share

    set pairs {}
    foreach lower [lsort -integer [dict keys $known]] {
        set upper [expr {$lower + 1}]
        if {[dict exists $known $upper]} {
            lappend pairs [list $lower $upper [dict get $known $lower] [dict get $known $upper]]
        }
    }

    foreach pair $pairs {
        lassign $pair lower upper low high
        if {$low <= $target && $target <= $high} {
            if {$high - $target <= $target - $low} {
                return [pick $known $upper $lower ""]
            }
            return [pick $known $lower $upper ""]
        }
    }

    foreach pair $pairs {
        lassign $pair lower upper low high
        set step [expr {$high - $low}]
        if {$target > $high && $upper == $last} {
            return [pick $known $upper $lower "the target lies above the last code"]
        }
        if {$target < $low && $lower == 0} {
            return [pick $known $lower $upper "the target lies below code 0"]
        }
        if {$target > $high && $target - $high < $beyond_share * $step} {
            return [pick $known $upper $lower "the target lies just above code $upper"]
        }
        if {$target < $low && $low - $target < $beyond_share * $step} {
            return [pick $known $lower $upper "the target lies just below code $lower"]
        }
    }
    return {}
}

proc trim_search::pick {known code neighbour note} {
    set picked [dict get $known $code]
    set other [dict get $known $neighbour]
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
    set result [search $measure $target_mhz $last_code $nominal_code]

    if {[dict get $result note] ne ""} {
        puts stderr "trim: [dict get $result note]"
    }
    set frequencies [dict get $result frequencies]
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
