# Stage branch fit

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stage_figures.tcl]

# Build a stage table whose map has known slopes and offsets
proc stage_table {inputs slopes offsets vref} {
    set period 125e-9
    set table [dict create time {} ph1 {} ph2 {} xin {} xa {} ahi {} alo {} vref {} vdda {}]
    set count [expr {int(([llength $inputs] + 3) * $period / 1e-9)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 1e-9}]
        set phase [expr {fmod($time, $period)}]
        set cycle [expr {int($time / $period)}]
        set sampled [expr {$phase < 59e-9 ? $cycle - 1 : $cycle}]
        set x [expr {$cycle - 2 >= 0 && $cycle - 2 < [llength $inputs] ? [lindex $inputs $cycle-2] : 0.0}]
        set held [expr {$sampled - 2 >= 0 && $sampled - 2 < [llength $inputs] ? [lindex $inputs $sampled-2] : 0.0}]
        set decision [expr {$held > 0.25 * $vref ? 1 : $held < -0.25 * $vref ? -1 : 0}]
        set branch [expr {$decision + 1}]
        set output [expr {[lindex $slopes $branch] * $held + [lindex $offsets $branch] * $vref}]
        dict lappend table time $time
        dict lappend table ph1 [expr {$phase >= 2e-9 && $phase < 59e-9 ? 3.3 : 0.0}]
        dict lappend table ph2 [expr {$phase >= 65e-9 && $phase < 122e-9 ? 3.3 : 0.0}]
        dict lappend table xin $x
        dict lappend table xa $output
        dict lappend table ahi [expr {$decision > 0 ? 3.3 : 0.0}]
        dict lappend table alo [expr {$decision < 0 ? 3.3 : 0.0}]
        dict lappend table vref $vref
        dict lappend table vdda 3.3
    }
    return $table
}

set inputs {-0.45 -0.40 -0.35 -0.30 -0.18 -0.09 0 0.09 0.18 0.30 0.35 0.40 0.45}

test line-1 {a straight line is fitted exactly} -body {
    lmap value [stage::line {{0 1} {1 3} {2 5}}] {format %.6f $value}
} -result {2.000000 1.000000}

test line-2 {one point is no branch} -body {
    stage::line {{0 1}}
} -returnCodes error -match glob -result {*two points*}

test cloud-1 {each branch keeps its own slope and offset} -body {
    set table [stage_table $inputs {1.91 1.95 1.93} {0.95 0.001 -0.95} 1.0]
    set points [stage::cloud $table]
    set fits {}
    foreach value {-1 0 1} {
        set branch {}
        foreach point $points {
            if {[lindex $point 2] == $value} {
                lappend branch [lrange $point 0 1]
            }
        }
        lappend fits {*}[lmap number [stage::line $branch] {format %.4f $number}]
    }
    set fits
} -result {1.9100 0.9500 1.9500 0.0010 1.9300 -0.9500}

test cloud-2 {inputs in falling order give the same slopes} -body {
    set table [stage_table [lreverse $inputs] {1.91 1.95 1.93} {0.95 0.001 -0.95} 1.0]
    set path [makeFile {} reversed.txt]
    set handle [open $path w]
    puts $handle [join [dict keys $table] "  "]
    set columns [dict values $table]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $handle [join [lmap column $columns {lindex $column $index}] "  "]
    }
    close $handle
    set text [exec tclsh [file join $here .. scripts stage_figures.tcl] $path]
    regexp -all -inline -line {^slope_\w+ = \S+$} $text
} -result {{slope_lo = 1.91} {slope_mid = 1.95} {slope_hi = 1.93}}

test input-1 {a missing file fails} -body {
    exec tclsh [file join $here .. scripts stage_figures.tcl] [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no file*}

test input-2 {a table without the output column fails} -body {
    exec tclsh [file join $here .. scripts stage_figures.tcl] [file join $here cases no_output_stage.txt]
} -returnCodes error -match glob -result {*no column xa*}

removeFile reversed.txt
cleanupTests
