* bias: OTA and booster bias lines, VCMI and the booster set points, from the 10 uA IBIAS
.subckt bias IBIAS PD VBN VBPC VBP VCMI VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC VDDA VSS

* Current sources are built from 5 uA units, NMOS 2/4 um and PMOS 4/2 um, the same units as the
* booster tails and loads. L = 4 um keeps the NMOS copies within about 5 % of the master
* although their drains sit 0.1 to 0.7 V apart.
* In PD every NMOS gate line is grounded and every PMOS gate line lifted to VDDA, and each
* branch has a second device in series that PD turns off, because a single off lv NMOS leaks
* about 15 nA at ff, 70 C. The PD switches and pull-ups are minimum devices (1/0.13 um) unless
* noted: they carry at most one branch current.
* Resistors longer than 20 um are series segments of 12 to 17 um, as drawn. The two heads of a
* segment add about 70 ohm, so each segment is 0.27 um shorter than an equal share of the
* length, which keeps each resistor's value.

* power-down control
XMpdn pdb PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpdp pdb PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* NMOS master, 10 uA, also the booster_p tail and load line VBBN
* In PD the bench current is dumped to VSS, so the pin never floats.
* 4 um switch for a small drop at 10 uA
XMin IBIAS pdb VBBN VSS sg13_lv_nmos w=4u l=0.13u
XMdump IBIAS PD VSS VSS sg13_lv_nmos w=2u l=0.13u
* two units
XMn0 VBBN VBBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XMoffn0 VBBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* PMOS master, 30 uA, also the booster_n tail and load line VBBP
* Six units each: VBBP carries about 4 pF of PMOS gate, and with two units (10 uA) it slewed
* for most of the wake-up and the lines behind it took up to 490 ns to settle (bias bench, ss).
* The 2 um switch keeps the copy within 1 % of its units' current. 1 um dropped enough at 30 uA
* to cut it by 4 %, and 3 um leaked 2.5 nA more than 1 um in PD at ff, 70 C.
XMs1 s1 VBBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6
XMsw1 VBBP pdb s1 VSS sg13_lv_nmos w=2u l=0.13u
XMp0 VBBP VBBP VDDA VDDA sg13_lv_pmos w=24u l=2u ng=6
XMoffp0 VBBP pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* VCMI replica: a diode copy of four input fingers on the tail's V_DS
* twelve units, 60 uA, for an output impedance near 3.5 kohm: with the summing nodes that it
* charges through the stages' switches VCMI carries about 7 pF, and at 30 uA its settling set
* the wake-up time
XMpa a1 VBBP VDDA VDDA sg13_lv_pmos w=48u l=2u ng=12
* 4/0.18 um switch for 60 uA, long for less leakage in PD
XMswa VCMI PD a1 VDDA sg13_lv_pmos w=4u l=0.18u
* four 3/0.3 um fingers of the input device, 15 uA each
XMic VCMI VCMI xa VSS sg13_lv_nmos w=12u l=0.3u ng=4
* 2.2 kohm carries 60 + 5 uA, so the replica tail node sits near 0.14 V. The real tail node
* ends about 15 mV lower, because the diode has more V_DS than the input pair.
XRt xa VSS VSS rppd w=2u l=16.75u
* 1 pF against the kicks of twelve summing-node switches every clock
XCcmi VCMI VSS cap_cmim w=25.8u l=25.8u

* VSETN, booster_n set point
* one unit, 5 uA
XMpn b1 VBBP VDDA VDDA sg13_lv_pmos w=4u l=2u
XMswn VSETN PD b1 VDDA sg13_lv_pmos w=1u l=0.13u
* 33 kohm above the replica tail node puts the NMOS cascode sources about 0.16 V above the tail
XRn1 VSETN rn1 VSS rppd w=1u l=15.385u
XRn2 rn1 rn2 VSS rppd w=1u l=15.385u
XRn3 rn2 rn3 VSS rppd w=1u l=15.385u
XRn4 rn3 rn4 VSS rppd w=1u l=15.385u
XRn5 rn4 rn5 VSS rppd w=1u l=15.385u
XRn6 rn5 rn6 VSS rppd w=1u l=15.385u
XRn7 rn6 rn7 VSS rppd w=1u l=15.385u
XRn8 rn7 xa VSS rppd w=1u l=15.385u
* 0.3 pF against coupling between the six boosters on the line
XCsetn VSETN VSS cap_cmim w=14u l=14u

* VBN, tail gate line: a tail finger held at the replica tail's V_DS by an input finger on VCMI
* three units, 15 uA: one finger's current
XMpb c1 VBBP VDDA VDDA sg13_lv_pmos w=12u l=2u ng=3
XMswb VBN PD c1 VDDA sg13_lv_pmos w=1u l=0.13u
* one 3/0.3 um input finger and one 8/0.5 um tail finger
XMs VBN VCMI xb VSS sg13_lv_nmos w=3u l=0.3u
XMtc xb VBN VSS VSS sg13_lv_nmos w=8u l=0.5u
XMoffb VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* VSETP, booster_p set point
* 40 kohm at 5 uA puts the PMOS cascode sources about 0.19 V below VDDA. The switch above the
* resistor lets VSETP fall to VSS in PD, which turns off the set-point device in booster_p.
* 4/0.18 um: a drop of a few mV, and little leakage in PD
XMswp0 r5 PD VDDA VDDA sg13_lv_pmos w=4u l=0.18u
XRp1 r5 rp1 VSS rppd w=1u l=14.955u
XRp2 rp1 rp2 VSS rppd w=1u l=14.955u
XRp3 rp2 rp3 VSS rppd w=1u l=14.955u
XRp4 rp3 rp4 VSS rppd w=1u l=14.955u
XRp5 rp4 rp5 VSS rppd w=1u l=14.955u
XRp6 rp5 rp6 VSS rppd w=1u l=14.955u
XRp7 rp6 rp7 VSS rppd w=1u l=14.955u
XRp8 rp7 rp8 VSS rppd w=1u l=14.955u
XRp9 rp8 rp9 VSS rppd w=1u l=14.955u
XRp10 rp9 VSETP VSS rppd w=1u l=14.955u
XMswp VSETP pdb d5 VSS sg13_lv_nmos w=1u l=0.13u
* one unit
XMs5 d5 VBBN VSS VSS sg13_lv_nmos w=2u l=4u
XMoffsp VSETP PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XCsetp VSETP VDDA cap_cmim w=14u l=14u

* VBBNC, booster_n cascode gates
* one unit into a copy of the booster's 2/0.3 um cascode on 36 kohm: the fold nodes sit at
* 0.18 V and the gate follows the cascode's V_GS over the corners
XMpc e1 VBBP VDDA VDDA sg13_lv_pmos w=4u l=2u
XMswc VBBNC PD e1 VDDA sg13_lv_pmos w=1u l=0.13u
XMkc VBBNC VBBNC yc VSS sg13_lv_nmos w=2u l=0.3u
XRc1 yc rc1 VSS rppd w=1u l=17.01u
XRc2 rc1 rc2 VSS rppd w=1u l=17.01u
XRc3 rc2 rc3 VSS rppd w=1u l=17.01u
XRc4 rc3 rc4 VSS rppd w=1u l=17.01u
XRc5 rc4 rc5 VSS rppd w=1u l=17.01u
XRc6 rc5 rc6 VSS rppd w=1u l=17.01u
XRc7 rc6 rc7 VSS rppd w=1u l=17.01u
XRc8 rc7 VSS VSS rppd w=1u l=17.01u

* VBBPC, booster_p cascode gates, the same below VDDA
XRd1 VDDA rd1 VSS rppd w=1u l=17.01u
XRd2 rd1 rd2 VSS rppd w=1u l=17.01u
XRd3 rd2 rd3 VSS rppd w=1u l=17.01u
XRd4 rd3 rd4 VSS rppd w=1u l=17.01u
XRd5 rd4 rd5 VSS rppd w=1u l=17.01u
XRd6 rd5 rd6 VSS rppd w=1u l=17.01u
XRd7 rd6 rd7 VSS rppd w=1u l=17.01u
XRd8 rd7 yd VSS rppd w=1u l=17.01u
XMkd VBBPC VBBPC yd VDDA sg13_lv_pmos w=2u l=0.3u
XMswd VBBPC pdb d7 VSS sg13_lv_nmos w=1u l=0.13u
XMsd d7 VBBN VSS VSS sg13_lv_nmos w=2u l=4u

* VBP, CMFB reference: one 6/0.5 um load finger under two 3/0.5 um PMOS cascode fingers on
* VBPC, at 15 uA, so that CMI sits where the loads carry their share at 0.2 V of V_SD
XMld8 p8 VBP VDDA VDDA sg13_lv_pmos w=6u l=0.5u
XMcp8 VBP VBPC p8 VDDA sg13_lv_pmos w=6u l=0.5u ng=2
XMsw8 VBP pdb d8 VSS sg13_lv_nmos w=1u l=0.13u
* three units
XMs8 d8 VBBN VSS VSS sg13_lv_nmos w=6u l=4u ng=3
XMoffp8 VBP pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* VBPC, PMOS cascode gates of the unboosted stages
* two 3/0.5 um cascode fingers at 15 uA under 13.3 kohm: the cascode sources sit 0.2 V below VDDA
XR91 VDDA r91 VSS rppd w=1u l=12.545u
XR92 r91 r92 VSS rppd w=1u l=12.545u
XR93 r92 r93 VSS rppd w=1u l=12.545u
XR94 r93 y9 VSS rppd w=1u l=12.545u
XMcp9 VBPC VBPC y9 VDDA sg13_lv_pmos w=6u l=0.5u ng=2
XMsw9 VBPC pdb d9 VSS sg13_lv_nmos w=1u l=0.13u
* three units
XMs9 d9 VBBN VSS VSS sg13_lv_nmos w=6u l=4u ng=3

* VBBNS, booster_n sink line
* one unit into one 2/1 um sink finger, its drain held at the fold level by a cascode copy
* on VBBNC, so that the sinks copy its current at the same V_DS
XMpns e11 VBBP VDDA VDDA sg13_lv_pmos w=4u l=2u
XMswns VBBNS PD e11 VDDA sg13_lv_pmos w=1u l=0.13u
XMkns VBBNS VBBNC dn VSS sg13_lv_nmos w=2u l=0.3u
XMnsd dn VBBNS VSS VSS sg13_lv_nmos w=2u l=1u
XMoffns VBBNS PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* VBBPS, booster_p sink line, the same for the PMOS sinks
XMpsd dd VBBPS VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XMksd VBBPS VBBPC dd VDDA sg13_lv_pmos w=2u l=0.3u
XMswsd VBBPS pdb d10 VSS sg13_lv_nmos w=1u l=0.13u
* one unit
XMssd d10 VBBN VSS VSS sg13_lv_nmos w=2u l=4u
XMoffps VBBPS pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

.ends bias
