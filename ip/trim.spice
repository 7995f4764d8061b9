* Micobal four-bit trim
.subckt trim T0 T1 T2 T3 VBP FP VDDA VSS
* Units of 1.92u at the L of MP give 8 uA each. The switch is placed on the drain side so the mirror keeps its full Vsg.
* Each unit has its own 6.7 kohm source resistor, which drops the 54 mV of MP's degeneration, so the units track MP's replica.

* bit 0
XIP0 NT0 T0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN0 NT0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0_1 DU0_1 VBP ST0_1 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR0_1 VDDA ST0_1 VSS rppd w=0.5u l=12.81u
XS0_1 FP NT0 DU0_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 1
XIP1 NT1 T1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 NT1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_1 DU1_1 VBP ST1_1 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR1_1 VDDA ST1_1 VSS rppd w=0.5u l=12.81u
XS1_1 FP NT1 DU1_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU1_2 DU1_2 VBP ST1_2 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR1_2 VDDA ST1_2 VSS rppd w=0.5u l=12.81u
XS1_2 FP NT1 DU1_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 2
XIP2 NT2 T2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 NT2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_1 DU2_1 VBP ST2_1 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR2_1 VDDA ST2_1 VSS rppd w=0.5u l=12.81u
XS2_1 FP NT2 DU2_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_2 DU2_2 VBP ST2_2 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR2_2 VDDA ST2_2 VSS rppd w=0.5u l=12.81u
XS2_2 FP NT2 DU2_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_3 DU2_3 VBP ST2_3 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR2_3 VDDA ST2_3 VSS rppd w=0.5u l=12.81u
XS2_3 FP NT2 DU2_3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_4 DU2_4 VBP ST2_4 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR2_4 VDDA ST2_4 VSS rppd w=0.5u l=12.81u
XS2_4 FP NT2 DU2_4 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 3
XIP3 NT3 T3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 NT3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_1 DU3_1 VBP ST3_1 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_1 VDDA ST3_1 VSS rppd w=0.5u l=12.81u
XS3_1 FP NT3 DU3_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_2 DU3_2 VBP ST3_2 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_2 VDDA ST3_2 VSS rppd w=0.5u l=12.81u
XS3_2 FP NT3 DU3_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_3 DU3_3 VBP ST3_3 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_3 VDDA ST3_3 VSS rppd w=0.5u l=12.81u
XS3_3 FP NT3 DU3_3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_4 DU3_4 VBP ST3_4 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_4 VDDA ST3_4 VSS rppd w=0.5u l=12.81u
XS3_4 FP NT3 DU3_4 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_5 DU3_5 VBP ST3_5 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_5 VDDA ST3_5 VSS rppd w=0.5u l=12.81u
XS3_5 FP NT3 DU3_5 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_6 DU3_6 VBP ST3_6 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_6 VDDA ST3_6 VSS rppd w=0.5u l=12.81u
XS3_6 FP NT3 DU3_6 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_7 DU3_7 VBP ST3_7 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_7 VDDA ST3_7 VSS rppd w=0.5u l=12.81u
XS3_7 FP NT3 DU3_7 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_8 DU3_8 VBP ST3_8 VDDA sg13_lv_pmos w=1.92u l=0.13u ng=1
XR3_8 VDDA ST3_8 VSS rppd w=0.5u l=12.81u
XS3_8 FP NT3 DU3_8 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends trim
