* bias: OTA bias voltages mirrored from the 10 uA IBIAS
.subckt bias IBIAS PD VBN VBNC VBPC VBP VDDA VSS

* power-down control
XMpdn pdb PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpdp pdb PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* tail reference, 10 uA into a 1/25 copy of the stage 1-2 tail
* In power-down the bench current is dumped to VSS, so the pin never floats.
XMin IBIAS pdb VBN VSS sg13_lv_nmos w=4u l=0.13u
XMdump IBIAS PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XMn0 VBN VBN VSS VSS sg13_lv_nmos w=2.56u l=0.5u
XMoffn0 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* load replica at the OTA density, 15.6 uA
XMn1 VBP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u
XMp1c VBP VBPC p1 VDDA sg13_lv_pmos w=8u l=0.5u
XMp1 p1 VBP VDDA VDDA sg13_lv_pmos w=6u l=0.5u
XMoffp1 VBP pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* PMOS cascode gate, one long diode at 10 uA
XMn2 VBPC VBN VSS VSS sg13_lv_nmos w=2.56u l=0.5u
XMp2 VBPC VBPC VDDA VDDA sg13_lv_pmos w=2u l=2u
XMoffp2 VBPC pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* NMOS cascode gate, 10 uA into a long diode
* A 0.5/2 um diode holds 0.80 to 0.81 V over tt, ss and ff, close to the best gain at each.
XMp3 VBNC VBP VDDA VDDA sg13_lv_pmos w=4u l=0.5u
XMn3 VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=2u
XMoffn3 VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends bias
