* CHEP switched-capacitor network

* Cs, 19 units of 4 x 4 um, each its own instance for its own mismatch draw
.subckt cs_units top bottom
xc1 top bottom cap_cmim w=4u l=4u m=1
xc2 top bottom cap_cmim w=4u l=4u m=1
xc3 top bottom cap_cmim w=4u l=4u m=1
xc4 top bottom cap_cmim w=4u l=4u m=1
xc5 top bottom cap_cmim w=4u l=4u m=1
xc6 top bottom cap_cmim w=4u l=4u m=1
xc7 top bottom cap_cmim w=4u l=4u m=1
xc8 top bottom cap_cmim w=4u l=4u m=1
xc9 top bottom cap_cmim w=4u l=4u m=1
xc10 top bottom cap_cmim w=4u l=4u m=1
xc11 top bottom cap_cmim w=4u l=4u m=1
xc12 top bottom cap_cmim w=4u l=4u m=1
xc13 top bottom cap_cmim w=4u l=4u m=1
xc14 top bottom cap_cmim w=4u l=4u m=1
xc15 top bottom cap_cmim w=4u l=4u m=1
xc16 top bottom cap_cmim w=4u l=4u m=1
xc17 top bottom cap_cmim w=4u l=4u m=1
xc18 top bottom cap_cmim w=4u l=4u m=1
xc19 top bottom cap_cmim w=4u l=4u m=1
.ends cs_units

* Cf, 20 units, so that 1 + Cs/Cf is 1.95
.subckt cf_units top bottom
xc1 top bottom cap_cmim w=4u l=4u m=1
xc2 top bottom cap_cmim w=4u l=4u m=1
xc3 top bottom cap_cmim w=4u l=4u m=1
xc4 top bottom cap_cmim w=4u l=4u m=1
xc5 top bottom cap_cmim w=4u l=4u m=1
xc6 top bottom cap_cmim w=4u l=4u m=1
xc7 top bottom cap_cmim w=4u l=4u m=1
xc8 top bottom cap_cmim w=4u l=4u m=1
xc9 top bottom cap_cmim w=4u l=4u m=1
xc10 top bottom cap_cmim w=4u l=4u m=1
xc11 top bottom cap_cmim w=4u l=4u m=1
xc12 top bottom cap_cmim w=4u l=4u m=1
xc13 top bottom cap_cmim w=4u l=4u m=1
xc14 top bottom cap_cmim w=4u l=4u m=1
xc15 top bottom cap_cmim w=4u l=4u m=1
xc16 top bottom cap_cmim w=4u l=4u m=1
xc17 top bottom cap_cmim w=4u l=4u m=1
xc18 top bottom cap_cmim w=4u l=4u m=1
xc19 top bottom cap_cmim w=4u l=4u m=1
xc20 top bottom cap_cmim w=4u l=4u m=1
.ends cf_units

.subckt sc_network sump sumn xp xn csp csn cfp cfn outp outm vcm dacp dacm
+ bs bsb ts tsb fa fab dp dpb dz dzb dm dmb vdda vss

* capacitor arrays
xcsp sump csp cs_units
xcfp sump cfp cf_units
xcsn sumn csn cs_units
xcfn sumn cfn cf_units

* bottom-plate sampling, wide so that the sampling tail settles within the phase at ss_2v7_125
xbsp xp csp bs bsb vdda vss tgate wn=12u wp=24u
xbfp xp cfp bs bsb vdda vss tgate wn=12u wp=24u
xbsn xn csn bs bsb vdda vss tgate wn=12u wp=24u
xbfn xn cfn bs bsb vdda vss tgate wn=12u wp=24u

* summing nodes to vcm and output short, on the advanced phase
* The summing-node switches sit in series with the next stage's 0.96 pF while it samples, so they are wide
xtsp sump vcm ts tsb vdda vss tgate wn=8u wp=16u
xtsn sumn vcm ts tsb vdda vss tgate wn=8u wp=16u
xtso outp outm ts tsb vdda vss tgate wn=2u wp=4u

* feedback capacitor to the output
xfap cfp outp fa fab vdda vss tgate wn=8u wp=16u
xfan cfn outm fa fab vdda vss tgate wn=8u wp=16u

* DAC, n side takes the opposite tap
xdpp dacp csp dp dpb vdda vss tgate wn=4u wp=8u
xdzp vcm csp dz dzb vdda vss tgate wn=4u wp=8u
xdmp dacm csp dm dmb vdda vss tgate wn=4u wp=8u
xdpn dacm csn dp dpb vdda vss tgate wn=4u wp=8u
xdzn vcm csn dz dzb vdda vss tgate wn=4u wp=8u
xdmn dacp csn dm dmb vdda vss tgate wn=4u wp=8u
.ends sc_network
