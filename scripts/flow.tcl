# OpenROAD flow of the post-processor

package require json

namespace eval flow {
    variable stages {synth floorplan place cts route finish}
    variable corners {slow fast}
}

# Read 'NAME: value' lines that the flow's print targets give
proc flow::settings {listing names} {
    set settings {}
    foreach line [split $listing \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} {
            dict set settings $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            error "the flow did not give $name"
        }
    }
    return $settings
}

# Count the violations that detailed routing left, from its metrics file
proc flow::route_violations {metrics} {
    set channel [open $metrics]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} route]} {
        error "$metrics is not a metrics file"
    }
    if {![dict exists $route detailedroute__route__drc_errors]
        || ![string is integer -strict [dict get $route detailedroute__route__drc_errors]]
        || [dict get $route detailedroute__route__drc_errors] < 0} {
        error "$metrics holds no count of routing violations"
    }
    return [dict get $route detailedroute__route__drc_errors]
}

# Read 'slack CORNER SETUP HOLD' lines and return the worst setup and hold slack of all corners
proc flow::worst_slack {output} {
    variable corners
    set setup {}
    set hold {}
    foreach corner $corners {
        if {![regexp -line "^slack $corner (\\S+) (\\S+)$" $output -> corner_setup corner_hold]
            || ![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $corner_setup]
            || ![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $corner_hold]} {
            error "no slack at the $corner corner"
        }

        # OpenSTA reports an unconstrained corner as a slack near 1e30
        if {!(abs($corner_setup) < 1e6 && abs($corner_hold) < 1e6)} {
            error "no constrained path at the $corner corner"
        }
        lappend setup $corner_setup
        lappend hold $corner_hold
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# Write the timing script for the routed block
# The derates are set again here, so that the figures hold them whatever the final SDC keeps.
proc flow::timing_script {path results settings} {
    variable corners
    set channel [open $path w]
    puts $channel "read_db [file join $results 6_final.odb]"
    puts $channel "define_corners $corners"
    foreach corner $corners {
        foreach library [dict get $settings [string toupper $corner]_LIB_FILES] {
            puts $channel "read_liberty -corner $corner $library"
        }
    }
    puts $channel "read_sdc [file join $results 6_final.sdc]"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "set_timing_derate -early 0.95"
    puts $channel "set_timing_derate -late 1.05"
    foreach corner $corners {
        puts $channel "puts \"slack $corner \[worst_slack -max -corner $corner\] \[worst_slack -min -corner $corner\]\""
    }
    close $channel
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow::main {} {
    global env
    variable stages
    variable corners

    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the OpenROAD flow"
    }
    set env(TMPDIR) /tmp
    set make [list make -f [file join $env(FLOW_HOME) Makefile] \
                  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
    set log [file join $work make.log]

    # Start from an empty folder
    file delete -force $work
    file mkdir $work
    cd $work

    # Run the stock flow one stage at a time
    foreach stage $stages {
        set start [clock milliseconds]
        if {[catch {exec {*}$make $stage >>& $log}]} {
            fail "stage $stage failed, see $log"
        }
        puts [format "flow: %-9s done in %5.1f s" $stage [expr {([clock milliseconds] - $start) / 1000.0}]]
        flush stdout
    }

    # Ask the flow for its folders and libraries
    set names {RESULTS_DIR LOG_DIR}
    foreach corner $corners {
        lappend names [string toupper $corner]_LIB_FILES
    }
    if {[catch {exec -ignorestderr {*}$make -s {*}[lmap name $names {string cat print- $name}]} listing]} {
        fail "cannot read the flow's settings: $listing"
    }
    if {[catch {settings $listing $names} settings]} {
        fail $settings
    }

    # Count the routing violations
    if {[catch {route_violations [file join [dict get $settings LOG_DIR] 5_2_route.json]} violations]} {
        fail $violations
    }

    # Time the routed block at both corners with its extracted parasitics
    set script [file join $work slack.tcl]
    timing_script $script [dict get $settings RESULTS_DIR] $settings
    if {[catch {exec -ignorestderr openroad -exit -no_splash $script 2>@1} output]} {
        fail "timing failed\n$output"
    }
    foreach corner $corners {
        if {[regexp -line "^slack $corner (\\S+) (\\S+)$" $output -> setup hold]
            && [string is double -strict $setup] && [string is double -strict $hold]} {
            puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
        }
    }
    if {[catch {worst_slack $output} worst]} {
        fail "$worst\n$output"
    }
    lassign $worst setup hold

    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main
}
