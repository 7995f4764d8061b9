* Micobal front-end top level
.subckt frontend RFIN LOP LON IFP IFN T3 T2 T1 T0 EN VDD VSS
Xlna RFIN RFOUT IBLNA VDD VDDA VSS lna
Xgm RFOUT TA TB FP VBP VCAS IBN IBP VDDA VSS gm
Xtrim T0 T1 T2 T3 VBP FP VDDA VSS trim
Xquad LOP LON VLO TA TB IFP IFN VDD VSS quad
Xbias EN IBLNA IBN IBP VLO VCAS VDD VSS bias
.ends
