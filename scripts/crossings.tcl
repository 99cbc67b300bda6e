# Block benches at the process, supply and temperature crossings, run outside CI

set jobs 4
foreach {option value} $argv {
    switch -- $option {
        -jobs { set jobs $value }
        default { puts stderr "crossings: unknown option $option"; exit 2 }
    }
}

set out build/crossings
file mkdir $out

# The resistor and capacitor extremes at typical transistors are corners of
# their own, since --at can't change a model section.
set extra_corners {
[[corner]]
name = "tt_rwcs_cbcs"
process = "tt"
vdd = 1.2
temp = 27
res = "wcs"
cap = "bcs"
hbt = "wcs"
params = {vref = 0.3}

[[corner]]
name = "tt_rbcs_cwcs"
process = "tt"
vdd = 1.2
temp = 27
res = "bcs"
cap = "wcs"
hbt = "bcs"
params = {vref = 0.3}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# PD pulse widths beside wake_pulse's own 120 ns. Each width gets its own
# stimulus build and a copy of the deck, with the stop time stretched by the width.
set pulse_widths {40 70 250 500 1000}
set pulse_benches {}
set pulse_names {}
set pulse_rtl [file join $out rtl]
file mkdir $pulse_rtl
set pulse_deck [slurp benches/wake_pulse.sp]
foreach width $pulse_widths {
    set vvp [file join $pulse_rtl wake_pulse_$width.vvp]
    exec iverilog -g2012 -s wake_pulse_bench -Pwake_pulse_bench.PULSE_NS=$width -o $vvp \
        rtl/wake_sequencer.sv benches/wake_stimulus.sv
    set stop [format %.2f [expr {5.8 + $width / 1000.0}]]
    set deck [string map [list \
        build/rtl/wake_pulse_bench.vvp build/crossings/rtl/wake_pulse_$width.vvp \
        "120 ns" "$width ns" \
        "t_stop = 5.8e-6" "t_stop = ${stop}e-6" \
        "tran 0.1n 5.8u" "tran 0.1n ${stop}u" \
        ".include fixture.sp" ".include ../../benches/fixture.sp"] $pulse_deck]
    foreach piece [list wake_pulse_$width.vvp "tran 0.1n ${stop}u" ../../benches/fixture.sp] {
        if {[string first $piece $deck] < 0} {
            error "crossings: the wake_pulse deck no longer has the line that $piece replaces"
        }
    }
    set path [file join $out wake_pulse_$width.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    append pulse_benches "\n\[\[bench\]\]\nname = \"wake_pulse_$width\"\ndeck = \"$path\"\nminutes = 15\n"
    lappend pulse_names wake_pulse_$width
}

# Limits, the two extra corners and the project's benches in one file
set limits [slurp signoff/wake_osc.limits.toml]
set project [slurp signoff/wake_osc.toml]
set project [regsub -line {^include = .*$} $project ""]
set split [string first "\n\[\[spec\]\]" $limits]
set config [file join $out crossings.toml]
set channel [open $config w]
puts $channel "# Written by scripts/crossings.tcl from signoff/wake_osc.limits.toml and signoff/wake_osc.toml"
puts $channel [string range $limits 0 $split]
puts $channel $extra_corners
puts $channel [string range $limits [expr {$split + 1}] end]
puts $channel $project
puts $channel $pulse_benches
close $channel

# name, corner, --at values, benches
set blocks {comparator vi_loop startup core osc pd}
set crossings [list \
    [list ss_hot ss_cold temp=105 [concat $blocks trim wake wake_mid wake_pulse $pulse_names]] \
    [list ff_cold ff_hot temp=-40 [concat $blocks trim wake wake_mid wake_pulse $pulse_names]] \
    [list ff_hot_low ff_hot vdd=1.08 $blocks] \
    [list tt_rwcs_cbcs tt_rwcs_cbcs "" $blocks] \
    [list tt_rbcs_cwcs tt_rbcs_cwcs "" $blocks]]

set table {}
foreach crossing $crossings {
    lassign $crossing name corner at benches
    set command [list signoff sim $config {*}$benches --corner $corner --samples 0 \
        -j $jobs --out [file join $out $name]]
    if {$at ne ""} {
        lappend command --at $at
    }
    puts "crossings: $command"
    set log [file join $out $name.log]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        puts stderr "crossings: $name: signoff sim failed ($message), see $log"
    }
    foreach line [split [slurp $log] "\n"] {
        if {[regexp {^row (\S+), (met|missed|not measured)[^:]*: (.*)$} $line -> row verdict figure]} {
            lappend table [list $name $row $verdict $figure]
        }
        # the sweep's benches have no rows, so their figures are read from the printout
        if {[regexp {^(wake_pulse_\d+) [^:]*:.* valid_us_long_pulse=(\S+), first_period_error_pct_long_pulse=(\S+)} \
                $line -> bench valid error]} {
            lappend table [list $name $bench figure "CLK_VALID [string trimright $valid ,] us after the pulse, first period [string trimright $error ,] %"]
        }
    }
    lappend commands "$name: [join $command]"
}

set channel [open [file join $out table.rst] w]
puts $channel ".. list-table::\n   :header-rows: 1\n\n   * - Crossing\n     - Row\n     - Verdict\n     - Figure"
foreach entry $table {
    lassign $entry name row verdict figure
    puts $channel "   * - $name\n     - $row\n     - $verdict\n     - $figure"
}
puts $channel ""
foreach line $commands {
    puts $channel "| $line"
}
close $channel
puts "crossings: [llength $table] rows in [file join $out table.rst]"
