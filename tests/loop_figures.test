# Loop and start-up figures

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop_figures.tcl]
source [file join $here synthetic.tcl]

# Designed sequence A+ B0 A- B+ A0 B-, then a closed loop
set sequence [dict create -release 100e-9 -start 122e-9 -periods 12 \
    -adecisions {0 1 -1 0 1 0 -1 1 0 0 1} -bdecisions {0 0 1 -1 0 1 -1 0 1 0 0}]

test periods-1 {periods run from release to the last of the six decisions} -body {
    set run [loop::analyse [synthetic::loop {*}$sequence]]
    format %.3f [dict get [loop::startup $run] periods]
} -result [format %.3f [expr {(497e-9 - 100e-9) / 125e-9}]]

test periods-4 {a reset that rises after power-up is found as well} -body {
    set table [synthetic::loop {*}$sequence]
    dict set table rst [lmap time [dict get $table time] {expr {$time > 20e-9 && $time < 100e-9 ? 3.3 : 0.0}}]
    format %.3f [dict get [loop::startup [loop::analyse $table]] periods]
} -result [format %.3f [expr {(497e-9 - 100e-9) / 125e-9}]]

test decisions-2 {both comparators set is skipped before release and fails after it} -body {
    set table [synthetic::loop {*}$sequence]
    set before [lmap time [dict get $table time] {expr {$time > 60e-9 && $time < 90e-9 ? 3.3 : 0.0}}]
    dict set table alo [lmap value [dict get $table alo] extra $before {expr {max($value, $extra)}}]
    dict set table ahi [lmap value [dict get $table ahi] extra $before {expr {max($value, $extra)}}]
    set early [dict get [loop::startup [loop::analyse $table]] periods]
    set after [dict get $table ahi]
    dict set table ahi [lmap value $after time [dict get $table time] {expr {$time > 690e-9 && $time < 720e-9 ? 3.3 : $value}}]
    dict set table alo [lmap value [dict get $table alo] time [dict get $table time] {expr {$time > 690e-9 && $time < 720e-9 ? 3.3 : $value}}]
    list [format %.3f $early] [catch {loop::analyse $table} message] [string match "*both comparators*" $message]
} -result [list [format %.3f [expr {(497e-9 - 100e-9) / 125e-9}]] 1 1]

test periods-2 {a stage that never decides -1 fails the count} -body {
    set options [dict replace $sequence -bdecisions {0 0 1 1 0 1 0 0 1 0 0}]
    set run [loop::analyse [synthetic::loop {*}$options]]
    expr {[dict get [loop::startup $run] periods] > 12}
} -result 1

test periods-3 {no stage release at all fails every count} -body {
    set options [dict replace $sequence -start 1]
    set figures [loop::startup [loop::analyse [synthetic::loop {*}$options]]]
    list [expr {[dict get $figures periods] > 12}] [dict get $figures decisions]
} -result {1 0}

test decisions-1 {closed-loop decisions take the poorer stage, in either order} -body {
    set one [dict replace $sequence -adecisions {0 1 -1 0 1 1 -1 1 0 1 1} -bdecisions {0 0 1 -1 0 1 1 0 1 0 0}]
    set two [dict replace $sequence -adecisions {0 1 -1 0 1 0 1 1 0 1 0} -bdecisions {0 0 1 -1 1 1 -1 1 1 -1 0}]
    list [dict get [loop::startup [loop::analyse [synthetic::loop {*}$one]]] decisions] \
        [dict get [loop::startup [loop::analyse [synthetic::loop {*}$two]]] decisions]
} -result {2 2}

test peak-1 {peak state is in units of Vref/2} -body {
    set options [dict replace $sequence -states {0 0 0.2 -0.45 0.3 0.1 0 0 0 0 0}]
    set wide [loop::startup [loop::analyse [synthetic::loop {*}$options]]]
    set narrow [loop::startup [loop::analyse [synthetic::loop {*}$options -vref 0.5]]]
    list [format %.3f [dict get $wide peak_state]] [format %.3f [dict get $narrow peak_state]]
} -result {0.900 1.800}

test bits-1 {core bits read from the level shifters across the capture edges agree with the decisions} -body {
    dict get [loop::startup [loop::analyse [synthetic::loop {*}$sequence]]] bit_errors
} -result 0

test bits-2 {a wrong level-shifted bit at a capture edge of either stage is counted} -body {
    set a [loop::startup [loop::analyse [synthetic::loop {*}$sequence -flip {a5}]]]
    set b [loop::startup [loop::analyse [synthetic::loop {*}$sequence -flip {b3 b6}]]]
    list [dict get $a bit_errors] [dict get $b bit_errors]
} -result {1 2}

test bits-4 {a power-up latch state before the release is no bit error, the same state after it is} -body {
    set table [synthetic::loop {*}[dict replace $sequence -release 250e-9 -start 372e-9]]
    set times [dict get $table time]
    set held [lmap time $times value [dict get $table blo] {expr {$time > 235e-9 && $time < 330e-9 ? 3.3 : $value}}]
    dict set table blo $held
    set before [dict get [loop::startup [loop::analyse $table]] bit_errors]
    dict set table blo [lmap time $times value $held {expr {$time > 610e-9 && $time < 700e-9 ? 3.3 : $value}}]
    list $before [dict get [loop::startup [loop::analyse $table]] bit_errors]
} -result {0 1}

test bits-7 {a level-shifted bit that settles only at its capture edge is an error} -body {
    set run [loop::analyse [synthetic::loop {*}$sequence -late {a4}]]
    list [dict get [loop::startup $run] bit_errors] [loop::core_bit $run a [expr {3 * 125e-9 + 59e-9}]]
} -result {1 -1}

test bits-8 {a table without the register clock fails} -body {
    set table [synthetic::loop {*}$sequence]
    loop::analyse [dict remove $table clk]
} -returnCodes error -match glob -result {*clk*}

test bits-3 {a run flag high during reset is an error} -body {
    set figures [loop::startup [loop::analyse [synthetic::loop {*}$sequence -runfrom 0 -release 400e-9]]]
    expr {[dict get $figures bit_errors] > 0}
} -result 1

test cm-1 {the common-mode error is the larger of both stages, in mV} -body {
    format %.3f [dict get [loop::startup [loop::analyse [synthetic::loop {*}$sequence]]] cm_error_mv]
} -result 2.000

test guard-1 {a stage reset after the start counts as a guard event} -body {
    set figures [loop::startup [loop::analyse [synthetic::loop {*}$sequence -guard {700e-9 800e-9}]]]
    dict get $figures guard_events
} -result 1

test guard-3 {recovery runs from the guard event to all three decisions after the restart} -body {
    set options [dict replace $sequence -guard {700e-9 747e-9} \
        -adecisions {0 1 -1 0 1 1 0 1 -1 0 0} -bdecisions {0 0 1 -1 1 0 1 -1 0 0 0}]
    set figures [loop::startup [loop::analyse [synthetic::loop {*}$options]]]
    list [dict get $figures guard_events] [format %.3f [dict get $figures guard_recovery_periods]]
} -result [list 1 [format %.3f [expr {(1122e-9 - 700e-9) / 125e-9}]]]

test guard-4 {a run brought back by the guard is judged after its restart} -body {
    set options [dict replace $sequence -guard {700e-9 747e-9} -periods 14 \
        -adecisions {0 1 -1 0 1 1 0 1 -1 0 -1 1 0} -bdecisions {0 0 1 -1 1 0 1 -1 0 0 1 -1 0} \
        -states {0 0 0.1 0.2 1.2 0 0 0.3 -0.4 0.2 0 0 0}]
    set figures [loop::startup [loop::analyse [synthetic::loop {*}$options]]]
    list [format %.2f [dict get $figures peak_state]] [dict get $figures decisions]
} -result {0.80 3}

test guard-2 {a run never reset times its first guard event} -body {
    set options [dict replace $sequence -release 0 -start 0 -guard {150e-9 300e-9}]
    set figures [loop::startup [loop::analyse [synthetic::loop {*}$options]]]
    list [format %.2f [dict get $figures guard_periods]] [dict exists [loop::startup [loop::analyse [synthetic::loop {*}$sequence]]] guard_periods]
} -result {1.20 0}

test taps-1 {tap deviations are taken from the level at release, in mV} -body {
    set table [synthetic::loop {*}$sequence]
    set times [dict get $table time]
    set taps [lmap time $times {expr {$time < 50e-9 ? 0.0 : ($time > 425e-9 && $time < 440e-9 ? 1.329 : 1.325)}}]
    dict set table thp $taps
    dict set table dacm [lmap time $times {expr {$time > 600e-9 && $time < 640e-9 ? 0.6985 : 0.7}}]
    set worst [loop::tap_deviation [loop::analyse $table]]
    list [format %.2f [dict get $worst latch]] [format %.2f [dict get $worst dac]]
} -result {4.00 1.50}

test ones-1 {raw ones count the bits at the capture edges} -body {
    lassign [loop::raw_ones [loop::analyse [synthetic::loop {*}$sequence]] 10] ones bits
    list [format %.4f $ones] $bits
} -result [list [format %.4f [expr {11.0 / 20}]] 20]

test single-3 {loop mode reads a bench without the register} -body {
    synthetic::write [synthetic::loop {*}$sequence] [file join [temporaryDirectory] loop.txt]
    set text [exec tclsh [file join $here .. scripts loop_figures.tcl] loop [file join [temporaryDirectory] loop.txt]]
    regexp -line {^raw_bits = (\S+)$} $text -> bits
    regexp -line {^bit_errors = (\S+)$} $text -> errors
    list $bits $errors
} -result {20 0}

test single-1 {start-up mode prints the figures of its one start} -body {
    synthetic::write [synthetic::loop {*}$sequence] [file join [temporaryDirectory] start.txt]
    set text [exec tclsh [file join $here .. scripts loop_figures.tcl] startup [file join [temporaryDirectory] start.txt]]
    regexp -line {^periods = (\S+)$} $text -> periods
    regexp -line {^tap_ratio = (\S+)$} $text -> ratio
    list [format %.3f $periods] [format %.4f $ratio]
} -result [list [format %.3f [expr {(497e-9 - 100e-9) / 125e-9}]] 0.2500]

test single-2 {two files are refused} -body {
    set path [file join [temporaryDirectory] start.txt]
    exec tclsh [file join $here .. scripts loop_figures.tcl] startup $path $path
} -returnCodes error -match glob -result {*usage*}

test differential-1 {a DAC difference 2 mV larger at every ph1 edge gives its shift, spread and ratio} -body {
    set table [synthetic::loop {*}$sequence -periods 40]
    dict set table dacp [lmap time [dict get $table time] {
        expr {fmod($time, 125e-9) < 60e-9 ? 1.702 : 1.7}}]
    set figures [loop::tap_differentials [loop::analyse $table]]
    set edges [dict get $figures tap_edges]
    set spread [expr {2.0 / 2 * sqrt(double($edges) / ($edges - 1))}]
    list [format %.3f [dict get $figures dac_diff_shift_mv]] \
        [expr {abs([dict get $figures dac_diff_spread_mv] - $spread) < 0.05}] \
        [format %.3f [dict get $figures th_diff_spread_mv]] \
        [format %.5f [dict get $figures tap_ratio]]
} -result [list 1.000 1 0.000 [format %.5f [expr {(0.25 / 1.0 + 0.25 / 1.002) / 2}]]]

test differential-2 {a threshold difference half as large halves the ratio} -body {
    set table [synthetic::loop {*}$sequence -periods 40]
    dict set table thm [lmap value [dict get $table thm] {expr {$value + 0.125}}]
    format %.4f [dict get [loop::tap_differentials [loop::analyse $table]] tap_ratio]
} -result 0.1250

test differential-3 {a run that ends at loop closure has too few edges} -body {
    loop::tap_differentials [loop::analyse [synthetic::loop {*}$sequence -periods 5]]
} -returnCodes error -match glob -result {*too few*}

test input-4 {a run cut short, whose supply drops to zero, fails} -body {
    set table [synthetic::loop {*}$sequence]
    set column [dict get $table vdda]
    set cut [expr {[llength $column] / 2}]
    foreach name [dict keys $table] {
        if {$name ne "time"} {
            set values [dict get $table $name]
            dict set table $name [concat [lrange $values 0 $cut-1] [lrepeat [expr {[llength $values] - $cut}] 0.0]]
        }
    }
    loop::analyse $table
} -returnCodes error -match glob -result {*cut short*}

test input-1 {a missing file fails} -body {
    exec tclsh [file join $here .. scripts loop_figures.tcl] loop [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no file*}

test input-2 {a garbled line fails} -body {
    exec tclsh [file join $here .. scripts loop_figures.tcl] loop [file join $here cases garbled_loop.txt]
} -returnCodes error -match glob -result {*no number*}

test input-3 {a truncated line fails} -body {
    exec tclsh [file join $here .. scripts loop_figures.tcl] loop [file join $here cases truncated_loop.txt]
} -returnCodes error -match glob -result {*fields*}

removeFile start.txt
removeFile loop.txt
cleanupTests
