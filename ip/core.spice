* Micobal core: transconductor, quad and trim, drawn as one cell
.subckt core RF LOP LON VLO IFP IFN T0 T1 T2 T3 TH VCAS IBN IBP SA SB VDD VDDA VSS
Xgm RF TA TB FP VBP VCAS IBN IBP SA SB SD VDDA VSS gm
Xquad LOP LON VLO TA TB GP GN IFP IFN VDD VSS quad
Xtrim T0 T1 T2 T3 TH IBP FP VCAS VDDA VSS trim
.ends core
