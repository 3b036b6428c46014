# StrongARM comparator layout

proc draw_comparator {} {
    # Device sizes from the comparator schematic: type, w and l in um, fingers, devices
    set table {
        input     nmos 12   1.2  2  {M1 M2 M3 M4}
        tail      nmos 4    0.45 2  M5
        latch_n   nmos 4    0.8  2  {M6 M7}
        latch_p   pmos 3    0.5  1  {M8 M9}
        precharge pmos 1    0.4  1  {M10 M11 M12 M13}
        clkb_p    pmos 2    0.4  1  M14
        clkb_n    nmos 1    0.45 1  M15
        clkd_p    pmos 4    0.4  1  M16
        clkd_n    nmos 2    0.45 1  M17
        sense_p   pmos 0.5  0.4  1  {M18 M20}
        sense_n   nmos 1    0.45 1  {M19 M21}
        sr_p      pmos 2    0.4  1  {M22 M23 M26 M27}
        sr_n      nmos 0.5  0.45 1  {M24 M25 M28 M29}
        out_p     pmos 3    0.4  1  M30
        out_n     nmos 1.5  0.45 1  M31
        sample_n  nmos 0.5  0.45 1  {x1..x4 M1}
        sample_p  pmos 0.5  0.4  1  {x1..x4 M2}
        hold      cmim 5.6  5.6  1  {C1 C2 C3 C4}
    }
    set sizes {}
    foreach {key type width length fingers devices} $table {
        dict set sizes $key [list $type $width $length $fingers]
    }

    # Split each input device in two halves for the common-centroid quad
    lassign [dict get $sizes input] type width length fingers
    set half_fingers [expr {$fingers % 2 ? $fingers : $fingers / 2}]
    dict set sizes input_half [list $type [expr {$width / 2.0}] $length $half_fingers]

    # Rows from the bottom, each device as {name size drain gate source bulk}. The sampling
    # gates sit at the left, next to the input pins, to keep the stage inputs short.
    set rows {
        {
            {x1_M1 sample_n inp clkb held_inp vss}
            {x2_M1 sample_n inm clkb held_inm vss}
            {x3_M1 sample_n refp clkb held_refp vss}
            {x4_M1 sample_n refm clkb held_refm vss}
            {DL0 input_half vss vss vss vss}
            {M1a input_half midn held_inp tail vss}
            {M3a input_half midp held_inm tail vss}
            {M4a input_half midp held_refp tail vss}
            {M2a input_half midn held_refm tail vss}
            {DR0 input_half vss vss vss vss}
            {M15 clkb_n clkb clk vss vss}
            {M17 clkd_n clkd clkb vss vss}
        }
        {
            {x1_M2 sample_p held_inp clk inp vdda}
            {x2_M2 sample_p held_inm clk inm vdda}
            {x3_M2 sample_p held_refp clk refp vdda}
            {x4_M2 sample_p held_refm clk refm vdda}
            {DL1 input_half vss vss vss vss}
            {M2b input_half midn held_refm tail vss}
            {M4b input_half midp held_refp tail vss}
            {M3b input_half midp held_inm tail vss}
            {M1b input_half midn held_inp tail vss}
            {DR1 input_half vss vss vss vss}
            {M14 clkb_p clkb clk vdda vdda}
            {M16 clkd_p clkd clkb vdda vdda}
        }
        {
            {M5 tail tail clkd vss vss}
            {M6 latch_n outn outp midn vss}
            {M7 latch_n outp outn midp vss}
            {M10 precharge midn clkd vdda vdda}
            {M11 precharge outn clkd vdda vdda}
            {M8 latch_p outn outp vdda vdda}
            {M9 latch_p outp outn vdda vdda}
            {M12 precharge outp clkd vdda vdda}
            {M13 precharge midp clkd vdda vdda}
        }
        {
            {M18 sense_p set outn vdda vdda}
            {M19 sense_n set outn vss vss}
            {M20 sense_p reset outp vdda vdda}
            {M21 sense_n reset outp vss vss}
            {M22 sr_p stack_state qb vdda vdda}
            {M23 sr_p state reset stack_state vdda}
            {M24 sr_n state reset vss vss}
            {M25 sr_n state qb vss vss}
            {M26 sr_p stack_qb state vdda vdda}
            {M27 sr_p qb set stack_qb vdda}
            {M28 sr_n qb set vss vss}
            {M29 sr_n qb state vss vss}
            {M30 out_p q qb vdda vdda}
            {M31 out_n q qb vss vss}
        }
        {
            {C1 hold held_inp vss}
            {C2 hold held_inm vss}
            {C3 hold held_refp vss}
            {C4 hold held_refm vss}
        }
    }

    # Load the placement and wiring procedures
    source [file join layout cell_engine.tcl]

    # Inputs and references at the bottom with a supply between the signal pins,
    # clock and decision at the top
    set ports {inp bottom vss bottom inm bottom vdda bottom refp bottom refm bottom clk top q top}

    # Held gates float and the latch nodes decide, so their wires run between grounded shields.
    # The input and reference tracks are shielded too, because side by side they coupled each
    # stage input by about 21 fF to the other input in every comparator.
    set sensitive {held_inp held_inm held_refp held_refm midp midn outp outn inp inm refp refm}

    # Matched nets get equal track spans and equal wire lengths. The four held gates form one
    # group, because a difference between the signal and the reference side moves the threshold.
    set groups {{outp outn} {midp midn} {held_inp held_inm held_refp held_refm} {set reset}}
    return [::chep_cell::build chep_comparator $sizes $rows $ports $sensitive {inp inm} $groups]
}
