* CHEP ladder taps
xbias vss ibias iladder nc_a nc_b bias
xlad vdda vss iladder dacp startp thp vcm thm startm dacm ladder
vdd vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
ra nc_a vdda 100k
rb nc_b vdda 100k
.control
op
let vref = v(dacp) - v(dacm)
print vref
echo "vref_v = $&vref"
.endc
.end
