* Made-up buffer netlist for the loop bench's netlist edits
.subckt refbuf_rfp VDD VSS VG IBIAS OUT
XM1 FBP VG OUT OUT sg13_hv_pmos w=60u l=0.45u ng=6 m=1
R1 FBP VSS 1k
.ends

.subckt refbuf VDD VSS VREFIN VCMIN REFP REFN
xota1 VDD VSS INP INM GN GP CMFB bias_ota1 refbuf_ota1
xota2 VDD VSS VCMIN VCMS CMFB bias_ota2 refbuf_ota2
xrfn VDD VSS VGN bias_rfn FBN refbuf_rfn
xrfp VDD VSS VGP bias_rfp FBP refbuf_rfp
XR1[1] VREFIN INP VSS rppd w=0.5e-6 l=16e-6 m=1 b=0
XR2[1] FBN INP VSS rppd w=0.5e-6 l=16e-6 m=1 b=0
XR3[1] FBP INM VSS rppd w=0.5e-6 l=16e-6 m=1 b=0
XR4[1] INM VSS VSS rppd w=0.5e-6 l=16e-6 m=1 b=0
XR5[1] FBP VCMS VSS rppd
+ w=0.5e-6 l=16e-6 m=1 b=0
XR6[12] VCMS FBN VSS rppd w=0.5e-6 l=16e-6 m=1 b=0
XC5 FBP VCMS cap_cmim w=18.2e-6 l=18.2e-6 m=1
XC6 FBN VCMS cap_cmim w=18.2e-6 l=18.2e-6 m=1
* FBP FBN in a comment stay as they are
.ends
