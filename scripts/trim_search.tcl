# Trim at one corner: block runs, the model's pick, and the whole macro at that code

set here [file dirname [file normalize [info script]]]
source [file join $here clock_measure.tcl]
source [file join $here model_blocks.tcl]
source [file join $here model_run.tcl]
unset here

namespace eval trim_search {
    variable target_mhz 10.0

    # Stimulus and window rule, the same as the osc bench
    variable stimulus [dict create \
        release 100e-9 \
        edge 200e-12 \
        step 0.2e-9 \
        ceiling 4e-6 \
        settle 0.6e-6 \
        periods 8]

    # The whole-macro decks' fixture, relative to the project root
    variable fixture benches/fixture.sp
}

proc trim_search::fail {message} {
    puts stderr "trim_search: $message"
    exit 1
}

# The block runs' includes and the whole-macro fixture of the osc bench
proc trim_search::includes {root} {
    variable fixture

    set path [file join $root $fixture]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set header [model_blocks::environment SIGNOFF_HEADER]
    return "[model_blocks::includes $header]\n.include \"$path\""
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(bias_ready) v(xdut.xvi.src)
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
  meas tran src_mean avg v(xdut.xvi.src) from=$&t_window to=$&t_end
  echo src_mean = $&src_mean
end
wrdata @data@ v(clk_out) v(bias_ready)
.endc

.end
}]
}

# Run one code in SIGNOFF_DIR and return its frequency in MHz and the mean
# resistor top over the window
proc trim_search::simulate {root includes code} {
    variable stimulus

    set folder [file normalize [model_blocks::environment SIGNOFF_DIR]]
    set vdd [model_blocks::environment SIGNOFF_VDD]
    set name [format "trim_code%02d" $code]
    set data $name.txt
    file delete [file join $folder $data]
    model_blocks::simulate $folder $name [deck $includes $code $data]
    foreach output {log err} {
        clock_measure::check_operating_point [file join $folder $name.$output]
    }

    set result [clock_measure::measure_settled [file join $folder $data] v(clk_out) v(bias_ready) \
        $vdd [dict get $stimulus settle] [dict get $stimulus periods]]
    set frequency [dict get $result freq_mhz]
    puts stderr [format "trim: code %d gives %.4f MHz on the transistors over %d periods" \
        $code $frequency [dict get $result periods]]
    set src_mean [model_blocks::figure [model_blocks::read_text [file join $folder $name.log]] src_mean $name.log]
    return [list $frequency $src_mean]
}

proc trim_search::main {} {
    variable target_mhz

    set root [pwd]
    set folder [file normalize [model_blocks::environment SIGNOFF_DIR]]
    set temp_c [model_blocks::environment SIGNOFF_TEMP]

    # Block runs and the model's pick
    set parameters [file join $folder model.par]
    set terms [dict get [model_blocks::parameters $root $folder $parameters [list $temp_c]] $temp_c]
    set model [model_run::run $root $folder $parameters $temp_c]
    lassign [dict get $model pick] code model_mhz
    set table [dict get $model table]
    set lines [list "code,model_mhz"]
    dict for {entry values} $table {
        lappend lines "$entry,[lindex $values 0]"
    }
    model_blocks::write_text [file join $folder trim_table.csv] "[join $lines \n]\n"

    # Transistors at that code
    lassign [simulate $root [includes $root] $code] frequency src_mean
    set error_pct [expr {100.0 * ($model_mhz - $frequency) / $frequency}]

    # The model's resistor top is the converter's DC point at code 16
    set vref [model_blocks::environment SIGNOFF_VREF]
    dict with terms {}
    set src_model [expr {($vref + $vos_ota) * (1.0 - 1.0 / $a_loop)}]

    puts "code = $code"
    puts [format "freq_mhz = %.5f" $frequency]
    puts [format "step_pct = %.4f" [model_run::step_pct $table $code $target_mhz]]
    puts [format "model_mhz = %.5f" $model_mhz]
    puts [format "model_error_pct = %.4f" [expr {abs($error_pct)}]]
    puts [format "model_error_signed_pct = %.4f" $error_pct]
    puts [format "model_code16_mhz = %.5f" [lindex [dict get $table 16] 0]]
    puts [format "src_mean_mv = %.4f" [expr {1e3 * $src_mean}]]
    puts [format "src_model_mv = %.4f" [expr {1e3 * $src_model}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim_search::main} message]} {
        trim_search::fail $message
    }
}
