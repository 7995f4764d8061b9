* Micobal front-end top level
.subckt frontend RFIN LOP LON IFP IFN T3 T2 T1 T0 HG EN VDD VSS
Xlna RFIN RFOUT IBLNA HG VDD VDDA VSS lna
Xcore RFOUT LOP LON VLO IFP IFN T0 T1 T2 T3 VSS VCAS IBN IBP SA SB VDD VDDA VSS core
Xbias EN IBLNA IBN IBP VLO VCAS IBC PG VDD VSS bias

* wire estimates of the nets that leave the core
CWRFOUT RFOUT VSS 20f
CWLOP LOP VSS 20f
CWLON LON VSS 20f
CWVLO VLO VSS 20f
CWIFP IFP VSS 20f
CWIFN IFN VSS 20f
CWVCAS VCAS VSS 20f
CWIBN IBN VSS 20f
CWIBP IBP VSS 20f
.ends
