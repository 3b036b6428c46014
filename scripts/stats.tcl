# Bit statistics of a stream

namespace eval stats {
    variable popcount {}
    variable pairs {}
    variable parities {}
}

# Build the lookup tables once
# A 16-bit window holds one byte and the byte after it. Its entry packs the number of pairs of
# ones at lags 1 to 4 (low word) and 5 to 8 (high word) that start in the first byte, 16 bits a lag.
proc stats::tables {} {
    variable popcount
    variable pairs
    variable parities
    if {[llength $pairs]} {
        return
    }
    for {set byte 0} {$byte < 256} {incr byte} {
        set count 0
        for {set bit 0} {$bit < 8} {incr bit} {
            incr count [expr {($byte >> $bit) & 1}]
        }
        lappend popcount $count
    }
    for {set byte 0} {$byte < 256} {incr byte} {
        lappend parities [expr {([lindex $popcount [expr {$byte >> 4}]] & 1) + ([lindex $popcount [expr {$byte & 15}]] & 1)}]
    }
    for {set window 0} {$window < 65536} {incr window} {
        set first [expr {$window >> 8}]
        set low 0
        set high 0
        for {set lag 1} {$lag <= 4} {incr lag} {
            set partner [expr {($window >> (8 - $lag)) & 255}]
            incr low [expr {[lindex $popcount [expr {$first & $partner}]] << (16 * ($lag - 1))}]
            set partner [expr {($window >> (4 - $lag)) & 255}]
            incr high [expr {[lindex $popcount [expr {$first & $partner}]] << (16 * ($lag - 1))}]
        }
        lappend pairs [list $low $high]
    }
}

# Read a stream of '0' and '1' characters, whitespace ignored
proc stats::read {path} {
    if {![file exists $path]} {
        error "stats: no file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set bits [regsub -all {\s+} $text {}]
    if {[regexp -indices {[^01]} $bits position]} {
        set index [lindex $position 0]
        error "stats: $path holds '[string index $bits $index]' at bit $index, not a 0 or 1"
    }
    if {$bits eq ""} {
        error "stats: $path holds no bits"
    }
    return $bits
}

# Count the ones of a stream
proc stats::ones {bits} {
    return [string length [string map {0 {}} $bits]]
}

# Pack a stream into bytes, first bit in the most significant place, dropping a partial byte
proc stats::bytes {bits} {
    set whole [expr {[string length $bits] / 8 * 8}]
    binary scan [binary format B* [string range $bits 0 $whole-1]] cu* values
    return $values
}

# Count the pairs of ones at lags 1 to 8
proc stats::pair_counts {bits} {
    variable pairs
    tables
    binary scan [binary format B* $bits] cu* values
    set counts [lrepeat 8 0]
    set low 0
    set high 0
    set pending 0
    foreach first $values second [lrange $values 1 end] {
        if {$second eq ""} {
            set second 0
        }
        lassign [lindex $pairs [expr {$first << 8 | $second}]] add_low add_high
        incr low $add_low
        incr high $add_high

        # Flush the packed sums before a 16-bit field can carry into the next
        if {[incr pending] == 8000} {
            set counts [unpack $counts $low $high]
            set low 0
            set high 0
            set pending 0
        }
    }
    return [unpack $counts $low $high]
}

proc stats::unpack {counts low high} {
    for {set lag 0} {$lag < 4} {incr lag} {
        lset counts $lag [expr {[lindex $counts $lag] + (($low >> (16 * $lag)) & 65535)}]
        lset counts $lag+4 [expr {[lindex $counts $lag+4] + (($high >> (16 * $lag)) & 65535)}]
    }
    return $counts
}

# Correlation of the stream with itself shifted by a lag, nan where a side is constant
proc stats::correlation {bits lag pairs} {
    set count [expr {[string length $bits] - $lag}]
    if {$count < 2} {
        return nan
    }
    set first [expr {double([ones [string range $bits 0 end-$lag]]) / $count}]
    set second [expr {double([ones [string range $bits $lag end]]) / $count}]
    set spread [expr {($first - $first ** 2) * ($second - $second ** 2)}]
    if {$spread <= 0} {
        return nan
    }
    return [expr {(double($pairs) / $count - $first * $second) / sqrt($spread)}]
}

# Every figure of a stream, in print order
proc stats::figures {bits} {
    set length [string length $bits]
    set ones [ones $bits]
    set figures [dict create bits $length ones [expr {double($ones) / $length}]]

    # Serial correlation
    set counts [pair_counts $bits]
    for {set lag 1} {$lag <= 8} {incr lag} {
        dict set figures serial_lag_$lag [correlation $bits $lag [lindex $counts $lag-1]]
    }

    # Runs test, the changes counted from the lag-1 pairs
    set changes [expr {[ones [string range $bits 0 end-1]] + [ones [string range $bits 1 end]] - 2 * [lindex $counts 0]}]
    set runs [expr {$changes + 1}]
    set zeros [expr {$length - $ones}]
    dict set figures runs $runs
    set expected [expr {2.0 * $ones * $zeros / $length + 1}]
    if {$ones == 0 || $zeros == 0 || $length < 3} {
        dict set figures runs_z nan
    } else {
        set variance [expr {($expected - 1) * ($expected - 2) / ($length - 1)}]
        dict set figures runs_z [expr {$variance > 0 ? ($runs - $expected) / sqrt($variance) : "nan"}]
    }

    # Byte chi-square, 255 degrees of freedom
    set values [bytes $bits]
    if {[llength $values] == 0} {
        dict set figures byte_chi_square nan
    } else {
        set histogram [lrepeat 256 0]
        foreach value $values {
            lset histogram $value [expr {[lindex $histogram $value] + 1}]
        }
        set expected [expr {[llength $values] / 256.0}]
        set sum 0.0
        foreach observed $histogram {
            set sum [expr {$sum + ($observed - $expected) ** 2 / $expected}]
        }
        dict set figures byte_chi_square $sum
    }
    return $figures
}

# Fractions of ones after the spaced and the consecutive XOR-4, over whole 32-bit blocks
# The spaced XOR folds raw bit k of a block into bit k mod 8, so each output byte is the XOR of
# the block's four bytes. The consecutive XOR takes the parity of each group of four bits.
proc stats::xor4 {bits} {
    variable popcount
    variable parities
    tables
    set whole [expr {[string length $bits] / 32 * 32}]
    if {$whole == 0} {
        return [dict create xor4_spaced nan xor4_consecutive nan]
    }
    set packed [binary format B* [string range $bits 0 $whole-1]]
    binary scan $packed Iu* words
    set spaced 0
    foreach word $words {
        incr spaced [lindex $popcount [expr {($word ^ ($word >> 8) ^ ($word >> 16) ^ ($word >> 24)) & 255}]]
    }
    binary scan $packed cu* values
    set consecutive 0
    foreach value $values {
        incr consecutive [lindex $parities $value]
    }
    set outputs [expr {double($whole) / 4}]
    return [dict create xor4_spaced [expr {$spaced / $outputs}] xor4_consecutive [expr {$consecutive / $outputs}]]
}

# Print one figure
proc stats::print {name value} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } elseif {$value eq "nan"} {
        puts "$name = nan"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}

proc stats::main {arguments} {
    set path ""
    set minimum 1
    set spacing 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -min {
                set arguments [lassign $arguments minimum]
                if {![string is wide -strict $minimum] || $minimum < 1} {
                    error "stats: -min takes a positive bit count, not '$minimum'"
                }
            }
            -xor4 {
                set spacing 1
            }
            default {
                if {$path ne "" || [string match -* $word]} {
                    error "stats: usage: stats.tcl FILE ?-min N? ?-xor4?"
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        error "stats: usage: stats.tcl FILE ?-min N? ?-xor4?"
    }

    puts "stats: reading $path"
    set bits [read $path]
    set length [string length $bits]
    if {$length < $minimum} {
        error "stats: $path holds $length bits, fewer than the $minimum asked for"
    }
    dict for {name value} [figures $bits] {
        print $name $value
    }
    if {$spacing} {
        dict for {name value} [xor4 $bits] {
            print $name $value
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stats::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
