* Micobal bias
.subckt bias EN IBLNA IBN IBP VLO VCAS VDD VSS

* enable inverter
XINVP enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XINVN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier core
XM1_1 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u ; 8 units, long for low lambda
XM1_2 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_3 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_4 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_5 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_6 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_7 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_8 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM2_1 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u ; K = 4, 32 units
XM2_2 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_3 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_4 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_5 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_6 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_7 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_8 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_9 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_10 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_11 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_12 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_13 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_14 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_15 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_16 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_17 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_18 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_19 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_20 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_21 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_22 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_23 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_24 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_25 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_26 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_27 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_28 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_29 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_30 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_31 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM2_32 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
XM3_1 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u ; 2.5 uA a finger, 20 uA a branch
XM3_2 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM3_3 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM3_4 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM3_5 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM3_6 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM3_7 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM3_8 vgn vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_1 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_2 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_3 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_4 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_5 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_6 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_7 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XM4_8 vgp vgp VDD VDD sg13_lv_pmos w=2u l=0.5u
XRCORE nr VSS VSS rppd w=1u l=14.5u ; 3.8 kohm, 20 uA at tt

* start-up
* The kick pulls vgp low until the core gate rises, so the zero-current state cannot hold on a slow ramp.
XSUP start enb VDD VDD sg13_lv_pmos w=0.3u l=20u ; weak pull-up, well under 1 uA
XSUS start vgn VSS VSS sg13_lv_nmos w=4u l=0.5u
XSUD start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSUK vgp start VSS VSS sg13_lv_nmos w=1u l=0.5u

* power-down clamps
XPDP vgp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDN vgn enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* output mirrors
XOL1 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 ; 50 uA
XOL2 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL3 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL4 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL5 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL6 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL7 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL8 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL9 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XOL10 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XON1 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15 ; 300 uA
XON2 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XON3 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XON4 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XON5 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XON6 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XON7 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XON8 IBN vgp VDD VDD sg13_lv_pmos w=30u l=0.5u ng=15
XOP1 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6 ; 135 uA
XOP2 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP3 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP4 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP5 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP6 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP7 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP8 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XOP9 IBP vgp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6

* MN replica at 1/16 scale
XPD1 vgm vgp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 ; 37.5 uA
XPD2 vgm vgp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XPD3 vgm vgp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XMCD vgm VCAS dm VSS sg13_lv_nmos w=2u l=0.13u
XMND dm vgm VSS VSS sg13_lv_nmos w=2u l=0.13u

* VCAS replica
XPC1 VCAS vgp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 ; 37.5 uA
XPC2 VCAS vgp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XPC3 VCAS vgp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XMCC VCAS VCAS cr VSS sg13_lv_nmos w=2u l=0.13u
XRC cr VSS VSS rppd w=1u l=21.0u ; Vdsat of MN plus margin, I R tracks the core

* VLO replica
* The top source gives 13/15 of what the scaled tail can sink, so the tail sits at its knee and XRM adds the margin.
XPR1 VLO vgp VDD VDD sg13_lv_pmos w=26u l=0.5u ng=13 ; 32.5 uA
XSWR VLO VLO sm VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; one switch unit, density of 300 uA in 48 um
XRM sm tr VSS rppd w=1u l=40.0u
XMCR tr VCAS dr VSS sg13_lv_nmos w=2u l=0.13u
XMNR dr vgm VSS VSS sg13_lv_nmos w=2u l=0.13u

* VLO hold
* Connected only while EN is low, to keep the quad gates near VDD/2 with the LO running.
XHP hp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XRH1 hp VLO VSS rppd w=0.5u l=190.0u ; 100 kohm
XRH2 VLO hn VSS rppd w=0.5u l=190.0u
XHN hn enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* decoupling
XCLO VLO VSS cap_cmim w=20u l=20u
XCCAS VCAS VSS cap_cmim w=20u l=20u

* wire estimates
CWEN EN VSS 20f
CWIBLNA IBLNA VSS 20f
CWIBN IBN VSS 20f
CWIBP IBP VSS 20f
CWVLO VLO VSS 20f
CWVCAS VCAS VSS 20f
CWenb enb VSS 5f
CWvgn vgn VSS 5f
CWvgp vgp VSS 5f
CWnr nr VSS 5f
CWstart start VSS 5f
CWvgm vgm VSS 5f
CWdm dm VSS 5f
CWcr cr VSS 5f
CWsm sm VSS 5f
CWtr tr VSS 5f
CWdr dr VSS 5f
CWhp hp VSS 5f
CWhn hn VSS 5f
.ends bias
