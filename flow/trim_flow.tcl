set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# tools and kit
set flow_home [env_or FLOW_HOME ""]
if {$flow_home eq "" || ![file isfile [file join $flow_home Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow's Makefile"
}
set library [file join [env_or PDK_ROOT ""] sky130A libs.ref sky130_fd_sc_hd lib]
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# The core runs from VOUT, 1.755 to 1.845 V at -40 to 85 C, so slow is ss at
# 1.60 V and fast is ff at 1.95 V, both at -40 C. At 1.60 V the ss cells are
# slower cold than at 100 C (temperature inversion), and ff is fastest cold.
set corners [dict create \
    slow [file join $library sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $library sky130_fd_sc_hd__ff_n40C_1v95.lib]]
dict for {corner liberty} $corners {
    if {![file isfile $liberty]} {
        fail "$corner Liberty missing: $liberty"
    }
}

set design trim_search
set period 1000.0
set cores [env_or NUM_CORES 2]
set sdc [file join $work $design.sdc]
set config [file join $work config.mk]
set results [file join $work results sky130hd $design base]
set logs [file join $work logs sky130hd $design base]

# constraints, in ns and pF
set handle [open $sdc w]
puts $handle "current_design $design
create_clock -name core_clock -period $period \[get_ports clk\]

# start and above pass through synchronisers and rst_n is asynchronous, and
# all of them arrive from pads or the comparator within a fifth of a period
set inputs \[get_ports {start above rst_n}\]
set_input_delay -clock core_clock -max [expr {$period * 0.2}] \$inputs
set_input_delay -clock core_clock -min 0 \$inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y \$inputs

# trim drives the divider's tap switches
set outputs \[get_ports {trim* done}\]
set_output_delay -clock core_clock -max [expr {$period * 0.2}] \$outputs
set_output_delay -clock core_clock -min 0 \$outputs
set_load 0.05 \$outputs"
close $handle

set handle [open $config w]
puts $handle "export DESIGN_NAME = $design
export DESIGN_NICKNAME = $design
export PLATFORM = sky130hd
export VERILOG_FILES = [file join $root rtl $design.sv]
export SDC_FILE = $sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 30
export CORNERS = slow fast
export SLOW_LIB_FILES = [dict get $corners slow]
export FAST_LIB_FILES = [dict get $corners fast]
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 17
export NUM_CORES = $cores"
close $handle

# a fresh run every time
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set flow_log [file join $work flow.log]
if {[catch {
    exec make -C $work -f [file join $flow_home Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work FLOW_HOME=$flow_home finish >& $flow_log
}]} {
    fail "the flow failed, see $flow_log"
}

# violations left by the detailed router's last iteration
set route_log [file join $logs 5_2_route.log]
if {![file isfile $route_log]} {
    fail "no detailed-route log: $route_log"
}
set handle [open $route_log]
set text [read $handle]
close $handle
set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
if {[llength $counts] == 0 || ![regexp {Complete detail routing} $text]} {
    fail "no final violation count in $route_log"
}
set violations [lindex $counts end]
set drc_report [file join $work reports sky130hd $design base 5_route_drc.rpt]
if {![file isfile $drc_report]} {
    fail "no detailed-route report: $drc_report"
}
set handle [open $drc_report]
set reported [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$reported != $violations} {
    fail "$drc_report lists $reported violations, the log's last count is $violations"
}

# one Liberty corner at a time, on the extracted final design
set final_db [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach needed [list $final_db $spef] {
    if {![file isfile $needed]} {
        fail "missing $needed"
    }
}
set slacks [dict create]
dict for {corner liberty} $corners {
    set script [file join $work timing_$corner.tcl]
    set handle [open $script w]
    puts $handle "read_db $final_db
read_liberty $liberty
read_sdc $sdc
read_spef $spef
set_propagated_clock \[all_clocks\]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts \"setup_slack \[sta::time_sta_ui \[sta::worst_slack_cmd max\]\]\"
puts \"hold_slack \[sta::time_sta_ui \[sta::worst_slack_cmd min\]\]\""
    close $handle
    set timing_log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $timing_log}]} {
        fail "timing at the $corner corner failed, see $timing_log"
    }
    set handle [open $timing_log]
    set text [read $handle]
    close $handle
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack in $timing_log"
        }
        # a slack near the period or beyond means that no path was timed
        if {abs($value) >= $period} {
            fail "$check slack $value ns at the $corner corner: no timed path"
        }
        dict set slacks $corner $check $value
    }
}

puts "route_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_%s_slack_ns = %.4f" $corner $check [dict get $slacks $corner $check]]
    }
}

# the reset test on the routed netlist with the kit's cell models
set netlist [file join $results 6_final.v]
set python [auto_execok python3]
if {$python eq ""} {
    fail "python3 not found"
}
if {[catch {exec {*}$python [file join $root benches trim_reset.py] --netlist $netlist 2>@1} text]} {
    fail "gate-level reset test failed: $text"
}
foreach name {unknown_outputs wrong_reset_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        fail "no $name from the gate-level reset test"
    }
    puts "gate_$name = $value"
}
