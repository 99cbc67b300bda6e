# Block runs behind the oscillator model, and the parameter file they give

namespace eval model_blocks {
    # Codes whose leg currents the core runs at, for the fit of C and delay
    variable fit_codes {0 16 31}

    # Estimates that size the core runs only: effective capacitance and
    # delay of one half period
    variable c_estimate 1.75e-12
    variable delay_estimate 5e-9

    # The core runs release the latch at 100 ns and measure periods 3 to 5
    variable release 100e-9
    variable periods_run 6.5

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc model_blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model_blocks::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc model_blocks::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The corner's header at another temperature, and with the kit's mismatch
# sections and a seed when one is given
proc model_blocks::header {folder temp_c {seed ""}} {
    set lines {}
    set temperatures 0
    foreach line [split [read_text [environment SIGNOFF_HEADER]] "\n"] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp_c"
            incr temperatures
        }
        if {$seed ne ""} {
            if {[regexp -nocase {^(\s*\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $line -> head kind section]
                    && ![string match *_mismatch $section]} {
                set line "$head${section}_mismatch"
            }
            if {[regexp -nocase {^\s*\.option\s} $line]} {
                if {![regsub -nocase {\mseed=\S+} $line "seed=$seed" line]} {
                    append line " seed=$seed"
                }
            }
        }
        lappend lines $line
    }
    if {$temperatures != 1} {
        error "the corner's header has $temperatures .temp lines, not one"
    }
    set name [expr {$seed eq "" ? "header_$temp_c.spice" : "header_${temp_c}_seed$seed.spice"}]
    set path [file join $folder $name]
    write_text $path [join $lines "\n"]
    return $path
}

# Include lines of a block run: the header, the cells, and the kit's
# inverter where the cells lack it
proc model_blocks::includes {header} {
    set netlist [environment SIGNOFF_NETLIST]
    set lines [list ".include \"$header\"" ".include \"$netlist\""]
    if {![regexp -nocase -line {^\s*\.subckt\s+sg13g2_inv_1\s} [read_text $netlist]]} {
        set library [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        if {![file isfile $library]} {
            error "$library: no such file (the kit's sg13g2_inv_1)"
        }
        lappend lines ".include \"$library\""
    }
    return [join $lines "\n"]
}

# A deck from a template of benches/model, with @name@ fields filled
proc model_blocks::deck {root template fields} {
    set text [read_text [file join $root benches model $template.sp]]
    set text [string map [concat [list @root@ $root] $fields] $text]
    if {[regexp {@[a-z_]+@} $text field]} {
        error "$template.sp: field $field is not filled"
    }
    return $text
}

# Run a deck in the folder and return its output. Messages go to a file of
# their own, because ngspice's notes on stderr can split an output line.
# ngspice often exits 0 after an error, so both files are read.
proc model_blocks::simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    write_text $deck $text

    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck > $log 2> $messages
    } trap CHILDSTATUS {- options} {
        error "ngspice exited with [lindex [dict get $options -errorcode] 2] on $name, see $log"
    } finally {
        cd $here
    }

    set text [read_text $log]
    foreach line [split "$text\n[read_text $messages]" "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice failed on $name: [string trim $line] (see $log and $messages)"
        }
    }
    return $text
}

# A figure echoed as "name = number"
proc model_blocks::figure {text name log} {
    variable number
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![regexp $number $value]} {
        error "no figure $name in $log"
    }
    return $value
}

# Trim table: R of every code at VREF
proc model_blocks::trim_table {root folder includes tag} {
    set text [simulate $folder trim_table_$tag [deck $root trim_table [list @includes@ $includes]]]
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        set r [figure $text r_trim_$code trim_table_$tag.log]
        if {$r <= 0} {
            error "trim table at $tag: R of code $code is $r ohm"
        }
        lappend table $r
    }
    return $table
}

# V-to-I converter at code 16: leg ratios, resistor top and loop gain
proc model_blocks::vi_point {root folder includes tag} {
    set vref [environment SIGNOFF_VREF]
    set text [simulate $folder vi_point_$tag [deck $root vi_point [list @includes@ $includes]]]
    set result [dict create]
    foreach name {v_src i_res m1 m2 a_loop v_vp v_vbp} {
        dict set result $name [figure $text $name vi_point_$tag.log]
    }

    # The loop has a zero-current state too
    if {abs([dict get $result v_src] / $vref - 1.0) > 0.05} {
        error "V-to-I converter at $tag: resistor top at [dict get $result v_src] V, not at VREF"
    }
    return $result
}

# Core at the leg current of one code, from the converter's operating point:
# ramp times, delays and the ramp's start voltage
proc model_blocks::core_fit {root folder includes tag i_source start} {
    variable c_estimate
    variable delay_estimate
    variable release
    variable periods_run

    set vref [environment SIGNOFF_VREF]
    set period [expr {2.0 * ($c_estimate * $vref / $i_source + $delay_estimate)}]
    set stop [expr {$release + $periods_run * $period}]
    set fields [list @includes@ $includes @i_source@ $i_source @t_stop@ $stop \
        @v_vp@ [dict get $start v_vp] @v_vbp@ [dict get $start v_vbp]]
    set name core_fit_$tag
    set text [simulate $folder $name [deck $root core_fit $fields]]
    set result [dict create]
    foreach figure {t_ramp1 t_ramp2 t_delay1 t_delay2 v_start} {
        dict set result $figure [figure $text $figure $name.log]
    }
    return $result
}

# Leg ratios of the mirror with its source device as a diode on the bench
# current, the way the core runs drive it
proc model_blocks::mirror_diode {root folder includes tag i_source start} {
    set fields [list @includes@ $includes @i_source@ $i_source \
        @v_vp@ [dict get $start v_vp] @v_vbp@ [dict get $start v_vbp]]
    set name mirror_diode_$tag
    set text [simulate $folder $name [deck $root mirror_diode $fields]]
    return [dict create m1 [figure $text m1 $name.log] m2 [figure $text m2 $name.log]]
}

# Quadratic through three points, as {a0 a1 a2} of a0 + a1 x + a2 x^2
proc model_blocks::quadratic {xs ys} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "quadratic fit on repeated points ($xs)"
    }
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a2 [expr {($d12 - $d01) / ($x2 - $x0)}]
    set a1 [expr {$d01 - $a2 * ($x0 + $x1)}]
    set a0 [expr {$y0 - $a1 * $x0 - $a2 * $x0 * $x0}]
    return [list $a0 $a1 $a2]
}

# All block runs at one temperature, as the lines of one group of the
# parameter file, and the fitted terms for the bench to print
proc model_blocks::temperature_point {root folder temp_c} {
    variable fit_codes

    set vref [environment SIGNOFF_VREF]
    set tag [string map {- m . p} $temp_c]
    set includes [includes [header $folder $temp_c]]
    set table [trim_table $root $folder $includes $tag]
    set vi [vi_point $root $folder $includes $tag]
    dict with vi {}
    set vos_ota [expr {$v_src / (1.0 - 1.0 / $a_loop) - $vref}]

    # C and delay of each ramp against its leg current and slope. The core
    # runs drive the mirror as a diode, so their leg current is the diode's
    # ratio times the source current, and C takes in whatever else on the
    # ramp draws from it.
    set diode [mirror_diode $root $folder $includes $tag [expr {$v_src / [lindex $table 16]}] $vi]
    set fits [dict create]
    foreach code $fit_codes {
        set i_source [expr {$v_src / [lindex $table $code]}]
        dict set fits $code [core_fit $root $folder $includes ${tag}_code$code $i_source $vi]
    }
    set v_start [dict get $fits 16 v_start]
    set lines [list "temperature $temp_c" "vos_ota $vos_ota" "a_loop $a_loop" "m1 $m1" "m2 $m2" "v_start $v_start"]
    for {set code 0} {$code < 32} {incr code} {
        lappend lines "r_trim $code [lindex $table $code]"
    }
    set terms [dict create vos_ota $vos_ota a_loop $a_loop m1 $m1 m2 $m2 v_start $v_start r16 [lindex $table 16]]
    foreach ramp {1 2} {
        set xs {}
        set cs {}
        set ys {}
        set delays {}
        foreach code $fit_codes {
            set fit [dict get $fits $code]
            set current [expr {[dict get $diode m$ramp] * $v_src / [lindex $table $code]}]
            set c_eff [expr {$current * [dict get $fit t_ramp$ramp] / ($vref - $v_start)}]
            lappend xs [expr {log($current / 1e-6)}]
            lappend cs $c_eff
            lappend ys [expr {log($current / $c_eff / 1e6)}]
            lappend delays [dict get $fit t_delay$ramp]
            dict set terms c_eff${ramp}_code$code $c_eff
            dict set terms t_d${ramp}_code$code [dict get $fit t_delay$ramp]
        }
        foreach coefficient [quadratic $xs $cs] index {0 1 2} {
            lappend lines "c_eff$ramp $index $coefficient"
        }
        foreach coefficient [quadratic $ys $delays] index {0 1 2} {
            lappend lines "t_d$ramp $index $coefficient"
        }
    }
    return [list $lines $terms]
}

# Mismatch sigmas from seeded block runs at one temperature
proc model_blocks::mismatch {root folder temp_c samples} {
    set vref [environment SIGNOFF_VREF]
    set names {offset_a offset_b m1 m2 v_src i_res c1 c2}
    set values [dict create]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set includes [includes [header $folder $temp_c $seed]]
        set name mismatch_seed$seed
        set text [simulate $folder $name [deck $root mismatch [list @includes@ $includes]]]
        foreach figure $names {
            dict lappend values $figure [figure $text $figure $name.log]
        }
    }

    set offsets [concat [dict get $values offset_a] [dict get $values offset_b]]
    set ratios [concat [dict get $values m1] [dict get $values m2]]
    set capacitances [concat [dict get $values c1] [dict get $values c2]]
    set resistances [lmap v [dict get $values v_src] i [dict get $values i_res] {expr {$v / $i}}]
    set ota_offsets [lmap v [dict get $values v_src] {expr {$v - $vref}}]
    return [dict create \
        sigma_vos [sigma $offsets] \
        sigma_vos_ota [sigma $ota_offsets] \
        sigma_m [expr {[sigma $ratios] / [mean $ratios]}] \
        sigma_c [expr {[sigma $capacitances] / [mean $capacitances]}] \
        sigma_r [expr {[sigma $resistances] / [mean $resistances]}]]
}

proc model_blocks::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc model_blocks::sigma {values} {
    if {[llength $values] < 2} {
        error "sigma of fewer than two values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Parameter file from the block runs at each temperature, with the mismatch
# sigmas when there are any. Returns the fitted terms by temperature.
proc model_blocks::parameters {root folder path temperatures {sigmas {}}} {
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown corner"}]
    set lines [list "# wake_osc model parameters, generated by scripts/model_blocks.tcl from block runs at $corner" \
        "vref [environment SIGNOFF_VREF]"]
    set terms [dict create]
    foreach temp_c $temperatures {
        lassign [temperature_point $root $folder $temp_c] group fitted
        lappend lines {*}$group
        dict set terms $temp_c $fitted
    }
    dict for {name value} $sigmas {
        lappend lines "$name $value"
    }
    write_text $path "[join $lines \n]\n"
    return $terms
}
