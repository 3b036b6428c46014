# Waveform tables from ngspice wrdata

namespace eval waves {}

# Read a table written with wr_singlescale and wr_vecnames
proc waves::read {path} {
    if {![file exists $path]} {
        error "waves: no file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waves: $path holds no samples"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "waves: $path does not start with a time column"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "waves: $path line $number has [llength $line] fields, not $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                error "waves: $path line $number: '$value' is no number"
            }
            lset columns $index end+1 $value
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    set times [dict get $table time]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times $index-1]} {
            error "waves: $path: time does not rise at sample $index"
        }
    }
    return $table
}

# Return one column, failing when it is absent
proc waves::column {table name} {
    if {![dict exists $table $name]} {
        error "waves: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a column at a time inside the table
proc waves::at {table name time} {
    set times [dict get $table time]
    set values [column $table $name]
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "waves: time $time lies outside the table"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# List the times where a column crosses a level, rising or falling
proc waves::crossings {table name level direction} {
    set times [dict get $table time]
    set values [column $table $name]
    set found {}
    set previous [lindex $values 0]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $previous) / ($value - $previous)}]
        } elseif {$direction ni {rise fall}} {
            error "waves: direction must be rise or fall"
        }
        set previous $value
    }
    return $found
}

# Decide a stage from its latched comparator outputs
proc waves::decision {table high low time threshold} {
    set up [expr {[at $table $high $time] > $threshold}]
    set down [expr {[at $table $low $time] > $threshold}]
    if {$up && $down} {
        error "waves: both comparators of $high and $low are set at $time"
    }
    return [expr {$up - $down}]
}

# Print a figure as the sign-off reads it
proc waves::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Fail unless a table holds every named column
proc waves::require {table names} {
    foreach name $names {
        column $table $name
    }
    return $table
}

# Return the supply level, failing when it sags after power-up as a run cut short leaves it
proc waves::supply {table name {settle 100e-9}} {
    set times [dict get $table time]
    set values [column $table $name]
    set level [tcl::mathfunc::max {*}$values]
    foreach time $times value $values {
        if {$time > $settle && $value < 0.9 * $level} {
            error "waves: $name sags to $value at $time, so the run was cut short"
        }
    }
    return $level
}
