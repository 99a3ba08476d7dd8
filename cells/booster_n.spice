* booster_n: folded-cascode gain booster for the NMOS cascodes, PMOS differential-difference input
.subckt booster_n SP SN GP GN VSET VBP VBN VBNC VDDA VSS

* Units are the 5 uA of the bias lines. The set-point device takes its share of the tail and
* dumps it to VSS, so the sense pair's common mode settles where the folds balance, at VSET.
* A mirror from the set-point device onto the sinks would add a pole inside that loop.

* input stage, 25 uA
* five 4/2 um units of VBP; long for a stiff tail in 0.2 V of headroom
XMtail tail VBP VDDA VDDA sg13_lv_pmos w=20u l=2u ng=5
* two units a side in weak inversion for gm/I, short so that little gate load falls on the sensed node
XMinp fp SP tail VDDA sg13_lv_pmos w=4.8u l=0.3u ng=2
XMinn fn SN tail VDDA sg13_lv_pmos w=4.8u l=0.3u ng=2
* one unit at the pair's density, so that the balance needs no offset between sense and set point
XMset VSS VSET tail VDDA sg13_lv_pmos w=2.4u l=0.3u

* folding sinks, 15 uA each
* three 1/0.25 um units of VBN: short, to keep the fold node's capacitance and its pole away
XMsp fp VBN VSS VSS sg13_lv_nmos w=3u l=0.25u ng=3
XMsn fn VBN VSS VSS sg13_lv_nmos w=3u l=0.25u ng=3

* cascodes, 5 uA each
* VBNC copies this device at 5 uA to put the fold nodes at 0.18 V
XMkp GP VBNC fp VSS sg13_lv_nmos w=2u l=0.3u
XMkn GN VBNC fn VSS sg13_lv_nmos w=2u l=0.3u

* loads, 5 uA each
* one 4/2 um unit of VBP; long for the output resistance that sets the gain
XMlp GP VBP VDDA VDDA sg13_lv_pmos w=4u l=2u
XMln GN VBP VDDA VDDA sg13_lv_pmos w=4u l=2u
.ends booster_n
