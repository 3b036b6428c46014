# Summing-node loads of the extracted stage

namespace eval loads {
    variable budget_coupling 1e-15
    variable budget_ground 50e-15
    variable mismatch 0.25e-15
}

# Read every capacitor of a SPICE netlist as {a b farad}, continuation lines joined
proc loads::read_capacitors {path} {
    if {![file readable $path]} {
        error "loads: no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    set list {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        lappend list [list [string tolower $a] [string tolower $b] [loads::farad $value]]
    }
    if {[llength $list] == 0} {
        error "loads: $path holds no capacitor"
    }
    return $list
}

# Turn a SPICE value with its suffix into farad
proc loads::farad {value} {
    set value [string tolower $value]
    if {![regexp {^([-+0-9.e]+?)(meg|[fpnumk])?f?$} $value -> number suffix]} {
        error "loads: cannot read the value $value"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    return [expr {$number * $scale}]
}

# Sum the capacitance between one net and any of a list of nets
proc loads::between {capacitors net others} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {($a eq $net && $b in $others) || ($b eq $net && $a in $others)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Figures of both summing nodes as a dict: node -> {ground outp outm plates}
proc loads::figures {capacitors} {
    set figures {}
    foreach node {sump sumn} plates {{csn cfn} {csp cfp}} {
        dict set figures $node [dict create \
            ground [loads::between $capacitors $node {vss 0 gnd}] \
            outp [loads::between $capacitors $node outp] \
            outm [loads::between $capacitors $node outm] \
            plates [loads::between $capacitors $node $plates]]
    }
    return $figures
}

# Check the figures against the budget, returning the list of failures
proc loads::over_budget {figures} {
    variable budget_coupling
    variable budget_ground
    variable mismatch
    set failures {}
    foreach node {sump sumn} {
        foreach key {outp outm plates} {
            if {[dict get $figures $node $key] > $budget_coupling} {
                lappend failures "$node to $key"
            }
        }
        if {[dict get $figures $node ground] > $budget_ground} {
            lappend failures "$node to ground"
        }
    }
    foreach pair {{outp outm} {outm outp} {plates plates}} {
        lassign $pair own other
        set p [dict get $figures sump $own]
        set n [dict get $figures sumn $other]
        if {abs($p - $n) > $mismatch} {
            lappend failures "sump $own against sumn $other"
        }
    }
    return $failures
}

proc loads::report {path} {
    puts "loads: reading $path"
    set figures [loads::figures [loads::read_capacitors $path]]
    puts [format "%-6s %10s %10s %10s %14s" node ground/fF outp/fF outm/fF other_plates/fF]
    foreach node {sump sumn} {
        set row [dict get $figures $node]
        puts [format "%-6s %10.3f %10.3f %10.3f %14.3f" $node \
            [expr {[dict get $row ground] * 1e15}] [expr {[dict get $row outp] * 1e15}] \
            [expr {[dict get $row outm] * 1e15}] [expr {[dict get $row plates] * 1e15}]]
    }
    set failures [loads::over_budget $figures]
    if {[llength $failures] == 0} {
        puts "loads: within budget"
    } else {
        puts "loads: over budget: [join $failures {, }]"
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "summing_loads.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/summing_loads.tcl NETLIST"
        exit 2
    }
    if {[catch {loads::report [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
