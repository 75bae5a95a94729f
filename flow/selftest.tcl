#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools logic_reports.tcl]

if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: $name is not set to a folder"
        exit 1
    }
}

# LIBERTY
# At 1.60 V the cold slow view is slower than the 100 C one (temperature inversion), and at
# 1.95 V the cold fast view is the faster on lightly loaded arcs, so the -40 C files bracket
# vccd 1.60 to 1.95 V over -40 to 85 C. The kit has no 85 C view and 100 C is beyond the range.
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set slow_lib [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib]
set fast_lib [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]
foreach lib [list $slow_lib $fast_lib] {
    if {![file exists $lib]} {
        puts stderr "flow: missing $lib"
        exit 1
    }
}

set cores 1
catch {set cores [exec nproc]}
set cores [expr {min($cores, 2)}]

# The folder may hold the caller's own logs, so only the flow's own files are cleared.
file mkdir $work
foreach name {logs objects reports results config.mk selftest.sdc corner_slacks.tcl flow.log} {
    file delete -force [file join $work $name]
}

# CONSTRAINTS
# en, trip and rst_n are asynchronous and land on synchronisers, so they keep a bound on
# their delay but no hold check. The bounds are pin straps and are timed as ordinary inputs.
set sdc [file join $work selftest.sdc]
set handle [open $sdc w]
puts $handle {current_design selftest

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set synchronous [get_ports {low_bound[*] high_bound[*]}]
set_input_delay -clock clk -max 100 $synchronous
set_input_delay -clock clk -min 0 $synchronous
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# asynchronous inputs, each into a synchroniser's first flop
set_max_delay -ignore_clock_latency 10 -from [get_ports {en trip rst_n}]
set_false_path -hold -from [get_ports {en trip rst_n}]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05}
close $handle

# Written into the flow's own reports after the final extraction, one corner at a time.
set hook [file join $work corner_slacks.tcl]
set handle [open $hook w]
puts $handle {set report $::env(REPORTS_DIR)/6_corner_slacks.rpt
file delete $report
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "== $corner $check"
        close $handle
        report_checks -path_delay $delay -corner $corner -group_path_count 4 -digits 3 >> $report
    }
}}
close $handle

# DESIGN CONFIGURATION
set config [file join $work config.mk]
set handle [open $config w]
puts $handle "export DESIGN_NAME = selftest
export PLATFORM = sky130hd
export VERILOG_FILES = [file join $root rtl selftest.sv]
export SDC_FILE = $sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 500000

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
export NUM_CORES = $cores
export POST_FINAL_REPORT_TCL = $hook"
close $handle

# FLOW
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work finish]
set log [file join $work flow.log]
if {[catch {exec {*}$make >& $log}]} {
    puts stderr "flow: ORFS failed, see $log"
    exit 1
}

# FIGURES
set reports [file join $work reports sky130hd selftest base]
if {[catch {
    flow_figures [file join $reports 6_corner_slacks.rpt] [file join $reports 5_route_drc.rpt] \
        [file join $reports drt_antennas.log] [file join $work results sky130hd selftest base 6_final.sdc]
} figures]} {
    puts stderr "flow: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
