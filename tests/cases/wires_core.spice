* A flat core as an extraction writes it, wire capacitors only
.subckt core RF IFP IFN VSS
X0 ta gp IFP VSS sg13_lv_nmos w=6u l=0.13u
X1 tb gn IFN VSS sg13_lv_nmos w=6u l=0.13u
Cw1 ta VSS 10f
Cw2 tb VSS 1.2e-14
Cw3 IFP ta 2f
Cw4 IFN tb 0.5f
Cw5 gp VSS 3e-15
Cw6 gn VSS 3e-15
Cw7 IFP VSS 20f
Cw8 IFN VSS 21.5f
.ends core
