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

* capacitor arrays and their switches
xnet sump sumn xp xn csp csn cfp cfn outp outm vcm dacp dacm
+ bs bsb ts tsb fa fab dp dpb dz dzb dm dmb vdda vss sc_network

* amplifier
xota vdda vss ibias sump sumn outp outm vcm ts tsb fa fab ro rob outp outm ota

.ends
