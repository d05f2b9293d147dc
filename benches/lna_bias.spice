* bench stand-in for the trim mirror's three lna outputs, set by their currents
* long pmos mirrors keep the copy error small over the 0.4 to 0.7 V the outputs sit at
.subckt lna_bias vdd vss ilna1 ilna2 icas i1=2m i2=250u i3=20u

* stage 1
xr1 p1 p1 vdd vdd sg13_lv_pmos w=200u l=4u ng=20 m=16 as=41p ad=38p ps=228.2u pd=207.6u
xo1 ilna1 p1 vdd vdd sg13_lv_pmos w=200u l=4u ng=20 m=16 as=41p ad=38p ps=228.2u pd=207.6u
iref1 p1 vss {i1}

* stage 2
xr2 p2 p2 vdd vdd sg13_lv_pmos w=100u l=4u ng=10 m=4 as=22p ad=19p ps=124.4u pd=103.8u
xo2 ilna2 p2 vdd vdd sg13_lv_pmos w=100u l=4u ng=10 m=4 as=22p ad=19p ps=124.4u pd=103.8u
iref2 p2 vss {i2}

* cascode bias
xr3 p3 p3 vdd vdd sg13_lv_pmos w=10u l=4u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xo3 icas p3 vdd vdd sg13_lv_pmos w=10u l=4u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
iref3 p3 vss {i3}
.ends lna_bias
