* A flat core with two MN units (one turned round), two MM units, a shorted dummy on SA and an off dummy on SB
.subckt core RF LOP LON VLO IFP IFN T0 T1 T2 T3 TH VCAS IBN IBP SA SB VDD VDDA VSS
X0 xgm_dn xgm_gn sa VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
X1 sa xgm_gn xgm_dn VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
X2 sa VSS sa VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
X3 xgm_dm fp sb VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
X4 xgm_dm fp sb VSS sg13_lv_nmos
+ w=2.5u l=0.16u ng=2
X5 sb VSS xgm_dm VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
X6 sa VSS VSS rppd w=3u l=3.43u
X7 sb VSS VSS rppd w=3u l=3.43u
C0 sa VSS 3.1f
.ends core
