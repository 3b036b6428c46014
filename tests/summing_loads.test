# Summing-node loads

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout summing_loads.tcl]

proc femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

set figures [loads::figures [loads::read_capacitors [file join $here cases stage_extracted.spice]]]

test loads-1 {ground sums both orders of the terminals} -body {
    femto [dict get $figures sump ground]
} -result 26.500

test loads-2 {coupling to each output} -body {
    list [femto [dict get $figures sump outp]] [femto [dict get $figures sump outm]]
} -result {0.400 0.100}

test loads-3 {the other side's plates, continuation line included} -body {
    list [femto [dict get $figures sump plates]] [femto [dict get $figures sumn plates]]
} -result {0.500 0.502}

test loads-4 {a known netlist is within budget} -body {
    loads::over_budget $figures
} -result {}

test loads-5 {coupling over 1 fF is reported} -body {
    dict set figures sump outp 1.2e-15
    loads::over_budget $figures
} -result {{sump to outp} {sump outp against sumn outm}}

test loads-6 {a missing netlist fails} -body {
    loads::read_capacitors [file join $here cases no_such_netlist.spice]
} -returnCodes error -match glob -result {loads: no netlist at *}

test loads-7 {a netlist without capacitors fails} -body {
    loads::read_capacitors [file join $here cases garbled_loop.txt]
} -returnCodes error -match glob -result {loads: * holds no capacitor}

test loads-8 {SPICE suffixes} -body {
    lmap value {1f 2.5e-15 3p 1.5fF 2meg} {format %.4g [loads::farad $value]}
} -result {1e-15 2.5e-15 3e-12 1.5e-15 2e+06}

cleanupTests
