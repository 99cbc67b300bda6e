# Model bench at one corner: trim at 27 C, then -40 to 105 C, and a mismatch population

set here [file dirname [file normalize [info script]]]
source [file join $here model_blocks.tcl]
source [file join $here model_run.tcl]
unset here

namespace eval model_bench {
    variable temperatures {-40 27 105}
    variable trim_temp 27

    # Seeded block runs behind the sigmas, at the typical corner only, and
    # the population that the model draws from them
    variable mismatch_samples 30
    variable population 2000
    variable population_seed 1
}

proc model_bench::main {} {
    variable temperatures
    variable trim_temp
    variable mismatch_samples
    variable population
    variable population_seed

    set root [pwd]
    set folder [file normalize [model_blocks::environment SIGNOFF_DIR]]

    set sigmas {}
    if {[model_blocks::environment SIGNOFF_PROCESS] eq "tt"} {
        set sigmas [model_blocks::mismatch $root $folder [model_blocks::environment SIGNOFF_TEMP] $mismatch_samples]
    }
    set parameters [file join $folder model.par]
    set terms [model_blocks::parameters $root $folder $parameters $temperatures $sigmas]
    set samples [expr {[dict size $sigmas] > 0 ? $population : 0}]
    set model [model_run::run $root $folder $parameters $trim_temp $samples $population_seed]

    # Trimmed code across temperature
    lassign [dict get $model pick] code freq
    set lines [list "temp_c,freq_mhz,code"]
    dict for {temp_c values} [dict get $model sweep] {
        lappend lines "$temp_c,[lindex $values 0],$code"
    }
    model_blocks::write_text [file join $folder temperature.csv] "[join $lines \n]\n"
    puts [format "temperature_deviation_pct = %.4f" [dict get $model deviation]]
    puts "trim_code = $code"
    puts [format "trim_freq_mhz = %.5f" $freq]

    # Fitted terms at the trim temperature
    dict with terms $trim_temp {
        puts [format "v_start_mv = %.4f" [expr {1e3 * $v_start}]]
        puts [format "vos_ota_mv = %.4f" [expr {1e3 * $vos_ota}]]
        puts [format "a_loop_vv = %.1f" $a_loop]
        puts [format "m1 = %.5f" $m1]
        puts [format "m2 = %.5f" $m2]
        puts [format "r16_kohm = %.4f" [expr {1e-3 * $r16}]]
    }
    foreach ramp {1 2} {
        foreach fit_code $model_blocks::fit_codes {
            puts [format "c_eff${ramp}_code${fit_code}_pf = %.5f" \
                [expr {1e12 * [dict get $terms $trim_temp c_eff${ramp}_code$fit_code]}]]
            puts [format "t_d${ramp}_code${fit_code}_ns = %.4f" \
                [expr {1e9 * [dict get $terms $trim_temp t_d${ramp}_code$fit_code]}]]
        }
    }

    # Mismatch population at code 16
    if {$samples > 0} {
        lassign [dict get $model population] count mean sigma_over_mean duty_low duty_high
        puts [format "population_samples = %d" $count]
        puts [format "population_mean_mhz = %.5f" $mean]
        puts [format "spread_3sigma_pct = %.4f" [expr {300.0 * $sigma_over_mean}]]
        puts [format "population_duty_low_pct = %.3f" $duty_low]
        puts [format "population_duty_high_pct = %.3f" $duty_high]
        puts [format "sigma_vos_mv = %.4f" [expr {1e3 * [dict get $sigmas sigma_vos]}]]
        puts [format "sigma_vos_ota_mv = %.4f" [expr {1e3 * [dict get $sigmas sigma_vos_ota]}]]
        puts [format "sigma_m_pct = %.4f" [expr {100.0 * [dict get $sigmas sigma_m]}]]
        puts [format "sigma_c_pct = %.4f" [expr {100.0 * [dict get $sigmas sigma_c]}]]
        puts [format "sigma_r_pct = %.4f" [expr {100.0 * [dict get $sigmas sigma_r]}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
