# Model bench figures

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_bench.tcl]

# Write a scratch file and return its path
proc scratch {name text} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Samples {level x next decision vref} of a stage whose comparators trip at the given inputs
proc staircase {levels low high} {
    lmap level $levels {
        set x [expr {$level - 0.00002}]
        list $level $x 0.0 [expr {$x > $high ? 1 : $x < $low ? -1 : 0}] 1.0
    }
}

set levels {-0.2590 -0.2585 -0.2580 -0.2575 -0.2570 0.2630 0.2635 0.2640 0.2645 0.2650 0.0 0.4 -0.4}

test trip-1 {the upper trip point lies between its bracketing inputs} -body {
    lassign [bench::trip [staircase $levels -0.25775 0.26425] hi] trip width
    format "%.5f %.5f" $trip $width
} -result {0.26423 0.00050}

test trip-2 {the lower trip point is not taken for the upper one} -body {
    lassign [bench::trip [staircase $levels -0.25775 0.26425] lo] trip width
    format "%.5f %.5f" $trip $width
} -result {-0.25777 0.00050}

test trip-3 {a comparator that never trips fails} -body {
    bench::trip [staircase $levels -0.25775 0.5] hi
} -returnCodes error -match glob -result {*did not both trip*}

test bracket-1 {the bracket is returned as input levels} -body {
    lrange [bench::bracket [staircase $levels -0.25775 0.26425] hi] 0 1
} -result {0.2640 0.2645}

test fine-1 {nine fine steps of 0.1 mV fill a 1 mV bracket} -body {
    lmap level [bench::fine 0.263 0.264 9] {format %.4f $level}
} -result {0.2631 0.2632 0.2633 0.2634 0.2635 0.2636 0.2637 0.2638 0.2639}

test alternate-1 {two staircases are interleaved, the longer one runs on} -body {
    bench::alternate {a b c} {1 2}
} -result {a 1 b 2 c}

test integrate-1 {a flat density integrates to density times bandwidth} -body {
    set path [scratch flat.txt " frequency      inoise_spectrum\n 1e3 1e-16\n 1e6 1e-16\n 1e9 1e-16\n 1e11 1e-16\n"]
    format %.4g [bench::integrate $path 5e8]
} -result {5e-08}

test integrate-2 {a garbled density table fails} -body {
    set path [scratch garbled.txt " frequency      inoise_spectrum\n 1e3 1e-16\n 1e6 nonsense\n"]
    bench::integrate $path 5e5
} -returnCodes error -match glob -result {*garbled*}

test integrate-3 {a missing density table fails} -body {
    bench::integrate [file join [temporaryDirectory] absent.txt] 1e9
} -returnCodes error -match glob -result {*no file*}

test preamp-1 {the phase runs from the clock's middle to the outputs' fall} -body {
    set table [dict create time {0 1e-9 2e-9 3e-9 4e-9} clock {0 0 3.3 3.3 3.3} \
        hi_outp {3.3 3.3 3.3 2.7 1.5} hi_outn {3.3 3.3 3.3 2.5 2.1}]
    format %.3g [bench::preamp_time $table hi_outp hi_outn]
} -result {1.36e-09}

test preamp-2 {outputs that stay high fail} -body {
    set table [dict create time {0 1e-9 2e-9} clock {0 3.3 3.3} hi_outp {3.3 3.3 3.3} hi_outn {3.3 3.3 3.3}]
    bench::preamp_time $table hi_outp hi_outn
} -returnCodes error -match glob -result {*never fall*}

test contribution-1 {the ladder's contributions are summed} -body {
    set path [scratch noise.txt "onoise_total = 4e-07\nonoise_total_n.xlad.xr1.nr1_body thermal noise = 1e-09\nonoise_total_n.xlad.xr2.nr1_body thermal noise = 3e-09\nonoise_total_rhp = 5e-08\n"]
    lmap value [list [bench::contribution $path {^onoise_total$}] \
        [bench::contribution $path {^onoise_total_n\.xlad\.xr[0-9]+\.nr1_.*thermal}]] {format %.3g $value}
} -result {4e-07 4e-09}

test contribution-2 {a noise list without the ladder fails} -body {
    set path [scratch quiet.txt "onoise_total = 4e-07\nonoise_total_rhp = 5e-08\n"]
    bench::contribution $path {^onoise_total_n\.xlad\.}
} -returnCodes error -match glob -result {*lists no noise*}

test state-1 {kT/C of Cs at 27 C carried by the stage gain} -body {
    format %.4g [bench::state_noise 27]
} -result {0.0002597}

test extracted-1 {a drawn stage passes} -body {
    bench::extracted [scratch drawn.spice ".subckt stage a b\nX1 a b c vss sg13_hv_nmos w=1u l=1u pre_layout=0\n.ends\n"]
} -result 1

test extracted-2 {a schematic stage fails} -body {
    bench::extracted [scratch schematic.spice ".subckt stage a b\nxota a b c ota\nX1 a b c vss sg13_hv_nmos w=1u l=1u\n.ends\n"]
} -returnCodes error -match glob -result {*schematic*}

test extracted-3 {a netlist without the stage fails} -body {
    bench::extracted [scratch other.spice ".subckt ladder a b\n.ends\n"]
} -returnCodes error -match glob -result {*holds no stage*}

test figures-1 {a figure that a script did not print fails} -body {
    bench::figure [bench::figures "raw_ones = 0.5   xor4_ones = 0.4999"] kept_bits stream
} -returnCodes error -match glob -result {*printed no kept_bits*}

test figures-2 {figures on one line are all read} -body {
    set values [bench::figures "raw_ones = 0.5   xor4_ones = 0.4999\nkept_bits = 1000000"]
    list [bench::figure $values xor4_ones stream] [bench::figure $values kept_bits stream]
} -result {0.4999 1000000}

test stimulus-1 {each level starts in the middle of ph2 and holds one period} -body {
    set path [file join [temporaryDirectory] stimulus]
    file mkdir $path
    set stop [bench::stimulus $path {0.1 -0.2}]
    set handle [open [file join $path stimulus.spice]]
    set text [read $handle]
    close $handle
    file delete -force $path
    list [format %.4g $stop] [string trim $text]
} -result {7.65e-07 {.param tstop=765n
vx x 0 pwl(0 0 465n 0 466n 0.1 590n 0.1 591n -0.2)}}

cleanupTests
