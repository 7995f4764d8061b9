* Micobal switching quad
.subckt quad LOP LON VLO TA TB GP GN IFP IFN VDD VSS

* switches
XS1_1 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; 8 x 6u, 48 um a switch
XS1_2 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_3 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_4 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_5 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_6 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_7 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS1_8 IFP GP TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_1 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_2 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_3 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_4 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_5 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_6 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_7 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS2_8 IFP GN TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_1 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_2 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_3 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_4 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_5 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_6 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_7 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS3_8 IFN GN TA VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_1 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_2 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_3 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_4 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_5 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_6 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_7 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XS4_8 IFN GP TB VSS sg13_lv_nmos w=6u l=0.13u ng=2

* LO coupling and divider
XCCP LOP GP cap_cmim w=18.0u l=18.0u ; with the shunt and Cgg gives 0.4 V peak from 0.6 V
XCSP GP VSS cap_cmim w=8.0u l=8.0u
XCCN LON GN cap_cmim w=18.0u l=18.0u
XCSN GN VSS cap_cmim w=8.0u l=8.0u

* gate bias
XRGP VLO GP VSS rppd w=1u l=6.5u ; 1.7 kohm, R(Cc + Cs + Cgg) = 1.2 ns so the gate offset of the LO start is gone by 10 ns
XRGN VLO GN VSS rppd w=1u l=6.5u

* loads
XRLP VDD IFP VSS rppd w=4u l=7.45u ; 500 ohm
XRLN VDD IFN VSS rppd w=4u l=7.45u

* IF capacitor, 0.4 pF differential
* It puts the IF pole near 230 MHz, which takes 3 dB of IF gain and 9 dB off every LO term at 2.1 GHz.
* Two plates swapped keep the plates' own capacitance to the substrate equal on IFP and IFN.
XCFP IFP IFN cap_cmim w=11.5u l=11.5u
XCFN IFN IFP cap_cmim w=11.5u l=11.5u
.ends quad
