* two-level hierarchy with a multiplier and a continuation line
.subckt inverter A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp Y A VDD VDD
+ sg13_lv_pmos w=2u l=0.13u
.ends inverter
.subckt chain A Y VDD VSS
Xfirst A B VDD VSS inverter
Xsecond B Y VDD VSS inverter m=3
XC1 Y VSS cap_cmim w=5u l=5u
.ends chain
