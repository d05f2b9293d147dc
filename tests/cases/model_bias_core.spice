* bias_core
.subckt bias_core vdd vss pbias pcas
XM4 pcore n1 ns vss sg13_lv_nmos w=320u l=2u ng=64 m=1 as=62.3p ad=60.8p ps=354.92u pd=344.32u
XR1 ns vss vss rppd w=1u l=53u m=1 b=0
XM5 pbias n1 vss vss sg13_lv_nmos w=480u l=2u ng=96 m=1 as=92.7p ad=91.2p ps=527.08u pd=516.48u
.ends bias_core

* trim_mirror
.subckt trim_mirror vdd vss vref vrep
XR1 vref vss vss rppd w=1u l=114u m=1 b=0
XR2 vrep vss vss rppd w=1u l=114u m=1 b=0
.ends trim_mirror
