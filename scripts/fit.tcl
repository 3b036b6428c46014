# Branch fit of a stage cloud

package require math::statistics

namespace eval fit {
    # A decision may disagree with the bisected trip points by this much, because the cloud's
    # comparators carry noise and the trip points were found on a separate run
    variable margin 1e-3
    variable branches {lo -1 mid 0 hi 1}
}

# Read the lines of a file that carry data, each as its line number and fields
proc fit::lines {path} {
    if {![file exists $path]} {
        error "fit: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$text eq ""} {
        error "fit: $path is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "fit: $path is truncated, its last line has no end"
    }
    set rows {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "fit: $path line $number is garbled: $line"
        }
        lappend rows [list $number $line]
    }
    return $rows
}

# Check that a field is a finite number
proc fit::number {path number value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "fit: $path line $number: '$value' is no finite number"
    }
    return $value
}

# Read a cloud of x_k, x_next and the stage's own decision
proc fit::cloud {path} {
    set points {}
    foreach row [lines $path] {
        lassign $row number line
        if {[llength $line] != 3} {
            error "fit: $path line $number has [llength $line] fields, not 3 (x_k x_next d): $line"
        }
        lassign $line x y decision
        number $path $number $x
        number $path $number $y
        if {$decision ni {-1 0 1}} {
            error "fit: $path line $number: decision '$decision' is not -1, 0 or 1"
        }
        lappend points [list $x $y $decision $number]
    }
    if {![llength $points]} {
        error "fit: $path holds no points"
    }
    return $points
}

# Read a file of 'name value' lines that must set exactly the given names
proc fit::named {path names} {
    set values [dict create]
    foreach row [lines $path] {
        lassign $row number line
        if {[llength $line] != 2 || [lindex $line 0] ni $names} {
            error "fit: $path line $number is not one of '[join $names {, }]' and a value: $line"
        }
        lassign $line name value
        if {[dict exists $values $name]} {
            error "fit: $path line $number sets $name a second time"
        }
        dict set values $name [number $path $number $value]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "fit: $path has no $name, it may be truncated"
        }
    }
    return $values
}

# Check each decision against the trip points
proc fit::check {path points trips} {
    variable margin
    set low [dict get $trips trip_lo]
    set high [dict get $trips trip_hi]
    if {$low >= $high} {
        error "fit: trip_lo $low is not below trip_hi $high"
    }
    set xs [lmap point $points {lindex $point 0}]
    set smallest [tcl::mathfunc::min {*}$xs]
    set largest [tcl::mathfunc::max {*}$xs]
    foreach name {trip_lo trip_hi} {
        set trip [dict get $trips $name]
        if {$trip <= $smallest || $trip >= $largest} {
            error "fit: $name $trip lies outside the cloud, which spans $smallest to $largest"
        }
    }
    foreach point $points {
        lassign $point x y decision number
        switch -- $decision {
            -1 {set fits [expr {$x < $low + $margin}]}
            0  {set fits [expr {$x > $low - $margin && $x < $high + $margin}]}
            1  {set fits [expr {$x > $high - $margin}]}
        }
        if {!$fits} {
            error "fit: $path line $number: decision $decision at $x disagrees with the trip points $low and $high"
        }
    }
}

# Fit slope and offset of each branch
proc fit::branches {points} {
    variable branches
    set fitted [dict create]
    foreach {name decision} $branches {
        set xs {}
        set ys {}
        foreach point $points {
            if {[lindex $point 2] == $decision} {
                lappend xs [lindex $point 0]
                lappend ys [lindex $point 1]
            }
        }
        if {[llength $xs] < 3} {
            error "fit: branch $name (d = $decision) has [llength $xs] points, fewer than 3"
        }
        if {[catch {math::statistics::linear-model $xs $ys} model]} {
            error "fit: branch $name cannot be fitted: $model"
        }
        lassign $model offset slope residual
        dict set fitted $name [dict create slope $slope offset $offset residual $residual points [llength $xs]]
    }
    return $fitted
}

# Gather the parameter file's values in its order
proc fit::parameters {fitted trips noise} {
    set vref [dict get $trips vref]
    set parameters [dict create vref $vref]
    foreach name {lo mid hi} {
        dict set parameters slope_$name [dict get $fitted $name slope]
        dict set parameters offset_$name [dict get $fitted $name offset]
    }
    dict set parameters break_lo [dict get $trips trip_lo]
    dict set parameters break_hi [dict get $trips trip_hi]
    dict set parameters threshold_noise_v [dict get $noise threshold_noise_v]
    dict set parameters state_noise_v [dict get $noise state_noise_v]
    dict set parameters clip_v [expr {1.5 * $vref}]
    return $parameters
}

proc fit::write {path parameters sources} {
    set handle [open $path w]
    puts $handle "# Generated by scripts/fit.tcl from [join $sources {, }]"
    dict for {name value} $parameters {
        puts $handle [format "%-18s %.9g" $name $value]
    }
    close $handle
}

proc fit::main {arguments} {
    if {[llength $arguments] != 4} {
        error "fit: usage: fit.tcl CLOUD TRIPS NOISE PARAMS"
    }
    lassign $arguments cloud_path trips_path noise_path params_path

    puts "fit: reading $cloud_path"
    set points [cloud $cloud_path]
    set trips [named $trips_path {trip_lo trip_hi vref}]
    set noise [named $noise_path {threshold_noise_v state_noise_v}]
    if {[dict get $trips vref] <= 0} {
        error "fit: $trips_path gives vref [dict get $trips vref], not a positive voltage"
    }
    dict for {name value} $noise {
        if {$value < 0} {
            error "fit: $noise_path gives a negative $name"
        }
    }

    puts "fit: checking [llength $points] points against the trip points"
    check $cloud_path $points $trips

    set fitted [branches $points]
    set parameters [parameters $fitted $trips $noise]
    write $params_path $parameters [list $cloud_path $trips_path $noise_path]
    puts "fit: wrote $params_path"

    dict for {name value} $parameters {
        puts [format "%s = %.9g" $name $value]
    }
    foreach name {lo mid hi} {
        puts "points_$name = [dict get $fitted $name points]"
        puts [format "residual_%s_v = %.3g" $name [dict get $fitted $name residual]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
