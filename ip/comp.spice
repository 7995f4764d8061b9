* Micobal trim comparator
.subckt comp INP INN AZ LAT CEN OUT IBC VDD VSS

* control
* m goes high at the strobe and low with AZ, so stage 1 sits on INN from the strobe until the
* end of the next auto-zero and recovers from the last input while C1 still floats. m is kept on
* a capacitor rather than in a latch, so the amplify phase has a single operating point. XMK
* leaks it low slowly (from 1.32 V to 1.0 V in 20 us at ff and 85 C), which gives it a defined
* DC state.
XCBP cenb CEN VDD VDD sg13_lv_pmos w=1u l=0.13u ; CEN inverter
XCBN cenb CEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAZBP azb AZ VDD VDD sg13_lv_pmos w=1u l=0.13u ; AZ inverter, for the PMOS halves of the latch input resets
XAZBN azb AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS m latb VDD VDD sg13_lv_pmos w=1u l=0.13u ; sets m at the strobe
XMC m AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; clears m in auto-zero
XMK m VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ; off, outleaks XMS
XCM m VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF
* amp = NOR(AZ, m) selects INP, sh selects INN
XAMPA amp_m AZ VDD VDD sg13_lv_pmos w=2u l=0.13u
XAMPB amp m amp_m VDD sg13_lv_pmos w=2u l=0.13u
XAMNA amp AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAMNB amp m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSHP sh amp VDD VDD sg13_lv_pmos w=1u l=0.13u
XSHN sh amp VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* latb = NAND(LAT, CEN)
XLBPA latb LAT VDD VDD sg13_lv_pmos w=1u l=0.13u
XLBPB latb CEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XLBNA latb LAT lbm VSS sg13_lv_nmos w=1u l=0.13u
XLBNB lbm CEN VSS VSS sg13_lv_nmos w=1u l=0.13u

* bias
XSB IBC CEN nb VSS sg13_lv_nmos w=2u l=0.13u ; IBC switch, opened by CEN low
XMB nb nb VSS VSS sg13_lv_nmos w=10u l=10u ng=5 ; IBC diode, five 1 uA units
XMBF pb nb VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ; one unit into the PMOS diode, long for matching because every tail copies it
XPB pb pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ; 1 uA PMOS unit
XCLN nb cenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds the mirrors off with CEN low
XCLP pb CEN VDD VDD sg13_lv_pmos w=1u l=0.13u ; and the PMOS tails

* input selection
XSWP g1 amp INP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; wide, because its noise is in series with the input
XSWN g1 sh INN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; auto-zero puts M1 on INN

* stage 1, 30 uA
XT1 t1 pb VDD VDD sg13_lv_pmos w=56u l=2u ng=28 ; 28 units, most of the current budget, for the noise
XM1 o1n g1 t1 VDD sg13_lv_pmos w=160u l=0.5u ng=32 ; weak inversion for gm, bulk on VDD for drain headroom
XM2 o1p INN t1 VDD sg13_lv_pmos w=160u l=0.5u ng=32
XR1P o1p VSS VSS rppd w=1u l=60u ; 15.6 kohm, 0.23 V drop at tt, keeps M1 saturated at ff and 85 C
XR1N o1n VSS VSS rppd w=1u l=60u

* offset storage after stage 1
* The 40 kohm in series with the reset switch filters the noise that is sampled onto C1 at the end
* of AZ (400 ns with C1). C1 starts each auto-zero at the last stored value, so the filter costs no settling.
XC1P o1p x2p cap_cmim w=81.6u l=81.6u ; 10 pF, kT/C over the stage 1 gain
XC1N o1n x2n cap_cmim w=81.6u l=81.6u
XRSP x2p r2p VSS rppd w=0.5u l=77u
XRSN x2n r2n VSS rppd w=0.5u l=77u
XS2P r2p AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small for little charge injection
XS2N r2n AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* stage 2, 5 uA
XT2 t2 pb VDD VDD sg13_lv_pmos w=10u l=2u ng=5 ; five units
XM3 o2n x2p t2 VDD sg13_lv_pmos w=20u l=1u ng=4 ; its offset times the gain of stages 2 and 3 must stay in their range
XM4 o2p x2n t2 VDD sg13_lv_pmos w=20u l=1u ng=4
XR2P o2p VSS VSS rppd w=0.5u l=154u ; 80 kohm, 0.2 V drop
XR2N o2n VSS VSS rppd w=0.5u l=154u
* The load capacitors set the 100 ns pole that limits the noise bandwidth of the amplify phase.
XCL2P o2p VSS cap_cmim w=28.9u l=28.9u ; 1.25 pF
XCL2N o2n VSS cap_cmim w=28.9u l=28.9u
* The slow pole would carry the last decision into the next one, so the outputs are shorted
* from the strobe to the next auto-zero.
XSO2 o2p m o2n VSS sg13_lv_nmos w=1u l=0.13u

* stage 3, 2 uA
XT3 t3 pb VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ; two units
XM5 o3n o2p t3 VDD sg13_lv_pmos w=8u l=1u ng=2 ; gates at the 0.2 V of stage 2, so its tail keeps headroom
XM6 o3p o2n t3 VDD sg13_lv_pmos w=8u l=1u ng=2
XR3P o3p VSS VSS rppd w=0.5u l=346u ; 180 kohm, 0.2 V drop
XR3N o3n VSS VSS rppd w=0.5u l=346u
* With the load of stage 4 this is a 30 ns pole, which keeps wideband noise off the strobe.
XCL3P o3p VSS cap_cmim w=8.2u l=8.2u ; 0.1 pF
XCL3N o3n VSS cap_cmim w=8.2u l=8.2u

* offset storage after stage 3
XC3P o3p x4p cap_cmim w=11.5u l=11.5u ; 0.2 pF, stores the offsets of stages 2 and 3
XC3N o3n x4n cap_cmim w=11.5u l=11.5u
XS3P x4p AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS3N x4n AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* stage 4, 1 uA
* Its gain divides the latch offset, which is a few mV even with the latch sized for matching.
XT4 t4 pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ; one unit
XM7 o4n x4p t4 VDD sg13_lv_pmos w=8u l=1u ng=2 ; gates reset to VSS like stage 2
XM8 o4p x4n t4 VDD sg13_lv_pmos w=8u l=1u ng=2
XR4P o4p VSS VSS rppd w=0.5u l=692u ; 360 kohm, 0.2 V drop, its wire and latch load make a 30 ns pole
XR4N o4n VSS VSS rppd w=0.5u l=692u

* offset storage before the latch
* The latch inputs are reset to pb, one PMOS Vsg below VDD, so that the latch's input pair starts
* its evaluation in moderate inversion. From VSS it would start with 0.6 V of overdrive, and its
* own offset and that of the cross-coupled pairs would reach tens of mV.
XC4P o4p lip cap_cmim w=16.3u l=16.3u ; 0.4 pF, five times the latch's input
XC4N o4n lin cap_cmim w=16.3u l=16.3u
XS4P lip AZ pb VSS sg13_lv_nmos w=0.5u l=0.13u
XS4N lin AZ pb VSS sg13_lv_nmos w=0.5u l=0.13u
XS4PB lip azb pb VDD sg13_lv_pmos w=1u l=0.13u
XS4NB lin azb pb VDD sg13_lv_pmos w=1u l=0.13u
XCPB VDD pb cap_cmim w=18.3u l=18.3u ; 0.5 pF, takes the reset switches' charge

* latch
* The latch offset is divided by only about 200 at slow, so the devices are sized for matching.
XLT lt latb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; strobe switch
XLIP lxn lip lt VDD sg13_lv_pmos w=8u l=1u ng=2 ; larger would load C4 and cost more gain than it saves
XLIN lxp lin lt VDD sg13_lv_pmos w=8u l=1u ng=2
XLCP qp qn lxp VDD sg13_lv_pmos w=8u l=0.5u ng=2 ; cross-coupled pairs, long for matching
XLCN qn qp lxn VDD sg13_lv_pmos w=8u l=0.5u ng=2
XLNP qp qn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XLNN qn qp VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XLRP qp latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; reset while LAT is low
XLRN qn latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLRXP lxp latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLRXN lxn latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output hold
* qp and qn see equal inverters, because a load difference between them is a latch offset.
XNSP nsp qp VDD VDD sg13_lv_pmos w=1u l=0.13u
XNSN nsp qp VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNRP nrp qn VDD VDD sg13_lv_pmos w=1u l=0.13u
XNRN nrp qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* q = NAND(nsp, qb), qb = NAND(nrp, q, CEN), so CEN low clears it
XQPA q nsp VDD VDD sg13_lv_pmos w=1u l=0.13u
XQPB q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XQNA q nsp qm VSS sg13_lv_nmos w=1u l=0.13u
XQNB qm qb VSS VSS sg13_lv_nmos w=1u l=0.13u
XQBPA qb nrp VDD VDD sg13_lv_pmos w=1u l=0.13u
XQBPB qb q VDD VDD sg13_lv_pmos w=1u l=0.13u
XQBPC qb CEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XQBNA qb nrp qbm1 VSS sg13_lv_nmos w=1.5u l=0.13u
XQBNB qbm1 q qbm2 VSS sg13_lv_nmos w=1.5u l=0.13u
XQBNC qbm2 CEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XOP OUT qb VDD VDD sg13_lv_pmos w=2u l=0.13u ; OUT = q, low with CEN low
XON OUT qb VSS VSS sg13_lv_nmos w=1u l=0.13u
* wire estimates
CWINP INP VSS 20f
CWINN INN VSS 20f
CWAZ AZ VSS 20f
CWLAT LAT VSS 20f
CWCEN CEN VSS 20f
CWOUT OUT VSS 20f
CWIBC IBC VSS 20f
CWamp amp VSS 5f
CWamp_m amp_m VSS 5f
CWazb azb VSS 5f
CWcenb cenb VSS 5f
CWg1 g1 VSS 5f
CWlatb latb VSS 5f
CWlbm lbm VSS 5f
CWlin lin VSS 5f
CWlip lip VSS 5f
CWlt lt VSS 5f
CWlxn lxn VSS 5f
CWlxp lxp VSS 5f
CWm m VSS 5f
CWnb nb VSS 5f
CWnrp nrp VSS 5f
CWnsp nsp VSS 5f
CWo1n o1n VSS 5f
CWo1p o1p VSS 5f
CWo2n o2n VSS 5f
CWo2p o2p VSS 5f
CWo3n o3n VSS 5f
CWo3p o3p VSS 5f
CWo4n o4n VSS 5f
CWo4p o4p VSS 5f
CWpb pb VSS 5f
CWq q VSS 5f
CWqb qb VSS 5f
CWqbm1 qbm1 VSS 5f
CWqbm2 qbm2 VSS 5f
CWqm qm VSS 5f
CWqn qn VSS 5f
CWqp qp VSS 5f
CWr2n r2n VSS 5f
CWr2p r2p VSS 5f
CWsh sh VSS 5f
CWt1 t1 VSS 5f
CWt2 t2 VSS 5f
CWt3 t3 VSS 5f
CWt4 t4 VSS 5f
CWx2n x2n VSS 5f
CWx2p x2p VSS 5f
CWx4n x4n VSS 5f
CWx4p x4p VSS 5f
.ends comp
