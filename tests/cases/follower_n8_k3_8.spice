* Enhanced REFN follower with n = 8 and k = 3/8
* The start-value refbuf_efn with M2 at m = 8, M4 at 15 um and MB1 sized for
* IFIX = 100 uA, so that I1 stays near 200 uA (M7 near 25 uA).
.subckt refbuf_efn VDD VSS VG IBIAS OUT
XM1 d1 VG OUT VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
XM3 d1 d1 VDD VDD sg13_hv_pmos w=40u l=0.45u ng=4 m=1
XM4 x5 d1 VDD VDD sg13_hv_pmos w=15u l=0.45u ng=2 m=1
XM5 x5 x5 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XM6 x7 x5 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XM7 x7 x7 VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
XM2 OUT x7 VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=8
XMB0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMB1 x7 IBIAS VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=10
.ends
