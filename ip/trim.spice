* Micobal four-bit trim with its half-LSB unit
.subckt trim T0 T1 T2 T3 TH IBP FP VCAS VDDA VSS

* reference from IBP
* The bank copies IBP through a reference of its own rather than MP's VBP, so that its units can
* run at the length and source drop that matching wants. IBP's share of the fold current holds
* better at slow_cold than MP's gate bias does (LSB 5.7 uA there against 4.8).
* The reference is three of MRF's own units over MRF's source drop, and its cascode holds their
* drains near MRF's, so the bank keeps IBP's temperature coefficient: one wider device with its
* drain on VBT lost 13% against IBP from -40 to 85 C, which moved the balance by 9 uA at tt.
XNT1 DNT IBP SNT VSS sg13_lv_nmos w=1.67u l=2u ng=1 ; three units of MRF, so IBP/8, two LSB
XNT2 DNT IBP SNT VSS sg13_lv_nmos w=1.67u l=2u ng=1
XNT3 DNT IBP SNT VSS sg13_lv_nmos w=1.67u l=2u ng=1
XCNT VBT VCAS DNT VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; an eighth of MRF's cascode: the units' drains sit within 40 mV
* of MRF's at tt, but at 85 C and 1.08 V the diode's gate leaves the cascode little room (design failures)
XRNT1 SNT MNT VSS rppd w=3u l=3.43u ; two of MRF's source resistors in series: its drop at an eighth of its current
XRNT2 MNT VSS VSS rppd w=3u l=3.43u
XUR1 VBT VBT SR1 VDDA sg13_lv_pmos w=4u l=1u ng=1 ; two units as the diode
XRR1 VDDA SR1 VSS rppd w=0.75u l=41.5u
XUR2 VBT VBT SR2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XRR2 VDDA SR2 VSS rppd w=0.75u l=41.5u

* offset sink on FP
* 6 uA at tt widens the range below the mean by 0.4 sigma at slow_cold, where it was short.
XNO FP IBP SNO VSS sg13_lv_nmos w=1.63u l=2u ng=1
XRNO SNO VSS VSS rppd w=0.5u l=3.52u

* Each unit is 4 x 1 um over 14 kohm of rppd, which drops 120 mV at tt. The gate area and the drop
* bring a unit's current error near 1%, so the mid-scale step, where 15 units change, stays
* within 0.05 LSB sigma. The switch sits on the drain side so the unit keeps its full Vsg.

* bit 0
XIP0 NT0 T0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN0 NT0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0_1 DU0_1 VBT SU0_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR0_1 VDDA SU0_1 VSS rppd w=0.75u l=41.5u
XS0_1 FP NT0 DU0_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 1
XIP1 NT1 T1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 NT1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_1 DU1_1 VBT SU1_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR1_1 VDDA SU1_1 VSS rppd w=0.75u l=41.5u
XS1_1 FP NT1 DU1_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU1_2 DU1_2 VBT SU1_2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR1_2 VDDA SU1_2 VSS rppd w=0.75u l=41.5u
XS1_2 FP NT1 DU1_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 2
XIP2 NT2 T2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 NT2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_1 DU2_1 VBT SU2_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_1 VDDA SU2_1 VSS rppd w=0.75u l=41.5u
XS2_1 FP NT2 DU2_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_2 DU2_2 VBT SU2_2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_2 VDDA SU2_2 VSS rppd w=0.75u l=41.5u
XS2_2 FP NT2 DU2_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_3 DU2_3 VBT SU2_3 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_3 VDDA SU2_3 VSS rppd w=0.75u l=41.5u
XS2_3 FP NT2 DU2_3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_4 DU2_4 VBT SU2_4 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_4 VDDA SU2_4 VSS rppd w=0.75u l=41.5u
XS2_4 FP NT2 DU2_4 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 3
XIP3 NT3 T3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 NT3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_1 DU3_1 VBT SU3_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_1 VDDA SU3_1 VSS rppd w=0.75u l=41.5u
XS3_1 FP NT3 DU3_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_2 DU3_2 VBT SU3_2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_2 VDDA SU3_2 VSS rppd w=0.75u l=41.5u
XS3_2 FP NT3 DU3_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_3 DU3_3 VBT SU3_3 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_3 VDDA SU3_3 VSS rppd w=0.75u l=41.5u
XS3_3 FP NT3 DU3_3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_4 DU3_4 VBT SU3_4 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_4 VDDA SU3_4 VSS rppd w=0.75u l=41.5u
XS3_4 FP NT3 DU3_4 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_5 DU3_5 VBT SU3_5 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_5 VDDA SU3_5 VSS rppd w=0.75u l=41.5u
XS3_5 FP NT3 DU3_5 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_6 DU3_6 VBT SU3_6 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_6 VDDA SU3_6 VSS rppd w=0.75u l=41.5u
XS3_6 FP NT3 DU3_6 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_7 DU3_7 VBT SU3_7 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_7 VDDA SU3_7 VSS rppd w=0.75u l=41.5u
XS3_7 FP NT3 DU3_7 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_8 DU3_8 VBT SU3_8 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_8 VDDA SU3_8 VSS rppd w=0.75u l=41.5u
XS3_8 FP NT3 DU3_8 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* half unit, on only while the trim loop compares
XIPH NTH TH VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XINH NTH TH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XUH DUH VBT SUH VDDA sg13_lv_pmos w=2u l=1u ng=1
XRH_1 VDDA MUH VSS rppd w=0.75u l=41.5u ; two unit resistors under half the gate width
XRH_2 MUH SUH VSS rppd w=0.75u l=41.5u
XSH FP NTH DUH VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends trim
