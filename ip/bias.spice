* Micobal bias
.subckt bias EN IBLNA IBN IBP VLO VCAS VDD VSS

* enable inverter
XINVP enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XINVN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier core
* M1, 2.5 uA a unit
XM1_1 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_2 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_3 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_4 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_5 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_6 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_7 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
XM1_8 vgn vgn VSS VSS sg13_lv_nmos w=2u l=1u
* M2, K = 4
XM2_1 vgp vgn nr VSS sg13_lv_nmos w=2u l=1u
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
* M3, same unit as the output mirrors
XM3_1 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_2 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_3 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_4 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_5 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_6 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_7 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM3_8 vgn vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_1 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_2 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_3 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_4 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_5 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_6 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_7 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XM4_8 vgp vgp VDD VDD sg13_lv_pmos w=2u l=1u
XRCORE nr VSS VSS rppd w=1u l=13.6u ; 20 uA at tt

* start-up
* The kick pulls vgp low until the core gate rises, so the zero-current state cannot hold on a slow ramp.
XSUP start enb VDD VDD sg13_lv_pmos w=0.3u l=20u ; weak pull-up, well under 1 uA
XSUS start vgn VSS VSS sg13_lv_nmos w=4u l=0.5u
XSUD start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSUK vgp start VSS VSS sg13_lv_nmos w=1u l=0.5u

* weak-inversion reference for the high-side sources
* VLO and VCAS sit within 0.2 V of VDD at slow, so their sources take their gate from this wide diode and not from vgp.
XWN1 vgw vgn VSS VSS sg13_lv_nmos w=2u l=1u
XWN2 vgw vgn VSS VSS sg13_lv_nmos w=2u l=1u
XWN3 vgw vgn VSS VSS sg13_lv_nmos w=2u l=1u
XWN4 vgw vgn VSS VSS sg13_lv_nmos w=2u l=1u
XWP1 vgw vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XWP2 vgw vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8

* power-down clamps
XPDP vgp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDW vgw EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDN vgn enb VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDCG vcg EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDLG vlg EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDC VCAS enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* output mirrors, 2.5 uA a 2u finger
* IBLNA, 50 uA
XOL1 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL2 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL3 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL4 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL5 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL6 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL7 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL8 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL9 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XOL10 IBLNA vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* IBN, 300 uA in 15 uA units shared with IBP for ratio matching
XON1 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON2 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON3 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON4 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON5 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON6 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON7 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON8 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON9 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON10 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON11 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON12 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON13 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON14 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON15 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON16 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON17 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON18 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON19 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XON20 IBN vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
* IBP, 135 uA
XOP1 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP2 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP3 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP4 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP5 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP6 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP7 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP8 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XOP9 IBP vgp VDD VDD sg13_lv_pmos w=12u l=1u ng=6

* MN replica, gate voltage for the tail copy
* 20 uA
XPD1 vgm vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPD2 vgm vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPD3 vgm vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPD4 vgm vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XMCD1 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD2 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD3 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD4 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD5 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD6 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD7 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMCD8 vgm VCAS dm VSS sg13_lv_nmos w=1u l=0.13u
XMND1 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND2 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND3 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND4 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND5 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND6 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND7 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMND8 dm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u

* VCAS reference
* 20 uA, 15 uA of it in the cascode copy
XPC1 vcr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPC2 vcr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPC3 vcr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPC4 vcr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XMCC1 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC2 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC3 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC4 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC5 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC6 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC7 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XMCC8 vcr vcr cr VSS sg13_lv_nmos w=1u l=0.13u
XRC cr VSS VSS rppd w=1u l=86.0u ; MN drain voltage, I R tracks the core

* VCAS follower
* The shift diode runs at the follower's density, so VCAS equals vcr within the pair's offset.
XCLS1 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS2 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS3 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS4 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS5 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS6 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS7 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLS8 vcg vcg vcr VDD sg13_lv_pmos w=0.5u l=0.13u
XCLK1 vcg vgn VSS VSS sg13_lv_nmos w=2u l=1u
XCLK2 vcg vgn VSS VSS sg13_lv_nmos w=2u l=1u
XCF1 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF2 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF3 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF4 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF5 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF6 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF7 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCF8 VSS vcg VCAS VDD sg13_lv_pmos w=3u l=0.13u
XCFS1 VCAS vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XCFS2 VCAS vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XCFS3 VCAS vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XCFS4 VCAS vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XCFS5 VCAS vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XCFS6 VCAS vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8

* VLO reference
* The tail copy can sink 20 uA and gets 15 uA, so it sits at its knee and XRM adds the margin.
* 20 uA
XPR1 vlr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPR2 vlr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPR3 vlr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XPR4 vlr vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XSWR1 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR2 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR3 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR4 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR5 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR6 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR7 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XSWR8 vlr vlr sm VSS sg13_lv_nmos w=3u l=0.13u
XRM sm tr VSS rppd w=1u l=63.0u
XMCR1 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR2 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR3 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR4 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR5 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR6 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR7 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMCR8 tr VCAS dr VSS sg13_lv_nmos w=1u l=0.13u
XMNR1 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR2 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR3 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR4 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR5 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR6 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR7 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNR8 dr vgm VSS VSS sg13_lv_nmos w=1u l=0.13u

* VLO follower
XLLS1 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS2 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS3 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS4 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS5 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS6 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS7 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLS8 vlg vlg vlr VDD sg13_lv_pmos w=0.5u l=0.13u
XLLK1 vlg vgn VSS VSS sg13_lv_nmos w=2u l=1u
XLLK2 vlg vgn VSS VSS sg13_lv_nmos w=2u l=1u
XLF1 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF2 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF3 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF4 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF5 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF6 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF7 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLF8 VSS vlg VLO VDD sg13_lv_pmos w=6u l=0.13u
XLFS1 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS2 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS3 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS4 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS5 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS6 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS7 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS8 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS9 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS10 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS11 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XLFS12 VLO vgw VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8

* VLO hold
* Connected only while EN is low, to keep the quad gates near VDD/2 with the LO running.
XHP hp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XRH1 hp VLO VSS rppd w=0.5u l=190.0u ; 100 kohm
XRH2 VLO hn VSS rppd w=0.5u l=190.0u
XHN hn enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* decoupling
XCLO VLO VSS cap_cmim w=36.0u l=36.0u
XCCAS VCAS VSS cap_cmim w=36.0u l=36.0u
* The reference gates are decoupled to VDD so that the drain kicks of the large sources barely move them.
XCVGW VDD vgw cap_cmim w=36.0u l=36.0u
XCVGP VDD vgp cap_cmim w=36.0u l=36.0u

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
CWvgw vgw VSS 5f
CWnr nr VSS 5f
CWstart start VSS 5f
CWvgm vgm VSS 5f
CWdm dm VSS 5f
CWvcr vcr VSS 5f
CWvcg vcg VSS 5f
CWcr cr VSS 5f
CWvlr vlr VSS 5f
CWvlg vlg VSS 5f
CWsm sm VSS 5f
CWtr tr VSS 5f
CWdr dr VSS 5f
CWhp hp VSS 5f
CWhn hn VSS 5f
.ends bias
