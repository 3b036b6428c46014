# Netlist one xschem cell

# Take the cell name and the output folder
lassign $argv cell folder
if {$cell eq "" || $folder eq ""} {
    puts stderr "usage: tclsh scripts/netlist.tcl CELL FOLDER"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root xschem $cell.sch]
if {![file exists $source]} {
    puts stderr "netlist: no schematic $source"
    exit 1
}
file mkdir $folder $::env(HOME)/.xschem

# Run xschem with the cell as a subcircuit
set ::env(PDK) ihp-sg13g2
set ::env(XSCHEM_USER_LIBRARY_PATH) [file join $root xschem]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set target [file join $folder $cell.spice]
file delete -force $target
if {[catch {exec xschem -n -s -q -x --tcl {set top_is_subckt 1; set undo_type memory} \
        --rcfile $rcfile -o $folder $source 2>@1} log]} {
    puts stderr "netlist: xschem failed on $cell\n$log"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp -nocase {not found|error|can not} $line]} {
        puts stderr "netlist: $cell: $line"
        exit 1
    }
}
if {![file exists $target]} {
    puts stderr "netlist: xschem wrote no netlist for $cell"
    exit 1
}

# Give the top .subckt line the defaults of the symbol's parameters, as xschem does for a child
set defaults {}
set symbol [file join $root xschem $cell.sym]
if {[file exists $symbol]} {
    set handle [open $symbol]
    set text [read $handle]
    close $handle
    if {[regexp {template="([^"]*)"} $text -> template]} {
        foreach word $template {
            if {[regexp {^(\w+)=(.+)$} $word -> key value] && $key ne "name"} {
                lappend defaults $key=$value
            }
        }
    }
}
set handle [open $target]
set lines [split [read $handle] \n]
close $handle
set done 0
set output {}
foreach line $lines {
    if {!$done && [regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} {
        set line [string trimright "$line [join $defaults]"]
        set done 1
    }
    lappend output $line
}
if {!$done} {
    puts stderr "netlist: $target has no .subckt $cell"
    exit 1
}
set handle [open $target w]
puts -nonewline $handle [join $output \n]
close $handle
puts "netlist: $cell -> $target"
