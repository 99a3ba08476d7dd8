* mdac_fa: flip-around 1.5-bit stage (stages 3 to 6)
.subckt mdac_fa INP INN OUTP OUTN FBP FBN CMO CMI BNOP BNON BNIP BNIN
+ REFP REFN VCM VCMI TAPP TAPN PS PSB PSE PSEB PA PAB PAD PADB STROBE
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC PD DH DL VDDA VSS

* capacitors, Cq = 12.5 fF: Cf = 4 Cq, Cs = one switched Cq plus three zeroed Cq
XCfp1 sump bfp cap_cmim w=2.85u l=2.85u
XCfp2 sump bfp cap_cmim w=2.85u l=2.85u
XCfp3 sump bfp cap_cmim w=2.85u l=2.85u
XCfp4 sump bfp cap_cmim w=2.85u l=2.85u
XCqp sump bqp cap_cmim w=2.85u l=2.85u
XCzp1 sump bzp cap_cmim w=2.85u l=2.85u
XCzp2 sump bzp cap_cmim w=2.85u l=2.85u
XCzp3 sump bzp cap_cmim w=2.85u l=2.85u
XCfn1 sumn bfn cap_cmim w=2.85u l=2.85u
XCfn2 sumn bfn cap_cmim w=2.85u l=2.85u
XCfn3 sumn bfn cap_cmim w=2.85u l=2.85u
XCfn4 sumn bfn cap_cmim w=2.85u l=2.85u
XCqn sumn bqn cap_cmim w=2.85u l=2.85u
XCzn1 sumn bzn cap_cmim w=2.85u l=2.85u
XCzn2 sumn bzn cap_cmim w=2.85u l=2.85u
XCzn3 sumn bzn cap_cmim w=2.85u l=2.85u

* sampling, switch widths in proportion to each capacitor
XSifp INP bfp PS PSB VDDA VSS tgate wn=5u wp=16u l=0.2u ngn=1 ngp=2
XSiqp INP bqp PS PSB VDDA VSS tgate wn=1.5u wp=4u l=0.2u
XSizp INP bzp PS PSB VDDA VSS tgate wn=4u wp=12u l=0.2u ngn=1 ngp=2
XSifn INN bfn PS PSB VDDA VSS tgate wn=5u wp=16u l=0.2u ngn=1 ngp=2
XSiqn INN bqn PS PSB VDDA VSS tgate wn=1.5u wp=4u l=0.2u
XSizn INN bzn PS PSB VDDA VSS tgate wn=4u wp=12u l=0.2u ngn=1 ngp=2

* summing nodes to VCMI, opened first by the early phase
XStp sump VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XStn sumn VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4

* amplification: Cf flips to the output, the zeroed Cq are shorted P to N
XSfp bfp FBP PA PAB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XSfn bfn FBN PA PAB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XMz bzp PA bzn VSS sg13_lv_nmos w=4u l=0.5u

* DAC on the switched Cq
* Three-device chains decode D from the comparator latches. In every chain the PAD device sits
* next to the capacitor, so the inner nodes already sit at the reference when PAD rises.
* D = 0 (DH differs from DL) shorts the two plates through long NMOS devices, which conduct near
* mid-rail. They are 16 um wide, as in mdac_ug, where 4 um devices settled the short with a 5 ns
* time constant at ss, 0 C.
XMqup1 bqp PADB qu1 VDDA sg13_lv_pmos w=8u l=0.13u
XMqup2 qu1 DHB qu2 VDDA sg13_lv_pmos w=8u l=0.13u
XMqup3 qu2 DLB REFP VDDA sg13_lv_pmos w=8u l=0.13u
XMqnd1 bqn PAD qd1 VSS sg13_lv_nmos w=4u l=0.13u
XMqnd2 qd1 DH qd2 VSS sg13_lv_nmos w=4u l=0.13u
XMqnd3 qd2 DL REFN VSS sg13_lv_nmos w=4u l=0.13u
XMqpd1 bqp PAD qe1 VSS sg13_lv_nmos w=4u l=0.13u
XMqpd2 qe1 DHB qe2 VSS sg13_lv_nmos w=4u l=0.13u
XMqpd3 qe2 DLB REFN VSS sg13_lv_nmos w=4u l=0.13u
XMqnu1 bqn PADB qv1 VDDA sg13_lv_pmos w=8u l=0.13u
XMqnu2 qv1 DH qv2 VDDA sg13_lv_pmos w=8u l=0.13u
XMqnu3 qv2 DL REFP VDDA sg13_lv_pmos w=8u l=0.13u
XMqs1 bqp PAD qs1 VSS sg13_lv_nmos w=16u l=0.5u
XMqs2 qs1 DH qs2 VSS sg13_lv_nmos w=16u l=0.5u
XMqs3 qs2 DLB bqn VSS sg13_lv_nmos w=16u l=0.5u
XMqs4 qs1 DHB qs4 VSS sg13_lv_nmos w=16u l=0.5u
XMqs5 qs4 DL bqn VSS sg13_lv_nmos w=16u l=0.5u

* decisions
XCh INP INN TAPP TAPN STROBE DH DHB VDDA VSS comparator
XCl INP INN TAPN TAPP STROBE DL DLB VDDA VSS comparator

* amplifier and common-mode loop
* The P-side capacitors drive the OTA's inverting input, so the loop through FBP is negative.
XA sumn sump OUTP OUTN CMI VBN BNIP BNIN nsp nsn VBPC VBPC psp psn VDDA VSS ota size=0.5
XF OUTP OUTN CMO VCM VBP PA PAB PS PSB PD VDDA VSS cmfb

* gain boost of the NMOS cascodes only
* Without it the stage 3-6 OTA fell to 42.9 dB at ff, 70 C, against 46 dB. The PMOS cascodes
* keep a fixed gate bias. The booster output leaves the cell as BNO and comes back as BNI, so
* that a bench can open its loop.
XBN nsp nsn BNOP BNON VSETN VBBP VBBNS VBBNC VDDA VSS booster_n

* estimated wire loads, Metal2 at 0.1 fF/um (area and fringe to substrate plus one neighbour at
* minimum spacing, from the kit's Magic extraction rules), for a stage about 100 x 90 um
* summing nodes, 25 um from the top plates to the OTA inputs
Cwsp sump VSS 2.5f
Cwsn sumn VSS 2.5f
* stage inputs, 90 um from the input pins along the sampling switches to both comparators
Cwip INP VSS 9f
Cwin INN VSS 9f
* phase lines, 100 um across the switch rows, early and DAC phases 60 um, strobe 30 um
Cwps PS VSS 10f
Cwpsb PSB VSS 10f
Cwpse PSE VSS 6f
Cwpseb PSEB VSS 6f
Cwpa PA VSS 10f
Cwpab PAB VSS 10f
Cwpad PAD VSS 6f
Cwpadb PADB VSS 6f
Cwst STROBE VSS 3f
* reference and common-mode lines, 80 um along the DAC and reset switches, taps 30 um
Cwrp REFP VSS 8f
Cwrn REFN VSS 8f
Cwtp TAPP VSS 3f
Cwtn TAPN VSS 3f
Cwvcm VCM VSS 8f
Cwvcmi VCMI VSS 8f
* decisions, 300 um to the logic
Cwdh DH VSS 30f
Cwdl DL VSS 30f
* comparator latch outputs, 40 um to the DAC gating
Cwqh DH VSS 4f
Cwqhb DHB VSS 4f
Cwql DL VSS 4f
Cwqlb DLB VSS 4f
* OTA outputs, 150 um to C2, C3, the CMFB and the next stage
Cwop OUTP VSS 15f
Cwon OUTN VSS 15f
* OTA cascode lines to the booster beside it, 40 um each, and booster pins 20 um
Cwngp BNIP VSS 4f
Cwngn BNIN VSS 4f
Cwnsp nsp VSS 6f
Cwnsn nsn VSS 6f
Cwbop BNOP VSS 2f
Cwbon BNON VSS 2f
Cwpg VBPC VSS 8f
Cwpsp psp VSS 4f
Cwpsn psn VSS 4f
.ends mdac_fa
