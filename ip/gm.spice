* Micobal complementary transconductor
.subckt gm RF TA TB FP VBP VCAS IBN IBP SA SB SD VDDA VSS

* RF coupling and gate bias
XCN RF GN cap_cmim w=32u l=32u
XRGN GN IBN VSS rppd w=1u l=7u
XCP RF GP cap_cmim w=32u l=32u
XRGP GP VBP VSS rppd w=1u l=7u

* MN, 32 units of 2.5u x 0.16u
* L is raised from 0.13u and W with it, which gives 1.5 times the gate area and a shorter relative length draw.
XMN1 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN2 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN3 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN4 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN5 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN6 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN7 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN8 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN9 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN10 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN11 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN12 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN13 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN14 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN15 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN16 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN17 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN18 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN19 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN20 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN21 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN22 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN23 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN24 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN25 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN26 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN27 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN28 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN29 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN30 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN31 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMN32 DN GN SA VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
* MCA, 8 units of 8u
XMCA1 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA2 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA3 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA4 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA5 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA6 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA7 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCA8 TA VCAS DN VSS sg13_lv_nmos w=8u l=0.13u ng=2
* SA degeneration and sense, 16 units of 1.92 kohm
* 120 ohm drops 72 mV at 600 uA and divides the device mismatch by 1 + gm R, about 2. XCSA shorts it at 2.4 GHz.
* Units of 3u keep the SA to SB mismatch near 0.1%, so the search picks the right code near ties.
XRSA1 SA VSS VSS rppd w=3u l=21.95u
XRSA2 SA VSS VSS rppd w=3u l=21.95u
XRSA3 SA VSS VSS rppd w=3u l=21.95u
XRSA4 SA VSS VSS rppd w=3u l=21.95u
XRSA5 SA VSS VSS rppd w=3u l=21.95u
XRSA6 SA VSS VSS rppd w=3u l=21.95u
XRSA7 SA VSS VSS rppd w=3u l=21.95u
XRSA8 SA VSS VSS rppd w=3u l=21.95u
XRSA9 SA VSS VSS rppd w=3u l=21.95u
XRSA10 SA VSS VSS rppd w=3u l=21.95u
XRSA11 SA VSS VSS rppd w=3u l=21.95u
XRSA12 SA VSS VSS rppd w=3u l=21.95u
XRSA13 SA VSS VSS rppd w=3u l=21.95u
XRSA14 SA VSS VSS rppd w=3u l=21.95u
XRSA15 SA VSS VSS rppd w=3u l=21.95u
XRSA16 SA VSS VSS rppd w=3u l=21.95u

* MN replica at 1:2 on IBN, same units as MN and MCA
XMNR1 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR2 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR3 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR4 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR5 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR6 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR7 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR8 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR9 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR10 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR11 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR12 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR13 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR14 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR15 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMNR16 DNR IBN SAR VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMCAR1 IBN VCAS DNR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCAR2 IBN VCAS DNR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCAR3 IBN VCAS DNR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCAR4 IBN VCAS DNR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRSAR1 SAR VSS VSS rppd w=3u l=21.95u
XRSAR2 SAR VSS VSS rppd w=3u l=21.95u
XRSAR3 SAR VSS VSS rppd w=3u l=21.95u
XRSAR4 SAR VSS VSS rppd w=3u l=21.95u
XRSAR5 SAR VSS VSS rppd w=3u l=21.95u
XRSAR6 SAR VSS VSS rppd w=3u l=21.95u
XRSAR7 SAR VSS VSS rppd w=3u l=21.95u
XRSAR8 SAR VSS VSS rppd w=3u l=21.95u

* MP, 16 units of 7u
XMP1 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP2 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP3 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP4 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP5 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP6 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP7 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP8 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP9 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP10 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP11 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP12 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP13 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP14 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP15 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMP16 FP GP SP VDDA sg13_lv_pmos w=7u l=0.13u ng=2
* MPC, two more units of MP on its DC gate bias, always into FP
* The designed offset between the branches follows the bias currents, so it is cancelled here by
* units that copy MP, rather than by the trim bank, whose LSB is held flat over temperature.
* Two units take 67 uA at tt, what eight LSB of the bank took before.
XMPC1 FP VBP SPC VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPC2 FP VBP SPC VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XRSPC1 VDDA SPC VSS rppd w=1.5u l=9.00u
XRSPC2 VDDA SPC VSS rppd w=1.5u l=9.00u
* MP degeneration, 16 units of 1.6 kohm to VDDA
* 100 ohm gives MP about the same gm R as MN, so the two rectify the -40 dBm RF into equal tail shifts.
XRSP1 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP2 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP3 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP4 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP5 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP6 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP7 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP8 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP9 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP10 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP11 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP12 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP13 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP14 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP15 VDDA SP VSS rppd w=1.5u l=9.00u
XRSP16 VDDA SP VSS rppd w=1.5u l=9.00u

* MD through its cascode, same units as MN and the same degeneration
XMD1 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD2 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD3 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD4 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD5 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD6 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD7 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD8 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD9 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD10 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD11 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD12 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD13 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD14 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD15 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD16 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD17 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD18 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD19 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD20 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD21 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD22 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD23 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD24 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD25 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD26 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD27 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD28 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD29 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD30 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD31 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMD32 DD FP SD VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMCD1 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD2 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD3 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD4 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD5 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD6 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD7 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCD8 FP VCAS DD VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRSD1 SD VSS VSS rppd w=3u l=21.95u
XRSD2 SD VSS VSS rppd w=3u l=21.95u
XRSD3 SD VSS VSS rppd w=3u l=21.95u
XRSD4 SD VSS VSS rppd w=3u l=21.95u
XRSD5 SD VSS VSS rppd w=3u l=21.95u
XRSD6 SD VSS VSS rppd w=3u l=21.95u
XRSD7 SD VSS VSS rppd w=3u l=21.95u
XRSD8 SD VSS VSS rppd w=3u l=21.95u
XRSD9 SD VSS VSS rppd w=3u l=21.95u
XRSD10 SD VSS VSS rppd w=3u l=21.95u
XRSD11 SD VSS VSS rppd w=3u l=21.95u
XRSD12 SD VSS VSS rppd w=3u l=21.95u
XRSD13 SD VSS VSS rppd w=3u l=21.95u
XRSD14 SD VSS VSS rppd w=3u l=21.95u
XRSD15 SD VSS VSS rppd w=3u l=21.95u
XRSD16 SD VSS VSS rppd w=3u l=21.95u

* MM and MCB, copies of MD and MCA
XMM1 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM2 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM3 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM4 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM5 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM6 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM7 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM8 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM9 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM10 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM11 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM12 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM13 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM14 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM15 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM16 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM17 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM18 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM19 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM20 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM21 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM22 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM23 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM24 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM25 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM26 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM27 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM28 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM29 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM30 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM31 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMM32 DM FP SB VSS sg13_lv_nmos w=2.5u l=0.16u ng=2
XMCB1 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB2 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB3 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB4 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB5 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB6 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB7 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCB8 TB VCAS DM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRSB1 SB VSS VSS rppd w=3u l=21.95u
XRSB2 SB VSS VSS rppd w=3u l=21.95u
XRSB3 SB VSS VSS rppd w=3u l=21.95u
XRSB4 SB VSS VSS rppd w=3u l=21.95u
XRSB5 SB VSS VSS rppd w=3u l=21.95u
XRSB6 SB VSS VSS rppd w=3u l=21.95u
XRSB7 SB VSS VSS rppd w=3u l=21.95u
XRSB8 SB VSS VSS rppd w=3u l=21.95u
XRSB9 SB VSS VSS rppd w=3u l=21.95u
XRSB10 SB VSS VSS rppd w=3u l=21.95u
XRSB11 SB VSS VSS rppd w=3u l=21.95u
XRSB12 SB VSS VSS rppd w=3u l=21.95u
XRSB13 SB VSS VSS rppd w=3u l=21.95u
XRSB14 SB VSS VSS rppd w=3u l=21.95u
XRSB15 SB VSS VSS rppd w=3u l=21.95u
XRSB16 SB VSS VSS rppd w=3u l=21.95u

* MP replica at 1:2, degeneration at 1:2
* The servo holds FPR at FP, so the replica sees the drain voltage of MP whatever the trim code is.
XMPR1 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR2 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR3 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR4 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR5 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR6 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR7 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XMPR8 FPR VBP SPR VDDA sg13_lv_pmos w=7u l=0.13u ng=2
XRSPR1 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR2 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR3 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR4 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR5 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR6 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR7 VDDA SPR VSS rppd w=1.5u l=9.00u
XRSPR8 VDDA SPR VSS rppd w=1.5u l=9.00u

* IBP reference and replica sink, 24:47 units of 1.67u x 2u
* Long units keep the 2:1 sink accurate. The ratio is 47/24 rather than 2 to centre the untrimmed imbalance at code 1000.
XMRF1 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF2 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF3 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF4 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF5 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF6 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF7 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF8 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF9 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF10 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF11 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF12 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF13 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF14 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF15 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF16 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF17 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF18 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF19 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF20 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF21 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF22 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF23 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRF24 DDF IBP SDF VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMCDF1 IBP VCAS DDF VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCDF2 IBP VCAS DDF VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRSDF1 SDF VSS VSS rppd w=3u l=3.43u
XRSDF2 SDF VSS VSS rppd w=3u l=3.43u
XRSDF3 SDF VSS VSS rppd w=3u l=3.43u
XRSDF4 SDF VSS VSS rppd w=3u l=3.43u
XMRM1 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM2 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM3 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM4 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM5 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM6 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM7 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM8 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM9 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM10 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM11 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM12 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM13 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM14 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM15 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM16 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM17 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM18 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM19 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM20 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM21 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM22 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM23 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM24 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM25 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM26 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM27 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM28 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM29 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM30 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM31 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM32 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM33 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM34 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM35 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM36 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM37 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM38 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM39 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM40 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM41 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM42 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM43 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM44 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM45 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM46 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMRM47 DDR IBP SDR VSS sg13_lv_nmos w=1.67u l=2u ng=1
XMCDR1 FPR VCAS DDR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCDR2 FPR VCAS DDR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCDR3 FPR VCAS DDR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMCDR4 FPR VCAS DDR VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRSDR1 SDR VSS VSS rppd w=3u l=3.43u
XRSDR2 SDR VSS VSS rppd w=3u l=3.43u
XRSDR3 SDR VSS VSS rppd w=3u l=3.43u
XRSDR4 SDR VSS VSS rppd w=3u l=3.43u
XRSDR5 SDR VSS VSS rppd w=3u l=3.43u
XRSDR6 SDR VSS VSS rppd w=3u l=3.43u
XRSDR7 SDR VSS VSS rppd w=3u l=3.43u
XRSDR8 SDR VSS VSS rppd w=3u l=3.43u

* servo amplifier
* Its offset only moves FPR against FP, so small input devices are enough and FP is lightly loaded.
XS1_1 SD1 FPR ST VSS sg13_lv_nmos w=4u l=1u ng=1
XS2_1 VBP FP ST VSS sg13_lv_nmos w=4u l=1u ng=1
XRT ST VSS VSS rppd w=1u l=44u
XS3_1 SD1 SD1 VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1
XS4_1 VBP SD1 VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1
* Miller capacitor across MPR
* 3.2 pF, because degeneration lowers the gm of MPR and with it the second pole. The lower unity gain keeps 70 degrees at fast.
XCM VBP FPR cap_cmim w=46u l=46u

* shutdown pull-up on VBP
XQ1 OFFN VSS VDDA VDDA sg13_lv_pmos w=0.5u l=10u ng=1
XQ2 OFFN IBP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XQ3 OFFP OFFN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XQ4 OFFP OFFN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQ5 VBP OFFP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* start-up kick on VBP
* At enable the sink pulls FPR to ground before MP's replica conducts, and with FP low as well the servo
* is starved and VBP creeps down. While FPR is low the detector pulls VBP down, and it lets go once FPR
* passes about 0.4 V, well under its working level near FP.
XK1 KICK FPR VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; detector, trips near 0.4 V against the weak load
XK2 KICK VSS VDDA VDDA sg13_lv_pmos w=0.3u l=10u ng=1 ; weak load, under 1 uA when FPR is up
XK3 VBP KICK KM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; pull-down, tens of uA while kicking
XK4 KM OFFP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; only while IBP is present

* source bypass
* 5.4 pF is 12 ohm at 2.4 GHz, so the RF transconductance keeps all but 1% and gains about 6 degrees of lead.
XCSA SA VSS cap_cmim w=60u l=60u
XCSB SB VSS cap_cmim w=60u l=60u
XCSD SD VSS cap_cmim w=60u l=60u
XCSP VDDA SP cap_cmim w=60u l=60u

* cascode gate bypass
* The tails swing by about 120 mV at 4.2 GHz, and through the cascodes' Cgs that reaches VCAS and,
* by MD's cascode, the fold node FP, which is MM's gate. MN's gate does not see it the same way, so
* the two carry different 4.2 GHz currents and the quad mixes that into an LO term in phase with the
* balance. 5.4 pF holds VCAS still (the term falls from 2.1 to 1.6 uA-equivalent at tt, schematic).
XCV VCAS VSS cap_cmim w=115u l=31.3u ; 3600 um2 as the source bypasses, drawn to the core's width

.ends gm
