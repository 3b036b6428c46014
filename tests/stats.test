# Bit statistics

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts stats.tcl]
source $script

# Figures of a stream as a dict, each rounded to six decimals
proc figures {bits} {
    set result {}
    dict for {name value} [stats::figures $bits] {
        if {$value ne "nan"} {
            set value [format %.6f $value]
        }
        lappend result $name $value
    }
    return $result
}

proc pick {figures args} {
    lmap name $args {dict get $figures $name}
}

test stats-1 {all ones: one run, 255 times the byte count, no correlation} -body {
    pick [figures [string repeat 1 64]] bits ones runs runs_z serial_lag_1 byte_chi_square
} -result {64.000000 1.000000 1.000000 nan nan 2040.000000}

test stats-2 {alternating bits: lag 1 is -1 and lag 2 is +1} -body {
    pick [figures [string repeat 01 32]] serial_lag_1 serial_lag_2 serial_lag_3 runs runs_z
} -result {-1.000000 1.000000 -1.000000 64.000000 7.812250}

test stats-3 {pairs 0011: lag 1 is 1/62, lag 2 is -1, lag 4 is +1} -body {
    pick [figures [string repeat 0011 16]] serial_lag_1 serial_lag_2 serial_lag_3 serial_lag_4 serial_lag_8 runs
} -result {0.016129 -1.000000 -0.016129 1.000000 1.000000 32.000000}

test stats-4 {lag 5 to 8 across byte boundaries} -body {
    pick [figures [string repeat 0000011111 20]] serial_lag_5 serial_lag_6 serial_lag_7 serial_lag_8
} -result {-1.000000 -0.608081 -0.212245 0.187629}

test stats-5 {a short stream with four runs} -body {
    pick [figures 0001101] runs runs_z
} -result {4.000000 -0.363803}

test stats-6 {every byte once has a chi-square of 0} -body {
    set bits ""
    for {set byte 0} {$byte < 256} {incr byte} {
        append bits [format %08b $byte]
    }
    pick [figures $bits] byte_chi_square
} -result {0.000000}

test stats-7 {every byte once and 256 more zeros} -body {
    set bits ""
    for {set byte 0} {$byte < 256} {incr byte} {
        append bits [format %08b $byte]
    }
    append bits [string repeat 0 2048]
    pick [figures $bits] byte_chi_square
} -result {32640.000000}

test stats-8 {spaced and consecutive XOR-4 of two blocks} -body {
    set first 11110000000000000000000000000000
    set second 10000000100000001000000000000000
    dict map {name value} [stats::xor4 $first$second] {format %.4f $value}
} -result {xor4_spaced 0.3125 xor4_consecutive 0.1875}

test stats-9 {XOR-4 ignores a partial block} -body {
    dict map {name value} [stats::xor4 11110000000000000000000000000000111] {format %.4f $value}
} -result {xor4_spaced 0.5000 xor4_consecutive 0.0000}

# Write a stream file into the temporary folder
proc stream_file {name bits} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle $bits
    close $handle
    return $path
}

test input-1 {whitespace is ignored} -body {
    exec tclsh $script [stream_file spaced.txt "01 10\n\t1 0\n"]
} -match glob -result {stats: reading *
bits = 6*ones = 0.5*runs = 5*}

test input-2 {a character other than 0 or 1 fails} -body {
    exec tclsh $script [stream_file garbled.txt "0110x1"]
} -returnCodes error -match glob -result {*'x' at bit 4*}

test input-3 {a missing file fails} -body {
    exec tclsh $script [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no file*}

test input-4 {an empty file fails} -body {
    exec tclsh $script [stream_file empty.txt ""]
} -returnCodes error -match glob -result {*no bits*}

test input-5 {-xor4 adds both fractions} -body {
    exec tclsh $script [stream_file blocks.txt 1111000000000000000000000000000010000000100000001000000000000000] -xor4
} -match glob -result {*xor4_spaced = 0.3125
xor4_consecutive = 0.1875}

# A stream of a million bits and its shortened copies
set million [string repeat 0110100110010110 62500]

test length-1 {a million bits pass a 1e6-bit judgement} -body {
    exec tclsh $script [stream_file million.txt $million] -min 1000000
} -match glob -result {*
bits = 1000000*}

test length-2 {999,968 kept bits fail a 1e6-bit judgement} -body {
    exec tclsh $script [stream_file short.txt [string range $million 0 999967]] -min 1000000
} -returnCodes error -match glob -result {*999968 bits, fewer than the 1000000*}

test length-3 {a stream four times short fails} -body {
    exec tclsh $script [stream_file quarter.txt [string range $million 0 249999]] -min 1000000
} -returnCodes error -match glob -result {*250000 bits, fewer than the 1000000*}

test length-4 {-min needs a count} -body {
    exec tclsh $script [stream_file count.txt 0101] -min many
} -returnCodes error -match glob -result {*-min takes a positive bit count*}

foreach name {spaced garbled empty blocks million short quarter count} {
    removeFile $name.txt
}
cleanupTests
