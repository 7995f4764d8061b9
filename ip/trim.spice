* Micobal four-bit trim with its half-LSB unit
.subckt trim T0 T1 T2 T3 TH IBP FP VCAS VDDA VSS

* flat reference
* The bank's LSB has to hold its size over temperature, because the part of the tail difference
* that the trim cancels is mostly random, from threshold draws over the degeneration, and barely
* moves from -40 to 85 C; an LSB copied from IBP grew 1.5 times and moved a held code's balance
* by up to 20 uA. The designed offset, which does follow the bias, is cancelled apart from the
* bank (MPC in the transconductor), so the bank only trims the random part around code 1000.
* The LSB is the current of a PMOS gate-source voltage over rppd, C = Vsg(XM1)/RCT. XM1 takes
* the rest of a copy of IBP, which grows with temperature and holds its Vsg within 6% over the
* range against the threshold's fall; rppd rises with it, so C moves by 2 to 4%.
* XM1C copies XM1's current, and an equal copy of IBP takes it back from VBF, which leaves C
* in the bank's diode.
XNI VG IBP SNI VSS sg13_lv_nmos w=10.02u l=2u ng=6 ; six of MRF's units, so IBP/4: XM1 keeps
* about 40% of it at ss and -40 C, where IBP is least
XCNI G VCAS VG VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; MRF's cascode density, so the units sit at its drain voltage
XRNI SNI VSS VSS rppd w=3u l=3.43u ; one of MRF's source resistors, which carries six units there too
XM1 G G VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 ; wide and long, near weak inversion, so its Vsg follows the threshold
XRCT1 VDDA RC1 VSS rppd w=0.75u l=36.5u ; 38 kohm in three, C 13.3 uA at tt, two diode units: 8 LSB down
* and 7 up from code 1000 then cover 4 sigma of the random imbalance (11 uA at tt) either side,
* and half an LSB, 3.1 uA, stays well inside the 6 uA of the trim residual
XRCT2 RC1 RC2 VSS rppd w=0.75u l=36.5u
XRCT3 RC2 G VSS rppd w=0.75u l=36.5u
XM1C VBF G VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 ; copy of XM1
XNA VA IBP SNA VSS sg13_lv_nmos w=10.02u l=2u ng=6 ; the same copy of IBP as XNI
XCNA VBF VCAS VA VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRNA SNA VSS VSS rppd w=3u l=3.43u
XUF1 VBF VBF SF1 VDDA sg13_lv_pmos w=4u l=1u ng=1 ; two units as the bank's diode
XRF1 VDDA SF1 VSS rppd w=0.75u l=41.5u
XUF2 VBF VBF SF2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XRF2 VDDA SF2 VSS rppd w=0.75u l=41.5u

* mid-scale sink
* Eight LSB out of FP, so that the bank's current at code 1000 is taken back by a copy of the
* same reference and the balance at that code does not move with it. Two units feed XND, and
* XNS copies it four times.
XUS1 DS VBF SS1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XRS1 VDDA SS1 VSS rppd w=0.75u l=41.5u
XUS2 DS VBF SS2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XRS2 VDDA SS2 VSS rppd w=0.75u l=41.5u
XND DS DS SND VSS sg13_lv_nmos w=3.34u l=2u ng=2 ; long units, 90 mV over the resistor
XRND SND VSS VSS rppd w=1.5u l=41.5u
XNS FP DS SNS VSS sg13_lv_nmos w=13.36u l=2u ng=8
XRNS1 SNS VSS VSS rppd w=1.5u l=41.5u
XRNS2 SNS VSS VSS rppd w=1.5u l=41.5u
XRNS3 SNS VSS VSS rppd w=1.5u l=41.5u
XRNS4 SNS VSS VSS rppd w=1.5u l=41.5u

* Each unit is 4 x 1 um over 14 kohm of rppd, which drops 90 mV at the 6.5 uA of tt. The
* gate area and the drop keep the mid-scale step, where 15 units change, within row
* trim_step. The switch sits on the drain side so the unit keeps its full Vsg.

* bit 0
XIP0 NT0 T0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN0 NT0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0_1 DU0_1 VBF SU0_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR0_1 VDDA SU0_1 VSS rppd w=0.75u l=41.5u
XS0_1 FP NT0 DU0_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 1
XIP1 NT1 T1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 NT1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_1 DU1_1 VBF SU1_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR1_1 VDDA SU1_1 VSS rppd w=0.75u l=41.5u
XS1_1 FP NT1 DU1_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU1_2 DU1_2 VBF SU1_2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR1_2 VDDA SU1_2 VSS rppd w=0.75u l=41.5u
XS1_2 FP NT1 DU1_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 2
XIP2 NT2 T2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 NT2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_1 DU2_1 VBF SU2_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_1 VDDA SU2_1 VSS rppd w=0.75u l=41.5u
XS2_1 FP NT2 DU2_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_2 DU2_2 VBF SU2_2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_2 VDDA SU2_2 VSS rppd w=0.75u l=41.5u
XS2_2 FP NT2 DU2_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_3 DU2_3 VBF SU2_3 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_3 VDDA SU2_3 VSS rppd w=0.75u l=41.5u
XS2_3 FP NT2 DU2_3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU2_4 DU2_4 VBF SU2_4 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR2_4 VDDA SU2_4 VSS rppd w=0.75u l=41.5u
XS2_4 FP NT2 DU2_4 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* bit 3
XIP3 NT3 T3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 NT3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_1 DU3_1 VBF SU3_1 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_1 VDDA SU3_1 VSS rppd w=0.75u l=41.5u
XS3_1 FP NT3 DU3_1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_2 DU3_2 VBF SU3_2 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_2 VDDA SU3_2 VSS rppd w=0.75u l=41.5u
XS3_2 FP NT3 DU3_2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_3 DU3_3 VBF SU3_3 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_3 VDDA SU3_3 VSS rppd w=0.75u l=41.5u
XS3_3 FP NT3 DU3_3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_4 DU3_4 VBF SU3_4 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_4 VDDA SU3_4 VSS rppd w=0.75u l=41.5u
XS3_4 FP NT3 DU3_4 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_5 DU3_5 VBF SU3_5 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_5 VDDA SU3_5 VSS rppd w=0.75u l=41.5u
XS3_5 FP NT3 DU3_5 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_6 DU3_6 VBF SU3_6 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_6 VDDA SU3_6 VSS rppd w=0.75u l=41.5u
XS3_6 FP NT3 DU3_6 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_7 DU3_7 VBF SU3_7 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_7 VDDA SU3_7 VSS rppd w=0.75u l=41.5u
XS3_7 FP NT3 DU3_7 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XU3_8 DU3_8 VBF SU3_8 VDDA sg13_lv_pmos w=4u l=1u ng=1
XR3_8 VDDA SU3_8 VSS rppd w=0.75u l=41.5u
XS3_8 FP NT3 DU3_8 VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* half unit, on only while the trim loop compares
XIPH NTH TH VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XINH NTH TH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XUH DUH VBF SUH VDDA sg13_lv_pmos w=2u l=1u ng=1
XRH_1 VDDA MUH VSS rppd w=0.75u l=41.5u ; two unit resistors under half the gate width
XRH_2 MUH SUH VSS rppd w=0.75u l=41.5u
XSH FP NTH DUH VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends trim
