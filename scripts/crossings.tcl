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
close $channel

# name, corner, --at values, benches
set blocks {comparator vi_loop startup core osc pd}
set crossings [list \
    [list ss_hot ss_cold temp=105 [concat $blocks trim wake wake_mid]] \
    [list ff_cold ff_hot temp=-40 [concat $blocks trim wake wake_mid]] \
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
