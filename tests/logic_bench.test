# Logic bench relay

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts logic_bench.tcl]
set tclsh [info nameofexecutable]

# The relay is top-level code of the script, so the script is run whole with stand-ins for Icarus
# placed first on PATH. The stand-in vvp prints vvp.out, and either stand-in exits with 1 while its
# .status file exists.
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] chep_logic_test.[pid]]
set tools [file join $folder tools]
set work [file join $folder work]
file mkdir $tools $work

# Write the stand-ins
proc tool {name body} {
    set path [file join $::tools $name]
    set handle [open $path w]
    puts $handle "#!$::tclsh"
    puts $handle $body
    close $handle
    file attributes $path -permissions 0755
}
tool iverilog {
    set status [file join [file dirname [info script]] iverilog.status]
    if {[file exists $status]} {
        puts stderr "logic_tb.sv:12: syntax error"
        exit 1
    }
}
tool vvp {
    set folder [file dirname [info script]]
    set handle [open [file join $folder vvp.out]]
    puts -nonewline [read $handle]
    close $handle
    set status [file join $folder vvp.status]
    if {[file exists $status]} {
        exit 1
    }
}

# Run the bench on the given testbench output
proc bench {output args} {
    set handle [open [file join $::tools vvp.out] w]
    puts -nonewline $handle $output
    close $handle
    set saved [array get ::env SIGNOFF_DIR]
    set path $::env(PATH)
    set ::env(PATH) $::tools:$path
    set ::env(SIGNOFF_DIR) $::work
    try {
        exec $::tclsh $::script {*}$args 2>@1
    } finally {
        set ::env(PATH) $path
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

# Figures of the relayed output
proc figures {text} {
    lmap {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {list $name $value}
}

# Testbench output with the given figure lines
proc output {figures} {
    return "logic_tb: round 1 of 8 at 3.1 us, 992 bits checked so far
logic_tb: 3858 words compared, 3858 consumed, 0 overwritten, 0 dropped with ack pending
[join $figures \n]
logic_tb.sv:320: \$finish called at 31006646000 (1ps)
"
}
set good {"failures = 0" "unknown_outputs = 0" "checked_bits = 123472"}

test relay-1 {good output passes with its figures and progress relayed} -body {
    set text [bench [output $good]]
    list [figures $text] [regexp -line {^logic: running the testbench$} $text] \
        [regexp -line {^logic_tb: round 1 of 8 } $text]
} -result {{{failures 0} {unknown_outputs 0} {checked_bits 123472}} 1 1}

test relay-2 {failing figures are relayed unchanged for the sign-off to judge} -body {
    figures [bench [output {"failures = 3" "unknown_outputs = 12" "checked_bits = 61736"}]]
} -result {{failures 3} {unknown_outputs 12} {checked_bits 61736}}

test missing-1 {a missing failure count fails} -body {
    bench [output [lrange $good 1 2]]
} -returnCodes error -match glob -result {*did not print failures exactly once*}

test missing-2 {a missing count of unknown outputs fails} -body {
    bench [output [lreplace $good 1 1]]
} -returnCodes error -match glob -result {*did not print unknown_outputs exactly once*}

test missing-3 {a missing bit count fails} -body {
    bench [output [lrange $good 0 1]]
} -returnCodes error -match glob -result {*did not print checked_bits exactly once*}

test missing-4 {output without figures fails} -body {
    bench [output {}]
} -returnCodes error -match glob -result {*did not print failures exactly once*}

test twice-1 {a failure count printed twice with the same value fails} -body {
    bench [output [list {*}$good "failures = 0"]]
} -returnCodes error -match glob -result {*did not print failures exactly once*}

test twice-2 {a bit count printed twice with unequal values fails} -body {
    bench [output [list "checked_bits = 61736" {*}$good]]
} -returnCodes error -match glob -result {*did not print checked_bits exactly once*}

test twice-3 {a count of unknown outputs printed twice fails} -body {
    bench [output [linsert $good 2 "unknown_outputs = 1"]]
} -returnCodes error -match glob -result {*did not print unknown_outputs exactly once*}

test garbled-1 {a garbled bit count fails} -body {
    lmap line {"checked_bits = 12347x" "checked_bits = -123472" "checked_bits = 1.2e5" "checked_bits ="} {
        list $line [catch {bench [output [lreplace $good 2 2 $line]]} message] \
            [string match {*did not print checked_bits exactly once*} $message]
    }
} -result {{{checked_bits = 12347x} 1 1} {{checked_bits = -123472} 1 1} {{checked_bits = 1.2e5} 1 1} {{checked_bits =} 1 1}}

test garbled-2 {a garbled failure count fails} -body {
    bench [output [lreplace $good 0 0 "failures = none"]]
} -returnCodes error -match glob -result {*did not print failures exactly once*}

test run-1 {a simulation that exits with an error fails though its figures were printed} -setup {
    close [open [file join $tools vvp.status] w]
} -body {
    bench [output $good]
} -cleanup {
    file delete [file join $tools vvp.status]
} -returnCodes error -match glob -result {*logic: the simulation failed*}

test run-2 {a failed compilation fails} -setup {
    close [open [file join $tools iverilog.status] w]
} -body {
    bench [output $good]
} -cleanup {
    file delete [file join $tools iverilog.status]
} -returnCodes error -match glob -result {*logic: compilation failed*syntax error*}

test run-3 {a missing parameter file fails} -body {
    bench [output $good] [file join $folder absent.params]
} -returnCodes error -match glob -result {*logic: cannot read *absent.params*}

file delete -force $folder
cleanupTests
