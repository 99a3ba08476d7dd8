* ota: fully differential telescopic cascode, NMOS input
* OUTP - OUTN follows INP - INN, CMI drives the PMOS load gates. size=1 is the stage 1-2 OTA
* (250 uA), size=0.5 the stage 3-6 one (125 uA) at the same current densities.
.subckt ota INP INN OUTP OUTN CMI VBN VBNC VBPC VDDA VSS size=1
XMtail tail VBN VSS VSS sg13_lv_nmos w={55u*size} l=0.5u ng={8*size}
XMinp d1 INP tail VSS sg13_lv_nmos w={24u*size} l=0.3u ng={4*size}
XMinn d2 INN tail VSS sg13_lv_nmos w={24u*size} l=0.3u ng={4*size}
XMcn1 OUTN VBNC d1 VSS sg13_lv_nmos w={32u*size} l=0.5u ng={4*size}
XMcn2 OUTP VBNC d2 VSS sg13_lv_nmos w={32u*size} l=0.5u ng={4*size}
XMcp1 OUTN VBPC p1 VDDA sg13_lv_pmos w={64u*size} l=0.5u ng={8*size}
XMcp2 OUTP VBPC p2 VDDA sg13_lv_pmos w={64u*size} l=0.5u ng={8*size}
XMld1 p1 CMI VDDA VDDA sg13_lv_pmos w={48u*size} l=0.5u ng={6*size}
XMld2 p2 CMI VDDA VDDA sg13_lv_pmos w={48u*size} l=0.5u ng={6*size}
.ends ota
