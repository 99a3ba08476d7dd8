* booster_p: folded-cascode gain booster for the PMOS cascodes, NMOS differential-difference input
.subckt booster_p SP SN GP GN VSET VBN VBP VBPC VDDA VSS

* Units are the 5 uA of the bias lines. The set-point device dumps its share of the tail to
* VDDA, as in booster_n. Its drain cannot go into a PMOS diode here: the sensed node is only
* 0.2 V below VDDA, and under a diode the device would sit in triode and barely steer.
* Current budget as in booster_n: the tail is twice a sink, so that with the OTA's cascode
* sources collapsed towards VDDA each input takes its sink's whole current and the loads pull
* the outputs down, whatever the sinks' mismatch short of a quarter (5 uA).

* input stage, 40 uA
* eight 2/4 um units of VBN
XMtail tail VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=8
* three units a side, 15 uA, for a unity-gain frequency above the stage's closed-loop bandwidth
XMinp fp SP tail VSS sg13_lv_nmos w=10.8u l=0.3u ng=3
XMinn fn SN tail VSS sg13_lv_nmos w=10.8u l=0.3u ng=3
* two units at the pair's density, 10 uA
XMset VDDA VSET tail VSS sg13_lv_nmos w=7.2u l=0.3u ng=2

* folding sinks, 20 uA each
* four 2/0.5 um units of VBP, copies of the bias cell's one-unit master: 2.1 % sigma of current
* mismatch a unit, short enough to keep the fold node small
XMsp fp VBP VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=4
XMsn fn VBP VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=4

* cascodes, 5 uA each
* VBPC copies this device at 5 uA to put the fold nodes 0.18 V below VDDA
XMkp GP VBPC fp VDDA sg13_lv_pmos w=2u l=0.3u
XMkn GN VBPC fn VDDA sg13_lv_pmos w=2u l=0.3u

* loads, 5 uA each
* one 2/4 um unit of VBN; long for the output resistance that sets the gain
XMlp GP VBN VSS VSS sg13_lv_nmos w=2u l=4u
XMln GN VBN VSS VSS sg13_lv_nmos w=2u l=4u
.ends booster_p
