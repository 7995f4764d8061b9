* A flat core as an extraction writes it, with one servo device's terminals swapped
.subckt core RF VBP FP VDDA VSS
X0 vbp fp st VSS sg13_lv_nmos w=4u l=1u
X1 VDDA offp vbp VDDA sg13_lv_pmos w=1u l=0.13u
X2 fp vbp VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=2
C0 vbp VSS 12.5f
.ends core
