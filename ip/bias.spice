* Micobal bias
* Each array of equal units is one device with the units' fingers, which the
* comments size. The kit draws threshold and mobility mismatch over the whole gate area,
* as for separate units, but its 2 nm width and length draws once a device rather than
* once a unit, so the bias levels spread a little more than drawn units would. Forty
* devices instead of 229 take a fifth off every transient of the front-end.
.subckt bias EN IBLNA IBN IBP VLO VCAS IBC PG VDD VSS

* enable inverter
XINVP enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XINVN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier core
* M1, 2.5 uA a unit
XM1 vgn vgn VSS VSS sg13_lv_nmos w=16u l=1u ng=8
* M2, K = 4
XM2 vgp vgn nr VSS sg13_lv_nmos w=64u l=1u ng=32
* M3, same unit as the output mirrors
XM3 vgn vgp VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XM4 vgp vgp VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XRCORE nr VSS VSS rppd w=1u l=13.6u ; 20 uA at tt

* start-up
* The kick pulls vgp low until the core gate rises, so the zero-current state cannot hold on a slow ramp.
XSUP start enb VDD VDD sg13_lv_pmos w=0.3u l=20u ; weak pull-up, well under 1 uA
XSUS start vgn VSS VSS sg13_lv_nmos w=4u l=0.5u
XSUD start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSUK vgp start VSS VSS sg13_lv_nmos w=1u l=0.5u

* weak-inversion reference for the high-side sources
* VLO and VCAS sit within 0.2 V of VDD at slow, so their sources take their gate from this wide diode and not from vgp.
XWN vgw vgn VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XWP vgw vgw VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16

* power-down clamps
XPDP vgp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDW vgw EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDN vgn enb VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDCG vcg EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDLG vlg EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDC VCAS enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* output mirrors, 2.5 uA a 2u finger
* IBLNA, 50 uA
XOL IBLNA vgp VDD VDD sg13_lv_pmos w=40u l=1u ng=20
* IBN, 300 uA in 15 uA units shared with IBP for ratio matching
XON IBN vgp VDD VDD sg13_lv_pmos w=240u l=1u ng=120
* IBP, 135 uA
XOP IBP vgp VDD VDD sg13_lv_pmos w=108u l=1u ng=54
* IBC, 5 uA for the comparator
XOC IBC vgp VDD VDD sg13_lv_pmos w=4u l=1u ng=2

* power good
* PG rises once the mirror outruns the long pull-down, at a fraction of the bias current,
* so it stays low through a supply ramp until the beta multiplier has started.
XPGM pgs vgp VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; 2.5 uA
XPGL pgs VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ; about 0.5 uA
XPGIP pgb pgs VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPGIN pgb pgs VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XPGOP PG pgb VDD VDD sg13_lv_pmos w=1u l=0.13u
XPGON PG pgb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* MN replica, gate voltage for the tail copy
* 20 uA
XPD vgm vgw VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32
XMCD vgm VCAS dm VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMND dm vgm VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8

* VCAS reference
* 20 uA, 15 uA of it in the cascode copy
XPC vcr vgw VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32
XMCC vcr vcr cr VSS sg13_lv_nmos w=8u l=0.13u ng=8
XRC cr VSS VSS rppd w=1u l=86.0u ; MN drain voltage, I R tracks the core

* VCAS follower
* The shift diode runs at the follower's density, so VCAS equals vcr within the pair's offset.
XCLS vcg vcg vcr VDD sg13_lv_pmos w=4u l=0.13u ng=8
XCLK vcg vgn VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XCF VSS vcg VCAS VDD sg13_lv_pmos w=24u l=0.13u ng=8
XCFS VCAS vgw VDD VDD sg13_lv_pmos w=192u l=0.5u ng=48

* VLO reference
* The tail copy can sink 20 uA and gets 15 uA, so it sits at its knee and XRM adds the margin.
* 20 uA
XPR vlr vgw VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32
XSWR vlr vlr sm VSS sg13_lv_nmos w=24u l=0.13u ng=8
XRM sm tr VSS rppd w=1u l=63.0u
XMCR tr VCAS dr VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMNR dr vgm VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8

* VLO follower
XLLS vlg vlg vlr VDD sg13_lv_pmos w=4u l=0.13u ng=8
XLLK vlg vgn VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XLF VSS vlg VLO VDD sg13_lv_pmos w=48u l=0.13u ng=8
XLFS VLO vgw VDD VDD sg13_lv_pmos w=384u l=0.5u ng=96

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
CWIBC IBC VSS 20f
CWPG PG VSS 5f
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
CWpgs pgs VSS 5f
CWpgb pgb VSS 5f
.ends bias
