#!/usr/bin/env tclsh
# ===========================================================================
# flow.tcl: venbpsd_ctrl through ORFS on sky130hd, final timing
# ===========================================================================
# tclsh flow/flow.tcl            whole flow, figures at the end
# tclsh flow/flow.tcl synth DIR  synthesis only, netlist as DIR/venbpsd_ctrl.v

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path {lines 30}} {
    if {![file readable $path]} {
        return ""
    }
    set handle [open $path]
    set text [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

proc read_file {path what} {
    if {![file readable $path]} {
        fail "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs one ORFS make target in a fresh work folder
proc run_orfs {work target log} {
    global flow_home config threads
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work \
                     NUM_CORES=$threads $target >& $log}]} {
        puts stderr [tail_of $log]
        fail "ORFS target $target failed, see $log"
    }
}

# ---------------------------------------------------------------- setup
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set; it must name the ORFS flow folder (its Makefile and platforms/sky130hd)"
}
set flow_home $env(FLOW_HOME)
if {![file exists [file join $flow_home Makefile]] || ![file isdirectory [file join $flow_home platforms sky130hd]]} {
    fail "FLOW_HOME=$flow_home holds no ORFS Makefile and platforms/sky130hd"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}

set root     [file dirname [file dirname [file normalize [info script]]]]
set config   [file join $root flow config.mk]
set sdc      [file join $root flow venbpsd_ctrl.sdc]
set final    [file join $root flow final.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib_dir  [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set design   [file join sky130hd venbpsd_ctrl base]
set threads  2

# Yosys's abc hangs where TMPDIR is long and TERM unset.
set env(TMPDIR)   /tmp
set env(PDK_ROOT) $pdk_root

# ---------------------------------------------------------------- synthesis only
if {[lindex $argv 0] eq "synth"} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh flow/flow.tcl synth DIR"
    }
    set out [file normalize [lindex $argv 1]]
    set work [file join $out orfs]
    file mkdir $work
    run_orfs $work synth [file join $out synth.log]
    set netlist [file join $work results $design 1_2_yosys.v]
    if {![file exists $netlist]} {
        fail "no synthesis netlist $netlist"
    }
    file copy -force $netlist [file join $out venbpsd_ctrl.v]
    puts [file join $out venbpsd_ctrl.v]
    exit 0
}
if {[llength $argv] != 0} {
    fail "usage: tclsh flow/flow.tcl ?synth DIR?"
}

# ---------------------------------------------------------------- stock flow
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work

set start [clock milliseconds]
run_orfs $work finish [file join $work flow.log]
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set results   [file join $work results $design]
set reports   [file join $work reports $design]
set final_odb [file join $results 6_final.odb]
if {![file exists $final_odb]} {
    fail "no final database $final_odb"
}

# ---------------------------------------------------------------- routing DRC
# The router leaves its report empty when it ends clean, so the count in
# the report is checked against the one its last iteration logs.
set drc_report [file join $reports 5_route_drc.rpt]
set drc_violations [regexp -all -line {^\s*violation type:} [read_file $drc_report "routing DRC report"]]

set route_log [file join $work logs $design 5_2_route.log]
set logged [regexp -all -inline -line {Number of violations = (\d+)} [read_file $route_log "routing log"]]
if {[llength $logged] == 0} {
    fail "no violation count in $route_log"
}
if {[lindex $logged end] != $drc_violations} {
    fail "$drc_report lists $drc_violations violations, the routing log [lindex $logged end]"
}

# ---------------------------------------------------------------- final timing
# One openroad session per corner, each with only the Liberty that the
# flow itself used for that corner
set corner_libs {}
set settings [read_file $config "design configuration"]
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line [format {^export %s\s*=\s*\$\(SC_LIB_DIR\)/(\S+)$} $key] $settings -> lib]} {
        fail "no single $key file under \$(SC_LIB_DIR) in $config"
    }
    lappend corner_libs $corner [file join $lib_dir $lib]
}

set env(FINAL_ODB)  $final_odb
set env(SDC_FILE)   $sdc
set env(RCX_RULES)  [file join $flow_home platforms sky130hd rcx_patterns.rules]
set env(REPORT_DIR) $work

set setup_slack {}
set hold_slack  {}
set route_checks 1
foreach {corner lib} $corner_libs {
    if {![file readable $lib]} {
        fail "no Liberty file $lib"
    }
    set env(CORNER)       $corner
    set env(CORNER_LIB)   $lib
    set env(ROUTE_CHECKS) $route_checks
    set corner_log [file join $work final_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $final >& $corner_log}]} {
        puts stderr [tail_of $corner_log]
        fail "final timing failed at the $corner corner, see $corner_log"
    }
    set text [read_file $corner_log "timing log"]

    foreach kind {setup hold} {
        if {![regexp -line "^corner $corner ${kind}_slack_ns (\\S+)\$" $text -> value]
                || ![string is double -strict $value]} {
            fail "no $kind slack in $corner_log"
        }
        lappend ${kind}_slack $value
        puts [format "%-5s %-6s slack %8.3f ns" $corner $kind $value]
    }
    if {$route_checks} {
        foreach name {antenna_nets unrouted_nets cells} {
            if {![regexp -line "^$name (\\d+)\$" $text -> count]} {
                fail "no $name count in $corner_log"
            }
            set $name $count
        }
        if {![regexp -line {^die_um (\S+ \S+)$} $text -> die]} {
            fail "no die size in $corner_log"
        }
        set route_checks 0
    }
}

# ---------------------------------------------------------------- figures
puts [format "flow: ORFS %.0f s, %s um die, %d cells, %d routing DRC, %d antenna nets, %d unrouted nets" \
    $flow_seconds [join $die " x "] $cells $drc_violations $antenna_nets $unrouted_nets]
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold_slack]]
puts "violations = [expr {$drc_violations + $antenna_nets + $unrouted_nets}]"
