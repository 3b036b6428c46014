* CHEP stage

.subckt stage vdda vss ibias phs pha rst hold seln selp selz selm inp inm outp outm
+ dacp startp thp vcm thm startm dacm hi lo raw

* phase buffers, decode and input selects
xlogic vdda vss phs pha rst hold hi lo seln selp selz selm ts tsb bs bsb fa fab dp dpb dz dzb dm dmb
+ mn mnb mp mpb mz mzb mm mmb ro rob clk raw stage_logic

* input select, normal path wide because it sits in the sampling path. The start and zero
* selects charge Cs and the comparators' hold capacitors (about 0.7 pF a side) from the ladder
* taps within the sampling phase: at 1u/2u the first start sample at ss_2v7_125 reached 0.34 of
* 0.5 V, at 4u/8u the switch adds about as much resistance as the tap itself
xmnp inp xp mn mnb vdda vss tgate wn=12u wp=24u
xmnn inm xn mn mnb vdda vss tgate wn=12u wp=24u
xmpp startp xp mp mpb vdda vss tgate wn=4u wp=8u
xmpn startm xn mp mpb vdda vss tgate wn=4u wp=8u
xmzp vcm xp mz mzb vdda vss tgate wn=4u wp=8u
xmzn vcm xn mz mzb vdda vss tgate wn=4u wp=8u
xmmp startm xp mm mmb vdda vss tgate wn=4u wp=8u
xmmn startp xn mm mmb vdda vss tgate wn=4u wp=8u

* comparators, low one with its signal pair swapped
xhi vdda vss xp xn thp thm clk hi comparator
xlo vdda vss xn xp thp thm clk lo comparator

* capacitor arrays and their switches
xnet sump sumn xp xn csp csn cfp cfn outp outm vcm dacp dacm
+ bs bsb ts tsb fa fab dp dpb dz dzb dm dmb vdda vss sc_network

* amplifier
xota vdda vss ibias sump sumn outp outm vcm ts tsb fa fab ro rob outp outm ota

.ends
