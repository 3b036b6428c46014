# CHEP model bench

source [file join [file dirname [info script]] stage_figures.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable seed 1
    variable bits 1000000
    variable period 125e-9

    # first input level, in the middle of ph2 before the first counted sample
    variable start 465e-9

    # input levels in units of the Vref at the operating point
    variable cloud_levels {-0.46 -0.38 -0.31 -0.17 0 0.17 0.31 0.38 0.46}
    variable check_count 6
    variable check_span 0.48

    # Coarse staircase around each threshold tap pair and fine steps inside its bracket. The trip
    # points of the extracted stage lie 2 to 6 mV above the taps of the unloaded ladder at the four
    # corners, so the staircase reaches further up than down.
    variable coarse_steps {-2e-3 -1e-3 0 1e-3 2e-3 3e-3 4e-3 5e-3 6e-3 7e-3 8e-3 9e-3}
    variable resolution 0.1e-3
    variable fine_limit 40
    variable check_offset 2e-3

    # cap_cmim unit of 4 by 4 um, 19 of them in each side's Cs
    variable unit_cap 24.6e-15
    variable cs_units 19
    variable gain 1.95
    variable boltzmann 1.380649e-23

    # the middle nodes of a comparator have left its preamplification phase once their
    # mean has fallen this far below the supply
    variable latch_drop 0.6
}

# Read the CPU time of every finished child process, in seconds
proc bench::cpu {} {
    variable tick
    if {![info exists tick]} {
        set tick [exec getconf CLK_TCK]
    }
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double($tick)}]
}

# Return an environment variable that signoff must have set
proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set, so this is no signoff run"
    }
    return $::env($name)
}

# Read a whole file, failing when it is missing or empty
proc bench::slurp {path} {
    if {![file exists $path]} {
        error "model: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "model: $path is empty"
    }
    return $text
}

# Write a file in one go
proc bench::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Check that a netlist holds the extracted stage and not its schematic
proc bench::extracted {path} {
    set inside 0
    set found 0
    set drawn 0
    foreach line [split [slurp $path] \n] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "stage"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        if {[string match x* $words] && [lindex $words end] in {ota comparator sc_network stage_logic tgate}} {
            error "model: the stage in $path instantiates [lindex $words end], so it is the schematic"
        }
        if {[string match *pre_layout=0* $words]} {
            incr drawn
        }
    }
    if {!$found} {
        error "model: $path holds no stage"
    }
    if {$drawn == 0} {
        error "model: the stage in $path has no device marked as drawn, so it is not the extraction"
    }
    return $drawn
}

# Prepare a run folder with the kit's models and the netlists of a deck
proc bench::folder {path netlists} {
    variable root
    file mkdir $path
    set osdi [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set init "set ng_nomodcheck\nset num_threads=1\n"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set library [file join $osdi $name.osdi]
        if {![file exists $library]} {
            error "model: no OSDI library $library"
        }
        append init "osdi $library\n"
    }
    spill [file join $path .spiceinit] $init
    set includes ""
    foreach netlist $netlists {
        set netlist [file normalize [file join $root $netlist]]
        slurp $netlist
        append includes ".include $netlist\n"
    }
    spill [file join $path netlist.spice] $includes
}

# Run one deck in its folder and fail on any ngspice error
proc bench::ngspice {path deck} {
    variable root
    set log [file join $path run.log]
    set here [pwd]
    cd $path
    set failed [catch {exec ngspice -b [file join $root $deck] > $log 2>@1} message]
    cd $here
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|no convergence} $line]} {
            error "model: $deck in $path: $line"
        }
    }
    if {$failed} {
        error "model: ngspice stopped on $deck in $path: $message"
    }
    return $text
}

# Write the input staircase of one transient and return its stop time
proc bench::stimulus {path levels} {
    variable period
    variable start
    set points "0 0"
    set previous 0
    set time $start
    foreach level $levels {
        append points [format " %.6gn %.7g %.6gn %.7g" [expr {$time * 1e9}] $previous [expr {$time * 1e9 + 1}] $level]
        set previous $level
        set time [expr {$time + $period}]
    }
    set stop [expr {$start + $period * ([llength $levels] - 1) + 175e-9}]
    set text [format ".param tstop=%.6gn\n" [expr {$stop * 1e9}]]
    append text "vx x 0 pwl($points)\n"
    spill [file join $path stimulus.spice] $text
    return $stop
}

# Simulate the stage on a list of input levels and pair each with its sample
proc bench::transient {path levels} {
    bench::stimulus $path $levels
    ngspice $path benches/model_stage.sp
    set points [stage::cloud [waves::require [waves::read [file join $path stage.txt]] \
        {ph1 ph2 xin xa ahi alo vref vdda}]]
    if {[llength $points] < [llength $levels]} {
        error "model: $path gave [llength $points] samples for [llength $levels] input levels"
    }
    set samples {}
    foreach level $levels point [lrange $points 0 [llength $levels]-1] {
        lappend samples [list $level {*}$point]
    }
    return $samples
}

# Shuffle a list with a seeded generator
proc bench::shuffle {items seed} {
    expr {srand($seed)}
    set count [llength $items]
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set other [expr {int(rand() * ($index + 1))}]
        set swap [lindex $items $index]
        lset items $index [lindex $items $other]
        lset items $other $swap
    }
    return $items
}

# Draw seeded random levels over the range
proc bench::randoms {count span vref seed} {
    expr {srand($seed)}
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {(2 * rand() - 1) * $span * $vref}]
    }
    return $levels
}

# Bracket a threshold from samples {level x next decision vref}: the highest sample below it and
# the lowest above it, by level and by sampled input
proc bench::bracket {samples side} {
    set below {}
    set above {}
    foreach sample $samples {
        lassign $sample level x next decision
        if {$side eq "hi" && $x > 0} {
            if {$decision == 1} {lappend above [list $level $x]} else {lappend below [list $level $x]}
        } elseif {$side eq "lo" && $x < 0} {
            if {$decision == -1} {lappend below [list $level $x]} else {lappend above [list $level $x]}
        } elseif {$side ni {hi lo}} {
            error "model: side must be hi or lo, not $side"
        }
    }
    if {![llength $below] || ![llength $above]} {
        error "model: the $side comparator did not both trip and stay low in [llength $samples] samples"
    }
    set low [lindex [lsort -real -index 1 $below] end]
    set high [lindex [lsort -real -index 1 $above] 0]
    return [list [lindex $low 0] [lindex $high 0] [lindex $low 1] [lindex $high 1]]
}

# Place the trip point midway between the sampled inputs that bracket it
proc bench::trip {samples side} {
    lassign [bracket $samples $side] level_low level_high x_low x_high
    return [list [expr {($x_low + $x_high) / 2}] [expr {$x_high - $x_low}]]
}

# Levels of a fine staircase inside a coarse bracket
proc bench::fine {level_low level_high count} {
    set step [expr {($level_high - $level_low) / ($count + 1)}]
    set levels {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend levels [expr {$level_low + $index * $step}]
    }
    return $levels
}

# Interleave two lists, one item of each in turn
proc bench::alternate {first second} {
    set merged {}
    foreach one $first two $second {
        if {$one ne ""} {lappend merged $one}
        if {$two ne ""} {lappend merged $two}
    }
    return $merged
}

# Read 'name = value' figures from a script's output
proc bench::figures {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)} $text] {
        dict set values $name $value
    }
    return $values
}

# Take one figure, failing when it is missing or no number
proc bench::figure {values name source} {
    if {![dict exists $values $name]} {
        error "model: $source printed no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "model: $source printed $name as '$value'"
    }
    return $value
}

# Run a project script, keep its output in a log and return it
proc bench::script {log args} {
    set failed [catch {exec tclsh {*}$args 2>@1} output]
    spill $log "$output\n"
    if {$failed} {
        error "model: [file tail [lindex $args 0]] failed (see $log): [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# Sum ngspice's integrated noise of every listed contribution whose name matches a pattern
proc bench::contribution {path pattern} {
    set total 0.0
    set found 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value] && [regexp $pattern $name]} {
            if {![string is double -strict $value]} {
                error "model: $path: $name is '$value'"
            }
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        error "model: $path lists no noise of $pattern"
    }
    return $total
}

# Read a noise density table written by wrdata
proc bench::spectrum {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lrange [lindex $lines 0] 0 1] ne {frequency inoise_spectrum}} {
        error "model: $path is no noise density table"
    }
    set frequencies {}
    set density {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "model: $path has a garbled line: $line"
        }
        if {[llength $frequencies] && [lindex $line 0] <= [lindex $frequencies end]} {
            error "model: $path: frequency does not rise at [lindex $line 0]"
        }
        lappend frequencies [lindex $line 0]
        lappend density [lindex $line 1]
    }
    if {[llength $frequencies] < 2} {
        error "model: $path holds no spectrum"
    }
    return [list $frequencies $density]
}

# Integrate a noise density table from its first frequency up to a limit
proc bench::integrate {path limit} {
    lassign [spectrum $path] frequencies density
    if {$limit <= [lindex $frequencies 0] || $limit > [lindex $frequencies end]} {
        error "model: $limit Hz lies outside the noise table $path"
    }
    set sum 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        set s0 [lindex $density $index-1]
        set s1 [lindex $density $index]
        if {$s0 < 0 || $s1 < 0} {
            error "model: $path has a negative noise density at $f1 Hz"
        }
        if {$f0 >= $limit} {
            break
        }
        if {$f1 > $limit} {
            set s1 [expr {$s0 + ($s1 - $s0) * ($limit - $f0) / ($f1 - $f0)}]
            set f1 $limit
        }
        set sum [expr {$sum + ($f1 - $f0) * ($s0 + $s1) / 2}]
    }
    return $sum
}

# Length of the preamplification phase: from the clock's middle to the fall of the outputs' mean
proc bench::preamp_time {table high low} {
    variable latch_drop
    set supply [tcl::mathfunc::max {*}[waves::column $table clock]]
    set edge [lindex [waves::crossings $table clock [expr {$supply / 2}] rise] 0]
    if {$edge eq ""} {
        error "model: the comparator clock never rises"
    }
    set times [waves::column $table time]
    set level [expr {$supply - $latch_drop}]
    set mean [dict create time $times mean [lmap a [waves::column $table $high] b [waves::column $table $low] {
        expr {($a + $b) / 2}
    }]]
    foreach time [waves::crossings $mean mean $level fall] {
        if {$time > $edge} {
            return [expr {$time - $edge}]
        }
    }
    error "model: the outputs $high and $low never fall $latch_drop V below the supply"
}

# Threshold noise of both comparators from the noise deck's files: sampled on the hold
# capacitors, and from the preamplification phase up to the noise bandwidth of its length
proc bench::threshold_noise {path} {
    set log [slurp [file join $path run.log]]
    if {![regexp {noise: vref (\S+) V, threshold taps (\S+) V apart} $log -> vref tap]} {
        error "model: the noise deck printed no taps"
    }
    set edges [waves::read [file join $path preamp_edge.txt]]
    set result [dict create vref $vref tap $tap]
    foreach side {hi lo} {
        set sampled [contribution [file join $path track_$side.txt] {^onoise_total$}]
        set ladder [contribution [file join $path track_$side.txt] {^onoise_total_n\.xlad\.xr[0-9]+\.nr1_.*thermal}]
        if {!($ladder > 0)} {
            error "model: the ladder's rppd resistors make no noise at the $side comparator"
        }
        set length [preamp_time $edges ${side}_outp ${side}_outn]
        set bandwidth [expr {1 / (2 * $length)}]
        set preamp [integrate [file join $path preamp_$side.txt] $bandwidth]
        dict set result $side [dict create sampled $sampled ladder $ladder length $length \
            bandwidth $bandwidth preamp $preamp total [expr {sqrt($sampled + $preamp)}]]
    }
    return $result
}

# kT/C of both sides' Cs, carried to the stage output
proc bench::state_noise {celsius} {
    variable unit_cap
    variable cs_units
    variable gain
    variable boltzmann
    set kelvin [expr {$celsius + 273.15}]
    return [expr {$gain * sqrt(2 * $boltzmann * $kelvin / ($cs_units * $unit_cap))}]
}

# Print one figure as signoff reads it
proc bench::print {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Report progress without a figure
proc bench::say {text} {
    puts "model: $text"
    flush stdout
}

proc bench::main {} {
    variable root
    variable seed
    variable bits
    variable cloud_levels
    variable check_count
    variable check_span
    variable coarse_steps
    variable resolution
    variable fine_limit
    variable check_offset

    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set dir [setting SIGNOFF_DIR]
    set celsius [setting SIGNOFF_TEMP]
    set stop [expr {[info exists ::env(CHEP_MODEL_STOP)] ? $::env(CHEP_MODEL_STOP) : ""}]
    if {$stop ni {"" fit}} {
        error "model: CHEP_MODEL_STOP may only be fit, not $stop"
    }
    cd $root
    set started [cpu]
    set times [dict create]

    # check the stage and gather the decks' netlists
    set drawn [extracted $netlist]
    say "[file tail $netlist] holds the extracted stage ($drawn drawn devices)"
    foreach leaf {bias ladder comparator} {
        if {![file exists build/netlist/$leaf.spice]} {
            error "model: no build/netlist/$leaf.spice, run make netlists"
        }
    }

    # comparator noise, on the sparse solver
    set mark [cpu]
    set noise_dir [file join $dir noise]
    folder $noise_dir [list $header build/netlist/comparator.spice build/netlist/bias.spice build/netlist/ladder.spice]
    say "noise of both comparators"
    ngspice $noise_dir benches/comparator_noise.sp
    set noise [threshold_noise $noise_dir]
    set vref_op [dict get $noise vref]
    set tap [dict get $noise tap]
    set threshold_noise [tcl::mathfunc::max [dict get $noise hi total] [dict get $noise lo total]]
    set state_noise [state_noise $celsius]
    foreach side {hi lo} {
        set part [dict get $noise $side]
        say [format "%s comparator: %.1f uV sampled (ladder %.2f uV), %.1f uV over %.3g GHz of preamplification" \
            $side [expr {1e6 * sqrt([dict get $part sampled])}] [expr {1e6 * sqrt([dict get $part ladder])}] \
            [expr {1e6 * sqrt([dict get $part preamp])}] [expr {1e-9 * [dict get $part bandwidth]}]]
    }
    dict set times noise [expr {[cpu] - $mark}]

    # first transient: scrambled cloud, random check inputs, coarse staircases
    set mark [cpu]
    set scrambled [lmap fraction $cloud_levels {expr {$fraction * $vref_op}}]
    set randoms [randoms $check_count $check_span $vref_op [expr {$seed + 1}]]
    set order [shuffle [concat [lmap level $scrambled {list cloud $level}] [lmap level $randoms {list check $level}]] $seed]
    set coarse_hi [lmap step $coarse_steps {list coarse [expr {$tap + $step}]}]
    set coarse_lo [lmap step $coarse_steps {list coarse [expr {-$tap + $step}]}]
    set plan [concat $order [alternate $coarse_hi $coarse_lo]]
    say "transient 1: [llength $plan] samples, coarse staircases around +-$tap V"
    set stage_netlists [list $header $netlist build/netlist/bias.spice build/netlist/ladder.spice]
    folder [file join $dir coarse] $stage_netlists
    set first [transient [file join $dir coarse] [lmap item $plan {lindex $item 1}]]
    dict set times coarse [expr {[cpu] - $mark}]

    # second transient: fine staircases inside each coarse bracket, and checks 2 mV either side
    # of the coarse breakpoints, because the fine ones are not known before this run ends
    set mark [cpu]
    set coarse_samples {}
    foreach item $plan sample $first {
        if {[lindex $item 0] ne "check"} {
            lappend coarse_samples $sample
        }
    }
    set fine_hi {}
    set fine_lo {}
    set edges {}
    foreach side {hi lo} {
        lassign [bracket $coarse_samples $side] level_low level_high
        set count [expr {int(ceil(abs($level_high - $level_low) / $resolution - 0.01)) - 1}]
        if {$count > $fine_limit} {
            error [format "model: the coarse staircase left the %s trip point in %.2f mV, too wide for %d steps of %.1f mV" \
                $side [expr {1e3 * ($level_high - $level_low)}] [expr {$fine_limit + 1}] [expr {1e3 * $resolution}]]
        }
        set levels [fine $level_low $level_high [expr {max($count, 1)}]]
        set fine_$side [lmap level $levels {list fine $level}]
        set middle [expr {($level_low + $level_high) / 2}]
        lappend edges [list check [expr {$middle - $check_offset}]] [list check [expr {$middle + $check_offset}]]
        say [format "%s trip point between %.5f and %.5f V of input" $side $level_low $level_high]
    }
    set plan2 [concat [alternate $fine_hi $fine_lo] $edges]
    say "transient 2: [llength $plan2] samples, fine staircases of [llength $fine_hi] and [llength $fine_lo] steps"
    folder [file join $dir fine] $stage_netlists
    set second [transient [file join $dir fine] [lmap item $plan2 {lindex $item 1}]]
    dict set times fine [expr {[cpu] - $mark}]

    # split the samples into the cloud and the check set
    set cloud {}
    set checks {}
    set trip_samples {}
    set vrefs {}
    foreach item [concat $plan $plan2] sample [concat $first $second] {
        lassign $sample level x next decision vref
        lappend vrefs $vref
        if {[lindex $item 0] eq "check"} {
            lappend checks [list $x $next]
        } else {
            lappend cloud [list $x $next $decision]
            lappend trip_samples $sample
        }
    }
    set vref [expr {[tcl::mathop::+ {*}$vrefs] / [llength $vrefs]}]
    lassign [trip $trip_samples lo] trip_lo width_lo
    lassign [trip $trip_samples hi] trip_hi width_hi
    set width [tcl::mathfunc::max $width_lo $width_hi]
    if {$width_lo <= 0 || $width_hi <= 0} {
        error [format "model: the decisions near a trip point are not monotonic (%.3g and %.3g mV)" \
            [expr {1e3 * $width_lo}] [expr {1e3 * $width_hi}]]
    }
    if {$width > 1.5 * $resolution} {
        error [format "model: a trip point is resolved only to %.3f mV" [expr {1e3 * $width}]]
    }

    # files of the fit and the check
    set header_line "# scripts/model_bench.tcl at [setting SIGNOFF_CORNER], extracted stage"
    set text "$header_line\n# x_k x_next d\n"
    foreach point $cloud {
        append text [format "%.7g %.7g %d\n" {*}$point]
    }
    spill [file join $dir cloud.txt] $text
    set text "$header_line\n# x_k x_next_stage, never used by the fit\n"
    foreach point $checks {
        append text [format "%.7g %.7g\n" {*}$point]
    }
    spill [file join $dir checks.txt] $text
    spill [file join $dir trips.txt] [format "%s\ntrip_lo %.7g\ntrip_hi %.7g\nvref %.7g\n" $header_line $trip_lo $trip_hi $vref]
    spill [file join $dir noise.txt] [format "%s\n# estimates from .noise and kT/C\nthreshold_noise_v %.4g\nstate_noise_v %.4g\n" \
        $header_line $threshold_noise $state_noise]
    say "[llength $cloud] cloud points, [llength $checks] check points"

    # branch fit
    set mark [cpu]
    set params [file join $dir params.txt]
    set output [script [file join $dir fit.log] scripts/fit.tcl [file join $dir cloud.txt] \
        [file join $dir trips.txt] [file join $dir noise.txt] $params]
    set fitted [figures $output]
    dict set times fit [expr {[cpu] - $mark}]

    print trip_lo_v $trip_lo
    print trip_hi_v $trip_hi
    print trip_step_mv [expr {1e3 * $width}]
    print vref_v $vref
    foreach name {slope_lo offset_lo slope_mid offset_mid slope_hi offset_hi break_lo break_hi} {
        print $name [figure $fitted $name scripts/fit.tcl]
    }
    print comparator_noise_uv [expr {1e6 * $threshold_noise}]
    print state_noise_uv [expr {1e6 * $state_noise}]
    print cpu_noise_s [dict get $times noise]
    print cpu_coarse_s [dict get $times coarse]
    print cpu_fine_s [dict get $times fine]
    if {$stop eq "fit"} {
        say "stopped after the fit, parameters in $params"
        return
    }

    # model against the check set
    set mark [cpu]
    set output [script [file join $dir model_check.log] scripts/model_check.tcl $params [file join $dir checks.txt]]
    print rms_pct_fs [figure [figures $output] rms_pct_fs scripts/model_check.tcl]
    dict set times check [expr {[cpu] - $mark}]

    # stream of kept bits
    set mark [cpu]
    say "stream of $bits kept bits, seed $seed"
    set output [script [file join $dir stream.log] scripts/stream.tcl -params $params -bits $bits \
        -seed $seed -out [file join $dir stream]]
    set streamed [figures $output]
    foreach name {raw_ones xor4_ones kept_bits xor4_spaced xor4_consecutive} {
        print $name [figure $streamed $name scripts/stream.tcl]
    }
    if {[figure $streamed kept_bits scripts/stream.tcl] < $bits} {
        error "model: the stream kept fewer than $bits bits"
    }
    dict set times stream [expr {[cpu] - $mark}]

    print cpu_check_s [dict get $times check]
    print cpu_fit_s [dict get $times fit]
    print cpu_stream_s [dict get $times stream]
    print cpu_total_s [expr {[cpu] - $started}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
