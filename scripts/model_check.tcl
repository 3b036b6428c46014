# Model error against a stage check set

source [file join [file dirname [info script]] fit.tcl]

namespace eval check {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/chep_model.sv benches/model_check_tb.sv}
}

# Read the vref of a parameter file, leaving every other check to the model
proc check::vref {path} {
    foreach row [fit::lines $path] {
        lassign $row number line
        if {[lindex $line 0] eq "vref" && [llength $line] == 2} {
            set vref [fit::number $path $number [lindex $line 1]]
            if {$vref <= 0} {
                error "model_check: $path gives vref $vref, not a positive voltage"
            }
            return $vref
        }
    }
    error "model_check: $path has no vref"
}

# Read the check set as pairs of input and stage output
proc check::points {path} {
    set points {}
    foreach row [fit::lines $path] {
        lassign $row number line
        if {[llength $line] != 2} {
            error "model_check: $path line $number has [llength $line] fields, not 2 (x_k x_next_stage): $line"
        }
        lappend points [lmap value $line {fit::number $path $number $value}]
    }
    if {![llength $points]} {
        error "model_check: $path holds no points"
    }
    return $points
}

# Map every input through the model's stage A
proc check::simulate {params inputs} {
    variable root
    variable sources
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_check.[pid]]
    file mkdir $folder
    try {
        set handle [open [file join $folder inputs.txt] w]
        puts $handle [join $inputs \n]
        close $handle
        set program [file join $folder model_check.vvp]
        exec iverilog -g2012 -o $program {*}[lmap source $sources {file join $root $source}] >@stdout 2>@stderr
        exec vvp -n $program +params=[file normalize $params] +inputs=[file join $folder inputs.txt] \
            +outputs=[file join $folder outputs.txt] >@stdout 2>@stderr
        set handle [open [file join $folder outputs.txt]]
        set outputs [split [string trim [read $handle]] \n]
        close $handle
    } finally {
        file delete -force $folder
    }
    if {[llength $outputs] != [llength $inputs]} {
        error "model_check: the model mapped [llength $outputs] of [llength $inputs] inputs"
    }
    return $outputs
}

proc check::main {arguments} {
    if {[llength $arguments] != 2} {
        error "model_check: usage: model_check.tcl PARAMS CHECKSET"
    }
    lassign $arguments params checkset
    set vref [vref $params]
    set points [points $checkset]
    puts "model_check: mapping [llength $points] inputs of $checkset"
    set outputs [simulate $params [lmap point $points {lindex $point 0}]]

    # Sum the squared errors and keep the worst point
    set sum 0.0
    set worst 0.0
    set worst_x 0.0
    foreach point $points model $outputs {
        lassign $point x stage
        set difference [expr {$model - $stage}]
        set sum [expr {$sum + $difference ** 2}]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set worst_x $x
        }
    }
    puts "points = [llength $points]"
    puts [format "rms_pct_fs = %.6g" [expr {100 * sqrt($sum / [llength $points]) / $vref}]]
    puts [format "worst_pct_fs = %.6g" [expr {100 * $worst / $vref}]]
    puts [format "worst_x = %.6g" $worst_x]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
