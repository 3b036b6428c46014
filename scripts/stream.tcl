# Stream of the loop model and its statistics

source [file join [file dirname [info script]] stats.tcl]

namespace eval stream {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/chep_model.sv rtl/chep_post.sv benches/stream_tb.sv}
}

proc stream::options {arguments} {
    array set option {-params "" -bits "" -seed 1 -out ""}
    foreach {name value} $arguments {
        if {![info exists option($name)] || $value eq ""} {
            error "stream: usage: stream.tcl -params FILE -bits N -seed S -out DIR"
        }
        set option($name) $value
    }
    foreach name {-params -bits -out} {
        if {$option($name) eq ""} {
            error "stream: $name is missing, usage: stream.tcl -params FILE -bits N -seed S -out DIR"
        }
    }
    if {![string is wide -strict $option(-bits)] || $option(-bits) < 8} {
        error "stream: -bits takes a count of at least 8, not '$option(-bits)'"
    }
    if {![string is integer -strict $option(-seed)]} {
        error "stream: -seed takes an integer, not '$option(-seed)'"
    }
    if {![file exists $option(-params)]} {
        error "stream: no parameter file $option(-params)"
    }
    return [array get option]
}

# Compile and run the bench, echoing its progress
proc stream::simulate {params bits seed folder} {
    variable root
    variable sources
    set program [file join $folder stream.vvp]
    puts "stream: compiling [join $sources {, }] with seed $seed"
    exec iverilog -g2012 -o $program -P stream_tb.SEED=$seed {*}[lmap source $sources {file join $root $source}] >@stdout 2>@stderr
    puts "stream: simulating until $bits bits are kept"
    exec vvp -n $program +params=$params +bits=$bits +out=$folder >@stdout 2>@stderr
}

proc stream::main {arguments} {
    array set option [options $arguments]
    set folder [file normalize $option(-out)]
    file mkdir $folder
    foreach name {raw.txt kept.txt} {
        file delete [file join $folder $name]
    }
    simulate [file normalize $option(-params)] $option(-bits) $option(-seed) $folder

    puts "stream: statistics of the raw and the kept stream"
    set raw [stats::read [file join $folder raw.txt]]
    set kept [stats::read [file join $folder kept.txt]]
    set raw_figures [stats::figures $raw]
    set kept_figures [stats::figures $kept]
    set spacing [stats::xor4 $raw]

    stats::print raw_ones [dict get $raw_figures ones]
    stats::print xor4_ones [dict get $kept_figures ones]
    stats::print kept_bits [dict get $kept_figures bits]
    stats::print xor4_spaced [dict get $spacing xor4_spaced]
    stats::print xor4_consecutive [dict get $spacing xor4_consecutive]
    stats::print raw_bits [dict get $raw_figures bits]
    foreach {prefix figures} [list raw $raw_figures kept $kept_figures] {
        dict for {name value} $figures {
            if {$name ni {bits ones}} {
                stats::print ${prefix}_$name $value
            }
        }
    }

    if {[dict get $kept_figures bits] < $option(-bits)} {
        error "stream: [dict get $kept_figures bits] bits kept, fewer than the $option(-bits) asked for"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stream::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
