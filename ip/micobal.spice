* Micobal front-end with its start-up trim loop
.subckt micobal RFIN LOP LON IFP IFN T3 T2 T1 T0 CQ3 CQ2 CQ1 CQ0 HG EN CAL CLK DONE Q3 Q2 Q1 Q0 VDD VSS
Xlna RFIN RFOUT IBLNA LNA_HG VDD VDDA VSS lna
Xcore RFOUT LOP LON VLO IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TH VCAS IBN IBP SA SB VDD VDDA VSS core
Xbias EN IBLNA IBN IBP VLO VCAS IBC PG VDD VSS bias
Xcomp SA SB AZ LAT CEN CMP IBC VDD VSS comp
Xlogic CLK EN PG CAL T3 T2 T1 T0 CQ3 CQ2 CQ1 CQ0 HG CMP TRIM3 TRIM2 TRIM1 TRIM0 TH AZ LAT CEN DONE Q3 Q2 Q1 Q0 LNA_HG VDD VSS
+ trimloop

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
CWSA SA VSS 20f
CWSB SB VSS 20f
CWTRIM3 TRIM3 VSS 20f
CWTRIM2 TRIM2 VSS 20f
CWTRIM1 TRIM1 VSS 20f
CWTRIM0 TRIM0 VSS 20f
CWTH TH VSS 20f

* wire estimates between the bias, the comparator and the logic
CWIBC IBC VSS 20f
CWPG PG VSS 10f
CWAZ AZ VSS 10f
CWLAT LAT VSS 10f
CWCEN CEN VSS 10f
CWCMP CMP VSS 10f
CWLNA_HG LNA_HG VSS 20f
.ends micobal
