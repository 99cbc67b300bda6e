# Sequencer through the stock OpenROAD flow, then timing and leakage at its slow and fast corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file normalize build/flow]
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME does not name the flow's folder"
    exit 1
}
set flow_home $env(FLOW_HOME)

# signoff's helper that sets port budgets against the tree's mean arrival
if {[catch {exec readlink -f [auto_execok signoff]} signoff_bin]
        || ![file isfile [set helper [file join [file dirname [file dirname $signoff_bin]] sdc.tcl]]]} {
    puts stderr "flow: signoff's sdc.tcl not found"
    exit 1
}

set platform $flow_home/platforms/ihp-sg13g2
set slow_lib $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set fast_lib $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Constraints
#
# CLK_OUT runs at 10 MHz after trim, but at the fast crossing (ff, 1.32 V,
# -40 C) code 16 gives about 12.4 MHz and code 31 about a quarter more. We
# time at 50 ns (20 MHz), which covers any code at any corner with margin.
write_file $work/constraint.sdc [string map [list @HELPER@ $helper] {current_design wake_sequencer
source @HELPER@

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# PD and BIAS_READY come from the analog blocks with no relation to CLK_OUT.
# They clear every flop and feed the synchroniser's first stage. The clear
# must reach every flop well inside the shortest PD pulse (20 ns), and its
# release by BIAS_READY comes half a period ahead of the first CLK_OUT edge,
# so both are bounded at 10 ns and get no hold or removal check.
set outside [at_mean_arrival clk]
set asynchronous [get_ports {pd bias_ready}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# CLK_VALID is read by logic on CLK_OUT beside the macro
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [get_ports clk_valid]
set_output_delay {*}$outside -min 0.0 [get_ports clk_valid]
}]

# After the tree: port budgets against its mean arrival, then timing repair
write_file $work/post_cts.tcl {set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
}

# Routing tracks on the cells' own grid
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
foreach {layer offset pitch} {TopMetal1 1.46 2.28 TopMetal2 2.0 4.0} {
    append tracks "make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch\n"
}
write_file $work/make_tracks.tcl $tracks

write_file $work/fastroute.tcl {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# Flow settings
#
# The platform's power grid sets the size, not the 16 cells. Its ring needs
# 17.5 um around the core, and its TopMetal1 stripes stop the grid
# (PDN-0185) on a core 30 um wide.
write_file $work/config.mk "export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $root/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $work/constraint.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $work/post_cts.tcl
export SEQUENCER_SDC = $work/constraint.sdc

export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 20.16 79.68 79.38
export PLACE_DENSITY = 0.5

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $work/make_tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
"

# Flow run on one core
set make_log $work/make.log
set status [catch {
    exec make -C $flow_home DESIGN_CONFIG=$work/config.mk WORK_HOME=$work \
        NUM_CORES=1 finish >& $make_log
} message]
if {$status} {
    puts stderr "flow: make failed, last lines of $make_log:"
    catch {puts stderr [exec tail -25 $make_log]}
    exit 1
}

set results $work/results/ihp-sg13g2/wake_sequencer/base
set reports $work/reports/ihp-sg13g2/wake_sequencer/base
set logs $work/logs/ihp-sg13g2/wake_sequencer/base

# KLayout's DRC on the final GDS, one thread
#
# The kit's global density rules are left out, because they hold for the
# chip after its fill, not for a 100 um block inside the macro.
set drc_log $work/drc.log
set drc_report $work/drc.lyrdb
if {[catch {
    exec klayout -b -zz -rd in_gds=$results/6_final.gds -rd report_file=$drc_report \
        -rd densityRules=false -rd threads=1 \
        -r $platform/drc/sg13g2_maximal.lydrc >& $drc_log
} message]} {
    puts stderr "flow: KLayout DRC failed: $message"
    exit 1
}

# Violations after detailed routing, antennas and DRC
proc last_count {text pattern what} {
    set counts [regexp -all -inline -line -- $pattern $text]
    if {[llength $counts] == 0} {
        error "no $what found"
    }
    return [lindex $counts end]
}

if {[catch {
    set route_text [read_text $logs/5_2_route.log]
    set route_violations [last_count $route_text {Number of violations = (\d+)\.} "route violation count"]
    set antenna_nets [last_count $route_text {Found (\d+) net violations} "antenna net count"]
    set antenna_pins [last_count $route_text {Found (\d+) pin violations} "antenna pin count"]

    set drc_text [read_text $drc_log]
    set drc_errors [last_count $drc_text {^Number of DRC errors: (\d+)$} "DRC error count"]
    set drc_values [regexp -all {<value>} [read_text $drc_report]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
set violations [expr {$route_violations + $antenna_nets + $antenna_pins + max($drc_errors, $drc_values)}]

# Timing and leakage
#
# OpenRCX has one rule set for this platform, so both corners read the same
# extracted parasitics.
write_file $work/signoff_sta.tcl "
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set ::clock_tree_built 1
read_sdc $work/constraint.sdc
set_propagated_clock \[all_clocks\]
puts \"check_setup begins\"
check_setup -verbose
puts \"check_setup ends\"

foreach corner {slow fast} {
    puts \"setup_\$corner = \[sta::worst_slack -max -corner \$corner\]\"
    puts \"hold_\$corner = \[sta::worst_slack -min -corner \$corner\]\"
    report_checks -path_delay min_max -corner \$corner -format full_clock_expanded
}

report_power -corner slow -digits 6
"

set sta_log $work/signoff_sta.log
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $work/signoff_sta.tcl >& $sta_log} message]} {
    puts stderr "flow: timing run failed: $message"
    exit 1
}
set sta_text [read_text $sta_log]
if {![regexp {check_setup begins\n(.*)check_setup ends} $sta_text -> setup_warnings]} {
    puts stderr "flow: check_setup did not finish, see $sta_log"
    exit 1
}
if {[string trim $setup_warnings] ne ""} {
    puts stderr "flow: check_setup found:\n$setup_warnings"
    exit 1
}

set slack {}
foreach name {setup_slow hold_slow setup_fast hold_fast} {
    if {![regexp -line "^$name = (\\S+)\$" $sta_text -> value] || ![string is double -strict $value]
            || abs($value) > 1000.0} {
        puts stderr "flow: $name not found in $sta_log"
        exit 1
    }
    dict set slack $name $value
}

# Leakage from the slow view (1.08 V, 125 C), the hottest that the kit ships.
# Its total row holds internal, switching, leakage and total power in W.
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $sta_text -> internal switching leakage total]
        || ![string is double -strict $leakage]} {
    puts stderr "flow: no power total in $sta_log"
    exit 1
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" [expr {min([dict get $slack setup_slow], [dict get $slack setup_fast])}]]
puts [format "hold_slack_ns = %.4f" [expr {min([dict get $slack hold_slow], [dict get $slack hold_fast])}]]
puts [format "leakage_nw = %.4f" [expr {$leakage * 1e9}]]
