# Logic bench of the post-processor

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/logic_bench.tcl ?PARAMS?"
    exit 2
}
set params [file normalize [lindex [concat $argv [list [file join $root tests cases model_nominal.params]]] 0]]
set sources [lmap name {rtl/chep_model.sv rtl/chep_post.sv benches/logic_tb.sv} {file join $root $name}]

# Check the inputs
foreach path [concat $sources [list $params]] {
    if {![file readable $path]} {
        puts stderr "logic: cannot read $path"
        exit 1
    }
}
file mkdir $work
cd $work

# Compile the model, the post-processor and the testbench
puts "logic: compiling with Icarus, model parameters from $params"
flush stdout
set image [file join $work logic_tb.vvp]
if {[catch {exec iverilog -g2012 -s logic_tb -o $image "-DMODEL_PARAMS=\"$params\"" {*}$sources 2>@1} message]} {
    puts stderr "logic: compilation failed\n$message"
    exit 1
}

# Run it and relay its progress
puts "logic: running the testbench"
flush stdout
set figures {}
set channel [open |[list vvp -n $image 2>@1] r]
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^(failures|unknown_outputs|checked_bits) = (\d+)$} $line -> name value]} {
        dict lappend figures $name $value
    } elseif {[regexp {^\s*(failures|unknown_outputs|checked_bits)\M} $line -> name]} {
        dict lappend figures $name garbled
    }
}
if {[catch {close $channel} message]} {
    puts stderr "logic: the simulation failed: $message"
    exit 1
}

# Every figure must have been printed exactly once
foreach name {failures unknown_outputs checked_bits} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1
            || ![string is integer -strict [dict get $figures $name]]} {
        puts stderr "logic: the testbench did not print $name exactly once"
        exit 1
    }
}
