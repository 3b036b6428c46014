# Figures of the whole-loop transients

package require math::statistics
source [file join [file dirname [info script]] waves.tcl]

namespace eval loop {
    variable period 125e-9
    variable settle 15e-9
    variable lead 1e-9
    # Where a bench reads the core bits from the level shifters' outputs, a bit must hold its level
    # from 1 ns before to 0.5 ns after its capture edge: wider than the setup (at most 0.84 ns) and
    # hold (at most 0.31 ns) times of sg13g2_dfrbp_1 in the slow library, the largest of the kit's three
    variable setup 1e-9
    variable hold 0.5e-9
}

# Find the clock edges and the decisions of both stages
proc loop::analyse {table} {
    variable period
    variable settle
    waves::require $table {ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref rawa rawb clk run runa thp thm dacp dacm vdda vddd}
    set end [lindex [dict get $table time] end]
    set supply [waves::supply $table vdda]
    set half [expr {$supply / 2}]
    set core [expr {[waves::supply $table vddd] / 2}]

    # The core register captures stage a's bit on the rising and stage b's on the falling edge of clk
    set captures [dict create a [waves::crossings $table clk $core rise] b [waves::crossings $table clk $core fall]]

    # Find the release of the external reset, or the start of a run that never asserts it
    set releases [waves::crossings $table rst $half fall]
    set asserted [llength [waves::crossings $table rst $half rise]]
    if {[waves::at $table rst 0] > $half || $asserted} {
        set origin [expr {[llength $releases] ? [lindex $releases 0] : $end}]
    } else {
        set origin 0.0
    }

    # Find the start of the sequence
    set starts [later [waves::crossings $table rsts $half fall] $origin]
    set sequence [expr {[llength $starts] ? [lindex $starts 0] : ""}]

    # Read each decision after its latch settles
    # Latches still hold their power-up state before the release, so a decision with both
    # comparators set is skipped there and fails the run after it.
    set decisions {}
    foreach {stage clock high low} {a ph1 ahi alo b ph2 bhi blo} {
        foreach edge [waves::crossings $table $clock $half fall] {
            if {$edge + $period + $settle > $end} {
                continue
            }
            if {[catch {waves::decision $table $high $low [expr {$edge + $settle}] $half} value]} {
                if {$edge > $origin} {
                    error $value
                }
                continue
            }
            lappend decisions [list $edge $stage $value]
        }
    }
    set decisions [lsort -real -index 0 $decisions]
    return [dict create table $table end $end half $half core $core origin $origin sequence $sequence \
        decisions $decisions captures $captures]
}

# Return the core bit of a decision taken at a falling phase edge: 1 or 0, -1 where the bit did not
# hold its level across its capture edge or had none, and "" where the run ends first
# The bit is the level shifter's output across the first capture edge of its stage within a period
# of the decision.
proc loop::core_bit {run stage time} {
    variable period
    variable setup
    variable hold
    set table [dict get $run table]
    set core [dict get $run core]
    set end [dict get $run end]
    foreach edge [dict get $run captures $stage] {
        if {$edge <= $time} {
            continue
        }
        if {$edge >= $time + $period} {
            break
        }
        if {$edge + $hold > $end} {
            return ""
        }
        set before [expr {[waves::at $table raw$stage [expr {$edge - $setup}]] > $core}]
        set after [expr {[waves::at $table raw$stage [expr {$edge + $hold}]] > $core}]
        return [expr {$before == $after ? $before : -1}]
    }
    return [expr {$time + $period > $end ? "" : -1}]
}

# Keep the times that come after an instant
proc loop::later {times after} {
    lmap time $times {expr {$time > $after ? $time : [continue]}}
}

# Count the periods until both stages have shown all three decisions after a time
proc loop::all_three {run after} {
    variable period
    set seen [dict create a {} b {}]
    foreach item [dict get $run decisions] {
        lassign $item time stage value
        if {$time <= $after} {
            continue
        }
        if {$value ni [dict get $seen $stage]} {
            dict lappend seen $stage $value
        }
        if {[llength [dict get $seen a]] == 3 && [llength [dict get $seen b]] == 3} {
            return $time
        }
    }
    return ""
}

# Return the last fall of the stage reset, where the last start sequence begins
proc loop::last_start {run} {
    return [lindex [waves::crossings [dict get $run table] rsts [dict get $run half] fall] end]
}

# Return the time at which the loop closes after its last start sequence of three periods
proc loop::closure {run} {
    variable period
    return [expr {[last_start $run] + 3 * $period}]
}

# Return the start-up figures of one run
proc loop::startup {run} {
    variable period
    variable lead
    set table [dict get $run table]
    set origin [dict get $run origin]
    set sequence [dict get $run sequence]
    set end [dict get $run end]
    set half [dict get $run half]
    set failed 999
    set figures [dict create]

    # Count periods from release until all decisions
    if {$sequence eq ""} {
        foreach name {periods free_run_periods} {
            dict set figures $name $failed
        }
        dict set figures decisions 0
        dict set figures peak_state 99
        dict set figures cm_error_mv 999
    } else {
        set done [all_three $run $sequence]
        dict set figures periods [expr {$done eq "" ? $failed : ($done - $origin) / $period}]

        # Judge the closed loop after the last start, so that a run driven beyond the range on
        # purpose is judged once the guard has brought it back
        set base [last_start $run]
        set closed [closure $run]
        set done [all_three $run $closed]
        dict set figures free_run_periods [expr {$done eq "" ? $failed : ($done - $closed) / $period}]

        # Count the distinct decisions of each stage in the closed loop
        set seen [dict create a {} b {}]
        foreach item [dict get $run decisions] {
            lassign $item time stage value
            if {$time > $closed && $value ni [dict get $seen $stage]} {
                dict lappend seen $stage $value
            }
        }
        dict set figures decisions [expr {min([llength [dict get $seen a]], [llength [dict get $seen b]])}]

        # Take the largest state at the end of each amplify phase
        set peak 0.0
        foreach {clock state} {ph2 xa ph1 xb} {
            foreach edge [waves::crossings $table $clock $half fall] {
                if {$edge > $base + $period} {
                    set scale [expr {[waves::at $table vref $edge] / 2}]
                    set peak [expr {max($peak, abs([waves::at $table $state [expr {$edge - $lead}]]) / $scale)}]
                }
            }
        }
        dict set figures peak_state $peak

        # Take the output common-mode error one period after release
        set error 0.0
        foreach {clock mode} {ph2 cma ph1 cmb} {
            foreach edge [waves::crossings $table $clock $half fall] {
                if {$edge > $sequence + 0.75 * $period} {
                    set error [expr {max($error, abs([waves::at $table $mode [expr {$edge - $lead}]]))}]
                    break
                }
            }
        }
        dict set figures cm_error_mv [expr {1e3 * $error}]
    }

    # Count guard events after the start
    set guards [expr {$sequence eq "" ? "" : [later [waves::crossings $table rsts $half rise] $sequence]}]
    dict set figures guard_events [llength $guards]

    # Time the recovery from the first guard event until both stages show all three decisions
    if {[llength $guards]} {
        set fired [lindex $guards 0]
        set restarts [later [waves::crossings $table rsts $half fall] $fired]
        set done [expr {[llength $restarts] ? [all_three $run [lindex $restarts 0]] : ""}]
        dict set figures guard_recovery_periods [expr {$done eq "" ? $failed : ($done - $fired) / $period}]
    }

    # Time the guard when the run starts beyond the range with rst never asserted
    if {$origin == 0} {
        set rises [waves::crossings $table rsts $half rise]
        dict set figures guard_periods [expr {[llength $rises] ? [lindex $rises 0] / $period : $failed}]
    }
    dict set figures bit_errors [bit_errors $run]
    return $figures
}

# Compare the core bits and run flag with the analog decisions and reset state
proc loop::bit_errors {run} {
    variable period
    set table [dict get $run table]
    set end [dict get $run end]
    set half [dict get $run half]
    set core [dict get $run core]
    set origin [dict get $run origin]
    set errors 0

    # Skip the latch states held while rst is high, because the core holds its register in reset
    # with the source and discards those bits
    foreach item [dict get $run decisions] {
        lassign $item time stage value
        if {$time < $period || $time <= $origin} {
            continue
        }
        set bit [core_bit $run $stage $time]
        if {$bit ne "" && $bit != ($value != 0)} {
            incr errors
        }
    }
    foreach edge [waves::crossings $table ph1 $half rise] {
        set read [expr {$edge + 30e-9}]
        if {$edge < $period || $read > $end} {
            continue
        }
        set flag [expr {[waves::at $table run $read] > $core}]
        set analog [expr {[waves::at $table runa $read] > $half}]
        set reset [expr {[waves::at $table rst $read] > $half}]
        if {$flag != $analog || ($reset && $flag)} {
            incr errors
        }
    }
    return $errors
}

# Return the fraction of ones among the core bits of a number of periods after release
proc loop::raw_ones {run periods} {
    variable period
    set origin [dict get $run origin]
    set ones 0
    set bits 0
    foreach item [dict get $run decisions] {
        lassign $item time stage value
        if {$time <= $origin || $time > $origin + $periods * $period} {
            continue
        }
        set bit [core_bit $run $stage $time]
        if {$bit eq ""} {
            continue
        }
        incr bits
        incr ones [expr {$bit == 1}]
    }
    if {$bits == 0} {
        error "loop: no raw bit was captured"
    }
    return [list [expr {double($ones) / $bits}] $bits]
}

# Return the worst ladder-tap deviations at the latch instants, in mV, from their level at release
proc loop::tap_deviation {run} {
    set table [dict get $run table]
    set half [dict get $run half]
    set origin [dict get $run origin]
    if {$origin <= 0} {
        error "loop: tap deviations need a release of rst, where the taps are quiet"
    }
    set worst [dict create latch 0.0 dac 0.0]
    foreach clock {ph1 ph2} {
        foreach edge [waves::crossings $table $clock $half fall] {
            if {$edge <= $origin} {
                continue
            }
            foreach {kind taps} {latch {thp thm} dac {dacp dacm}} {
                foreach tap $taps {
                    set deviation [expr {1e3 * abs([waves::at $table $tap $edge] - [waves::at $table $tap $origin])}]
                    dict set worst $kind [expr {max([dict get $worst $kind], $deviation)}]
                }
            }
        }
    }
    return $worst
}

# Return the differential tap errors of the closed loop at every latch instant and amplify end
# The threshold difference thp - thm and the DAC difference dacp - dacm are read just before each
# falling phase edge after the loop closes, against their levels at release. Their common modes are left
# out, because only the differences move the map.
proc loop::tap_differentials {run} {
    variable lead
    set table [dict get $run table]
    set half [dict get $run half]
    set origin [dict get $run origin]
    if {$origin <= 0} {
        error "loop: tap differentials need a release of rst, where the taps are quiet"
    }
    set closed [closure $run]
    set threshold_at_release [expr {[waves::at $table thp $origin] - [waves::at $table thm $origin]}]
    set dac_at_release [expr {[waves::at $table dacp $origin] - [waves::at $table dacm $origin]}]
    set thresholds {}
    set dacs {}
    set ratios {}
    foreach clock {ph1 ph2} {
        foreach edge [waves::crossings $table $clock $half fall] {
            if {$edge <= $closed} {
                continue
            }
            set time [expr {$edge - $lead}]
            set threshold [expr {[waves::at $table thp $time] - [waves::at $table thm $time]}]
            set dac [expr {[waves::at $table dacp $time] - [waves::at $table dacm $time]}]
            lappend thresholds $threshold
            lappend dacs $dac
            lappend ratios [expr {$threshold / $dac}]
        }
    }
    if {[llength $ratios] < 3} {
        error "loop: [llength $ratios] phase edges after loop closure are too few for tap differentials"
    }
    return [dict create \
        tap_ratio [math::statistics::mean $ratios] \
        tap_ratio_spread_ppm [expr {1e6 * [math::statistics::stdev $ratios]}] \
        th_diff_shift_mv [expr {1e3 * ([math::statistics::mean $thresholds] - $threshold_at_release)}] \
        th_diff_spread_mv [expr {1e3 * [math::statistics::stdev $thresholds]}] \
        dac_diff_shift_mv [expr {1e3 * ([math::statistics::mean $dacs] - $dac_at_release)}] \
        dac_diff_spread_mv [expr {1e3 * [math::statistics::stdev $dacs]}] \
        tap_edges [llength $ratios]]
}

# Print the figures of the loop bench or of one start case
proc loop::main {mode files} {
    if {$mode ni {loop startup} || [llength $files] != 1} {
        error "usage: tclsh scripts/loop_figures.tcl loop|startup FILE"
    }
    set run [analyse [waves::read [lindex $files 0]]]
    if {$mode eq "loop"} {
        lassign [raw_ones $run 200] ones bits
        waves::figure raw_ones $ones
        waves::figure raw_bits $bits
        dict for {kind value} [tap_deviation $run] {
            waves::figure tap_dev_${kind}_mv $value
        }
    }
    dict for {name value} [dict merge [startup $run] [tap_differentials $run]] {
        waves::figure $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "loop_figures: $message"
        exit 1
    }
}
