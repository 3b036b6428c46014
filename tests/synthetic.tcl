# Synthetic waveforms with known answers

namespace eval synthetic {
    variable period 125e-9
    variable step 1e-9
}

# Build a loop table from decision lists of both stages, one entry a period
proc synthetic::loop {args} {
    variable period
    variable step
    array set option {-adecisions {} -bdecisions {} -release 100e-9 -start 247e-9 -periods 10 -states {} -vref 1.0
        -flip {} -runfrom 1e9 -guard {} -late {}}
    array set option $args
    set supply 3.3
    set core 1.2
    set count [expr {int($option(-periods) * $period / $step)}]
    set names {time ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref rawa rawb clk run runa thp thm dacp dacm vdda vddd}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time, $period)}]
        set ph1 [expr {$phase >= 2e-9 && $phase < 59e-9 ? $supply : 0.0}]
        set ph2 [expr {$phase >= 65e-9 && $phase < 122e-9 ? $supply : 0.0}]
        set rst [expr {$time < $option(-release) ? $supply : 0.0}]
        set rsts [expr {$time < $option(-start) || [inside $time $option(-guard)] ? $supply : 0.0}]

        # Hold each decision from its latch edge to the next
        set adecision [held $option(-adecisions) [expr {($time - 59e-9) / $period}]]
        set bdecision [held $option(-bdecisions) [expr {($time - 122e-9) / $period}]]
        set state [held $option(-states) [expr {($time - 122e-9) / $period}]]
        # The level-shifted bits, each held from its latch edge to the next, and the register clock.
        # A capture cycle in -flip holds the wrong bit, and one in -late holds it for stage a only
        # until the capture edge.
        set acapture [expr {int(floor(($time - 59e-9) / $period)) + 1}]
        set bcapture [expr {int(floor(($time - 122e-9) / $period)) + 1}]
        set late [expr {"a$acapture" in $option(-late) && $phase < 2e-9}]
        set rawa [held_bit $option(-adecisions) [expr {($time - 59e-9) / $period}] \
            [expr {"a$acapture" in $option(-flip) || $late}]]
        set rawb [held_bit $option(-bdecisions) [expr {($time - 122e-9) / $period}] [expr {"b$bcapture" in $option(-flip)}]]
        set running [expr {$time >= $option(-runfrom) ? 1 : 0}]
        set row [list $time $ph1 $ph2 $rst $rsts \
            [expr {$adecision > 0 ? $supply : 0.0}] [expr {$adecision < 0 ? $supply : 0.0}] \
            [expr {$bdecision > 0 ? $supply : 0.0}] [expr {$bdecision < 0 ? $supply : 0.0}] \
            $state [expr {-$state}] 0.002 -0.001 $option(-vref) \
            [expr {$rawa * $core}] [expr {$rawb * $core}] [expr {$ph1 > 0 ? $core : 0.0}] \
            [expr {$running * $core}] [expr {$running * $supply}] \
            1.325 1.075 1.7 0.7 $supply $core]
        foreach name $names value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

# Report whether a time lies in one of a list of windows
proc synthetic::inside {time windows} {
    foreach {from to} $windows {
        if {$time >= $from && $time < $to} {
            return 1
        }
    }
    return 0
}

# Return the entry held at a fractional period index, 0 before the first
proc synthetic::held {values position} {
    if {$position < 0} {
        return 0
    }
    set index [expr {int(floor($position))}]
    if {$index >= [llength $values]} {
        return 0
    }
    return [lindex $values $index]
}

# Return a level-shifted bit, optionally flipped
proc synthetic::held_bit {values position flip} {
    set bit [expr {[held $values $position] != 0}]
    return [expr {$flip ? !$bit : $bit}]
}

# Write a table as ngspice wrdata does
proc synthetic::write {table path} {
    set handle [open $path w]
    puts $handle [join [dict keys $table] "  "]
    set columns [dict values $table]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $columns {
            lappend row [format %.7e [lindex $column $index]]
        }
        puts $handle [join $row "  "]
    }
    close $handle
}
