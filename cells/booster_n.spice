* booster_n: folded-cascode gain booster for the NMOS cascodes, PMOS differential-difference input
.subckt booster_n SP SN GP GN VSET VBP VBN VBNC VDDA VSS

* Units are the 5 uA of the bias lines. The set-point device takes its share of the tail and
* dumps it to VSS, so the sense pair's common mode settles where the folds balance, at VSET.
* A mirror from the set-point device onto the sinks would add a pole inside that loop.
* Current budget: the tail is twice a sink. When the OTA's cascode sources collapse towards VSS
* during a wake-up, the set-point device turns off and each input takes half the tail, which
* is the whole of its sink's current; the cascodes then carry nothing and the loads lift the
* outputs, so the OTA's cascodes turn back on. The sinks would have to be a third (5 uA) above
* half the tail to hold the outputs down, against about 4 % sigma of mirror mismatch.

* input stage, 30 uA
* six 4/2 um units of VBP; long for a stiff tail in 0.2 V of headroom
XMtail tail VBP VDDA VDDA sg13_lv_pmos w=24u l=2u ng=6
* two units a side in weak inversion for gm/I, short so that little gate load falls on the sensed node
XMinp fp SP tail VDDA sg13_lv_pmos w=4.8u l=0.3u ng=2
XMinn fn SN tail VDDA sg13_lv_pmos w=4.8u l=0.3u ng=2
* two units at the pair's density, 10 uA, so that the balance needs no offset between sense and
* set point
XMset VSS VSET tail VDDA sg13_lv_pmos w=4.8u l=0.3u ng=2

* folding sinks, 15 uA each
* three 2/1 um units of VBN, copies of the bias cell's one-unit master: 3.6 % sigma of current
* mismatch a unit, and saturated at the fold's 0.18 V
XMsp fp VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3
XMsn fn VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3

* cascodes, 5 uA each
* VBNC copies this device at 5 uA to put the fold nodes at 0.18 V
XMkp GP VBNC fp VSS sg13_lv_nmos w=2u l=0.3u
XMkn GN VBNC fn VSS sg13_lv_nmos w=2u l=0.3u

* loads, 5 uA each
* one 4/2 um unit of VBP; long for the output resistance that sets the gain
XMlp GP VBP VDDA VDDA sg13_lv_pmos w=4u l=2u
XMln GN VBP VDDA VDDA sg13_lv_pmos w=4u l=2u
.ends booster_n
