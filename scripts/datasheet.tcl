# CHEP datasheet

package require Tcl 8.6

# Read the arguments
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh scripts/datasheet.tcl RUN CHEP_SIGNOFF STAGE_SIGNOFF LADDER_RUNS OUT"
    exit 2
}
lassign $argv run chep_dir stage_dir ladder_dirs out

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Take the rows of a sign-off table (Row | Limit | Worst | Unit | Where | Least | Greatest | Status)
proc table_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {![string match |* $line] || [string match {|---*} $line] || [string match {| Row *} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "unparsed line in $path: $line"
        }
        dict set rows [lindex $cells 0] $cells
    }
    if {[dict size $rows] == 0} {
        fail "no rows in $path"
    }
    return $rows
}

# Take every "name = number" figure that a run printed
proc run_figures {path} {
    set figures {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path prints no $name"
    }
    return [lindex [dict get $figures $name] end]
}

proc span {values format} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[format $format $low] eq [format $format $high]} {
        return [format $format $low]
    }
    return "[format $format $low] to [format $format $high]"
}

# Name where each row's figure comes from
set sources {
    stage_slope            "extracted stage"
    stage_slope_mismatch   "extracted stage"
    stage_slope_extracted  "extracted stage"
    comparator_offset      "schematic"
    phase_margin           "schematic"
    cm_phase_margin        "schematic"
    startup                "transistor loop, extracted stage"
    free_run               "transistor loop, extracted stage"
    core_bit_errors        "transistor loop, extracted stage"
    supply_current         "transistor loop, extracted stage"
    loop_raw_ones          "transistor loop, extracted stage"
    model_rms_error        "model against extracted stage"
    xor4_ones              "model"
    raw_ones_stretch       "model"
    logic                  "RTL with the model, Icarus"
    flow                   "routed netlist, OpenROAD"
}
proc source_of {row} {
    foreach {prefix source} $::sources {
        if {[string match $prefix* $row]} {
            return $source
        }
    }
    fail "no source known for row $row"
}

# Name each row by the limits files, whose about text heads the sign-off table
set names {}
foreach limits [glob signoff/*.limits.toml] {
    set name {}
    foreach line [split [slurp $limits] \n] {
        if {[regexp {^name = "([^"]+)"} $line -> name]} {
            continue
        }
        if {$name ne "" && [regexp {^about = "([^"]+)"} $line -> about]} {
            dict set names $about $name
            set name {}
        }
    }
}
proc row_name {about} {
    if {![dict exists $::names $about]} {
        fail "no row of the limits files reads: $about"
    }
    return [dict get $::names $about]
}

# Gather the results
puts "datasheet: reading $chep_dir and $stage_dir"
set rows [table_rows $chep_dir/spec/table.md]
set stage_rows [table_rows $stage_dir/spec/table.md]
dict for {name cells} $stage_rows {
    dict set rows $name $cells
}

set loop_log $chep_dir/spec/loop/tt/run.log
set loop [run_figures $loop_log]
set blocks {}
foreach {name label} {
    idd_stage_a_ua {stage A (OTA, two comparators, switches, stage_logic)}
    idd_stage_b_ua {stage B}
    idd_ladder_ua {ladder and its mirror}
    idd_sequencer_ua {sequencer}
} {
    lappend blocks $label [figure $loop $name $loop_log]
}
set idd_total [figure $loop idd_ma $loop_log]
set idd_blocks [figure $loop idd_blocks_ma $loop_log]
set iddd [figure $loop iddd_level_shifters_ua $loop_log]

set ota_log $chep_dir/spec/loopgain/tt/run.log
set idd_ota [figure [run_figures $ota_log] idd_ota_ua $ota_log]
set comparator_supply {}
foreach log [glob -nocomplain $chep_dir/spec/comparator/*/run.log] {
    set figures [run_figures $log]
    if {[dict exists $figures supply_ua]} {
        lappend comparator_supply [lindex [dict get $figures supply_ua] end]
    }
}
if {[llength $comparator_supply] == 0} {
    fail "no comparator run printed supply_ua"
}
set idd_comparators [expr {[tcl::mathop::+ {*}$comparator_supply] / [llength $comparator_supply]}]

# Vref and the model's figures at each corner
set vrefs {}
set noise {}
foreach log [lsort [glob -nocomplain $chep_dir/spec/model/*/command.log]] {
    set figures [run_figures $log]
    lappend vrefs [figure $figures vref_v $log]
    lappend noise [figure $figures comparator_noise_uv $log]
}
if {[llength $vrefs] == 0} {
    fail "no model run in $chep_dir/spec/model"
}
set ladder_vrefs {}
foreach folder $ladder_dirs {
    foreach log [glob -nocomplain $folder/spec/ladder/*/run.log] {
        lappend ladder_vrefs [figure [run_figures $log] vref_v $log]
    }
}
if {[llength $ladder_vrefs] == 0} {
    fail "no ladder run in $ladder_dirs"
}

# Write the document
set text {}
proc para {args} {
    append ::text [join $args \n] \n\n
}

para ".. Generated by scripts/datasheet.tcl (make datasheet) from the tables and run logs of $run" \
     "   and the plots in doc/. Edit the generator or rerun it, not this file."
para "CHEP entropy source" "==================="
para "CHEP is an entropy source for microcontrollers on IHP SG13G2. Two fully differential switched-capacitor 1.5-bit stages on sg13_hv devices are closed into a loop, so that the pair iterates a piecewise-affine chaotic map of slope 1.95 twice per clock period. Each stage compares its input with plus and minus Vref/4, subtracts the matching reference and hands the residue to the other stage. A raw bit is 1 when either comparator of the deciding stage trips. At 8 MHz the loop gives 16 Mbit/s of raw bits, and the XOR-4 post-processor chep_post turns them into 4 Mbit/s of output bits in the 1.2 V core."
para "Level shifters hand the raw bits, the clock and a run flag to the core. The core register and chep_post capture raw_a on the rising and raw_b on the falling edge of clk_core, discard every bit taken while run is low, and discard four words after each rise of run."

para "Ports" "-----"
para ".. list-table::" "   :header-rows: 1" "" \
    "   * - Pin" "     - Direction" "     - Domain" "     - Function" \
    "   * - vdda" "     - supply" "     - 2.7 to 3.6 V" "     - analog supply" \
    "   * - vddd" "     - supply" "     - 1.08 to 1.32 V" "     - core supply, level-shifter outputs only" \
    "   * - vss" "     - ground" "     -" "     - one ground for both domains" \
    "   * - ibias" "     - input" "     - analog" "     - 10 uA sunk by the bias master" \
    "   * - ph1, ph2" "     - input" "     - 3.3 V" "     - non-overlapping phases, stage A samples in ph1" \
    "   * - rst" "     - input" "     - 3.3 V" "     - reset, active high, asynchronous; hold it high while the supplies rise" \
    "   * - raw_a, raw_b" "     - output" "     - 1.2 V" "     - raw bits of stage A and stage B" \
    "   * - clk_core" "     - output" "     - 1.2 V" "     - ph1 in the core domain" \
    "   * - run" "     - output" "     - 1.2 V" "     - high while the loop runs freely"
para "chep_post has clk, rst_n, run, raw_a, raw_b and ack as inputs, and data\[7:0\] and valid as outputs. valid stays high until ack is asserted, and a new word overwrites an unread one."

para "Results" "-------"
para "Every figure comes from $run. The source column says whether it was simulated on the drawn and extracted stage inside the transistor loop, on a schematic, or by the real-number model, whose parameters are fitted to the extracted stage at the same corner. Offsets are untrimmed. Stretch rows gate nothing. The sign-off's own table words the transistor rows as met on the schematic, because the whole design is judged in a configuration of kind models; the drawn stage in them is its extraction all the same."
set table [list ".. list-table::" "   :header-rows: 1" "" \
    "   * - Row" "     - Limit" "     - Result" "     - Worst at" "     - Source" "     - Status"]
foreach name [dict keys $rows] {
    lassign [dict get $rows $name] about limit worst unit where least greatest status
    set row [row_name $about]
    set status [string map {" on the schematic" ""} $status]
    set result [expr {$least eq $greatest ? "$least" : "$least to $greatest"}]
    if {$unit ne "" && $unit ne "-"} {
        append result " $unit"
    }
    lappend table "   * - $row" "     - $limit" "     - $result" "     - $where" "     - [source_of $row]" "     - $status"
}
para {*}$table

para "Supply current" "--------------"
para "The loop draws [format %.3f $idd_total] mA from vdda at the typical corner, 3.3 V, 27 C and 8 MHz, without the 10 uA bench bias current (loop bench, extracted stages). Each block's share is read from its vdda strap in the same run, and the straps add up to [format %.3f $idd_blocks] mA. The bias block draws nothing from vdda, because its master sinks the bench current and its mirrors feed the ladder and the OTAs, whose currents are counted there."
set table [list ".. list-table::" "   :header-rows: 1" "" "   * - Block" "     - Current (uA)" "     - Source"]
foreach {label value} $blocks {
    lappend table "   * - $label" "     - [format %.1f $value]" "     - loop bench"
}
lappend table "   * - OTA of one stage, inside the stage's share" "     - [format %.1f $idd_ota]" "     - loopgain bench, operating point, schematic"
lappend table "   * - one comparator, two in each stage" "     - [format %.1f $idd_comparators]" "     - comparator bench, mean over its 50 runs, schematic"
lappend table "   * - four level shifters, from vddd" "     - [format %.2f $iddd]" "     - loop bench"
para {*}$table
para "Any analog block added later must be paid for inside the 1.0 mA of the specification."

para "Reference voltage" "-----------------"
para "Vref is the difference of the ladder's DAC taps, the bench current times eight rppd segments. It is [span $vrefs %.3f] V at the four sign-off corners (model bench) and [span $ladder_vrefs %.3f] V over the corners and the crossings of the ranges (ladder bench), so it follows the rppd sheet resistance and is no fixed reference. The map does not move with it, because the thresholds, the start taps and the DAC steps all come from the same ladder, so every level scales with Vref, and every figure above is normalised to the Vref measured at its own corner."

para "Comparator noise" "----------------"
para "The input-referred noise of a comparator is an estimate from .noise analyses of its schematic: the noise sampled onto its hold capacitors, in which the ladder's rppd resistors take part, and the noise of its preamplification phase integrated over the bandwidth of that phase. It is an estimate because ngspice has no periodic noise analysis and its devices are silent in transient. The estimate is [span $noise %.0f] uV rms over the four corners. The model takes it as the width of its decision thresholds."

para "Curves" "------"
foreach {image caption} {
    stage_cloud.png "Stage transfer at each corner: the extracted stage's points and the fitted branches."
    loop_stretch.png "A stretch of the transistor loop at the typical corner: both stage outputs, their decisions and the raw bits."
    start_cases.png "The five start cases at the typical corner: stage A's output from the release of rst. rst holds the outputs at VCM before the release, whatever rail a case starts from, and case 5 is driven beyond the range after the start."
    stream_statistics.png "Statistics of the model stream at the typical corner: serial correlation of the raw and post-processed bits."
    stage_layout.png "The drawn stage."
} {
    if {![file exists [file join [file dirname $out] $image]]} {
        fail "missing plot doc/$image (make plots)"
    }
    para ".. figure:: $image" "" "   $caption"
}

set channel [open $out w]
puts -nonewline $channel $text
close $channel
puts "datasheet: wrote $out"
