# Stage extraction for simulation

crashbackups stop
drc off
gds readonly true
gds read ../stage.gds
load stage
select top cell
expand

# Capacitance only, every coupling kept
extract do local
extract do aliases
extract no resistance
extract all

# Parallel fingers become one device with m, which ngspice evaluates once
ext2spice lvs
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o stage_extracted.raw.spice
puts "extract: wrote stage_extracted.raw.spice"
quit -noprompt
