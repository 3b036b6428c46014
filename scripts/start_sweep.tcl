# Start sequence sweep of the loop model

namespace eval sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/chep_model.sv benches/start_tb.sv}
    variable usage "usage: start_sweep.tcl ?-release {NS ...}? ?-out DIR? ?PARAMS ...?"

    # Grid of the spreads, at vref 1 V
    variable slopes {1.90 1.93 1.95 1.97}
    variable shifts {-0.025 0.0 0.025}
    variable scales {0.97 1.00 1.03}

    # Release in ph1, in ph2, and 0.1 ns either side of the ph2 falling edge at 119.5 ns
    variable releases {20 90 119.4 119.6}
}

proc sweep::options {arguments} {
    variable usage
    variable releases
    set option [dict create -release $releases -out "" files {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name in {-release -out}} {
            if {![llength $arguments]} {
                error "start_sweep: $name takes a value, $usage"
            }
            set arguments [lassign $arguments value]
            dict set option $name $value
        } elseif {[string index $name 0] eq "-"} {
            error "start_sweep: unknown option $name, $usage"
        } else {
            dict lappend option files $name
        }
    }

    if {![llength [dict get $option -release]]} {
        error "start_sweep: -release holds no time"
    }
    foreach time [dict get $option -release] {
        if {![string is double -strict $time] || $time < 0 || $time >= 125} {
            error "start_sweep: release time '$time' is not a time in ns within the 125 ns period"
        }
    }
    foreach path [dict get $option files] {
        if {![file isfile $path]} {
            error "start_sweep: no parameter file $path"
        }
    }
    return $option
}

# Write one parameter file of the grid
# Every branch takes the same slope, and each outer offset is (slope - 1) vref scaled with the
# DAC step, so the map keeps the shape of the circuit.
proc sweep::params_file {folder slope low high scale} {
    set offset [expr {($slope - 1.0) * $scale}]
    set name [format "slope%.2f_lo%+.3f_hi%+.3f_dac%.2f.params" $slope $low $high $scale]
    set path [file join $folder $name]
    set handle [open $path w]
    puts $handle [format "# Written by scripts/start_sweep.tcl: slope %.2f, thresholds shifted %+.0f and %+.0f mV, DAC steps times %.2f" \
        $slope [expr {1000 * $low}] [expr {1000 * $high}] $scale]
    puts $handle "vref 1.0"
    foreach {name value} [list slope_lo $slope offset_lo $offset slope_mid $slope offset_mid 0.0 \
            slope_hi $slope offset_hi [expr {-$offset}] break_lo [expr {-0.25 + $low}] break_hi [expr {0.25 + $high}] \
            threshold_noise_v 0.0 state_noise_v 0.0 clip_v 1.5] {
        puts $handle [format "%s %.6f" $name $value]
    }
    close $handle
    return [list $path [format "slope %.2f, break_lo %+.0f mV, break_hi %+.0f mV, DAC %.2f" \
        $slope [expr {1000 * $low}] [expr {1000 * $high}] $scale]]
}

proc sweep::grid {folder} {
    variable slopes
    variable shifts
    variable scales
    set cases {}
    foreach slope $slopes {
        foreach low $shifts {
            foreach high $shifts {
                foreach scale $scales {
                    lappend cases {*}[params_file $folder $slope $low $high $scale]
                }
            }
        }
    }
    return $cases
}

# Run the bench once and return its two counts
proc sweep::simulate {program params release label} {
    if {[catch {exec vvp -n $program +params=$params +release=$release 2>@1} text]} {
        error "start_sweep: simulation of $label failed:\n$text"
    }
    if {![regexp -line {^periods = (\S+)$} $text -> periods] || ![string is double -strict $periods]} {
        error "start_sweep: simulation of $label printed no periods:\n$text"
    }
    if {![regexp -line {^free_periods = (\S+)$} $text -> free] || !([string is double -strict $free] || $free eq "none")} {
        error "start_sweep: simulation of $label printed no free_periods:\n$text"
    }
    return [list $periods $free]
}

proc sweep::main {arguments} {
    variable root
    variable sources
    set option [options $arguments]
    set folder [dict get $option -out]
    set temporary [expr {$folder eq ""}]
    if {$temporary} {
        set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] start_sweep.[pid]]
    }
    set folder [file normalize $folder]
    file mkdir $folder

    try {
        # Take the given files, or else the grid
        set cases {}
        foreach path [dict get $option files] {
            lappend cases [file normalize $path] [file tail $path]
        }
        if {![llength $cases]} {
            puts "start_sweep: writing the grid into $folder"
            set cases [grid $folder]
        }

        puts "start_sweep: compiling [join $sources {, }]"
        set program [file join $folder start.vvp]
        exec iverilog -g2012 -o $program {*}[lmap source $sources {file join $root $source}] >@stdout 2>@stderr

        set releases [dict get $option -release]
        puts "start_sweep: [expr {[llength $cases] / 2}] parameter sets at releases of [join $releases {, }] ns"
        set worst -1.0
        set worst_free -1.0
        set unfinished 0
        set count 0
        foreach {params label} $cases {
            set counts {}
            foreach release $releases {
                lassign [simulate $program $params $release "$label, release $release ns"] periods free
                incr count
                lappend counts $periods
                if {$periods > $worst} {
                    set worst $periods
                    set worst_case "$label, release $release ns"
                }
            }

            # Count the free run once, because it follows the same sequence at every release
            if {$free eq "none"} {
                incr unfinished
            } elseif {$free > $worst_free} {
                set worst_free $free
                set worst_free_case $label
            }
            puts "start_sweep: $label: periods [join $counts { }], free run $free"
        }
    } finally {
        if {$temporary} {
            file delete -force $folder
        }
    }

    puts "cases = $count"
    puts "worst_periods = $worst"
    puts "worst_case = $worst_case"
    if {$worst_free < 0} {
        puts "worst_free_periods = none"
    } else {
        puts "worst_free_periods = $worst_free"
        puts "worst_free_case = $worst_free_case"
    }
    puts "free_unfinished = $unfinished"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
