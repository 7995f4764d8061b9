* Micobal LNA, inductively degenerated cascode for 2.4 GHz
.include coil.spice
.subckt lna RFIN RFOUT IBLNA HG VDD VDDA VSS

* input match
XCin RFIN in cap_cmim w=26u l=26u ; 1.0 pF DC block, its 65 ohm at 2.4 GHz is tuned out by Lg
XLg in gate coil l=9.9n ; resonates Cin and the 0.68 pF input capacitance at 2.4 GHz
XCgs gate source cap_cmim w=12.5u l=12.5u ; 0.23 pF, 35% of the input capacitance so S11 holds at the cap corners
XLs source VSS coil l=0.85n ; gm*Ls/Cgs plus the coil losses gives the 50 ohm real part

* input device
XM1a drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40 ; 320 um in all, moderate inversion at 2 mA for a large Cgs
XM1b drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40
XM1c drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40
XM1d drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40
XM1e drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40
XM1f drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40
XM1g drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40
XM1h drain gate source VSS sg13_lv_nmos w=40u l=0.13u ng=40

* cascode
XM2 RFOUT VDDA drain VSS sg13_lv_nmos w=320u l=0.13u ng=160 ; wide for a low VGS, leaves M1 0.4 V of VDS at slow_cold

* tank
XLd VDDA RFOUT coil l=5n ; 750 ohm parallel loss at Q = 10, well above the de-Q resistor
XCt RFOUT VDDA cap_cmim w=13.4u l=13.4u ; 0.27 pF, with M2, the 0.22 pF load and the open switch it tunes 5 nH to 2.4 GHz
XRd RFOUT VDDA VSS rppd w=4u l=3.6u ; 250 ohm sets the gain with a loaded Q near 2.2, so the cmim corners barely move the peak

* low-gain shunt, on with HG low
XRs RFOUT shunt VSS rppd w=40u l=1u ; 8 ohm, with the switch's 10 ohm a 17.7 dB step of LNA gain at tt
XMs shunt swg VDDA VDDA sg13_lv_pmos w=200u l=0.13u ng=100 ; wide enough to keep 16 dB of step at slow, 0.08 pF when open
XRg swd swg VSS rppd w=1u l=40u ; 10 kohm

* The switch's gate sits behind 10 kohm so that it rides on the RF. Held hard at VDD by
* the buffer, Cgd loaded the tank and took about 0.2 dB off the high gain.
* The buffer runs from VDD, so the open switch sees 60 mV of reverse VGS against VDDA
* whatever HG's high level.
XHGp hgb HG VDD VDD sg13_lv_pmos w=1u l=0.13u ; minimum inverters, the gate resistor sets the edge
XHGn hgb HG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSWp swd hgb VDD VDD sg13_lv_pmos w=1u l=0.13u
XSWn swd hgb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bias mirror, 40:1
XMBa IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 1 um fingers as in M1, 8 of them against 320
XMBb IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBc IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBd IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBe IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBf IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBg IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBh IBLNA IBLNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRb IBLNA gate VSS rppd w=2u l=2.4u ; 350 ohm, so with the 1.3 to 1.5 kohm diode the gate RC stays under 3.5 ns at slow

* supply filter
XRf VDD VDDA VSS rppd w=20u l=1.3u ; 20 ohm, 64 mV at the 3.2 mA VDDA draw
XCf1 VDDA VSS cap_cmim w=55u l=55u ; 4 x 3025 um2 = 18 pF, about 15 dB with Rf at 2.4 GHz
XCf2 VDDA VSS cap_cmim w=55u l=55u
XCf3 VDDA VSS cap_cmim w=55u l=55u
XCf4 VDDA VSS cap_cmim w=55u l=55u

* wire estimates
CwRFIN RFIN VSS 20f
CwRFOUT RFOUT VSS 20f
CwVDDA VDDA VSS 20f
CwIBLNA IBLNA VSS 20f
CwHG HG VSS 20f
Cwin in VSS 5f
Cwgate gate VSS 5f
Cwsource source VSS 5f
Cwdrain drain VSS 5f
Cwshunt shunt VSS 5f
.ends lna
