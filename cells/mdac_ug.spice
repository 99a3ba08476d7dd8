* mdac_ug: unity-gain 1.5-bit stage (stages 1 and 2)
.subckt mdac_ug INP INN OUTP OUTN FBP FBN CMO CMI BNOP BNON BNIP BNIN BPOP BPON BPIP BPIN
+ REFP REFN REFBP REFBN VCM VCMI TAPP TAPN PS PSB PSE PSEB PA PAB PAD PADB STROBE
+ VBN VBP VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC PD DH DL VDDA VSS

* capacitors, Cu = 50 fF, top plates on the summing nodes
XC1ap sump b1ap cap_cmim w=5.77u l=5.77u
XC1bp sump b1bp cap_cmim w=5.77u l=5.77u
XC2p1 sump b2p cap_cmim w=5.77u l=5.77u
XC2p2 sump b2p cap_cmim w=5.77u l=5.77u
XC3p1 sump b3p cap_cmim w=5.77u l=5.77u
XC3p2 sump b3p cap_cmim w=5.77u l=5.77u
XC1an sumn b1an cap_cmim w=5.77u l=5.77u
XC1bn sumn b1bn cap_cmim w=5.77u l=5.77u
XC2n1 sumn b2n cap_cmim w=5.77u l=5.77u
XC2n2 sumn b2n cap_cmim w=5.77u l=5.77u
XC3n1 sumn b3n cap_cmim w=5.77u l=5.77u
XC3n2 sumn b3n cap_cmim w=5.77u l=5.77u

* sampling: C1 and C2 track the input, C3 held between VCMI and VCM
XSi1ap INP b1ap PS PSB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XSi1bp INP b1bp PS PSB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XSi2p INP b2p PS PSB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
XSi1an INN b1an PS PSB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XSi1bn INN b1bn PS PSB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XSi2n INN b2n PS PSB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
XS3p b3p VCM PS PSB VDDA VSS tgate wn=2u wp=6u l=0.2u
XS3n b3n VCM PS PSB VDDA VSS tgate wn=2u wp=6u l=0.2u

* summing nodes to VCMI, opened first by the early phase
XStp sump VCMI PSE PSEB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
XStn sumn VCMI PSE PSEB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8

* amplification: C2 and C3 return to the output
XSf2p b2p FBP PA PAB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
XSf3p b3p FBP PA PAB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
XSf2n b2n FBN PA PAB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
XSf3n b3n FBN PA PAB VDDA VSS tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8

* DAC, C1a on REFP/REFN and C1b on REFBP/REFBN
* Three-device chains decode D from the comparator latches. In every chain the PAD device sits
* next to the capacitor, so the inner nodes already sit at the reference when PAD rises.
* D = +1 puts the P plate on the positive reference, D = -1 on the negative one, and D = 0
* (DH differs from DL) shorts the two plates through long NMOS devices, which conduct near
* mid-rail. They are 16 um wide, because at 4 um the short settled with a 5 ns time constant at
* ss, 0 C, and left the residue 2.3 mV short for a 40 mV input.
XMaup1 b1ap PADB au1 VDDA sg13_lv_pmos w=8u l=0.13u
XMaup2 au1 DHB au2 VDDA sg13_lv_pmos w=8u l=0.13u
XMaup3 au2 DLB REFP VDDA sg13_lv_pmos w=8u l=0.13u
XMand1 b1an PAD ad1 VSS sg13_lv_nmos w=4u l=0.13u
XMand2 ad1 DH ad2 VSS sg13_lv_nmos w=4u l=0.13u
XMand3 ad2 DL REFN VSS sg13_lv_nmos w=4u l=0.13u
XMapd1 b1ap PAD ae1 VSS sg13_lv_nmos w=4u l=0.13u
XMapd2 ae1 DHB ae2 VSS sg13_lv_nmos w=4u l=0.13u
XMapd3 ae2 DLB REFN VSS sg13_lv_nmos w=4u l=0.13u
XManu1 b1an PADB av1 VDDA sg13_lv_pmos w=8u l=0.13u
XManu2 av1 DH av2 VDDA sg13_lv_pmos w=8u l=0.13u
XManu3 av2 DL REFP VDDA sg13_lv_pmos w=8u l=0.13u
XMas1 b1ap PAD as1 VSS sg13_lv_nmos w=16u l=0.5u
XMas2 as1 DH as2 VSS sg13_lv_nmos w=16u l=0.5u
XMas3 as2 DLB b1an VSS sg13_lv_nmos w=16u l=0.5u
XMas4 as1 DHB as4 VSS sg13_lv_nmos w=16u l=0.5u
XMas5 as4 DL b1an VSS sg13_lv_nmos w=16u l=0.5u

* The NMOS chains to REFBN are 0.5 um long, because in stage 2 REFBN is VCM. A 0.13 um NMOS
* passes 0.6 V with about 140 kohm at ss, 0 C, which left stage 2's residue 8.9 mV short there.
XMbup1 b1bp PADB bu1 VDDA sg13_lv_pmos w=8u l=0.13u
XMbup2 bu1 DHB bu2 VDDA sg13_lv_pmos w=8u l=0.13u
XMbup3 bu2 DLB REFBP VDDA sg13_lv_pmos w=8u l=0.13u
XMbnd1 b1bn PAD bd1 VSS sg13_lv_nmos w=8u l=0.5u
XMbnd2 bd1 DH bd2 VSS sg13_lv_nmos w=8u l=0.5u
XMbnd3 bd2 DL REFBN VSS sg13_lv_nmos w=8u l=0.5u
XMbpd1 b1bp PAD be1 VSS sg13_lv_nmos w=8u l=0.5u
XMbpd2 be1 DHB be2 VSS sg13_lv_nmos w=8u l=0.5u
XMbpd3 be2 DLB REFBN VSS sg13_lv_nmos w=8u l=0.5u
XMbnu1 b1bn PADB bv1 VDDA sg13_lv_pmos w=8u l=0.13u
XMbnu2 bv1 DH bv2 VDDA sg13_lv_pmos w=8u l=0.13u
XMbnu3 bv2 DL REFBP VDDA sg13_lv_pmos w=8u l=0.13u
XMbs1 b1bp PAD bs1 VSS sg13_lv_nmos w=16u l=0.5u
XMbs2 bs1 DH bs2 VSS sg13_lv_nmos w=16u l=0.5u
XMbs3 bs2 DLB b1bn VSS sg13_lv_nmos w=16u l=0.5u
XMbs4 bs1 DHB bs4 VSS sg13_lv_nmos w=16u l=0.5u
XMbs5 bs4 DL b1bn VSS sg13_lv_nmos w=16u l=0.5u

* decisions
XCh INP INN TAPP TAPN STROBE DH DHB VDDA VSS comparator
XCl INP INN TAPN TAPP STROBE DL DLB VDDA VSS comparator

* amplifier and common-mode loop
* The P-side capacitors drive the OTA's inverting input, so the loop through FBP is negative.
XA sumn sump OUTP OUTN CMI VBN BNIP BNIN nsp nsn BPIP BPIN psp psn VDDA VSS ota
XF OUTP OUTN CMO VCM VBP PA PAB PS PSB PD VDDA VSS cmfb

* gain boost of both cascode pairs
* The booster outputs leave the cell as BNO and BPO and come back as BNI and BPI, so that a
* bench can open each booster loop.
XBN nsp nsn BNOP BNON VSETN VBBP VBBNS VBBNC VDDA VSS booster_n
XBP psp psn BPOP BPON VSETP VBBN VBBPS VBBPC VDDA VSS booster_p

* booster_p output loads
* The drawn fold nodes of booster_p carry 16 fF each, which took its loop to 49 degrees at ss,
* 0 C. 50 fF on each output brings its unity-gain frequency down to about 180 MHz there, still
* twice the stage loops', for 68 degrees.
XCbpp BPOP VDDA cap_cmim w=5.77u l=5.77u
XCbpn BPON VDDA cap_cmim w=5.77u l=5.77u
.ends mdac_ug
