# CHEP stage layout

set gds_out [expr {[info exists env(STAGE_GDS)] ? $env(STAGE_GDS) : "build/layout/stage.gds"}]

# Device sizes
# Switches: name a b en enb wn wp (um), from the stage netlist
set switch_table {
    xmnp inp    xp   mn  mnb 12 24
    xmnn inm    xn   mn  mnb 12 24
    xmpp startp xp   mp  mpb 4  8
    xmpn startm xn   mp  mpb 4  8
    xmzp vcm    xp   mz  mzb 4  8
    xmzn vcm    xn   mz  mzb 4  8
    xmmp startm xp   mm  mmb 4  8
    xmmn startp xn   mm  mmb 4  8
    xbsp xp     csp  bs  bsb 12 24
    xbfp xp     cfp  bs  bsb 12 24
    xbsn xn     csn  bs  bsb 12 24
    xbfn xn     cfn  bs  bsb 12 24
    xdpp dacp   csp  dp  dpb 4  8
    xdzp vcm    csp  dz  dzb 4  8
    xdmp dacm   csp  dm  dmb 4  8
    xdpn dacm   csn  dp  dpb 4  8
    xdzn vcm    csn  dz  dzb 4  8
    xdmn dacp   csn  dm  dmb 4  8
    xtsp sump   vcm  ts  tsb 8  16
    xtsn sumn   vcm  ts  tsb 8  16
    xfap cfp    outp fa  fab 8  16
    xfan cfn    outm fa  fab 8  16
    xtso outp   outm ts  tsb 2  4
}

# Logic gates: name cell inputs output wn wp, from the stage_logic schematic
set gate_table {
    x1  hv_inv   {rst}             rob  1.2 2.4
    x2  hv_inv   {rob}             ro   1.2 2.4
    x3  hv_nor2  {phs rst}         tsb  1.2 4.8
    x4  hv_inv   {tsb}             ts   1.2 2.4
    x5  hv_inv   {tsd}             bsb  1.2 2.4
    x6  hv_inv   {bsb}             bs   1.2 2.4
    x7  hv_nand2 {phad rob}        fab  2.4 2.4
    x8  hv_inv   {fab}             fa   1.2 2.4
    x9  hv_nor2  {hi lo}           rawb 0.6 2.4
    x10 hv_inv   {rawb}            raw  0.6 1.2
    x11 hv_nand3 {fa hi dzb}       dpb  1.8 2.4
    x12 hv_inv   {dpb}             dp   1.2 2.4
    x13 hv_nand3 {fa lo dzb}       dmb  1.8 2.4
    x14 hv_inv   {dmb}             dm   1.2 2.4
    x15 hv_nor4  {fab raw dp dm}   dz   1.2 4.8
    x16 hv_inv   {dz}              dzb  1.2 2.4
    x17 hv_nor2  {phs hold}        clk  2.4 9.6
}

# Logic transistors outside gates: name type drain gate source w l
set logic_mos_table {
    XM1  n tsdb ts   vss  0.3 2.6
    XM2  p tsdb ts   vdda 0.6 1.5
    XM3  n tsd  tsdb vss  0.3 1.5
    XM4  p tsd  tsdb vdda 0.6 2.6
    XM5  n phab pha  vss  0.3 2.6
    XM6  p phab pha  vdda 0.6 1.5
    XM7  n phad phab vss  0.3 1.5
    XM8  p phad phab vdda 0.6 2.6
    XM9  n mnb  seln vss  0.3 3
    XM10 p mnb  seln vdda 2.4 0.4
    XM11 n mn   mnb  vss  1.2 0.45
    XM12 p mn   mnb  vdda 2.4 0.4
    XM13 n mpb  selp vss  0.3 3
    XM14 p mpb  selp vdda 2.4 0.4
    XM15 n mp   mpb  vss  1.2 0.45
    XM16 p mp   mpb  vdda 2.4 0.4
    XM17 n mzb  selz vss  0.3 3
    XM18 p mzb  selz vdda 2.4 0.4
    XM19 n mz   mzb  vss  1.2 0.45
    XM20 p mz   mzb  vdda 2.4 0.4
    XM21 n mmb  selm vss  0.3 3
    XM22 p mmb  selm vdda 2.4 0.4
    XM23 n mm   mmb  vss  1.2 0.45
    XM24 p mm   mmb  vdda 2.4 0.4
}

# Internal nodes of the skewed delay chains
set chain_nets {tsdb tsd phab phad}

# Channel zero from the bottom: the quiet taps, then the sampled nodes, plates and
# outputs in pairs parted by grounded tracks, next to the rows that they serve.
# Each pair's two sides then see equal strap lengths and neighbours.
set signal_order {startp startm dacp dacm inp inm thp thm vcm ibias vss
    xp vss xn csn vss csp cfp vss cfn outm vss outp}
set wide_nets {sump sumn outp outm cfp cfn csp csn xp xn fa fab dp dpb dm dmb}

# Channels one and two: the DAC and feedback phases alternate with the input selects,
# which hold still while the loop runs, so that no two phase tracks that switch
# together lie side by side
set phase_order {dmb mmb dpb mnb dzb mpb fab mzb bsb rob tsb dm mm dp mn dz mp fa mz bs ro ts}

# Gate lengths of the switches and gates
set length_n 0.45
set length_p 0.4

# Cs and Cf units, one side each (cap_cmim, square)
set unit_size 4
set cs_units 19
set cf_units 20

# Leaf ports as wired in the stage
set ota_nets {vdda vdda vss vss ibias ibias inp sump inm sumn outp outp outm outm vcm vcm
    cmr ts cmrb tsb cma fa cmab fab rst ro rstb rob}
set hi_nets {vdda vdda vss vss inp xp inm xn refp thp refm thm clk clk q hi}
set lo_nets {vdda vdda vss vss inp xn inm xp refp thp refm thm clk clk q lo}

# Stage ports in subcircuit order
set stage_ports {vdda vss ibias phs pha rst hold seln selp selz selm inp inm outp outm
    dacp startp thp vcm thm startm dacm hi lo raw}

# Grid and spacing
set track_pitch 1.1
set supply_width 2.0
set item_gap 1.0
set riser_pitch 0.7
set cap_pitch 6.4

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Vias with end caps on opposite sides
proc via1_at {x y} {
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    paint_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_at {x y} {
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    paint_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    paint_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3_at {x y} {
    paint_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    paint_rect metal4 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    paint_rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4_at {x y} {
    paint_rect metal4 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    paint_rect metal5 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 needs 0.42 um of TopMetal1 around it, hence the wide landing
proc via5_at {x y} {
    paint_rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    paint_rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    paint_rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Strap requests: channel net x y kind, drawn once the channels are placed
set straps {}
proc strap {channel net x y {kind metal3}} {
    global straps
    lappend straps [list $channel $net $x $y $kind]
}

# Draw one hv MOS centred at (cx, cy) and ask for its straps.
# Source, drain and bulk go to channel low_channel, the gate to high_channel.
# An nMOS narrower than 0.5 um gets no guard ring, because the ring leaves
# its contacts short of the Metal1 area rule; the neighbouring rings tap
# the substrate for it.
proc draw_mos {name type w l cx cy drain gate source low_channel high_channel} {
    set device [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set bulk [expr {$type eq "n" ? "vss" : "vdda"}]
    set guard [expr {$type eq "p" || $w >= 0.5}]
    set sd [expr {$l / 2.0 + 0.19}]
    box [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
    magic::gencell sg13g2::$device $name w $w l $l guard $guard

    # Centre the device, whose cell is symmetric about its origin
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [snap [expr {$cx - ($x0 + $x1) / 2.0}]]
    set dy [snap [expr {$cy - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear

    # Land source and drain outwards, clear of the gate pads
    set drain_x [expr {$cx - $sd - 0.25}]
    set source_x [expr {$cx + $sd + 0.25}]
    paint_rect metal2 [expr {$cx - $sd - 0.45}] [expr {$cy - 0.145}] [expr {$cx - $sd + 0.1}] [expr {$cy + 0.145}]
    paint_rect metal2 [expr {$cx + $sd - 0.1}] [expr {$cy - 0.145}] [expr {$cx + $sd + 0.45}] [expr {$cy + 0.145}]
    if {!$guard} {
        paint_rect metal1 [expr {$cx - $sd - 0.5}] [expr {$cy - 0.105}] [expr {$cx - $sd + 0.15}] [expr {$cy + 0.105}]
        paint_rect metal1 [expr {$cx + $sd - 0.15}] [expr {$cy - 0.105}] [expr {$cx + $sd + 0.5}] [expr {$cy + 0.105}]
    }
    via2_at $drain_x $cy
    via2_at $source_x $cy
    strap $low_channel $drain $drain_x $cy
    strap $low_channel $source $source_x $cy

    # Grow the unused lower gate pad to the Metal2 area rule
    set low_pad [expr {$cy - $w / 2.0 - 0.075}]
    paint_rect metal2 [expr {$cx - 0.115}] [expr {$low_pad - 0.7}] [expr {$cx + 0.115}] $low_pad

    # Gate pad up over the ring, then left clear of the drain strap
    set pad_y [expr {$cy + $w / 2.0}]
    set gate_x [expr {$cx - $sd - 0.75}]
    paint_rect metal2 [expr {$cx - 0.1}] [expr {$pad_y + 0.1}] [expr {$cx + 0.1}] [expr {$pad_y + 1.0}]
    paint_rect metal2 [expr {$gate_x - 0.15}] [expr {$pad_y + 0.8}] [expr {$cx + 0.1}] [expr {$pad_y + 1.0}]
    via2_at $gate_x [expr {$pad_y + 0.9}]
    strap $high_channel $gate $gate_x [expr {$pad_y + 0.9}]

    # Tap ring to its supply on the right side
    if {$guard} {
        set bulk_x [expr {$cx + $sd + 0.86}]
        paint_rect metal1 [expr {$cx + $sd + 0.43}] [expr {$cy - 0.2}] [expr {$cx + $sd + 1.01}] [expr {$cy + 0.2}]
        paint_rect metal2 [expr {$bulk_x - 0.2}] [expr {$cy - 0.2}] [expr {$bulk_x + 0.2}] [expr {$cy + 0.2}]
        via1_at $bulk_x $cy
        via2_at $bulk_x $cy
        strap $low_channel $bulk $bulk_x $cy
    }
}

proc mos_half_width {l} {
    return [expr {$l / 2.0 + 0.19 + 1.28}]
}

proc mos_height {w} {
    return [expr {$w + 2.72 + 1.2}]
}

# Expand the logic gates into transistors: name type drain gate source w l
proc gate_transistors {name cell inputs output wn wp} {
    global length_n length_p
    set ln $length_n
    set lp $length_p
    set list {}
    switch $cell {
        hv_inv {
            set a [lindex $inputs 0]
            lappend list [list ${name}_m1 n $output $a vss $wn $ln]
            lappend list [list ${name}_m2 p $output $a vdda $wp $lp]
        }
        hv_nor2 {
            lassign $inputs a b
            lappend list [list ${name}_m1 n $output $a vss $wn $ln]
            lappend list [list ${name}_m2 n $output $b vss $wn $ln]
            lappend list [list ${name}_m3 p ${name}_mid $a vdda $wp $lp]
            lappend list [list ${name}_m4 p $output $b ${name}_mid $wp $lp]
        }
        hv_nand2 {
            lassign $inputs a b
            lappend list [list ${name}_m1 n $output $a ${name}_mid $wn $ln]
            lappend list [list ${name}_m2 n ${name}_mid $b vss $wn $ln]
            lappend list [list ${name}_m3 p $output $a vdda $wp $lp]
            lappend list [list ${name}_m4 p $output $b vdda $wp $lp]
        }
        hv_nand3 {
            lassign $inputs a b c
            lappend list [list ${name}_m1 n $output $a ${name}_mid1 $wn $ln]
            lappend list [list ${name}_m2 n ${name}_mid1 $b ${name}_mid2 $wn $ln]
            lappend list [list ${name}_m3 n ${name}_mid2 $c vss $wn $ln]
            lappend list [list ${name}_m4 p $output $a vdda $wp $lp]
            lappend list [list ${name}_m5 p $output $b vdda $wp $lp]
            lappend list [list ${name}_m6 p $output $c vdda $wp $lp]
        }
        hv_nor4 {
            lassign $inputs a b c d
            foreach input $inputs index {1 2 3 4} {
                lappend list [list ${name}_m$index n $output $input vss $wn $ln]
            }
            lappend list [list ${name}_m5 p ${name}_mid1 $a vdda $wp $lp]
            lappend list [list ${name}_m6 p ${name}_mid2 $b ${name}_mid1 $wp $lp]
            lappend list [list ${name}_m7 p ${name}_mid3 $c ${name}_mid2 $wp $lp]
            lappend list [list ${name}_m8 p $output $d ${name}_mid3 $wp $lp]
        }
        default {
            error "unknown gate $cell"
        }
    }
    return $list
}

# Placeholder for a leaf that the block's own script does not draw yet
proc draw_placeholder {cell ports bottom_ports} {
    load $cell
    box 0 0 0 0
    select top cell
    delete
    set pitch 2.0
    set width [expr {$pitch * ([llength $ports] + 1)}]
    set height 20.0
    paint_rect comment 0 0 $width $height
    set pins {}
    set index 1
    foreach port $ports {
        set x [expr {$pitch * $index}]
        set y [expr {[lsearch $bottom_ports $port] >= 0 ? 0.3 : $height - 0.3}]
        paint_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        box [snap [expr {$x - 0.3}]]um [snap [expr {$y - 0.3}]]um [snap [expr {$x + 0.3}]]um [snap [expr {$y + 0.3}]]um
        label $port c metal2
        dict set pins $port [list [list $x $y]]
        incr index
    }
    return [dict create width $width height $height pins $pins]
}

proc leaf_cell {script procedure cell ports bottom_ports} {
    if {[file exists $script]} {
        if {![catch {source $script} message] && ![catch {$procedure} result]} {
            puts "stage: $cell from $script"
            return $result
        }
        puts "stage: $script failed ($message[expr {[info exists result] ? " $result" : ""}]), placeholder used"
    } else {
        puts "stage: $script missing, placeholder used"
    }
    return [draw_placeholder $cell $ports $bottom_ports]
}

# Place a leaf cell and ask for a strap on each pin
proc place_leaf {cell info name x0 y0 nets} {
    load stage
    box [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    getcell $cell
    identify $name
    set height [dict get $info height]
    dict for {port centres} [dict get $info pins] {
        set net [dict get $nets $port]
        foreach centre $centres {
            lassign $centre px py
            set x [expr {$x0 + $px}]
            set y [expr {$y0 + $py}]
            set channel [expr {$py < $height / 2.0 ? 0 : 1}]
            via2_at $x $y
            strap $channel $net $x $y
        }
    }
}

# Leaf cells
set ota_info [leaf_cell layout/ota.tcl draw_ota chep_ota \
    {vdda vss ibias inp inm outp outm vcm cmr cmrb cma cmab rst rstb} \
    {vdda vss ibias inp inm outp outm vcm}]
set comparator_info [leaf_cell layout/comparator.tcl draw_comparator chep_comparator \
    {vdda vss inp inm refp refm clk q} {vdda vss inp inm refp refm}]

# Top cell
load stage
box 0 0 0 0
select top cell
delete

# Row one, left to right: switches and comparators, capacitor array, OTA
set tgate_left {xmnp xmnn xmpp xmpn xmzp xmzn xmmp xmmn xbsp xbfp xbsn xbfn
    xdpp xdzp xdmp xdpn xdzn xdmn xtsp xtsn}
set tgate_right {xfap xfan xtso}
array set switch_row {}
foreach {name a b en enb wn wp} $switch_table {
    set switch_row($name) [list $a $b $en $enb $wn $wp]
}
if {[llength $switch_table] != 7 * ([llength $tgate_left] + [llength $tgate_right])} {
    error "switch table and row lists disagree"
}

# Count the nets of each channel before placing anything
proc channel_nets {channel} {
    global straps
    set nets {}
    foreach request $straps {
        if {[lindex $request 0] == $channel && [lsearch $nets [lindex $request 1]] < 0} {
            lappend nets [lindex $request 1]
        }
    }
    return [lsort $nets]
}

# The channels are sized after the rows are drawn, so the rows are drawn
# at fixed heights above estimated channels and the estimate is checked.
set riser_space 70.0
set row_left [expr {$riser_space + 3.0}]
set channel0_height 56.0
set row1_y [expr {$channel0_height + 3.0}]


# Switch pairs
proc place_tgates {names x} {
    global switch_row row1_y length_n length_p item_gap row1_height
    foreach name $names {
        lassign $switch_row($name) a b en enb wn wp
        foreach type {n p} w [list $wn $wp] l [list $length_n $length_p] gate [list $en $enb] {
            set half [mos_half_width $l]
            set cx [expr {$x + $half}]
            set cy [expr {$row1_y + $w / 2.0 + 1.36}]
            draw_mos ${name}_m$type $type $w $l $cx $cy $a $gate $b 0 1
            set x [expr {$x + 2 * $half + $item_gap}]
            set row1_height [expr {max($row1_height, [mos_height $w])}]
        }
    }
    return $x
}
# Input selects, the comparators on the sampled nodes, then the other switches
set row1_height [dict get $comparator_info height]
set x [place_tgates [lrange $tgate_left 0 7] $row_left]
set x [expr {$x + 2.0}]
set comparator_width [dict get $comparator_info width]
place_leaf chep_comparator $comparator_info xhi $x $row1_y $hi_nets
set x [expr {$x + $comparator_width + 3.0}]
place_leaf chep_comparator $comparator_info xlo $x $row1_y $lo_nets
set x [expr {$x + $comparator_width + 3.0}]
set x [place_tgates [lrange $tgate_left 8 end] $x]

# Capacitor array, 8 x 10 active units in a ring of dummies.
# Columns go P P N N N N P P, so both sides share the centre with only two
# boundaries where the summing nodes face each other, and within a side Cs
# and Cf alternate in a checkerboard. The odd Cs count leaves one slot a side.
set array_x [expr {$x + 3.0}]
set array_y $row1_y
set side_of_column {p p n n n n p p}
set hole {p {1 4} n {3 4}}
set units_drawn {}
proc unit_centre {column row} {
    global array_x array_y cap_pitch
    return [list [expr {$array_x + ($column + 0.5) * $cap_pitch}] [expr {$array_y + ($row + 0.5) * $cap_pitch}]]
}
# Bottom plate of a unit down to its Metal3 column strap
proc plate_via {x y} {
    via4_at $x $y
    paint_rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via3_at $x $y
}
proc draw_unit {name column row} {
    global unit_size
    lassign [unit_centre $column $row] ux uy
    set half [expr {$unit_size / 2.0 + 0.6}]
    box [snap [expr {$ux - $half}]]um [snap [expr {$uy - $half}]]um [snap [expr {$ux - $half}]]um [snap [expr {$uy - $half}]]um
    magic::gencell sg13g2::cap_cmim $name w $unit_size l $unit_size
}

set counts {csp 0 cfp 0 csn 0 cfn 0}
set centroid {csp {0 0} cfp {0 0} csn {0 0} cfn {0 0}}
foreach side {p n} {set side_column($side) 0}
for {set column 0} {$column < 8} {incr column} {
    set side [lindex $side_of_column $column]
    set k $side_column($side)
    incr side_column($side)
    set array_column [expr {$column + 1}]
    lassign [unit_centre $array_column 0] cx
    set cs_x [expr {$cx - 1.2}]
    set cf_x [expr {$cx + 1.2}]
    for {set row 0} {$row < 10} {incr row} {
        set array_row [expr {$row + 1}]
        lassign [unit_centre $array_column $array_row] ux uy
        set group [expr {($row + $k) % 2 == 0 ? "cf$side" : "cs$side"}]
        if {[dict get $hole $side] eq [list $column $row]} {
            # Spare slot of the odd Cs count: plate only, tied to its Cs net
            paint_rect metal5 [expr {$ux - 2.6}] [expr {$uy - 2.6}] [expr {$ux + 2.6}] [expr {$uy + 2.6}]
            plate_via $cs_x $uy
            continue
        }
        dict incr counts $group
        lassign [dict get $centroid $group] sx sy
        dict set centroid $group [list [expr {$sx + $ux}] [expr {$sy + $uy}]]
        draw_unit x$group[dict get $counts $group] $array_column $array_row
        plate_via [expr {[string match cs* $group] ? $cs_x : $cf_x}] $uy
    }

    # Bottom plates on Metal3 under the column and on down to the channel. On Metal4 each strap
    # sat right under the other group's plates and added about 25 fF between Cs and Cf.
    lassign [unit_centre $array_column 10] top_x top_y
    foreach strap_x [list $cs_x $cf_x] net [list cs$side cf$side] {
        paint_rect metal3 [expr {$strap_x - 0.1}] [expr {$array_y - 1.1}] [expr {$strap_x + 0.1}] [expr {$top_y + 0.15}]
        strap 0 $net $strap_x [expr {$array_y - 1.0}]
    }

    # Top plates on a narrow TopMetal1 spine, through the bottom dummy, which is shorted to them.
    # A spine as wide as the plates faced the next column and the dummy frame at 2 um.
    lassign [unit_centre $array_column 0] dx dy
    draw_unit dummy_b$array_column $array_column 0
    paint_rect metal6 [expr {$cx - 0.82}] [expr {$dy - 2.2}] [expr {$cx + 0.82}] [expr {$top_y + 1.8}]
    paint_rect metal6 [expr {$cx - 0.82}] [expr {$array_y - 1.0}] [expr {$cx + 0.82}] [expr {$dy - 2.2}]
    paint_rect metal5 [expr {$dx - 0.75}] [expr {$dy - 3.91}] [expr {$dx + 0.75}] [expr {$dy - 2.6}]
    via5_at $dx [expr {$dy - 3.5}]
    strap 0 sum$side $cx [expr {$array_y - 1.0}] metal6
}
foreach group {csp cfp csn cfn} {
    lassign [dict get $centroid $group] sx sy
    set n [dict get $counts $group]
    puts [format "stage: %s %d units, centroid %.3f %.3f" $group $n [expr {$sx / $n - $array_x}] [expr {$sy / $n - $array_y}]]
}
if {[dict get $counts csp] != $cs_units || [dict get $counts csn] != $cs_units ||
    [dict get $counts cfp] != $cf_units || [dict get $counts cfn] != $cf_units} {
    error "capacitor array holds $counts"
}

# Dummy ring: left and right columns and the top row, both plates on one
# TopMetal1 frame tied to vss, which stops at the dummies' own top plates on
# the array side to keep its distance from the summing nodes
set ring_units {}
for {set row 0} {$row < 12} {incr row} {
    lappend ring_units [list 0 $row w] [list 9 $row e]
}
for {set column 1} {$column < 9} {incr column} {
    lappend ring_units [list $column 11 n]
}
foreach unit $ring_units {
    lassign $unit column row direction
    lassign [unit_centre $column $row] ux uy
    draw_unit dummy_${column}_$row $column $row
    switch $direction {
        w {
            paint_rect metal5 [expr {$ux - 3.91}] [expr {$uy - 0.75}] [expr {$ux - 2.6}] [expr {$uy + 0.75}]
            paint_rect metal6 [expr {$ux - 4.32}] [expr {$uy - 3.2}] [expr {$ux + 1.8}] [expr {$uy + 3.2}]
            if {$row == 11} {
                paint_rect metal6 $ux [expr {$uy - 1.8}] [expr {$ux + 3.2}] [expr {$uy + 3.2}]
            }
            via5_at [expr {$ux - 3.5}] $uy
        }
        e {
            paint_rect metal5 [expr {$ux + 2.6}] [expr {$uy - 0.75}] [expr {$ux + 3.91}] [expr {$uy + 0.75}]
            paint_rect metal6 [expr {$ux - 1.8}] [expr {$uy - 3.2}] [expr {$ux + 4.32}] [expr {$uy + 3.2}]
            if {$row == 11} {
                paint_rect metal6 [expr {$ux - 3.2}] [expr {$uy - 1.8}] $ux [expr {$uy + 3.2}]
            }
            via5_at [expr {$ux + 3.5}] $uy
        }
        n {
            paint_rect metal5 [expr {$ux - 0.75}] [expr {$uy + 2.6}] [expr {$ux + 0.75}] [expr {$uy + 3.91}]
            paint_rect metal6 [expr {$ux - 3.2}] [expr {$uy - 1.8}] [expr {$ux + 3.2}] [expr {$uy + 4.32}]
            via5_at $ux [expr {$uy + 3.5}]
        }
    }
}
lassign [unit_centre 0 0] ux uy
set ring_x [expr {$ux - 3.5}]
paint_rect metal4 [expr {$ring_x - 0.15}] [expr {$array_y - 1.1}] [expr {$ring_x + 0.15}] [expr {$uy + 0.1}]
via4_at $ring_x $uy
via3_at $ring_x [expr {$array_y - 1.0}]
strap 0 vss $ring_x [expr {$array_y - 1.0}]
set x [expr {$array_x + 10 * $cap_pitch + 3.0}]
set row1_height [expr {max($row1_height, 12 * $cap_pitch)}]

# Feedback and output short, then the OTA
set x [place_tgates $tgate_right $x]
set x [expr {$x + 2.0}]
place_leaf chep_ota $ota_info xota $x $row1_y $ota_nets
set x [expr {$x + [dict get $ota_info width] + 3.0}]
set row1_height [expr {max($row1_height, [dict get $ota_info height])}]
set row1_right $x

# Row two: stage_logic, every terminal strapped up into channel two
# The phase and decision drivers go to the right end, next to their risers
set logic_mos {}
foreach {name type drain gate source w l} [concat [lrange $logic_mos_table 56 end] [lrange $logic_mos_table 0 55]] {
    lappend logic_mos [list xlogic_$name $type $drain $gate $source $w $l]
}
foreach {name cell inputs output wn wp} $gate_table {
    lappend logic_mos {*}[gate_transistors xlogic_$name $cell $inputs $output $wn $wp]
}

# Move each skewed delay chain and the gates that it drives to the right end as one block,
# so that its Metal4 jumpers stay short. Scattered along the row, tsd and phad ran 70 to
# 80 um and the chains lagged the schematic by several ns at ss_2v7_125.
set chain_blocks {{XM1 XM2 XM3 XM4 x5 x6} {XM5 XM6 XM7 XM8 x7 x8}}
set blocks {}
foreach block $chain_blocks {
    foreach member $block {
        set pattern [expr {[string match XM* $member] ? "xlogic_$member" : "xlogic_${member}_m*"}]
        foreach device $logic_mos {
            if {[string match $pattern [lindex $device 0]]} {lappend blocks $device}
        }
    }
}
set others {}
foreach device $logic_mos {
    if {$device ni $blocks} {lappend others $device}
}
set logic_mos [concat $others $blocks]
set channel1_height 48.0
set row2_y [expr {$row1_y + $row1_height + 3.0 + $channel1_height + 3.0}]

# Follow every ringless nMOS with a ringed one, for the latch-up tie distance
set ordered {}
set pending $logic_mos
while {[llength $pending] > 0} {
    set device [lindex $pending 0]
    set pending [lrange $pending 1 end]
    lappend ordered $device
    lassign $device name type drain gate source w l
    if {$type eq "n" && $w < 0.5} {
        set index [lsearch -index 1 -exact [lmap item $pending {
            list [lindex $item 0] [expr {[lindex $item 1] eq "n" && [lindex $item 5] >= 0.5}]
        }] 1]
        if {$index < 0} {error "no ringed nMOS left to follow $name"}
        lappend ordered [lindex $pending $index]
        set pending [lreplace $pending $index $index]
    }
}

set x $row_left
set row2_height 0
foreach device $ordered {
    lassign $device name type drain gate source w l
    set half [mos_half_width $l]
    set cx [expr {$x + $half}]
    set cy [expr {$row2_y + $w / 2.0 + 1.36}]
    draw_mos $name $type $w $l $cx $cy $drain $gate $source 2 2
    set x [expr {$x + 2 * $half + $item_gap}]
    set row2_height [expr {max($row2_height, [mos_height $w])}]
}
set row2_right $x
set right_edge [expr {max($row1_right, $row2_right)}]

# Keep the delay-chain nodes inside the logic row, on Metal4 jumpers just above the
# tallest chain device. Their 0.3 um devices time bs and fa, and straps up to channel
# tracks beside their own gate straps gave each node about 45 fF and stretched both
# delays from about 4 ns to about 20 ns at ss_2v7_125.
set chain_level {}
foreach net $chain_nets index {0 2 0 2} {
    dict set chain_level $net [expr {$row2_y + 6.0 + $index * $track_pitch}]
}

# Channel placement, supplies at the outer edge and vss shields around the
# summing nodes
proc layout_channel {channel y0 limit} {
    global track_pitch supply_width channel_track chain_nets signal_order wide_nets phase_order
    set nets [channel_nets $channel]
    set others {}
    foreach net $nets {
        if {$net ni {vdda vss sump sumn} && $net ni $chain_nets} {lappend others $net}
    }
    set complements [lsearch -all -inline -regexp $others {^(bsb|dmb|dpb|dzb|fab|mmb|mnb|mpb|mzb|rob|tsb)$}]
    set others [concat $complements [lmap net $others {expr {$net in $complements ? [continue] : $net}}]]
    if {$channel == 0} {
        set listed [lmap net $signal_order {expr {$net in $others || $net eq "vss" ? $net : [continue]}}]
        set others [concat $listed [lmap net $others {expr {$net in $signal_order ? [continue] : $net}}]]
    } else {
        set listed [lmap net $phase_order {expr {$net in $others ? $net : [continue]}}]
        set others [concat $listed [lmap net $others {expr {$net in $phase_order ? [continue] : $net}}]]
    }
    set order [list vss vdda {*}$others]
    if {$channel == 0} {
        lappend order vss sumn vss sump vss
    }
    # Summing nodes, plates, the stage's own signal nodes and the phases that start the
    # amplify phase keep an extra pitch to their neighbours
    set y $y0
    set tracks {}
    set previous ""
    foreach net $order {
        set width [expr {$net in {vdda vss} && [llength $tracks] < 4 ? $supply_width : 0.3}]
        if {$net in $wide_nets || $previous in $wide_nets} {
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + $width / 2.0}]
        lappend tracks [list $net $y $width]
        set y [expr {$y + $width / 2.0 + $track_pitch - 0.3}]
        set previous $net
    }
    if {$y - $y0 > $limit} {
        error "channel $channel needs [expr {$y - $y0}] um, $limit um reserved"
    }
    set channel_track($channel) $tracks
    return $y
}

set channel0_y 0.0
layout_channel 0 $channel0_y $channel0_height
set channel1_y [expr {$row1_y + $row1_height + 3.0}]
layout_channel 1 $channel1_y $channel1_height
set channel2_y [expr {$row2_y + $row2_height + 3.0}]
set top_edge [layout_channel 2 $channel2_y 1000]

proc track_y {channel net} {
    global channel_track
    foreach track $channel_track($channel) {
        if {[lindex $track 0] eq $net} {return [lindex $track 1]}
    }
    error "no track for $net in channel $channel"
}

# Straps from each terminal to its own track, with a via only there
array set track_span {}
proc extend_span {channel net x} {
    global track_span
    set key $channel,$net
    if {![info exists track_span($key)]} {
        set track_span($key) [list $x $x]
    } else {
        lassign $track_span($key) low high
        set track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}
array set chain_span {}
foreach request $straps {
    lassign $request channel net x y kind
    if {$net in $chain_nets} {
        set ty [dict get $chain_level $net]
        paint_rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
        via3_at $x $ty
        lappend chain_span($net) $x
        continue
    }
    set ty [track_y $channel $net]
    set upper [expr {$net in {sump sumn}}]
    if {$kind eq "metal6"} {
        paint_rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$ty - 0.82}]
        via5_at $x $ty
        if {!$upper} {via4_at $x $ty}
    } else {
        set end [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
        paint_rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
        via3_at $x $ty
        if {$upper} {
            paint_rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.3}] [expr {$x + 0.15}] [expr {$ty + 0.3}]
            via4_at $x $ty
        }
    }
    extend_span $channel $net $x
}

# Delay-chain jumpers
foreach net $chain_nets {
    set ty [dict get $chain_level $net]
    set low [tcl::mathfunc::min {*}$chain_span($net)]
    set high [tcl::mathfunc::max {*}$chain_span($net)]
    paint_rect metal4 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {$high + 0.15}] [expr {$ty + 0.15}]
}

# Risers join the tracks of a net across channels. Nets that reach channel
# zero rise at the left edge; the phases and decisions, which join channels
# one and two only, rise just right of the logic row to keep their tracks short.
set left_riser_x 2.0
set logic_riser_x [expr {$row2_right + 3.0}]
set riser_nets {}
# Complements rise apart from their true nets, because a pair side by side couples its own edges
set riser_order [lsort -unique [concat [channel_nets 0] [channel_nets 1] [channel_nets 2]]]
set complements [lsearch -all -inline -regexp $riser_order {^(bsb|dmb|dpb|dzb|fab|mmb|mnb|mpb|mzb|rob|tsb)$}]
set riser_order [concat $complements [lmap net $riser_order {expr {$net in $complements ? [continue] : $net}}]]
foreach net $riser_order {
    set found {}
    set channels {}
    foreach channel {0 1 2} {
        foreach track $channel_track($channel) {
            if {[lindex $track 0] eq $net} {
                lappend found [lindex $track 1]
                lappend channels $channel
            }
        }
    }
    if {[llength [lsort -unique $channels]] < 2} continue
    if {0 in $channels} {
        set riser_x $left_riser_x
        set left_riser_x [expr {$left_riser_x + $riser_pitch}]
        if {$riser_x > $riser_space - 2.0} {error "riser column full"}
    } else {
        set riser_x $logic_riser_x
        set logic_riser_x [expr {$logic_riser_x + $riser_pitch}]
    }
    set low [tcl::mathfunc::min {*}$found]
    set high [tcl::mathfunc::max {*}$found]
    paint_rect metal3 [expr {$riser_x - 0.1}] [expr {$low - 0.15}] [expr {$riser_x + 0.1}] [expr {$high + 0.15}]
    foreach channel {0 1 2} {
        foreach track $channel_track($channel) {
            if {[lindex $track 0] eq $net} {
                via3_at $riser_x [lindex $track 1]
                extend_span $channel $net $riser_x
            }
        }
    }
    lappend riser_nets $net
}
if {$logic_riser_x > $row1_right} {error "logic row too long for its risers"}

# Tracks; supplies and shields run the full width. The summing nodes run on Metal5,
# a level above their Metal4 shields and the straps that cross them.
foreach channel {0 1 2} {
    foreach track $channel_track($channel) {
        lassign $track net y width
        if {$net in {vdda vss}} {
            set low 1.0
            set high $right_edge
        } elseif {[info exists track_span($channel,$net)]} {
            lassign $track_span($channel,$net) low high
            set high [expr {max($high, $low + 1.0)}]
        } else {
            continue
        }
        set layer [expr {$net in {sump sumn} ? "metal5" : "metal4"}]
        paint_rect $layer [expr {$low - 0.15}] [expr {$y - $width / 2.0}] [expr {$high + 0.15}] [expr {$y + $width / 2.0}]
    }
}

# Port labels on Metal4, at the left end of a track of each port
foreach net $stage_ports {
    set placed 0
    foreach channel {0 1 2} {
        if {$placed} break
        foreach track $channel_track($channel) {
            lassign $track name y width
            if {$name ne $net} continue
            if {$net in {vdda vss}} {
                set low 1.0
            } elseif {[info exists track_span($channel,$net)]} {
                set low [lindex $track_span($channel,$net) 0]
            } else {
                continue
            }
            box [snap [expr {$low - 0.15}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$low + 0.15}]]um [snap [expr {$y + 0.1}]]um
            label $net c metal4
            port make
            set placed 1
            break
        }
    }
    if {!$placed} {error "port $net has no track"}
}

# Net names at the left end of each inner net's first track, so that the extraction
# keeps the schematic's names
foreach channel {0 1 2} {
    foreach track $channel_track($channel) {
        lassign $track net y width
        if {$net in $stage_ports || [info exists named($net)]} continue
        if {![info exists track_span($channel,$net)]} continue
        set low [lindex $track_span($channel,$net) 0]
        set layer [expr {$net in {sump sumn} ? "metal5" : "metal4"}]
        box [snap [expr {$low - 0.15}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$low + 0.15}]]um [snap [expr {$y + 0.1}]]um
        label $net c $layer
        set named($net) 1
    }
}

puts [format "stage: %.1f x %.1f um, %d risers, logic row ends at %.1f um" $right_edge $top_edge [llength $riser_nets] $row2_right]

# Write the layout
file mkdir [file dirname $gds_out]
select top cell
gds write $gds_out
puts "stage: wrote $gds_out"
quit -noprompt
