* model bench test netlist: two stage cells and a comparator, as the netlist that signoff writes
.subckt mdac_ug INP INN OUTP OUTN VSS
+ REFP REFN
XC1ap sump b1ap cap_cmim w=5.77u l=5.77u
XC1bp sump b1bp cap_cmim w=5.77u l=5.77u
XC2p1 sump b2p cap_cmim w=5.77u l=5.77u
XC2p2 sump b2p cap_cmim w=5.77u l=5.77u
XC3p1 sump b3p cap_cmim w=5.77u l=5.77u
XC3p2 sump b3p
+ cap_cmim w=5.77u l=5.77u
* an extracted unit, its parameters in the other order
X90 sumn b1an cap_cmim l=5.77u w=5.77u
X91 sumn b1bn cap_cmim l=5.77u w=5.77u
X92 sumn b2n cap_cmim l=5.77u w=5.77u
X93 sumn b2n cap_cmim l=5.77u w=5.77u
X94 sumn b3n cap_cmim l=5.77u w=5.77u
X95 sumn b3n cap_cmim l=5.77u w=5.77u
X96 VSS VSS cap_cmim l=5.77u w=5.77u
XCbpp BPOP VDDA cap_cmim w=5.77u l=5.77u
.ends mdac_ug

.subckt mdac_fa INP INN OUTP OUTN VSS
XCfp1 sump bfp cap_cmim w=2.85u l=2.85u
XCfp2 sump bfp cap_cmim w=2.85u l=2.85u
XCfp3 sump bfp cap_cmim w=2.85u l=2.85u
XCqp sump bqp cap_cmim w=2.85u l=2.85u
XCzp1 sump bzp cap_cmim w=2.85u l=2.85u
XCfn1 sumn bfn cap_cmim w=2.85u l=2.85u
XCfn2 sumn bfn cap_cmim w=2.85u l=2.85u
XCqn sumn bqn cap_cmim w=3u l=2.85u
.ends mdac_fa

.subckt comparator INP INN REFP REFN STROBE Q QB VDDA VSS
XMinp x INP tail VSS sg13_lv_nmos w=8u l=1.2u ng=2
.ends comparator
