# Start sequence sweep of the loop model

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts start_sweep.tcl]

# Ideal map at slope 1.95, noiseless
set ideal [dict create vref 1.0 slope_lo 1.95 offset_lo 0.95 slope_mid 1.95 offset_mid 0.0 \
    slope_hi 1.95 offset_hi -0.95 break_lo -0.25 break_hi 0.25 threshold_noise_v 0.0 \
    state_noise_v 0.0 clip_v 1.5]

proc params_file {name values} {
    set lines [list "# Noiseless map for the start sweep"]
    dict for {key value} $values {
        lappend lines "$key $value"
    }
    makeFile [join $lines \n] $name
}

proc figure {text name} {
    if {![regexp -line "^$name = (.+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

proc sweep {args} {
    puts "start_sweep.test: start_sweep.tcl $args"
    exec tclsh $::script {*}$args
}

set nominal [params_file start_nominal.params $ideal]

# A high threshold above the +Vref/2 tap leaves stage A's +1 to the loop
set late [params_file start_late.params [dict replace $ideal break_hi 0.55]]

test sweep-1 {every case of the grid shows all decisions within 4 periods} -body {
    set text [sweep]
    set worst [figure $text worst_periods]
    list [figure $text cases] [expr {$worst <= 4.0}] $worst [string match {*release 119.6 ns} [figure $text worst_case]] \
        [figure $text free_unfinished] [string is double -strict [figure $text worst_free_periods]]
} -result {432 1 3.9992 1 0 1}

test sweep-2 {each release instant gives its known count} -body {
    lmap release {20 90 119.4 119.6} {
        figure [sweep -release $release $nominal] worst_periods
    }
} -result {3.7960 3.2360 3.0008 3.9992}

test sweep-3 {the closed loop of the ideal map shows all decisions in 13 periods} -body {
    figure [sweep -release 20 $nominal] worst_free_periods
} -result 13.0000

test sweep-4 {the worst release is kept in either order} -body {
    list [figure [sweep -release {20 119.6} $nominal] worst_case] [figure [sweep -release {119.6 20} $nominal] worst_case]
} -result {{start_nominal.params, release 119.6 ns} {start_nominal.params, release 119.6 ns}}

test sweep-5 {the worst parameter file is kept in either order} -body {
    set first [sweep -release 20 $nominal $late]
    set second [sweep -release 20 $late $nominal]
    list [figure $first worst_periods] [figure $first worst_case] [figure $second worst_periods] [figure $second worst_case]
} -result {8.2960 {start_late.params, release 20 ns} 8.2960 {start_late.params, release 20 ns}}

test sweep-6 {thresholds beyond the start taps report more than 4 periods or fail} -body {
    set path [params_file start_beyond.params [dict replace $ideal break_hi 0.6]]
    if {[catch {sweep $path} text]} {
        return failed
    }
    expr {[figure $text worst_periods] > 4.0 ? "late" : "within 4 periods: $text"}
} -match regexp -result {^(failed|late)$}

test sweep-7 {a stage that never decides -1 fails at the period limit} -body {
    sweep -release 20 [params_file start_never.params [dict replace $ideal break_lo -1.6]]
} -returnCodes error -match glob -result {*simulation of start_never.params, release 20 ns failed*not shown all three decisions 40 periods*}

test input-1 {a missing parameter file fails} -body {
    sweep [file join [temporaryDirectory] start_none.params]
} -returnCodes error -match glob -result {*no parameter file*}

test input-2 {an unparsed parameter line fails in the model} -body {
    sweep -release 20 [params_file start_garbled.params [dict replace $ideal slope_mid 1.95x]]
} -returnCodes error -match glob -result {*failed*line 5 is not a known 'name value' pair*}

test input-3 {a parameter file without a name fails in the model} -body {
    sweep -release 20 [params_file start_short.params [dict remove $ideal break_hi]]
} -returnCodes error -match glob -result {*failed*has no break_hi*}

test input-4 {a release outside the period fails} -body {
    sweep -release {20 125} $nominal
} -returnCodes error -match glob -result {*release time '125' is not a time*}

test input-5 {an unknown option fails} -body {
    sweep -seed 3 $nominal
} -returnCodes error -match glob -result {*unknown option -seed*}

foreach name {nominal late beyond never garbled short} {
    removeFile start_$name.params
}
cleanupTests
