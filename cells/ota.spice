* ota: gain-boosted telescopic cascode, NMOS input
.subckt ota INP INN OUTP OUTN CMI VBN NGP NGN NSP NSN PGP PGN PSP PSN VDDA VSS size=1

* Every device is built from fingers that carry 15 uA (7.5 uA in the PMOS cascode), so that the
* one- and two-finger copies in bias set its current and levels at the same density.

* tail, 240 uA at size=1
* 16 fingers of 8 um: wide enough to sit near saturation at the 0.12 V that the VCMI replica gives it
XMtail tail VBN VSS VSS sg13_lv_nmos w={128u*size} l=0.5u ng={16*size}

* input pair
* 8 fingers of 3 um a side: weak inversion, with about 85 fF of input load so that beta stays near 0.5
XMinp NSN INP tail VSS sg13_lv_nmos w={24u*size} l=0.3u ng={8*size}
XMinn NSP INN tail VSS sg13_lv_nmos w={24u*size} l=0.3u ng={8*size}

* NMOS cascodes, gates from booster_n
* 8 fingers of 4 um: wide enough that booster_n holds the gate near 0.75 V at ss, narrow enough
* that its gate load leaves booster_n above the stage's closed-loop bandwidth
XMcn1 OUTN NGN NSN VSS sg13_lv_nmos w={32u*size} l=0.5u ng={8*size}
XMcn2 OUTP NGP NSP VSS sg13_lv_nmos w={32u*size} l=0.5u ng={8*size}

* PMOS cascodes, gates from booster_p or VBPC
* 16 fingers of 3 um: as narrow as the headroom at 0.725 V out allows, since its gate load sets
* the unity-gain frequency of booster_p
XMcp1 OUTN PGN PSN VDDA sg13_lv_pmos w={48u*size} l=0.5u ng={16*size}
XMcp2 OUTP PGP PSP VDDA sg13_lv_pmos w={48u*size} l=0.5u ng={16*size}

* PMOS loads, gates from the CMFB
* 8 fingers of 6 um: a one-finger copy makes the CMFB reference VBP
XMld1 PSN CMI VDDA VDDA sg13_lv_pmos w={48u*size} l=0.5u ng={8*size}
XMld2 PSP CMI VDDA VDDA sg13_lv_pmos w={48u*size} l=0.5u ng={8*size}
.ends ota
