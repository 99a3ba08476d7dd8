* ladder: reference ladder, 32 equal segments between REFP and REFN
.subckt ladder REFP REFN PD T12 T14 T15 T16 T17 T18 T20 VCM VDDA VSS

* PD switches at both ends, so no current flows in PD
XMtop REFP PD n32 VDDA sg13_lv_pmos w=80u l=0.13u ng=10
XMbot n0 pdn REFN VSS sg13_lv_nmos w=24u l=0.3u ng=4
XMin pdn PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip pdn PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* segments, 390 ohm each for 40 uA from 0.5 V
* The end segments are shorter by the on-resistance of the PD switches.
XR1 n0 n1 VSS rppd w=2u l=2.25u
XR2 n1 n2 VSS rppd w=2u l=2.8u
XR3 n2 n3 VSS rppd w=2u l=2.8u
XR4 n3 n4 VSS rppd w=2u l=2.8u
XR5 n4 n5 VSS rppd w=2u l=2.8u
XR6 n5 n6 VSS rppd w=2u l=2.8u
XR7 n6 n7 VSS rppd w=2u l=2.8u
XR8 n7 n8 VSS rppd w=2u l=2.8u
XR9 n8 n9 VSS rppd w=2u l=2.8u
XR10 n9 n10 VSS rppd w=2u l=2.8u
XR11 n10 n11 VSS rppd w=2u l=2.8u
XR12 n11 T12 VSS rppd w=2u l=2.8u
XR13 T12 n13 VSS rppd w=2u l=2.8u
XR14 n13 T14 VSS rppd w=2u l=2.8u
XR15 T14 T15 VSS rppd w=2u l=2.8u
XR16 T15 T16 VSS rppd w=2u l=2.8u
XR17 T16 T17 VSS rppd w=2u l=2.8u
XR18 T17 T18 VSS rppd w=2u l=2.8u
XR19 T18 n19 VSS rppd w=2u l=2.8u
XR20 n19 T20 VSS rppd w=2u l=2.8u
XR21 T20 n21 VSS rppd w=2u l=2.8u
XR22 n21 n22 VSS rppd w=2u l=2.8u
XR23 n22 n23 VSS rppd w=2u l=2.8u
XR24 n23 n24 VSS rppd w=2u l=2.8u
XR25 n24 n25 VSS rppd w=2u l=2.8u
XR26 n25 n26 VSS rppd w=2u l=2.8u
XR27 n26 n27 VSS rppd w=2u l=2.8u
XR28 n27 n28 VSS rppd w=2u l=2.8u
XR29 n28 n29 VSS rppd w=2u l=2.8u
XR30 n29 n30 VSS rppd w=2u l=2.8u
XR31 n30 n31 VSS rppd w=2u l=2.8u
XR32 n31 n32 VSS rppd w=2u l=2.25u

* common-mode output, a short link to the centre tap
XRvcm T16 VCM VSS rsil w=2u l=1u

* decoupling, 1 pF on the common mode, which the switched capacitors load every clock
* Every strobe pulls charge from the taps through the comparator gates, so each tap gets about
* 0.25 pF per comparator on it (eight on T15 and T17, four on T14, T16 and T18, two on T12 and T20).
XCvcm VCM VSS cap_cmim w=25.8u l=25.8u
XC12 T12 VSS cap_cmim w=18.2u l=18.2u
XC14 T14 VSS cap_cmim w=25.8u l=25.8u
XC15 T15 VSS cap_cmim w=36.4u l=36.4u
XC16 T16 VSS cap_cmim w=25.8u l=25.8u
XC17 T17 VSS cap_cmim w=36.4u l=36.4u
XC18 T18 VSS cap_cmim w=25.8u l=25.8u
XC20 T20 VSS cap_cmim w=18.2u l=18.2u
.ends ladder
