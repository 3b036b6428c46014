# Figures of the stage transient

source [file join [file dirname [info script]] waves.tcl]

namespace eval stage {
    variable period 125e-9
    variable settle 15e-9
    variable lead 1e-9
    variable warmup 4
}

# Fit a straight line by least squares, returning slope and intercept
proc stage::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "stage: a branch needs two points, it has $count"
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "stage: the points of a branch share one input"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Pair each sampled input with the output of the following amplify phase
proc stage::cloud {table} {
    variable period
    variable settle
    variable lead
    variable warmup
    set half [expr {[waves::supply $table vdda] / 2}]
    set end [lindex [dict get $table time] end]
    set amplify [waves::crossings $table ph2 $half fall]
    set points {}
    set index 0
    foreach edge [waves::crossings $table ph1 $half fall] {
        if {[incr index] <= $warmup} {
            continue
        }
        set next ""
        foreach candidate $amplify {
            if {$candidate > $edge} {
                set next $candidate
                break
            }
        }
        if {$next eq "" || $next - $edge > $period} {
            continue
        }
        set vref [waves::at $table vref $edge]
        set decision [waves::decision $table ahi alo [expr {$edge + $settle}] $half]
        lappend points [list [waves::at $table xin $edge] [waves::at $table xa [expr {$next - $lead}]] $decision $vref]
    }
    return $points
}

# Fit each branch and print its slope and offset
proc stage::main {path} {
    set points [cloud [waves::require [waves::read $path] {ph1 ph2 xin xa ahi alo vref vdda}]]
    set vref 0.0
    foreach point $points {
        set vref [expr {$vref + [lindex $point 3] / [llength $points]}]
    }
    waves::figure vref_v $vref
    foreach {value name} {-1 lo 0 mid 1 hi} {
        set branch {}
        foreach point $points {
            if {[lindex $point 2] == $value} {
                lappend branch [lrange $point 0 1]
            }
        }
        lassign [line $branch] slope intercept
        waves::figure slope $slope
        waves::figure slope_$name $slope
        waves::figure offset_${name}_pct_fs [expr {100 * $intercept / $vref}]
        waves::figure points_$name [llength $branch]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage::main [lindex $argv 0]} message]} {
        puts stderr "stage_figures: $message"
        exit 1
    }
}
