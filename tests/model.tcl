# Model scripts and the model itself on parameter files with known answers

set folder [file join $root build tests model]
file delete -force $folder
file mkdir $folder

# Quadratic through three points, in either order
set coefficients [model_blocks::quadratic {0 1 2} {1 6 17}]
report quadratic_known [expr {[near [lindex $coefficients 0] 1 1e-12] && [near [lindex $coefficients 1] 2 1e-12] \
    && [near [lindex $coefficients 2] 3 1e-12]}] "$coefficients"
set coefficients [model_blocks::quadratic {2 0 1} {17 1 6}]
report quadratic_reordered [expr {[near [lindex $coefficients 0] 1 1e-12] && [near [lindex $coefficients 1] 2 1e-12] \
    && [near [lindex $coefficients 2] 3 1e-12]}] "$coefficients"
expect_error quadratic_repeated {repeated} {model_blocks::quadratic {0 1 1} {1 2 3}}

# Mean and sample sigma
report mean_known [near [model_blocks::mean {1 2 3 6}] 3.0 1e-12]
report sigma_known [near [model_blocks::sigma {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7)}] 1e-12]
expect_error sigma_one_value {fewer than two} {model_blocks::sigma {3}}

# Header at another temperature, and with the mismatch sections and a seed
set env(SIGNOFF_HEADER) [file join $root $cases model header.spice]
set text [model_blocks::read_text [model_blocks::header $folder 105 7]]
report header_temperature [expr {[regexp -line {^\.temp 105$} $text] && ![regexp -line {^\.temp 27$} $text]}] $text
report header_mismatch [expr {[regexp -line {cornerMOSlv\.lib mos_tt_mismatch$} $text] \
    && [regexp -line {cornerRES\.lib res_typ_mismatch$} $text] && [regexp -line {cornerDIO\.lib dio_tt$} $text]}] $text
report header_seed [expr {[regexp -line {^\.option seed=7 method=gear} $text] && ![regexp {seed=1\M} $text]}] $text
set text [model_blocks::read_text [model_blocks::header $folder -40]]
report header_nominal [expr {[regexp -line {mos_tt$} $text] && [regexp -line {^\.temp -40$} $text] \
    && [regexp -line {^\.option seed=1 } $text]}] $text
set env(SIGNOFF_HEADER) [file join $root $cases model header_no_temp.spice]
expect_error header_no_temp {0 \.temp lines} {model_blocks::header $folder 27}
unset env(SIGNOFF_HEADER)

# A parameter file whose answer is known. With no offset, a large loop gain,
# equal legs and a start at 0 V, each half period is C R + t_d. C is 1 pF and
# t_d 5 ns, and R falls by 1 kohm a code from 45 kohm at code 16, so code 16
# gives 50 ns halves (10 MHz) and code k gives 50 - (k - 16) ns. At 105 C
# every R is 1 % higher.
proc known_parameters {path {m2 1.0} {drop ""}} {
    set lines {"# known answers" "vref 0.3"}
    foreach {temp_c scale} {27 1.0 105 1.01} {
        lappend lines "temperature $temp_c" "vos_ota 0" "a_loop 1e15" "m1 1.0" "m2 $m2" "v_start 0"
        for {set code 0} {$code < 32} {incr code} {
            lappend lines "r_trim $code [expr {$scale * (45e3 - 1e3 * ($code - 16))}]"
        }
        foreach name {c_eff1 c_eff2} {
            lappend lines "$name 0 1e-12" "$name 1 0" "$name 2 0"
        }
        foreach name {t_d1 t_d2} {
            lappend lines "$name 0 5e-9" "$name 1 0" "$name 2 0"
        }
    }
    lappend lines "sigma_vos 0" "sigma_vos_ota 0" "sigma_m 0" "sigma_c 0" "sigma_r 0"
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -exact $lines $drop]
    }
    model_blocks::write_text $path "[join $lines \n]\n"
    return $path
}

set parameters [known_parameters [file join $folder known.par]]
set model [model_run::run $root $folder $parameters 27 20 1]
set table [dict get $model table]
lassign [dict get $model pick] code freq
report model_code16 [near [lindex [dict get $table 16] 0] 10.0 1e-8] "[dict get $table 16]"
report model_code31 [near [lindex [dict get $table 31] 0] [expr {1e3 / 70.0}] 1e-8] "[dict get $table 31]"
report model_duty [near [lindex [dict get $table 5] 1] 50.0 1e-6] "[dict get $table 5]"
report model_pick [expr {$code == 16 && [near $freq 10.0 1e-8]}] "pick $code at $freq MHz"
report model_step [near [model_run::step_pct $table 16 10.0] [expr {100.0 * (1.0 - 50.0 / 51.0)}] 1e-8]
set hot [expr {1e3 / (2 * (45.0 * 1.01 + 5.0))}]
report model_deviation [near [dict get $model deviation] [expr {100.0 * (10.0 - $hot) / 10.0}] 1e-6] \
    "[dict get $model deviation] %"
set cold [expr {1e3 / (2 * (45.0 * (1.0 + 0.01 * (-40 - 27) / 78.0) + 5.0))}]
report model_sweep_cold [near [lindex [dict get [dict get $model sweep] -40.0] 0] $cold 1e-8] \
    "[dict get [dict get $model sweep] -40.0], expected $cold"
lassign [dict get $model population] samples mean spread
report model_population [expr {$samples == 20 && [near $mean 10.0 1e-8] && $spread == 0}] [dict get $model population]

# Unequal legs: ramp 2 (high phase) charges 25 % faster, 41 of 91 ns at code 16
set model [model_run::run $root $folder [known_parameters [file join $folder legs.par] 1.25] 27]
report model_duty_legs [near [lindex [dict get [dict get $model table] 16] 1] [expr {100.0 * 41 / 91}] 1e-6] \
    [dict get [dict get $model table] 16]

# Steps at either end are taken to the only neighbour
set ends [dict create 0 {8.0 50} 1 {8.2 50} 30 {11.0 50} 31 {11.5 50}]
report step_bottom_end [near [model_run::step_pct $ends 0 10.0] 2.5 1e-8]
report step_top_end [near [model_run::step_pct $ends 31 10.0] [expr {100.0 * 0.5 / 11.5}] 1e-8]

# Broken files and runs must fail
expect_error model_missing_entry {48 of 49 entries} \
    {model_run::run $root $folder [known_parameters [file join $folder short.par] 1.0 "r_trim 16 45000.0"] 27}
set path [file join $folder garbled.par]
model_blocks::write_text $path "vref 0.3\ntemperature 27\nm1 one\n"
expect_error model_garbled {cannot read} {model_run::run $root $folder $path 27}
set path [file join $folder nosigma.par]
known_parameters $path
model_blocks::write_text $path [string map {"sigma_m 0\n" ""} [model_blocks::read_text $path]]
expect_error model_partial_sigmas {4 of the 5} {model_run::run $root $folder $path 27}
expect_error model_no_file {cannot open} {model_run::run $root $folder [file join $folder none.par] 27}

set good [model_blocks::read_text [file join $cases model model_run.log]]
report parse_good [expr {[dict size [dict get [model_run::parse $good 0] table]] == 32}]
expect_error parse_unfinished {did not finish} {model_run::parse [string map {done ""} $good] 0}
expect_error parse_short_table {31 codes} {model_run::parse [regsub -line {^table 7 .*$} $good ""] 0}
expect_error parse_nan {not a number} {model_run::parse [regsub -line {^table 7 \S+} $good "table 7 nan"] 0}
expect_error parse_no_population {no population} {model_run::parse $good 100}
expect_error parse_stray_line {unexpected line} {model_run::parse "$good\nstray 1\n" 0}
