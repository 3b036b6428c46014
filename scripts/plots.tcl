# CHEP datasheet plots

package require Tcl 8.6

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl CHEP_SIGNOFF OUT_FOLDER"
    exit 2
}
lassign $argv signoff out
set spec $signoff/spec
set corners {tt ss_2v7_125 ss_2v7_m40 ff_3v6_m40}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    return $path
}

proc slurp {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

# Find the column of each vector in a wrdata file with its names on the first line
proc columns {path} {
    set channel [open [need $path]]
    gets $channel header
    close $channel
    set index 1
    set result {}
    foreach name $header {
        dict set result $name $index
        incr index
    }
    return $result
}

proc gnuplot {name script} {
    set path [file join $::out $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 900,600 font 'Sans,10'"
    puts $channel "set output '[file join $::out $name.png]'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot failed on $name: $message"
    }
    file delete $path
    puts "plots: wrote [file join $::out $name.png]"
}

file mkdir $out

# Plot a stretch of the 200-period loop
set loop [need $spec/loop/tt/loop.txt]
set c [columns $loop]
foreach name {time xa xb vref ahi alo bhi blo rawa rawb vdda vddd} {
    if {![dict exists $c $name]} {
        fail "$loop has no column $name"
    }
    set $name [dict get $c $name]
}
gnuplot loop_stretch "
set multiplot layout 3,1
set xrange \[4:7\]
set lmargin 12
set grid
set ylabel 'x / (Vref/2)'
set yrange \[-1.1:1.1\]
plot '$loop' every ::1 using (\$$time*1e6):(2*\$$xa/\$$vref) with lines title 'stage A', \
     '' every ::1 using (\$$time*1e6):(2*\$$xb/\$$vref) with lines title 'stage B'
set ylabel 'decision'
set yrange \[-1.5:1.5\]
plot '$loop' every ::1 using (\$$time*1e6):((\$$ahi>\$$vdda/2)-(\$$alo>\$$vdda/2)) with steps title 'stage A', \
     '' every ::1 using (\$$time*1e6):((\$$bhi>\$$vdda/2)-(\$$blo>\$$vdda/2)+0.05) with steps title 'stage B'
set ylabel 'raw bit (V)'
set yrange \[-0.2:1.5\]
set xlabel 'time (us)'
plot '$loop' every ::1 using (\$$time*1e6):(\$$rawa) with lines title 'raw\\_a', \
     '' every ::1 using (\$$time*1e6):(\$$rawb+0.05) with lines title 'raw\\_b'
unset multiplot
"

# Plot stage A's output in each start case from the release of rst
set releases {1 405 2 495 3 498 4 470 5 405}
set lines {}
foreach {case release} $releases {
    set start [need $spec/startup/tt_case_$case/start.txt]
    set c [columns $start]
    set time [dict get $c time]
    set xa [dict get $c xa]
    set vref [dict get $c vref]
    lappend lines "'$start' every ::1 using ((\$$time-${release}e-9)*1e9/125):(2*\$$xa/\$$vref) with lines title 'case $case'"
}
gnuplot start_cases "
set grid
set xrange \[-3:12\]
set yrange \[-3.2:3.2\]
set xlabel 'periods after the release of rst'
set ylabel 'stage A output / (Vref/2)'
plot [join $lines {, }]
"

# Read a parameter file of the fit
proc parameters {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^([a-z_]+)\s+(\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name {vref slope_lo offset_lo slope_mid offset_mid slope_hi offset_hi break_lo break_hi} {
        if {![dict exists $result $name]} {
            fail "$path has no $name"
        }
    }
    return $result
}

# Plot each corner's stage cloud with its fitted branches, in units of Vref/2
set panels {}
foreach corner $corners {
    set folder $spec/model/$corner
    set cloud [need $folder/cloud.txt]
    set p [parameters $folder/params.txt]
    dict with p {
        set half [expr {$vref / 2}]
        set lo "(x < $break_lo/$half ? ($slope_lo*x*$half + $offset_lo)/$half : 1/0)"
        set mid "(x >= $break_lo/$half && x <= $break_hi/$half ? ($slope_mid*x*$half + $offset_mid)/$half : 1/0)"
        set hi "(x > $break_hi/$half ? ($slope_hi*x*$half + $offset_hi)/$half : 1/0)"
    }
    lappend panels "set title '$corner' noenhanced
plot '$cloud' using (\$1/$half):(\$2/$half) with points pt 7 ps 0.6 title 'extracted stage', \
     $lo with lines lw 2 title 'fit', $mid with lines lw 2 notitle, $hi with lines lw 2 notitle"
}
gnuplot stage_cloud "
set multiplot layout 2,2
set grid
set samples 1000
set xrange \[-1:1\]
set yrange \[-1:1\]
set xlabel 'x(k) / (Vref/2)'
set ylabel 'x(k+1) / (Vref/2)'
set key top left
[join $panels \n]
unset multiplot
"

# Plot the serial correlation of the model stream at the typical corner
set log [need $spec/model/tt/stream.log]
set data [file join $out stream_statistics.dat]
set channel [open $data w]
set text [slurp $log]
for {set lag 1} {$lag <= 8} {incr lag} {
    if {![regexp -line "^raw_serial_lag_$lag = (\\S+)$" $text -> raw]
        || ![regexp -line "^kept_serial_lag_$lag = (\\S+)$" $text -> kept]} {
        fail "$log has no serial correlation at lag $lag"
    }
    puts $channel "$lag $raw $kept"
}
close $channel
gnuplot stream_statistics "
set grid
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8
set xlabel 'lag (bits)'
set ylabel 'serial correlation'
set yrange \[-0.1:0.1\]
set key top right
plot '$data' using 2:xtic(1) title 'raw bits, chain order', '' using 3 title 'after the spaced XOR-4'
"
file delete $data
