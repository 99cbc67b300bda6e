# Sequencer bench in Icarus around the oscillator model
#
# Usage: tclsh scripts/sequencer_tb.tcl ?-parameters FILE?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set options [dict create -parameters model/tt.par]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "sequencer_tb: unknown option $name"
        exit 1
    }
    dict set options $name $value
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/sequencer_tb]
}
file mkdir $work

set parameters [file normalize [dict get $options -parameters]]
set sources {model/osc_parameters.sv model/wake_osc_model.sv rtl/wake_sequencer.sv benches/sequencer_tb.sv}
foreach file [concat $sources [list $parameters]] {
    if {![file isfile $file]} {
        puts stderr "sequencer_tb: $file is missing"
        exit 1
    }
}

# Compile
set program $work/sequencer_tb.vvp
file delete -force $program
if {[catch {
    exec iverilog -g2012 -s sequencer_tb "-DPARAMETER_FILE=\"$parameters\"" \
        -o $program {*}$sources >& $work/compile.log
} message] || ![file isfile $program]} {
    puts stderr "sequencer_tb: iverilog failed"
    catch {puts stderr [exec tail -20 $work/compile.log]}
    exit 1
}

# Run
set log $work/sequencer_tb.log
if {[catch {exec vvp -n $program >& $log} message]} {
    puts stderr "sequencer_tb: vvp failed: $message"
    catch {puts stderr [exec tail -20 $log]}
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel

# The bench ends with exactly one line of each figure, after $finish is reached
foreach name {checks failures} {
    set lines [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $lines] != 2} {
        puts stderr "sequencer_tb: expected one '$name = N' line in $log, found [expr {[llength $lines] / 2}]"
        exit 1
    }
    set figure($name) [lindex $lines 1]
}
if {![regexp {\$finish called} $text]} {
    puts stderr "sequencer_tb: the bench did not reach \$finish, see $log"
    exit 1
}

foreach line [split $text \n] {
    if {[string match "FAIL*" $line]} {
        puts $line
    }
}
puts "checks = $figure(checks)"
puts "failures = $figure(failures)"
