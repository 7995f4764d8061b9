* Two levels of subcircuits for the netlist reader
.subckt pair in out bias vdd vss
XN1 out in tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ; comment after a device
XN2 vdd bias tail vss sg13_lv_nmos
+ w=2u l=0.13u ng=2
XR1 tail vss vss rppd w=1u l=2u
.ends pair

.subckt top a b vdd 0
Xfirst a mid vb vdd 0 pair
Xsecond mid b vb vdd 0 pair
XP1 vb vb vdd vdd sg13_lv_pmos w=1u l=1u
.ends top

.subckt gm RF TA TB FP VBP VCAS IBN IBP VDDA VSS
XS2 VBP FP ST VSS sg13_lv_nmos w=4u l=1u ng=1
XS4 VBP SD1 VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1
XMP1 FP VBP VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XCM VBP FPR cap_cmim w=30u l=30u
.ends gm
