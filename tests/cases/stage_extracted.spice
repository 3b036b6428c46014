* stage, extracted by Magic
.subckt stage vdda vss outp outm
X0 sump csp cap_cmim l=4u w=4u
Cw0 sump vss 2.5e-14
Cw1 vss sump 1.5f
Cw2 sump outp 4e-16
Cw3 outm sump 1e-16
Cw4 sump csn 0.2f
Cw5 sump
+ cfn 0.3f
Cw6 sumn vss 26.5f
Cw7 sumn outm 0.4f
Cw8 sumn outp 0.1f
Cw9 sumn cfp 0.5f
Cw10 sumn csp 2e-18
Cw11 csp outp 9f
.ends
