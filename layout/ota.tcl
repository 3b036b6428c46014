# Folded-cascode OTA layout

proc draw_ota {} {
    # Device sizes from the OTA schematic: type, w and l in um, fingers, devices
    set table {
        M1     nmos 160  0.5  16  M1
        M2     nmos 160  0.5  16  M2
        M0     nmos 60   1    24  M0
        M3     pmos 240  1    24  M3
        M4     pmos 240  1    24  M4
        M5     pmos 60   0.5  6   M5
        M6     pmos 60   0.5  6   M6
        M7     nmos 60   1    6   M7
        M8     nmos 60   1    6   M8
        M10    nmos 30   1    12  M10
        M12    nmos 30   1    12  M12
        MB1    pmos 20   1    2   MB1
        MB2    pmos 20   1    2   MB2
        MB3C   nmos 5    0.5  1   MB3C
        MB3    nmos 5    1    2   MB3
        MB4    pmos 10   1    1   MB4
        MB5    nmos 1    4    1   MB5
        MB6    pmos 4    4    1   MB6
        MB7    nmos 2.5  1    1   MB7
        cmfb_n nmos 0.5  0.45 1   {xrefresh_* xapply_* xreset_cmfb}
        cmfb_p pmos 0.5  0.4  1   {xrefresh_* xapply_* xreset_cmfb}
        rst_n  nmos 2    0.45 1   {xreset_p xreset_m}
        rst_p  pmos 4    0.4  1   {xreset_p xreset_m}
        core_n nmos 4    0.45 1   {xcore_p xcore_m}
        core_p pmos 8    0.4  1   {xcore_p xcore_m}
        park_n nmos 1    0.45 1   {xpark_p xpark_m}
        park_p pmos 2    0.4  1   {xpark_p xpark_m}
        unit   cmim 4    4    1   {XCSP1..4 XCSM1..4 XCFP1..3 XCFM1..3}
        filter cmim 18   18   1   {XCQC XCQN}
        RQC    rppd 0.5  55   1   XRQC
        RQN    rppd 0.5  55   1   XRQN
    }
    set sizes {}
    foreach {key type width length fingers devices} $table {
        dict set sizes $key [list $type $width $length $fingers]
    }

    # Cut each interdigitated pair into four units a side, or two where the fingers do not allow it
    foreach {first second} {M1 M2 M3 M4} {
        lassign [dict get $sizes $first] type width length fingers
        if {[dict get $sizes $second] ne [dict get $sizes $first]} {
            error "draw_ota: $first and $second must have the same size to interleave"
        }
        if {$fingers % 4 == 0} {
            set count 4
        } elseif {$fingers % 2 == 0} {
            set count 2
        } else {
            error "draw_ota: $first needs an even finger count to interleave"
        }
        dict set sizes ${first}_unit [list $type [expr {double($width) / $count}] $length \
            [expr {$fingers / $count}]]
        dict set units $first $count
    }

    # Interleave two devices as ABBA ABBA with a dummy unit at each end
    set interleave {{first second drain_a drain_b gate_a gate_b source bulk count} {
        set row [list [list ${first}_dummy_left ${first}_unit $bulk $bulk $bulk $bulk]]
        set letters {a b c d}
        for {set index 0} {$index < $count} {incr index} {
            set letter [lindex $letters $index]
            set a [list $first$letter ${first}_unit $drain_a $gate_a $source $bulk]
            set b [list $second$letter ${first}_unit $drain_b $gate_b $source $bulk]
            lappend row {*}[expr {$index % 2 ? [list $b $a] : [list $a $b]}]
        }
        lappend row [list ${first}_dummy_right ${first}_unit $bulk $bulk $bulk $bulk]
        return $row
    }}
    set input_row [apply $interleave M1 M2 foldp foldm inp inm tail vss [dict get $units M1]]
    set fold_row [apply $interleave M3 M4 foldp foldm ibias ibias vdda vdda [dict get $units M3]]

    # Transmission gates as {name size_n size_p a b en enb}
    set gates {
        refresh_p_out  cmfb_n cmfb_p flyp_out  vcm_filtered cmr  cmrb
        refresh_p_gate cmfb_n cmfb_p flyp_gate vbn_filtered cmr  cmrb
        refresh_m_out  cmfb_n cmfb_p flym_out  vcm_filtered cmr  cmrb
        refresh_m_gate cmfb_n cmfb_p flym_gate vbn_filtered cmr  cmrb
        apply_p_out    cmfb_n cmfb_p flyp_out  outp         cma  cmab
        apply_p_gate   cmfb_n cmfb_p flyp_gate cmfb         cma  cmab
        apply_m_out    cmfb_n cmfb_p flym_out  outm         cma  cmab
        apply_m_gate   cmfb_n cmfb_p flym_gate cmfb         cma  cmab
        reset_p        rst_n  rst_p  outp      vcm          rst  rstb
        reset_m        rst_n  rst_p  outm      vcm          rst  rstb
        reset_cmfb     cmfb_n cmfb_p cmfb      vbn_filtered rst  rstb
        core_p         core_n core_p corep     outp         rstb rst
        core_m         core_n core_p corem     outm         rstb rst
        park_p         park_n park_p corep     vdda         rst  rstb
        park_m         park_n park_p corem     vdda         rst  rstb
    }
    set gate_n {}
    set gate_p {}
    foreach {name size_n size_p a b en enb} $gates {
        lappend gate_n [list x${name}_M1 $size_n $a $en $b vss]
        lappend gate_p [list x${name}_M2 $size_p $b $enb $a vdda]
    }

    # Refresh and apply switches of the common-mode loop, each nmos beside its pmos
    set network {}
    foreach n [lrange $gate_n 0 7] p [lrange $gate_p 0 7] {
        lappend network $n $p
    }

    # Core and reset switches beside the cascodes at the left end, next to the output pins,
    # because the core and output nodes carry the whole load of the stage
    set output_switches [concat [lrange $gate_n 11 12] [lrange $gate_p 11 12] \
        [lrange $gate_n 8 9] [lrange $gate_p 8 9]]
    set other_switches [concat [lrange $gate_n 10 10] [lrange $gate_n 13 14] \
        [lrange $gate_p 10 10] [lrange $gate_p 13 14]]

    # Rows from the bottom, each device as {name size drain gate source bulk}; the switches
    # sit right under the flying capacitors to keep their plates short
    set rows [list \
        [concat $input_row {{M0 M0 tail vbn vss vss}}] \
        [concat {
            {M7 M7 corep vcasn sinkp vss}
            {M8 M8 corem vcasn sinkm vss}
        } $output_switches {
            {M10 M10 sinkp cmfb vss vss}
            {M12 M12 sinkm cmfb vss vss}
            {MB3C MB3C vbn vcasn vbn_stack vss}
            {MB3 MB3 vbn_stack vbn vss vss}
            {MB5 MB5 vcasn vcasn vss vss}
            {MB7 MB7 vcasp vbn vss vss}
        } $other_switches] \
        [concat {
            {M5 M5 corep vcasp foldp vdda}
            {M6 M6 corem vcasp foldm vdda}
        } $fold_row] \
        [concat $network {
            {MB1 MB1 ibias ibias vdda vdda}
            {MB2 MB2 vbn ibias vdda vdda}
            {MB4 MB4 vcasn ibias vdda vdda}
            {MB6 MB6 vcasp vcasp vdda vdda}
        }] \
        {
            {CFP1 unit flyp_gate flyp_out}
            {CFM1 unit flym_gate flym_out}
            {CFP2 unit flyp_gate flyp_out}
            {CFM2 unit flym_gate flym_out}
            {CFP3 unit flyp_gate flyp_out}
            {CFM3 unit flym_gate flym_out}
            {CSP1 unit cmfb outp}
            {CSM1 unit cmfb outm}
            {CSP2 unit cmfb outp}
            {CSM2 unit cmfb outm}
            {CSP3 unit cmfb outp}
            {CSM3 unit cmfb outm}
            {CSP4 unit cmfb outp}
            {CSM4 unit cmfb outm}
            {CQC filter vcm_filtered vss}
            {CQN filter vbn_filtered vss}
        } \
        {
            {RQC RQC vcm vcm_filtered}
            {RQN RQN vbn vbn_filtered}
        }]

    # Load the placement and wiring procedures
    source [file join layout cell_engine.tcl]

    # Inputs between supplies, outputs beside a supply or a quiet bias, and each phase
    # apart from its complement. The sense capacitors hang on the outputs inside the
    # cell, because a separate pair of sense ports ran the cell's height side by side
    # and loaded each output with about 100 fF, 44 fF of it to the other output.
    set ports {
        outp bottom vdda bottom inp bottom vss bottom inm bottom vcm bottom outm bottom
        ibias bottom cmr top cma top rst top cmrb top cmab top rstb top
    }

    # Summing nodes, fold and output nodes and the common-mode control run between grounded
    # shields, all but the sink nodes one pitch away from them to keep their load low
    set sensitive {inp inm outp outm corep corem foldp foldm sinkp sinkm cmfb}
    set spread {inp inm cmfb corep corem outp outm foldp foldm}

    # Matched nets get equal track spans and equal wire lengths
    set groups {
        {foldp foldm} {corep corem} {outp outm} {sinkp sinkm} {inp inm}
        {flyp_gate flym_gate} {flyp_out flym_out}
    }
    return [::chep_cell::build chep_ota $sizes $rows $ports $sensitive $spread $groups]
}
