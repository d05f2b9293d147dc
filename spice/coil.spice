* lumped on-chip coil, q = 10 at 2.44 ghz and 27 c
* the series resistor carries the loss noise and sits in the dc path
* tc1 is the topmetal2 sheet-resistance coefficient, 3800 ppm/k (kit process specification rev. 1.2, section 2.13)
.subckt coil a b ind=1n
l1 a mid {ind}
r1 mid b {2*3.14159265*2.44e9*ind/10} tc1=3.8e-3
.ends coil
