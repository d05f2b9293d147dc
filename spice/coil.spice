* lumped on-chip coil, q = 10 at 2.44 ghz
* the series resistor carries the loss noise and sits in the dc path
.subckt coil a b ind=1n
l1 a mid {ind}
r1 mid b {2*3.14159265*2.44e9*ind/10}
.ends coil
