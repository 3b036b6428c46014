* CHEP stage

.subckt stage vdda vss ibias phs pha rst hold seln selp selz selm inp inm outp outm
+ dacp startp thp vcm thm startm dacm hi lo raw

* phase buffers, decode and input selects
xlogic vdda vss phs pha rst hold hi lo seln selp selz selm ts tsb bs bsb fa fab dp dpb dz dzb dm dmb
+ mn mnb mp mpb mz mzb mm mmb ro rob clk raw stage_logic

* input select, normal path wide because it sits in the sampling path
xmnp inp xp mn mnb vdda vss tgate wn=12u wp=24u
xmnn inm xn mn mnb vdda vss tgate wn=12u wp=24u
xmpp startp xp mp mpb vdda vss tgate wn=1u wp=2u
xmpn startm xn mp mpb vdda vss tgate wn=1u wp=2u
xmzp vcm xp mz mzb vdda vss tgate wn=1u wp=2u
xmzn vcm xn mz mzb vdda vss tgate wn=1u wp=2u
xmmp startm xp mm mmb vdda vss tgate wn=1u wp=2u
xmmn startp xn mm mmb vdda vss tgate wn=1u wp=2u

* comparators, low one with its signal pair swapped
xhi vdda vss xp xn thp thm clk hi comparator
xlo vdda vss xn xp thp thm clk lo comparator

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

* amplifier
xota vdda vss ibias sump sumn outp outm vcm ts tsb fa fab ro rob outp outm ota

* Cs, 19 units a side, each its own instance for its own mismatch draw
xcsp1 sump csp cap_cmim w=4u l=4u m=1
xcsp2 sump csp cap_cmim w=4u l=4u m=1
xcsp3 sump csp cap_cmim w=4u l=4u m=1
xcsp4 sump csp cap_cmim w=4u l=4u m=1
xcsp5 sump csp cap_cmim w=4u l=4u m=1
xcsp6 sump csp cap_cmim w=4u l=4u m=1
xcsp7 sump csp cap_cmim w=4u l=4u m=1
xcsp8 sump csp cap_cmim w=4u l=4u m=1
xcsp9 sump csp cap_cmim w=4u l=4u m=1
xcsp10 sump csp cap_cmim w=4u l=4u m=1
xcsp11 sump csp cap_cmim w=4u l=4u m=1
xcsp12 sump csp cap_cmim w=4u l=4u m=1
xcsp13 sump csp cap_cmim w=4u l=4u m=1
xcsp14 sump csp cap_cmim w=4u l=4u m=1
xcsp15 sump csp cap_cmim w=4u l=4u m=1
xcsp16 sump csp cap_cmim w=4u l=4u m=1
xcsp17 sump csp cap_cmim w=4u l=4u m=1
xcsp18 sump csp cap_cmim w=4u l=4u m=1
xcsp19 sump csp cap_cmim w=4u l=4u m=1
xcsn1 sumn csn cap_cmim w=4u l=4u m=1
xcsn2 sumn csn cap_cmim w=4u l=4u m=1
xcsn3 sumn csn cap_cmim w=4u l=4u m=1
xcsn4 sumn csn cap_cmim w=4u l=4u m=1
xcsn5 sumn csn cap_cmim w=4u l=4u m=1
xcsn6 sumn csn cap_cmim w=4u l=4u m=1
xcsn7 sumn csn cap_cmim w=4u l=4u m=1
xcsn8 sumn csn cap_cmim w=4u l=4u m=1
xcsn9 sumn csn cap_cmim w=4u l=4u m=1
xcsn10 sumn csn cap_cmim w=4u l=4u m=1
xcsn11 sumn csn cap_cmim w=4u l=4u m=1
xcsn12 sumn csn cap_cmim w=4u l=4u m=1
xcsn13 sumn csn cap_cmim w=4u l=4u m=1
xcsn14 sumn csn cap_cmim w=4u l=4u m=1
xcsn15 sumn csn cap_cmim w=4u l=4u m=1
xcsn16 sumn csn cap_cmim w=4u l=4u m=1
xcsn17 sumn csn cap_cmim w=4u l=4u m=1
xcsn18 sumn csn cap_cmim w=4u l=4u m=1
xcsn19 sumn csn cap_cmim w=4u l=4u m=1

* Cf, 20 units a side
xcfp1 sump cfp cap_cmim w=4u l=4u m=1
xcfp2 sump cfp cap_cmim w=4u l=4u m=1
xcfp3 sump cfp cap_cmim w=4u l=4u m=1
xcfp4 sump cfp cap_cmim w=4u l=4u m=1
xcfp5 sump cfp cap_cmim w=4u l=4u m=1
xcfp6 sump cfp cap_cmim w=4u l=4u m=1
xcfp7 sump cfp cap_cmim w=4u l=4u m=1
xcfp8 sump cfp cap_cmim w=4u l=4u m=1
xcfp9 sump cfp cap_cmim w=4u l=4u m=1
xcfp10 sump cfp cap_cmim w=4u l=4u m=1
xcfp11 sump cfp cap_cmim w=4u l=4u m=1
xcfp12 sump cfp cap_cmim w=4u l=4u m=1
xcfp13 sump cfp cap_cmim w=4u l=4u m=1
xcfp14 sump cfp cap_cmim w=4u l=4u m=1
xcfp15 sump cfp cap_cmim w=4u l=4u m=1
xcfp16 sump cfp cap_cmim w=4u l=4u m=1
xcfp17 sump cfp cap_cmim w=4u l=4u m=1
xcfp18 sump cfp cap_cmim w=4u l=4u m=1
xcfp19 sump cfp cap_cmim w=4u l=4u m=1
xcfp20 sump cfp cap_cmim w=4u l=4u m=1
xcfn1 sumn cfn cap_cmim w=4u l=4u m=1
xcfn2 sumn cfn cap_cmim w=4u l=4u m=1
xcfn3 sumn cfn cap_cmim w=4u l=4u m=1
xcfn4 sumn cfn cap_cmim w=4u l=4u m=1
xcfn5 sumn cfn cap_cmim w=4u l=4u m=1
xcfn6 sumn cfn cap_cmim w=4u l=4u m=1
xcfn7 sumn cfn cap_cmim w=4u l=4u m=1
xcfn8 sumn cfn cap_cmim w=4u l=4u m=1
xcfn9 sumn cfn cap_cmim w=4u l=4u m=1
xcfn10 sumn cfn cap_cmim w=4u l=4u m=1
xcfn11 sumn cfn cap_cmim w=4u l=4u m=1
xcfn12 sumn cfn cap_cmim w=4u l=4u m=1
xcfn13 sumn cfn cap_cmim w=4u l=4u m=1
xcfn14 sumn cfn cap_cmim w=4u l=4u m=1
xcfn15 sumn cfn cap_cmim w=4u l=4u m=1
xcfn16 sumn cfn cap_cmim w=4u l=4u m=1
xcfn17 sumn cfn cap_cmim w=4u l=4u m=1
xcfn18 sumn cfn cap_cmim w=4u l=4u m=1
xcfn19 sumn cfn cap_cmim w=4u l=4u m=1
xcfn20 sumn cfn cap_cmim w=4u l=4u m=1

* estimated wire loads
cwsp sump vss 15f
cwsn sumn vss 15f
cwcsp csp vss 20f
cwcsn csn vss 20f
cwcfp cfp vss 20f
cwcfn cfn vss 20f
cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwom outm vss 40f
.ends
