# Placement and track wiring of the analog leaf cells

namespace eval ::chep_cell {
    # Spacings in internal units of 5 nm
    variable gap 200
    variable port_pitch 300
    variable spine_pitch 120
    variable track_pitch 84
    variable half_gap 120
    variable margin 80
    variable lane_space 120

    # Paint one layer over a box in internal units (5 nm)
    proc rect {layer x0 y0 x1 y1} {
        box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
            [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
        paint $layer
    }

    # Draw a via cut with the enclosures of the kit's via procedures
    proc via {cut x y} {
        switch $cut {
            via1 {
                rect via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
                rect metal2 [expr {$x - 29}] [expr {$y - 20}] [expr {$x + 29}] [expr {$y + 20}]
                rect metal1 [expr {$x - 21}] [expr {$y - 29}] [expr {$x + 21}] [expr {$y + 29}]
            }
            via2 {
                rect via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
                rect metal2 [expr {$x - 20}] [expr {$y - 29}] [expr {$x + 20}] [expr {$y + 29}]
                rect metal3 [expr {$x - 29}] [expr {$y - 20}] [expr {$x + 29}] [expr {$y + 20}]
            }
            via3 {
                rect via3 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
                rect metal4 [expr {$x - 20}] [expr {$y - 29}] [expr {$x + 20}] [expr {$y + 29}]
                rect metal3 [expr {$x - 29}] [expr {$y - 20}] [expr {$x + 29}] [expr {$y + 20}]
            }
            via4 {
                rect via4 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
                rect metal5 [expr {$x - 20}] [expr {$y - 29}] [expr {$x + 20}] [expr {$y + 29}]
                rect metal4 [expr {$x - 29}] [expr {$y - 20}] [expr {$x + 29}] [expr {$y + 20}]
            }
            via5 {
                rect via5 [expr {$x - 62}] [expr {$y - 62}] [expr {$x + 62}] [expr {$y + 62}]
            }
        }
    }

    # Draw a private copy of a generated cell and read it back for its terminals
    proc parse {generator parameters} {
        variable scratch
        set probe chep_probe_[pid]_[incr ::chep_probe_count]
        cellname create $probe
        cellname filepath $probe $scratch
        pushstack $probe
        sg13g2::${generator}_draw [magic::gencell_defaults $generator sg13g2 $parameters]
        save
        popstack
        cellname delete $probe
        set handle [open [file join $scratch $probe.mag]]
        set text [read $handle]
        close $handle
        set scale 2
        set layer ""
        set rects {}
        set labels {}
        foreach line [split $text \n] {
            if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
                set scale [expr {2 * $a / $b}]
            } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
                if {$layer ne "checkpaint"} {
                    lappend rects [list $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                        [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
                }
            } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> l x0 y0 x1 y1 t]} {
                lappend labels [list $t $l [expr {($x0 + $x1) * $scale / 2}] [expr {($y0 + $y1) * $scale / 2}]]
            }
        }
        return [list $rects $labels]
    }

    # Bounding box of the rectangles on the given layers
    proc extent {rects {pattern *}} {
        set box {}
        foreach r $rects {
            lassign $r layer x0 y0 x1 y1
            if {![string match $pattern $layer]} continue
            if {$box eq ""} {
                set box [list $x0 $y0 $x1 $y1]
            } else {
                lassign $box a b c d
                set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
                    [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
            }
        }
        return $box
    }

    # Rectangle of one layer that holds a point
    proc holder {rects pattern x y} {
        foreach r $rects {
            lassign $r layer x0 y0 x1 y1
            if {[string match $pattern $layer] && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                return [list $x0 $y0 $x1 $y1]
            }
        }
        error "no $pattern at $x $y"
    }

    # Generate one device and find its terminals in its own frame
    proc unit {type width length fingers} {
        variable made
        set key [list $type $width $length $fingers]
        if {[info exists made($key)]} {
            return $made($key)
        }
        switch $type {
            nmos - pmos {
                set generator sg13_hv_$type
                # The generator takes the width of one finger
                set finger [expr {double($width) / $fingers}]
                set parameters [list w $finger l $length nf $fingers guard 1 \
                    topc 1 botc 0 viasrc 100 viadrn 100 viagate 0 conn_gates 1 \
                    set_y_to_guard 0.9]
                lassign [parse $generator $parameters] rects labels
                # Columns alternate drain and source from the left
                set columns {}
                set side D
                foreach r [lsort -integer -index 1 [lmap r $rects {
                    if {![string match hv?diffc [lindex $r 0]]} continue
                    set r
                }]] {
                    lassign $r layer x0 y0 x1 y1
                    lappend columns [list $side [expr {($x0 + $x1) / 2}] $y0]
                    set side [expr {$side eq "D" ? "S" : "D"}]
                }
                set gates {}
                foreach label $labels {
                    lassign $label text layer x y
                    if {[string match G* $text]} {
                        lassign [holder $rects polycont $x $y] x0 y0 x1 y1
                        lappend gates [list $x $y1]
                    }
                }
                set gate [lindex [lsort -integer -index 0 $gates] 0]
                set ring [lsort -integer -index 1 [lmap r $rects {
                    if {![string match *subdiffcont [lindex $r 0]]} continue
                    set r
                }]]
                lassign [lindex $ring 0] layer x0 y0 x1 y1
                set bulk [list [expr {($x0 + $x1) / 2}] [expr {$y0 + 60}]]
                # Gate via inside the ring, clear of the column ends below it
                set via_y [expr {[lindex $gate 1] + 70}]
                lassign [extent $rects] x0 y0 x1 y1
                set geometry [dict create kind mos box [list $x0 $y0 $x1 $y1] \
                    columns $columns gate $gate via_y $via_y bulk $bulk]
            }
            cmim {
                set generator cap_cmim
                set parameters [list w $width l $length]
                lassign [parse $generator $parameters] rects labels
                lassign [extent $rects metal5] x0 y0 x1 y1
                set island_x [expr {$x1 - 170}]
                set island_y [expr {$y0 - 50 - 62}]
                set bottom [list [expr {$x0 + 60}] [expr {$y0 + 60}]]
                set geometry [dict create kind cmim \
                    box [list $x0 [expr {$island_y - 170}] $x1 $y1] \
                    top [list $island_x $island_y] bottom $bottom]
            }
            rppd {
                set generator rppd
                set parameters [list w $width l $length nx 1 bar 0 snake 0 guard 0 full_metal 1]
                lassign [parse $generator $parameters] rects labels
                # Lay the resistor on its side, both ends reached from below
                set ends {}
                foreach label $labels {
                    lassign $label text layer x y
                    lappend ends [list $text $y [expr {-$x}]]
                }
                lassign [extent $rects] x0 y0 x1 y1
                set geometry [dict create kind rppd orient 90 \
                    box [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] ends $ends]
            }
        }
        # Reuse a generated cell that is already in memory
        set defaults [magic::gencell_defaults $generator sg13g2 $parameters]
        set cell ${generator}_[magic::get_gencell_hash $defaults]
        if {[cellname list exists $cell] in {0 ""}} {
            set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
        }
        dict set geometry cell $cell
        set made($key) $geometry
        return $geometry
    }

    # Place every row and route each terminal to a track in the channel beside it
    proc build {top sizes rows ports {sensitive {}} {spread {}} {groups {}}} {
        variable gap
        variable port_pitch
        variable spine_pitch
        variable track_pitch
        variable half_gap
        variable margin
        variable lane_space
        variable scratch
        variable made
        array unset made
        set scratch [file join /tmp chep_layout_[pid]_$top]
        file mkdir $scratch

        # Generate the units
        set placed {}
        set row_index 0
        try {
            foreach row $rows {
                foreach device $row {
                    set nets [lassign $device name key]
                    lassign [dict get $sizes $key] type width length fingers
                    lappend placed [list $row_index $name [unit $type $width $length $fingers] $nets]
                }
                incr row_index
            }
        } finally {
            file delete -force $scratch
        }
        set row_count $row_index

        # Collect the stubs of every unit: drains, sources, bulk and plates go down, gates up
        set stubs {}
        foreach entry $placed {
            lassign $entry row name geometry nets
            set local {}
            switch [dict get $geometry kind] {
                mos {
                    lassign $nets drain gate source bulk
                    foreach column [dict get $geometry columns] {
                        lassign $column side x y
                        lappend local [list [expr {$side eq "D" ? $drain : $source}] $x $y down]
                    }
                    lassign [dict get $geometry gate] x y
                    lappend local [list $gate $x [dict get $geometry via_y] up]
                    lassign [dict get $geometry bulk] x y
                    lappend local [list $bulk $x $y down]
                }
                cmim {
                    lassign $nets plate bottom
                    lassign [dict get $geometry top] x y
                    lappend local [list $plate $x $y down]
                    lassign [dict get $geometry bottom] x y
                    lappend local [list $bottom $x $y down]
                }
                rppd {
                    foreach end [dict get $geometry ends] net $nets {
                        lassign $end text x y
                        lappend local [list $net $x $y down]
                    }
                }
            }
            dict set stubs $name $local
        }

        # Sort the stubs into channel halves: row r reaches down into channel r (high)
        # and up into channel r+1 (low)
        set halves {}
        foreach entry $placed {
            lassign $entry row name
            foreach stub [dict get $stubs $name] {
                lassign $stub net x y direction
                set half [expr {$direction eq "down" ? [list $row high] : [list [expr {$row + 1}] low]}]
                dict set halves $half $net 1
            }
        }
        set uses {}
        dict for {half nets} $halves {
            foreach net [dict keys $nets] {
                dict incr uses $net
            }
        }

        # Place the units left to right in each row, from x = 0 for now
        set origin_x {}
        set row_x {}
        set row_right {}
        foreach entry $placed {
            lassign $entry row name geometry
            lassign [dict get $geometry box] x0 y0 x1 y1
            set x [expr {[dict exists $row_x $row] ? [dict get $row_x $row] : 0}]
            dict set origin_x $name [expr {$x - $x0}]
            dict set row_x $row [expr {$x + $x1 - $x0 + $gap}]
            dict set row_right $row [expr {$x + $x1 - $x0}]
        }

        # Channels and stub positions of every net
        set reach {}
        foreach entry $placed {
            lassign $entry row name
            foreach stub [dict get $stubs $name] {
                lassign $stub net x y direction
                set c [expr {$direction eq "down" ? $row : $row + 1}]
                dict lappend reach $net [list $c [expr {$x + [dict get $origin_x $name]}]]
            }
        }

        # Right end of the rows that a spine between two channels would pass or touch
        set row_end {{low high} {
            upvar row_right row_right
            set end 0
            for {set row [expr {$low - 1}]} {$row <= $high} {incr row} {
                if {[dict exists $row_right $row]} {
                    set end [expr {max($end, [dict get $row_right $row])}]
                }
            }
            return $end
        }}

        # Spines: ports and sensitive nets on the left, other nets on the side that
        # gives the shorter tracks
        set edges $ports
        set ports [dict keys $edges]
        set left_nets {}
        set right_nets {}
        set quiet {}
        foreach net [lsort [dict keys $uses]] {
            if {[dict get $uses $net] < 2 && $net ni $ports} continue
            if {$net in $ports} continue
            if {$net in $sensitive} {
                lappend quiet $net
                continue
            }
            set channels [lmap item [dict get $reach $net] {lindex $item 0}]
            set low [tcl::mathfunc::min {*}$channels]
            set high [tcl::mathfunc::max {*}$channels]
            set end [apply $row_end $low $high]
            set left_cost 0
            set right_cost 0
            foreach c [lsort -unique -integer $channels] {
                set xs [lmap item [dict get $reach $net] {
                    expr {[lindex $item 0] == $c ? [lindex $item 1] : [continue]}
                }]
                incr left_cost [tcl::mathfunc::max {*}$xs]
                incr right_cost [expr {$end - [tcl::mathfunc::min {*}$xs]}]
            }
            if {$right_cost < $left_cost} {
                lappend right_nets [list $net $low $high $end]
            } else {
                lappend left_nets $net
            }
        }

        # Left column: ports at the pin pitch, then the other left spines
        set spines {}
        set x 400
        foreach port $ports {
            dict set spines $port $x
            incr x $port_pitch
        }
        incr x [expr {$spine_pitch - $port_pitch}]
        foreach net $left_nets {
            dict set spines $net $x
            incr x $spine_pitch
        }

        # Each sensitive spine runs between two grounded shield spines
        set shields {}
        if {[llength $quiet]} {
            lappend shields $x
            incr x $spine_pitch
            foreach net $quiet {
                dict set spines $net $x
                incr x $spine_pitch
                lappend shields $x
                incr x $spine_pitch
            }
        }
        set left [expr {$x + 200}]

        # Shift the rows right of the left column
        dict for {name x} $origin_x {
            dict set origin_x $name [expr {$x + $left}]
        }
        set right 0
        dict for {row x} $row_right {
            set right [expr {max($right, $x + $left)}]
        }

        # Right spines just past the rows they pass, apart where their channels meet
        set taken {}
        foreach item [lsort -integer -index 3 $right_nets] {
            lassign $item net low high end
            set x [expr {$end + $left + 200}]
            set clear 0
            while {!$clear} {
                set clear 1
                foreach other $taken {
                    lassign $other other_x other_low other_high
                    if {abs($other_x - $x) < $spine_pitch && $low <= $other_high && $other_low <= $high} {
                        set clear 0
                        set x [expr {$other_x + $spine_pitch}]
                    }
                }
            }
            lappend taken [list $x $low $high]
            dict set spines $net $x
            set right [expr {max($right, $x + 60)}]
        }
        set width [expr {$right + 200}]

        # Span of each net in each half, from its spine to its last stub
        set spans {}
        foreach entry $placed {
            lassign $entry row name
            foreach stub [dict get $stubs $name] {
                lassign $stub net x y direction
                set half [expr {$direction eq "down" ? [list $row high] : [list [expr {$row + 1}] low]}]
                dict lappend spans [concat $half [list $net]] [expr {$x + [dict get $origin_x $name]}]
            }
        }
        set interval {}
        dict for {key xs} $spans {
            set net [lindex $key 2]
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
            }
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 200)}]
            dict set interval $key [list $x0 $x1]
        }

        # Give the nets of a matched group the same track span in every half
        foreach group $groups {
            dict for {half nets} $halves {
                set members [lmap net $group {expr {[dict exists $nets $net] ? $net : [continue]}}]
                if {[llength $members] < 2} continue
                set spans [lmap net $members {dict get $interval [concat $half [list $net]]}]
                set span [list [tcl::mathfunc::min {*}[lmap item $spans {lindex $item 0}]] \
                    [tcl::mathfunc::max {*}[lmap item $spans {lindex $item 1}]]]
                foreach net $members {
                    dict set interval [concat $half [list $net]] $span
                }
            }
        }

        # Pack the nets of each half onto lanes, supplies on their own lanes facing the other half
        set lanes {}
        set shield_reach {}
        dict for {half nets} $halves {
            set signals {}
            set supplies {}
            foreach net [dict keys $nets] {
                if {$net in {vdda vss}} {
                    lappend supplies $net
                } else {
                    lappend signals [list $net {*}[dict get $interval [concat $half [list $net]]]]
                }
            }
            set packed {}
            set ends {}
            foreach item [lsort -integer -index 1 $signals] {
                lassign $item net x0 x1
                set lane 0
                while {$lane < [llength $ends] && [lindex $ends $lane] + $lane_space > $x0} {
                    incr lane
                }
                if {$lane == [llength $ends]} {
                    lappend ends $x1
                    lappend packed [list $net]
                } else {
                    lset ends $lane $x1
                    lset packed $lane [concat [lindex $packed $lane] [list $net]]
                }
            }
            set supplies [lmap net [lsort $supplies] {list $net}]

            # Give sensitive nets lanes of their own between two grounded shield lanes
            set quiet {}
            set others {}
            foreach lane $packed {
                if {[llength $lane] == 1 && [lindex $lane 0] in $sensitive} {
                    lappend quiet $lane
                } else {
                    set kept [lmap net $lane {expr {$net in $sensitive ? [continue] : $net}}]
                    foreach net $lane {
                        if {$net in $sensitive} {
                            lappend quiet [list $net]
                        }
                    }
                    if {[llength $kept]} {
                        lappend others $kept
                    }
                }
            }
            # Keep each group together and rotate it from one channel to the next,
            # so that no net gets the longer stubs everywhere
            set ordered {}
            foreach group $groups {
                set members [lmap net $group {expr {$net in $quiet ? $net : [continue]}}]
                if {[llength $members] > 1} {
                    set turn [expr {[lindex $half 0] % [llength $members]}]
                    set members [concat [lrange $members $turn end] [lrange $members 0 $turn-1]]
                }
                lappend ordered {*}$members
            }
            foreach lane $quiet {
                if {$lane ni $ordered} {
                    lappend ordered $lane
                }
            }
            set quiet $ordered
            if {[llength $quiet]} {
                set shield_end [tcl::mathfunc::max {*}[lmap lane $quiet {
                    lindex [dict get $interval [concat $half $lane]] 1
                }]]
                dict set shield_reach $half $shield_end
                set guarded [list shield.0]
                foreach lane $quiet {
                    lappend guarded $lane [list shield.[llength $guarded]]
                }
                set quiet $guarded
            }
            if {[lindex $half 1] eq "low"} {
                dict set lanes $half [concat $quiet $others $supplies]
            } else {
                dict set lanes $half [concat $supplies $others $quiet]
            }
        }

        # Stack channels and rows from the bottom
        set y 300
        set channel_y {}
        set row_y {}
        for {set c 0} {$c <= $row_count} {incr c} {
            incr y $margin
            set filled 0
            foreach side {low high} {
                set half [list $c $side]
                if {![dict exists $lanes $half]} continue
                if {$filled} {
                    incr y $half_gap
                }
                foreach lane [dict get $lanes $half] {
                    # Spread sensitive lanes away from their shields where asked
                    set wide [expr {[lindex $lane 0] in $spread}]
                    incr y [expr {$wide * $track_pitch}]
                    foreach net $lane {
                        dict set channel_y [concat $half [list $net]] $y
                    }
                    incr y [expr {(1 + $wide) * $track_pitch}]
                }
                set filled 1
            }
            incr y $margin
            if {$c == $row_count} break
            set height 0
            foreach entry $placed {
                lassign $entry row name geometry
                if {$row != $c} continue
                lassign [dict get $geometry box] x0 y0 x1 y1
                set height [expr {max($height, $y1 - $y0)}]
            }
            dict set row_y $c $y
            incr y $height
        }
        set height [expr {$y + 100}]

        # Open a clean cell
        if {[cellname list exists $top] ni {0 ""}} {
            load $top -silent
            box values -1000000 -1000000 1000000 1000000
            select area
            delete
        } else {
            cellname create $top
            load $top -silent
        }
        set saved_units [units]
        units internal

        # Place the units
        set origins {}
        foreach entry $placed {
            lassign $entry row name geometry nets
            lassign [dict get $geometry box] x0 y0 x1 y1
            set ox [dict get $origin_x $name]
            set oy [expr {[dict get $row_y $row] - $y0}]
            set orient [expr {[dict exists $geometry orient] ? [dict get $geometry orient] : 0}]
            box values 0 0 0 0
            getcell [dict get $geometry cell] $orient child 0 0 parent $ox $oy
            identify $name
            dict set origins $name [list $ox $oy]
            draw_terminals $geometry $ox $oy
        }

        # Wire lengths of every net on Metal2 and Metal3
        set metal2 {}
        set metal3 {}
        set levels {}
        foreach entry $placed {
            lassign $entry row name
            lassign [dict get $origins $name] ox oy
            foreach stub [dict get $stubs $name] {
                lassign $stub net x y direction
                set key [expr {$direction eq "down" ? [list $row high $net] : [list [expr {$row + 1}] low $net]}]
                dict incr metal2 $net [expr {abs([dict get $channel_y $key] - $y - $oy)}]
            }
        }
        dict for {key span} $interval {
            set net [lindex $key 2]
            dict incr metal3 $net [expr {[lindex $span 1] - [lindex $span 0]}]
            dict lappend levels $net [dict get $channel_y $key]
        }
        dict for {net ys} $levels {
            if {[dict exists $spines $net]} {
                dict incr metal2 $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
            }
        }

        # Balance each sensitive group: lengthen every shorter track and spine to the longest
        set spine_extra {}
        foreach group $groups {
            set members [lmap net $group {
                expr {$net in $sensitive && [dict exists $metal3 $net] ? $net : [continue]}
            }]
            if {[llength $members] < 2} continue
            set most [tcl::mathfunc::max {*}[lmap net $members {dict get $metal3 $net}]]
            foreach net $members {
                set missing [expr {$most - [dict get $metal3 $net]}]
                if {$missing == 0} continue
                set longest {}
                dict for {key span} $interval {
                    if {[lindex $key 2] eq $net && ($longest eq "" || [lindex $span 1] > [lindex [dict get $interval $longest] 1])} {
                        set longest $key
                    }
                }
                lassign [dict get $interval $longest] x0 x1
                set x1 [expr {min($x1 + $missing, $width - 400)}]
                dict set interval $longest [list $x0 $x1]
                set half [lrange $longest 0 1]
                if {[dict exists $shield_reach $half]} {
                    dict set shield_reach $half [expr {max([dict get $shield_reach $half], $x1)}]
                }
            }
            set most [tcl::mathfunc::max {*}[lmap net $members {dict get $metal2 $net}]]
            foreach net $members {
                if {[dict exists $spines $net]} {
                    dict set spine_extra $net [expr {$most - [dict get $metal2 $net]}]
                }
            }
        }

        # Draw the stubs down or up to their tracks
        foreach entry $placed {
            lassign $entry row name geometry nets
            lassign [dict get $origins $name] ox oy
            foreach stub [dict get $stubs $name] {
                lassign $stub net x y direction
                set x [expr {$x + $ox}]
                set y [expr {$y + $oy}]
                if {$direction eq "down"} {
                    set ty [dict get $channel_y [list $row high $net]]
                    rect metal2 [expr {$x - 20}] $ty [expr {$x + 20}] [expr {$y + 20}]
                } else {
                    set ty [dict get $channel_y [list [expr {$row + 1}] low $net]]
                    rect metal2 [expr {$x - 20}] $y [expr {$x + 20}] $ty
                }
                via via2 $x $ty
            }
        }

        # Draw the tracks, joined to the spines where a net has one
        set spine_span {}
        set shield_span {}
        dict for {key span} $interval {
            lassign $key c side net
            lassign $span x0 x1
            set ty [dict get $channel_y $key]
            if {[dict exists $spines $net]} {
                via via2 [dict get $spines $net] $ty
                dict lappend spine_span $net $ty
            }
            rect metal3 [expr {$x0 - 29}] [expr {$ty - 20}] [expr {$x1 + 29}] [expr {$ty + 20}]
            if {$net eq "vss"} {
                foreach sx $shields {
                    if {$sx > $x0 && $sx < $x1} {
                        via via2 $sx $ty
                        dict lappend shield_span $sx $ty
                    }
                }
            }
        }

        # Draw the shield lanes from the ground spine past the last sensitive stub
        dict for {half reach} $shield_reach {
            foreach lane [dict get $lanes $half] {
                if {![string match shield.* $lane]} continue
                set ty [dict get $channel_y [concat $half $lane]]
                set x0 [dict get $spines vss]
                rect metal3 [expr {$x0 - 29}] [expr {$ty - 20}] [expr {$reach + 229}] [expr {$ty + 20}]
                via via2 $x0 $ty
                dict lappend spine_span vss $ty
                foreach sx $shields {
                    via via2 $sx $ty
                    dict lappend shield_span $sx $ty
                }
            }
        }

        # Draw the shield spines
        dict for {sx ys} $shield_span {
            rect metal2 [expr {$sx - 20}] [tcl::mathfunc::min {*}$ys] \
                [expr {$sx + 20}] [tcl::mathfunc::max {*}$ys]
        }

        # Draw the spines and the pins on the bottom edge
        set pins {}
        dict for {net sx} $spines {
            set ys [expr {[dict exists $spine_span $net] ? [dict get $spine_span $net] : {}}]
            if {$net in $ports} {
                set pin_y [expr {[dict get $edges $net] eq "top" ? $height - 60 : 60}]
                lappend ys $pin_y
                box values [expr {$sx - 60}] [expr {$pin_y - 60}] [expr {$sx + 60}] [expr {$pin_y + 60}]
                paint metal2
                label $net c metal2
                select area label
                port make
                select clear
                dict set pins $net [list [list [expr {$sx / 200.0}] [expr {$pin_y / 200.0}]]]
            }
            if {[llength $ys] > 1} {
                set extra [expr {[dict exists $spine_extra $net] ? [dict get $spine_extra $net] : 0}]
                set summit [tcl::mathfunc::max {*}$ys]
                rect metal2 [expr {$sx - 20}] [tcl::mathfunc::min {*}$ys] \
                    [expr {$sx + 20}] [expr {max($summit, min($summit + $extra, $height - 400))}]
            }
        }

        # Fix the outline with its lower-left corner at the origin
        box values 0 0 $width $height
        property FIXED_BBOX "0 0 $width $height"
        units {*}$saved_units
        set width [expr {$width / 200.0}]
        set height [expr {$height / 200.0}]
        puts "$top: [llength $placed] units in $row_count rows, $width x $height um"
        return [dict create width $width height $height pins $pins]
    }

    # Gate straps, bulk contacts and capacitor stacks of one placed unit
    proc draw_terminals {geometry ox oy} {
        switch [dict get $geometry kind] {
            mos {
                lassign [dict get $geometry gate] x y
                set x [expr {$x + $ox}]
                set y [expr {$y + $oy}]
                set via_y [expr {[dict get $geometry via_y] + $oy}]
                rect metal1 [expr {$x - 21}] [expr {$y - 10}] [expr {$x + 21}] $via_y
                via via1 $x $via_y
                lassign [dict get $geometry bulk] x y
                via via1 [expr {$x + $ox}] [expr {$y + $oy}]
            }
            cmim {
                lassign [dict get $geometry top] x y
                set x [expr {$x + $ox}]
                set y [expr {$y + $oy}]
                rect metal6 [expr {$x - 170}] [expr {$y - 170}] [expr {$x + 170}] $oy
                via via5 $x $y
                foreach cut {via4 via3 via2} {
                    via $cut $x $y
                }
                rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
                rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
                lassign [dict get $geometry bottom] x y
                set x [expr {$x + $ox}]
                set y [expr {$y + $oy}]
                foreach cut {via4 via3 via2} {
                    via $cut $x $y
                }
                rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
                rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
            }
        }
    }
}
