# Flow figures

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]

# The flow itself runs only when flow.tcl is the main script, so sourcing it loads the procs alone
source [file join $here .. scripts flow.tcl]

# Keep the test files in a folder of their own under the system's temporary area
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] chep_flow_test.[pid]]
file mkdir $folder

# Write a scratch file and return its path
proc scratch {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Timing output of both corners in the given order, with the tool's chatter around it
proc timing {slow fast {order {slow fast}}} {
    set lines [list "\[INFO ODB-0227\] LEF file: sg13g2_stdcell.lef"]
    foreach corner $order {
        lappend lines "slack $corner [set $corner]"
    }
    lappend lines "\[INFO ORD-0030\] Using 1 thread(s)."
    return [join $lines \n]
}

# Worst slack
test slack-1 {the slow corner's setup and the fast corner's hold are picked, slow listed first} -body {
    flow::worst_slack [timing {0.412 0.230} {0.824 0.115}]
} -result {0.412 0.115}

test slack-2 {the same corners listed fast first give the same pick} -body {
    flow::worst_slack [timing {0.412 0.230} {0.824 0.115} {fast slow}]
} -result {0.412 0.115}

test slack-3 {the fast corner's setup and the slow corner's hold are picked, slow listed first} -body {
    flow::worst_slack [timing {0.824 0.115} {0.412 0.230}]
} -result {0.412 0.115}

test slack-4 {the same corners listed fast first give the same pick} -body {
    flow::worst_slack [timing {0.824 0.115} {0.412 0.230} {fast slow}]
} -result {0.412 0.115}

test slack-5 {a negative slack is kept negative} -body {
    flow::worst_slack [timing {-0.206 0.230} {0.412 -0.115}]
} -result {-0.206 -0.115}

test slack-6 {the more negative of two negative slacks is picked} -body {
    list [flow::worst_slack [timing {-0.206 -0.412} {-0.412 -0.206}]] \
        [flow::worst_slack [timing {-0.206 -0.412} {-0.412 -0.206} {fast slow}]]
} -result {{-0.412 -0.412} {-0.412 -0.412}}

test slack-7 {a missing fast corner fails} -body {
    flow::worst_slack "slack slow 0.412 0.230"
} -returnCodes error -result {no slack at the fast corner}

test slack-8 {a missing slow corner fails} -body {
    flow::worst_slack "slack fast 0.412 0.230"
} -returnCodes error -result {no slack at the slow corner}

test slack-9 {empty timing output fails} -body {
    flow::worst_slack ""
} -returnCodes error -result {no slack at the slow corner}

test slack-10 {a garbled setup slack fails} -body {
    flow::worst_slack [timing {0.412 0.230} {0.8x4 0.115}]
} -returnCodes error -result {no slack at the fast corner}

test slack-11 {a garbled hold slack fails} -body {
    flow::worst_slack [timing {0.412 -0.2-30} {0.824 0.115}]
} -returnCodes error -result {no slack at the slow corner}

test slack-12 {a corner line with one slack fails} -body {
    flow::worst_slack [timing {0.412} {0.824 0.115}]
} -returnCodes error -result {no slack at the slow corner}

test slack-13 {a slack that is not a number fails} -body {
    flow::worst_slack [timing {0.412 0.230} {nan 0.115}]
} -returnCodes error -match glob -result {*no slack at the fast corner*}

test slack-14 {an unconstrained corner fails} -body {
    flow::worst_slack [timing {0.412 0.230} {1e+30 0.115}]
} -returnCodes error -result {no constrained path at the fast corner}

test slack-15 {a slack written in hex fails} -body {
    flow::worst_slack [timing {0x10 0.230} {0.212 0.115}]
} -returnCodes error -result {no slack at the slow corner}

# Routing violations
set metrics {{
    "detailedroute__route__drc_errors__iter:0": 37,
    "detailedroute__route__drc_errors__iter:1": 4,
    "detailedroute__route__drc_errors__iter:2": 1,
    "detailedroute__route__drc_errors": %s,
    "detailedroute__route__wirelength": 5120
}}

test route-1 {the final count is read, not an iteration's} -body {
    flow::route_violations [scratch route.json [format $metrics 2]]
} -result 2

test route-2 {a clean route reads zero} -body {
    flow::route_violations [scratch route.json [format $metrics 0]]
} -result 0

test route-3 {a missing metrics file fails} -body {
    flow::route_violations [file join $folder absent.json]
} -returnCodes error -match glob -result {*absent.json*}

test route-4 {a truncated metrics file fails} -body {
    flow::route_violations [scratch truncated.json [string range [format $metrics 2] 0 60]]
} -returnCodes error -match glob -result {*truncated.json is not a metrics file}

test route-5 {an empty metrics file fails} -body {
    flow::route_violations [scratch empty.json ""]
} -returnCodes error -match glob -result {*empty.json is not a metrics file}

test route-6 {a metrics file with iteration counts only fails} -body {
    flow::route_violations [scratch countless.json {{"detailedroute__route__drc_errors__iter:0": 37}}]
} -returnCodes error -match glob -result {*countless.json holds no count of routing violations}

test route-7 {a count that is not an integer fails} -body {
    lmap count {1.5 "\"many\"" null} {
        list $count [catch {flow::route_violations [scratch garbled.json [format $metrics $count]]}]
    }
} -result {{1.5 1} {{"many"} 1} {null 1}}

test route-8 {a negative count fails} -body {
    flow::route_violations [scratch negative.json [format $metrics -1]]
} -returnCodes error -match glob -result {*negative.json holds no count of routing violations}

# Flow settings
set listing "make: Entering directory '/opt/orfs/flow'
RESULTS_DIR: ./results/ihp-sg13g2/chep_post/base
LOG_DIR: ./logs/ihp-sg13g2/chep_post/base
SLOW_LIB_FILES: /lib/slow_a.lib /lib/slow_b.lib
FAST_LIB_FILES: /lib/fast_a.lib
make: Leaving directory '/opt/orfs/flow'"
set names {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}

test settings-1 {every setting is read with its whole value} -body {
    set settings [flow::settings $listing $names]
    lmap name $names {dict get $settings $name}
} -result {./results/ihp-sg13g2/chep_post/base ./logs/ihp-sg13g2/chep_post/base {/lib/slow_a.lib /lib/slow_b.lib} /lib/fast_a.lib}

test settings-2 {a missing setting fails} -body {
    flow::settings [join [lsearch -all -inline -not [split $listing \n] LOG_DIR:*] \n] $names
} -returnCodes error -result {the flow did not give LOG_DIR}

test settings-3 {an empty setting fails} -body {
    flow::settings [string map {"FAST_LIB_FILES: /lib/fast_a.lib" "FAST_LIB_FILES: "} $listing] $names
} -returnCodes error -result {the flow did not give FAST_LIB_FILES}

test settings-4 {a setting printed without a value fails} -body {
    flow::settings [string map {"FAST_LIB_FILES: /lib/fast_a.lib" "FAST_LIB_FILES:"} $listing] $names
} -returnCodes error -result {the flow did not give FAST_LIB_FILES}

# Timing script
test script-1 {each corner reads its own libraries and prints a line that worst_slack reads} -body {
    set path [file join $folder slack.tcl]
    flow::timing_script $path /results [flow::settings $listing $names]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    # Stand in for the timer with unequal slacks per corner
    set timer [interp create]
    $timer eval {
        proc worst_slack {kind - corner} {
            dict get {slow {-max -0.206 -min 0.230} fast {-max 0.412 -min -0.115}} $corner $kind
        }
    }
    set output [lmap line [lsearch -all -inline $lines {puts "slack *}] {
        $timer eval [list subst [string range $line 6 end-1]]
    }]
    interp delete $timer

    list [lsearch -all -inline $lines read_liberty*] $output [flow::worst_slack [join $output \n]]
} -result {{{read_liberty -corner slow /lib/slow_a.lib} {read_liberty -corner slow /lib/slow_b.lib} {read_liberty -corner fast /lib/fast_a.lib}} {{slack slow -0.206 0.230} {slack fast 0.412 -0.115}} {-0.206 -0.115}}

file delete -force $folder
cleanupTests
