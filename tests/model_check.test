# Loop model against a stage check set, and its stream

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set check [file join $here .. scripts model_check.tcl]
set stream [file join $here .. scripts stream.tcl]

# A stage with unequal slopes, asymmetric offsets and breakpoints
set stage [dict create vref 1.05 slope_lo 1.91 offset_lo 0.96 slope_mid 1.95 offset_mid 0.002 \
    slope_hi 1.93 offset_hi -0.94 break_lo -0.246 break_hi 0.253 threshold_noise_v 0.0003 \
    state_noise_v 0.0001 clip_v 1.575]

proc stage_map {stage x} {
    set branch [expr {$x > [dict get $stage break_hi] ? "hi" : $x < [dict get $stage break_lo] ? "lo" : "mid"}]
    expr {[dict get $stage slope_$branch] * $x + [dict get $stage offset_$branch]}
}

proc params_file {name values} {
    set lines [list "# Stage of known map for the model check"]
    dict for {key value} $values {
        lappend lines "$key $value"
    }
    makeFile [join $lines \n] $name
}

# Seeded inputs over the range, and 2 mV either side of each breakpoint of the model
proc check_file {name stage model} {
    expr {srand(7)}
    set half [expr {[dict get $stage vref] / 2}]
    set inputs [lmap index [lrepeat 100 x] {expr {$half * (2 * rand() - 1)}}]
    foreach key {break_lo break_hi} {
        lappend inputs [expr {[dict get $model $key] - 0.002}] [expr {[dict get $model $key] + 0.002}]
    }
    makeFile [join [lmap x $inputs {format "%.9f %.9f" $x [stage_map $stage $x]}] \n] $name
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test check-1 {an exact model gives about zero} -body {
    set text [exec tclsh $check [params_file exact.params $stage] [check_file exact.txt $stage $stage]]
    list [figure $text points] [expr {[figure $text rms_pct_fs] < 1e-6}]
} -result {104 1}

test check-2 {a breakpoint 5 mV off fails the 1% figure through the points beside it} -body {
    set moved [dict replace $stage break_hi 0.258]
    set text [exec tclsh $check [params_file moved.params $moved] [check_file moved.txt $stage $moved]]
    set rms [figure $text rms_pct_fs]
    list [expr {$rms > 1.0}] [format %.3f [figure $text worst_x]]
} -result {1 0.256}

test check-3 {an offset off by its sign is seen} -body {
    set flipped [dict replace $stage offset_hi 0.94]
    set text [exec tclsh $check [params_file flipped.params $flipped] [check_file flipped.txt $stage $flipped]]
    expr {[figure $text rms_pct_fs] > 50}
} -result 1

test check-4 {the model reads the file that the fit writes} -body {
    set cloud [makeFile [join [lmap index [lsearch -all [lrepeat 41 x] x] {
        set x [expr {-0.5 + $index / 40.0 + 0.0003}]
        format "%.9f %.9f %d" $x [stage_map $stage $x] [expr {$x > 0.253 ? 1 : $x < -0.246 ? -1 : 0}]
    }] \n] cloud.txt]
    set trips [makeFile "trip_lo -0.246\ntrip_hi 0.253\nvref 1.05" trips.txt]
    set noise [makeFile "threshold_noise_v 0.0003\nstate_noise_v 0.0001" noise.txt]
    set fitted [file join [temporaryDirectory] fitted.params]
    exec tclsh [file join $here .. scripts fit.tcl] $cloud $trips $noise $fitted
    set text [exec tclsh $check $fitted [check_file fitted.txt $stage $stage]]
    expr {[figure $text rms_pct_fs] < 1e-4}
} -result 1

test input-1 {a parameter file without a name fails in the model} -body {
    exec tclsh $check [params_file short.params [dict remove $stage clip_v]] [check_file exact.txt $stage $stage]
} -returnCodes error -match glob -result {*has no clip_v*}

test input-2 {an unparsed parameter line fails in the model} -body {
    exec tclsh $check [params_file garbled.params [dict replace $stage slope_mid 1.95x]] [check_file exact.txt $stage $stage]
} -returnCodes error -match glob -result {*line 5 is not a known 'name value' pair*}

test input-3 {a garbled check set fails} -body {
    exec tclsh $check [params_file exact.params $stage] [makeFile "0.1 0.2\n0.2 0.4 7" garbled.txt]
} -returnCodes error -match glob -result {*line 2 has 3 fields, not 2*}

test input-4 {a truncated check set fails} -body {
    set path [file join [temporaryDirectory] truncated.txt]
    set handle [open $path w]
    puts -nonewline $handle "0.1 0.2\n0.2 0."
    close $handle
    exec tclsh $check [params_file exact.params $stage] $path
} -returnCodes error -match glob -result {*truncated*}

# Short stream of the nominal model through the post-processor
set nominal [file join $here cases model_nominal.params]
set folder [file join [temporaryDirectory] stream]

test stream-1 {a short stream keeps its bits and prints every figure} -body {
    set text [exec tclsh $stream -params $nominal -bits 2000 -seed 3 -out $folder]
    list [figure $text kept_bits] [expr {[figure $text raw_bits] > 8000}] \
        [expr {abs([figure $text raw_ones] - 0.5) < 0.05}] [regexp -all -line {^kept_serial_lag_\d = } $text]
} -result {2000 1 1 8}

test stream-2 {each kept word is the spaced XOR of its raw block after four discarded} -body {
    set words {}
    foreach name {raw kept} {
        set handle [open [file join $folder $name.txt]]
        set $name [regsub -all {\s} [read $handle] {}]
        close $handle
    }
    set expected ""
    for {set block 4} {[string length $expected] < [string length $kept]} {incr block} {
        for {set lane 0} {$lane < 8} {incr lane} {
            set bit 0
            foreach offset {0 8 16 24} {
                set bit [expr {$bit ^ [string index $raw [expr {32 * $block + $lane + $offset}]]}]
            }
            append expected $bit
        }
    }
    expr {$expected eq $kept}
} -result 1

test stream-3 {a missing parameter file fails} -body {
    exec tclsh $stream -params [file join [temporaryDirectory] none.params] -bits 800 -out $folder
} -returnCodes error -match glob -result {*no parameter file*}

test stream-4 {a model that stops fails the stream} -body {
    exec tclsh $stream -params [params_file short.params [dict remove $stage vref]] -bits 800 -out $folder
} -returnCodes error -match glob -result {*has no vref*}

file delete -force $folder
foreach name {exact moved flipped fitted cloud trips noise garbled truncated} {
    removeFile $name.txt
}
foreach name {exact moved flipped short garbled fitted} {
    removeFile $name.params
}
cleanupTests
