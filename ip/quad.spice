* Micobal switching quad
.subckt quad LOP LON VLO TA TB IFP IFN VDD VSS

* switches
XS1_1 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; 8 x 6u, 48 um a switch
XS1_2 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_3 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_4 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_5 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_6 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_7 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_8 IFP gp TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_1 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_2 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_3 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_4 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_5 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_6 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_7 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_8 IFP gn TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_1 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_2 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_3 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_4 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_5 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_6 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_7 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_8 IFN gn TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_1 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_2 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_3 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_4 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_5 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_6 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_7 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_8 IFN gp TB VSS sg13_lv_nmos w=6u l=0.13u ng=2

* LO coupling and divider
XCCP LOP gp cap_cmim w=18.0u l=18.0u ; with the shunt and Cgg gives 0.4 V peak from 0.6 V
XCSP gp VSS cap_cmim w=8.0u l=8.0u
XCCN LON gn cap_cmim w=18.0u l=18.0u
XCSN gn VSS cap_cmim w=8.0u l=8.0u

* gate bias
XRGP VLO gp VSS rppd w=1u l=6.5u ; 1.7 kohm, R(Cc + Cs + Cgg) = 1.2 ns so the gate offset of the LO start is gone by 10 ns
XRGN VLO gn VSS rppd w=1u l=6.5u

* loads
XRLP VDD IFP VSS rppd w=4u l=7.45u ; 500 ohm
XRLN VDD IFN VSS rppd w=4u l=7.45u

* wire estimates
CWLOP LOP VSS 20f
CWLON LON VSS 20f
CWVLO VLO VSS 20f
CWTA TA VSS 20f
CWTB TB VSS 20f
CWIFP IFP VSS 20f
CWIFN IFN VSS 20f
CWgp gp VSS 5f
CWgn gn VSS 5f
.ends quad
